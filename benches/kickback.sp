bulrush-adc kickback: the comparator on the array's floating top plates, through the switches
* The comparator's common-mode kick at the start of a decision flows into the top plates and,
* through the array, into the bottom plates. P and N plates sit on different switches (ground
* through NMOS, VREF through PMOS and the 50 ohm source), so an unequal return path turns the
* common-mode kick into a differential one that the comparator reads before it decides. This
* bench holds the array in a converter-like state and fires the comparator once on small
* residues set on the floating top plates (.ic): state +1 (caps 9..5 at +1, P to ground, N to
* VREF, the rest at VCM) and state -1 (caps 9..5 at -1), residues of +-0.3 mV,
* each after a previous decision of the other sign. Prints kick_wrong (wrong decisions, of 4)
* and kick_dm_mv (largest differential excursion of the top plates, from the clock edge to the
* moment X and Y part by 0.3 V).
.include cir/bulrush_array.sp
.include cir/bulrush_dacsw.sp
.include cir/bulrush_comparator.sp
Vdd vdd 0 {vdd}
Vvref vref_s 0 {vref}
Vvcm vcm_s 0 {vcm}
Vhi hi 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 20n 1n 1n 40.67n 83.33n)

.subckt kick_case TOPP TOPN OUTP OUTN CLK DA DB VREFS VCMS VDD
* each case has its own 50 ohm VREF and VCM source impedance, as one converter has
Rref VREFS VREF 50
Rcm VCMS VCM 50
xarr TOPP TOPN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ 0 bulrush_array
xsw BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ DA DA DA DA DA 0 0 0 0 0 DB DB DB DB DB 0 0 0 0 0 VREF VCM VDD 0 bulrush_dacsw
xcmp TOPP TOPN CLK OUTP OUTN RDY VDD 0 bulrush_comparator
Cop OUTP 0 5f
Con OUTN 0 5f
Crdy RDY 0 5f
.ends kick_case

* state +1: DA = DP = 1; state -1: DB = DN = 1. Top plates set at VCM plus and minus half the
* residue r = V(TOPP) - V(TOPN) (.ic); the latch starts on the opposite decision.
x1 p1 n1 o1 q1 clk hi 0 vref_s vcm_s vdd kick_case
x2 p2 n2 o2 q2 clk hi 0 vref_s vcm_s vdd kick_case
x3 p3 n3 o3 q3 clk 0 hi vref_s vcm_s vdd kick_case
x4 p4 n4 o4 q4 clk 0 hi vref_s vcm_s vdd kick_case
.ic v(p1)={vcm+0.00015} v(n1)={vcm-0.00015} v(o1)=0 v(q1)={vdd}
+ v(p2)={vcm-0.00015} v(n2)={vcm+0.00015} v(o2)={vdd} v(q2)=0
+ v(p3)={vcm+0.00015} v(n3)={vcm-0.00015} v(o3)=0 v(q3)={vdd}
+ v(p4)={vcm-0.00015} v(n4)={vcm+0.00015} v(o4)={vdd} v(q4)=0

* Numerics: the residues (+-0.3 mV on floating top plates) are of the size of the default
* tolerances' error (reltol 1e-3 of 0.6 V, and a 1 ns step ceiling over 50 ns): on the drawn
* array at ff_hot the default settings turned all four decisions over, and a bisected threshold
* moved by 0.56 mV between the two settings (design note *Crossings of the comparator, switches
* and kickback benches*). Hence reltol 1e-4 and a 20 ps step ceiling.
.options reltol=1e-4
.tran 0.1n 50n 0 20p
.control
set num_threads=1
save all
run
let wrong = 0
let dmmax = 0
meas tran vdd_v find v(vdd) at=1n
* case 1: residue +0.30 mV, wanted 1
let xs = v(x1.xcmp.xp) - v(x1.xcmp.xn)
let ax = abs(xs)
meas tran ts when ax=0.3 cross=1
let dd = abs(v(p1) - v(n1) - (0.0003))
meas tran dm max dd from=20e-9 to=$&ts
if dm > dmmax
  let dmmax = dm
end
meas tran o find v(o1) at=48e-9
let got = 0
if o > 0.5*vdd_v
  let got = 1
end
let wrong = wrong + abs(got - 1)
let dm_mv = dm*1000
echo "case 1 residue +0.30 mV: decision $&got (wanted 1), kick $&dm_mv mV"
* case 2: residue -0.30 mV, wanted 0
let xs = v(x2.xcmp.xp) - v(x2.xcmp.xn)
let ax = abs(xs)
meas tran ts when ax=0.3 cross=1
let dd = abs(v(p2) - v(n2) - (-0.0003))
meas tran dm max dd from=20e-9 to=$&ts
if dm > dmmax
  let dmmax = dm
end
meas tran o find v(o2) at=48e-9
let got = 0
if o > 0.5*vdd_v
  let got = 1
end
let wrong = wrong + abs(got - 0)
let dm_mv = dm*1000
echo "case 2 residue -0.30 mV: decision $&got (wanted 0), kick $&dm_mv mV"
* case 3: residue +0.30 mV, wanted 1
let xs = v(x3.xcmp.xp) - v(x3.xcmp.xn)
let ax = abs(xs)
meas tran ts when ax=0.3 cross=1
let dd = abs(v(p3) - v(n3) - (0.0003))
meas tran dm max dd from=20e-9 to=$&ts
if dm > dmmax
  let dmmax = dm
end
meas tran o find v(o3) at=48e-9
let got = 0
if o > 0.5*vdd_v
  let got = 1
end
let wrong = wrong + abs(got - 1)
let dm_mv = dm*1000
echo "case 3 residue +0.30 mV: decision $&got (wanted 1), kick $&dm_mv mV"
* case 4: residue -0.30 mV, wanted 0
let xs = v(x4.xcmp.xp) - v(x4.xcmp.xn)
let ax = abs(xs)
meas tran ts when ax=0.3 cross=1
let dd = abs(v(p4) - v(n4) - (-0.0003))
meas tran dm max dd from=20e-9 to=$&ts
if dm > dmmax
  let dmmax = dm
end
meas tran o find v(o4) at=48e-9
let got = 0
if o > 0.5*vdd_v
  let got = 1
end
let wrong = wrong + abs(got - 0)
let dm_mv = dm*1000
echo "case 4 residue -0.30 mV: decision $&got (wanted 0), kick $&dm_mv mV"
let kick_dm_mv = dmmax*1000
echo "kick_wrong = $&wrong"
echo "kick_dm_mv = $&kick_dm_mv"
.endc
.end
