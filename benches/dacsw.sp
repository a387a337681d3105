bulrush_dacsw block bench: cap-9 steps into the array as load, energy, power-down current, overlap
* VREF and VCM are ideal sources behind rsrc = 50 ohm; VDD is ideal.  Each plate BPk/BNk has its
* 2^(k-1) x 10.1 fF (cap 0: 10.1 fF) to the top node of its side, plus 3% of that to ground for the
* bottom-plate parasitic; each top node has 50 fF of wiring to ground and a 1 Tohm bleed to 0.6 V so
* that the operating point exists (tau 5 s: no effect in the run).  Plain capacitors, bench side.
* Sequence on cap 9 (others at VCM): +1 at 20 ns, reset at 120 ns, -1 at 220 ns, reset at 320 ns;
* then every control low (power-down) to 2.5 us.
* t_settle_ns: worst time from a control edge's start to |v(TP)-v(TN) - final| staying within
*              0.59 mV (0.25 LSB), final = the value 95 ns after the edge (run 1, 50 ps steps).
* i_pd_ua:     run 2 (coarse steps), VDD, VREF and VCM delivered currents averaged on their own
*              over 1.5..2.5 us, a sinking source counted zero, summed.
* overlap_ns:  time during which two switches of one cap-9 plate conduct together, from the gates:
*              an NMOS counts as conducting with its gate above 0.3 V, a VREF PMOS with its gate
*              below VREF - 0.3 V (both under the devices' thresholds: a pessimistic count).
.include cir/bulrush_dacsw.sp

.param cu = 10.1f
Vdd vdd 0 {vdd}
Vrefs refs 0 {vref}
.param rsrc = 50 $ VREF and VCM source resistance (the row's 50 ohm; --at rsrc= runs the accepted 0.5 to 200 ohm)
Rref refs vref {rsrc}
Vcms cms 0 {vcm}
Rcm cms vcm {rsrc}
Vtb tb 0 0.6

Vdp9 dp9 0 pwl(0 0 20n 0 21n {vdd} 120n {vdd} 121n 0)
Vdn9 dn9 0 pwl(0 0 220n 0 221n {vdd} 320n {vdd} 321n 0)
Vlo lo 0 0

X1 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ dp9 lo lo lo lo lo lo lo lo lo dn9 lo lo lo lo lo lo lo lo lo vref vcm vdd 0 bulrush_dacsw

* the array as load, P side
Cp9 bp9 tp {256*cu}
Cp8 bp8 tp {128*cu}
Cp7 bp7 tp {64*cu}
Cp6 bp6 tp {32*cu}
Cp5 bp5 tp {16*cu}
Cp4 bp4 tp {8*cu}
Cp3 bp3 tp {4*cu}
Cp2 bp2 tp {2*cu}
Cp1 bp1 tp {cu}
Cp0 bp0 tp {cu}
Cgp9 bp9 0 {0.03*256*cu}
Cgp8 bp8 0 {0.03*128*cu}
Cgp7 bp7 0 {0.03*64*cu}
Cgp6 bp6 0 {0.03*32*cu}
Cgp5 bp5 0 {0.03*16*cu}
Cgp4 bp4 0 {0.03*8*cu}
Cgp3 bp3 0 {0.03*4*cu}
Cgp2 bp2 0 {0.03*2*cu}
Cgp1 bp1 0 {0.03*cu}
Cgp0 bp0 0 {0.03*cu}
Ctp tp 0 50f
Rtp tp tb 1e12
* N side
Cn9 bn9 tn {256*cu}
Cn8 bn8 tn {128*cu}
Cn7 bn7 tn {64*cu}
Cn6 bn6 tn {32*cu}
Cn5 bn5 tn {16*cu}
Cn4 bn4 tn {8*cu}
Cn3 bn3 tn {4*cu}
Cn2 bn2 tn {2*cu}
Cn1 bn1 tn {cu}
Cn0 bn0 tn {cu}
Cgn9 bn9 0 {0.03*256*cu}
Cgn8 bn8 0 {0.03*128*cu}
Cgn7 bn7 0 {0.03*64*cu}
Cgn6 bn6 0 {0.03*32*cu}
Cgn5 bn5 0 {0.03*16*cu}
Cgn4 bn4 0 {0.03*8*cu}
Cgn3 bn3 0 {0.03*4*cu}
Cgn2 bn2 0 {0.03*2*cu}
Cgn1 bn1 0 {0.03*cu}
Cgn0 bn0 0 {0.03*cu}
Ctn tn 0 50f
Rtn tn tb 1e12

* overlap flags of the cap-9 plates (1 while two switches of one plate conduct)
Bovp ovp 0 V = u(v(x1.x9.ga)-0.3)*u(v(x1.x9.gc)-0.3) + u(v(x1.x9.ga)-0.3)*u({vref}-0.3-v(x1.x9.gbn))
+ + u(v(x1.x9.gc)-0.3)*u({vref}-0.3-v(x1.x9.gbn))
Bovn ovn 0 V = u(v(x1.x9.gb)-0.3)*u(v(x1.x9.gc)-0.3) + u(v(x1.x9.gb)-0.3)*u({vref}-0.3-v(x1.x9.gan))
+ + u(v(x1.x9.gc)-0.3)*u({vref}-0.3-v(x1.x9.gan))

Bvd vd 0 V = v(tp) - v(tn)
.save v(x1.x9.ga) v(x1.x9.gc) v(x1.x9.gbn)
.save v(vdd) v(vd) v(tp) v(tn) v(ovp) v(ovn) i(vdd) i(vrefs) i(vcms) v(bp9) v(bn9)
.control
set num_threads=1
tran 50p 420n 0 50p
let vd = v(vd)
let tol = 0.59e-3
let tworst = 0
let ed = vector(4)
let ed[0] = 20e-9
let ed[1] = 120e-9
let ed[2] = 220e-9
let ed[3] = 320e-9
let k = 0
while k < 4
  let t0 = ed[k]
  let t1 = ed[k] + 95e-9
  let win = (time ge t0) * (time le t1)
  meas tran vf find v(vd) at=$&t1
  let bad = win * (abs(vd - vf) gt tol)
  let tlast = vecmax(bad * time) - t0
  echo edge $&k: final $&vf V, settled after $&tlast s
  if tlast gt tworst
    let tworst = tlast
  end
  let k = k + 1
end
let t_settle_ns = tworst * 1e9
echo t_settle_ns = $&t_settle_ns

meas tran qdd integ i(vdd) from=0 to=420n
let vddv = v(vdd)[0]
let e_conv_pj = -qdd * vddv * 1e12
echo e_conv_pj = $&e_conv_pj
meas tran ovpi integ v(ovp) from=0 to=420n
meas tran ovni integ v(ovn) from=0 to=420n
let overlap_ns = (ovpi + ovni) * 1e9
echo overlap_ns = $&overlap_ns
* dead time on BP9 at the +1 move (VCM NMOS off -> ground NMOS on) and at its reset (ground off ->
* VCM on), gate crossings of 0.3 V
meas tran tcoff when v(x1.x9.gc)=0.3 fall=1
meas tran tgon when v(x1.x9.ga)=0.3 rise=1
meas tran tgoff when v(x1.x9.ga)=0.3 fall=1
meas tran tcon when v(x1.x9.gc)=0.3 rise=1
let dead_make_ns = (tgon - tcoff) * 1e9
let dead_reset_ns = (tcon - tgoff) * 1e9
let delay_on_ns = (tgon - 20.5e-9) * 1e9
echo dead_make_ns = $&dead_make_ns
echo dead_reset_ns = $&dead_reset_ns
echo delay_on_ns = $&delay_on_ns

* second run: the same deck, coarse steps; every control is low after 321 ns (power-down)
reset
tran 10n 2.5u
meas tran idd avg i(vdd) from=1.5u to=2.5u
meas tran iref avg i(vrefs) from=1.5u to=2.5u
meas tran icm avg i(vcms) from=1.5u to=2.5u
let idd_ua = -idd * 1e6
let iref_ua = -iref * 1e6
let icm_ua = -icm * 1e6
if idd_ua lt 0
  let idd_ua = 0
end
if iref_ua lt 0
  let iref_ua = 0
end
if icm_ua lt 0
  let icm_ua = 0
end
let i_pd_ua = idd_ua + iref_ua + icm_ua
echo i_pd_vdd_ua = $&idd_ua
echo i_pd_vref_ua = $&iref_ua
echo i_pd_vcm_ua = $&icm_ua
echo i_pd_ua = $&i_pd_ua
.endc
.end
