bulrush-adc kickback: the comparator fires once on the array's floating top plates, through the switches
* Four converter-like cases decide +-0.3 mV residues with caps 9..5 switched; the comparator's
* common-mode kick returns through the P plates' and the N plates' switches, and any inequality of
* those paths, the reference's source included, turns it differential before the comparator decides.
.include cir/bulrush_array.sp
.include cir/bulrush_dacsw.sp
.include cir/bulrush_comparator.sp
.param rsrc = 50 $ VREF and VCM source resistance; the kick_decisions row runs 0.5, 50 and 200 ohm
Vdd vdd 0 {vdd}
Vvref vref_s 0 {vref}
Vvcm vcm_s 0 {vcm}
Vhi hi 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 5n 1n 1n 40.67n 83.33n) $ one decision at 5 ns: before it every node holds its operating point

.subckt kick_case TOPP TOPN OUTP OUTN CLK DA DB VREFS VCMS VDD
Rref VREFS VREF {rsrc} $ each case has its own VREF and VCM source, as one converter has (four arrays on one source read four times the impedance)
Rcm VCMS VCM {rsrc}
xarr TOPP TOPN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ 0 bulrush_array
xsw BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ DA DA DA DA DA 0 0 0 0 0 DB DB DB DB DB 0 0 0 0 0 VREF VCM VDD 0 bulrush_dacsw
xcmp TOPP TOPN CLK OUTP OUTN RDY VDD 0 bulrush_comparator
Cop OUTP 0 5f
Con OUTN 0 5f
Crdy RDY 0 5f
.ends kick_case

* cases 1, 2: state +1 (DA = DP = 1: caps 9..5 P to ground, N to VREF); cases 3, 4: state -1
x1 p1 n1 o1 q1 clk hi 0 vref_s vcm_s vdd kick_case
x2 p2 n2 o2 q2 clk hi 0 vref_s vcm_s vdd kick_case
x3 p3 n3 o3 q3 clk 0 hi vref_s vcm_s vdd kick_case
x4 p4 n4 o4 q4 clk 0 hi vref_s vcm_s vdd kick_case
* residue V(TOPP) - V(TOPN) = +0.3, -0.3, +0.3, -0.3 mV about VCM, each latch on the opposite decision
.ic v(p1)={vcm+0.00015} v(n1)={vcm-0.00015} v(o1)=0 v(q1)={vdd}
+ v(p2)={vcm-0.00015} v(n2)={vcm+0.00015} v(o2)={vdd} v(q2)=0
+ v(p3)={vcm+0.00015} v(n3)={vcm-0.00015} v(o3)=0 v(q3)={vdd}
+ v(p4)={vcm-0.00015} v(n4)={vcm+0.00015} v(o4)={vdd} v(q4)=0

* +-0.3 mV on floating plates is the size of the default tolerances' error: on the drawn array at
* ff_hot they turned all four decisions over (design note *Crossings of the comparator, switches
* and kickback benches*), hence reltol 1e-4 and a 20 ps step ceiling
.options reltol=1e-4
.tran 0.1n 26n 0 20p
.control
set num_threads=1
* only what the measures below read (save all kept 12,000 vectors): the same points and measures at tt, 50 ohm
save v(vdd) v(p1) v(n1) v(o1) v(x1.xcmp.xp) v(x1.xcmp.xn) v(p2) v(n2) v(o2) v(x2.xcmp.xp) v(x2.xcmp.xn)
+ v(p3) v(n3) v(o3) v(x3.xcmp.xp) v(x3.xcmp.xn) v(p4) v(n4) v(o4) v(x4.xcmp.xp) v(x4.xcmp.xn)
run
meas tran vdd_v find v(vdd) at=1n
set rlist = ( 0.3 -0.3 0.3 -0.3 )
set wlist = ( 1 0 1 0 )
let wrong = 0
let dmmax = 0
let damax = 0
foreach k 1 2 3 4
  let r = $rlist[$k]*1e-3
  let want = $wlist[$k]
  let xs = v(x{$k}.xcmp.xp) - v(x{$k}.xcmp.xn)
  let ax = abs(xs)
* the decision's moment: X and Y part by 0.3 V; the kick: the plates' differential excursion
* before it, its peak (dm: a spike of tens of ps, which the 20 ps ceiling samples a little low) and
* its mean (da: what the comparator integrates)
  meas tran ts when ax=0.3 cross=1
  let de = v(p$k) - v(n$k) - r
  let dd = abs(de)
  meas tran dm max dd from=5e-9 to=$&ts
  meas tran da avg de from=5e-9 to=$&ts
  if dm > dmmax
    let dmmax = dm
  end
  if abs(da) > damax
    let damax = abs(da)
  end
* read 20 ns after the clock: decided and latched at every corner
  meas tran o find v(o$k) at=25e-9
  let got = 0
  if o > 0.5*vdd_v
    let got = 1
  end
  let wrong = wrong + abs(got - want)
  let rmv = r*1000
  let dm_mv = dm*1000
  let da_mv = da*1000
  echo "case $k residue $&rmv mV: decision $&got (wanted $&want), kick peak $&dm_mv mV, mean $&da_mv mV"
end
let kick_dm_mv = dmmax*1000
* kick_wrong: wrong decisions of the four
echo "kick_wrong = $&wrong"
echo "kick_dm_mv = $&kick_dm_mv"
let kick_avg_mv = damax*1000
echo "kick_avg_mv = $&kick_avg_mv"
.endc
.end
