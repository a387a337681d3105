bulrush-adc model: sampling switch on-resistance over the input range, and its turn-on delay
* Two bootstraps (bulrush_bootstrap) track the same ideal source, each behind its own 100 ohm
* (the bench's input resistor), each into @CL_PF@ pF. Slot k = 0..6 (300 ns each): IN = 0.2 k V,
* set in hold; SMP high for two clocks (166.7 ns) from 100 ns into the slot. Into X1's OUT a
* test current of @I_UA@ uA flows from 80 ns into tracking; X2 has none, so X1 - X2 leaves the
* test current's response alone, free of the tracking's own drift. The model bench reads
*   dV = [v(OUT1) - v(IN1)] - [v(OUT2) - v(IN2)]   between 75 and 158 ns into tracking
* and solves dV = I R (1 - exp(-78 ns/(R C))) for Ron: the small load lets an on-resistance of
* tens of kohm settle in the window (a weak switch is read as it is, not clipped at dt/C).
* t_on (X2): from SMP's 50 % rise to the boosted gate's g - IN reaching 90 % of its value at
* 75 ns. A failed measure keeps its old value, so each is cleared first (t90 = -1: not found).
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
Vsmp smp 0 pulse(0 {vdd} 100n 1n 1n 165.7n 300n)
Vin ins 0 pwl(0 0 20n 0 21n 0.2 320n 0.2 321n 0.4 620n 0.4 621n 0.6 920n 0.6 921n 0.8
+ 1220n 0.8 1221n 1.0 1520n 1.0 1521n 1.2)
Rin1 ins in1 100
Rin2 ins in2 100
Itst 0 out1 pulse(0 @I_UA@u 180n 1n 1n 79n 300n)
Cl1 out1 0 @CL_PF@p
Cl2 out2 0 @CL_PF@p
X1 in1 out1 smp vdd 0 bulrush_bootstrap
X2 in2 out2 smp vdd 0 bulrush_bootstrap
.options method=gear
.control
set num_threads=1
save v(in1) v(out1) v(in2) v(out2) v(smp) v(x2.g)
tran 0.05n 2100n 0 0.05n
let vsw = v(out1) - v(in1) - v(out2) + v(in2)
let bst = v(x2.g) - v(in2)
let k = 0
while k < 7
  let ts = k*300e-9 + 100.5e-9
  let t1 = k*300e-9 + 175e-9
  let t2 = k*300e-9 + 258e-9
  let tend = k*300e-9 + 170e-9
  let va = 0
  let vb = 0
  let b75 = 0
  let t90 = -1
  meas tran va find vsw at=$&t1
  meas tran vb find vsw at=$&t2
  meas tran b75 find bst at=$&t1
  let dv = vb - va
  let b90 = 0.9*b75
  meas tran t90 when bst=$&b90 rise=1 from=$&ts to=$&tend
  let ton_ns = (t90 - ts)*1e9
  let lev = 0.2*k
  echo "ron = $&lev $&dv $&ton_ns $&b75"
  let k = k + 1
end
.endc
.end
