bulrush_bootstrap block bench: on resistance, device stress, hold droop, energy, power-down current
* IN from an ideal source behind 100 ohm, OUT loaded with 5.2 pF (the array's top plate, bench side).
* Conversions of 1 us (12 clocks of 83.33 ns), SMP high 166.7 ns from 100 ns into each:
*   k = 0..4 : IN = 0, 0.3, 0.6, 0.9, 1.2 V (changed in hold).  80 ns into each track a 20 uA
*              test current is pushed into OUT for 80 ns; Ron = change of v(OUT)-v(IN) / 20 uA,
*              taken 75 ns and 158 ns into the track (boost settled, tau of OUT about 2 ns).
*   k = 5    : IN = 0 V with the top plate starting from 1.2 V (full-scale step down).
*   k = 6    : IN = 1.2 V with the top plate starting from 0 V (full-scale step up): the main
*              switch's largest Vgd, IN + boost - OUT(previous), in the converter's worst case.
*   k = 7    : track IN = 0.6 V, hold; IN falls to 0 V 23 ns later; droop over 25 clocks (2.1 us)
*              from 33 ns after the end of tracking.
*   then     : track IN = 0.6 V at 9.5 us, hold; IN rises to 1.2 V; droop likewise; SMP stays low
*              2.33 us to the end (13 us): i_pd_ua = VDD current averaged over 12..13 us.
* e_cycle_pj: VDD energy over conversions k = 1..4, divided by 4.
* vgs/vgd/vds_max_v: largest magnitude over all 16 MOSFETs and the whole run (every input level,
* both full-scale steps, track, hold and both edges).
.include cir/bulrush_bootstrap.sp

.param tc = 1u
Vdd vdd 0 {vdd}
Vsmp smp 0 pwl(0 0 100n 0 101n {vdd} 266.7n {vdd} 267.7n 0
+ 1100n 0 1101n {vdd} 1266.7n {vdd} 1267.7n 0 2100n 0 2101n {vdd} 2266.7n {vdd} 2267.7n 0
+ 3100n 0 3101n {vdd} 3266.7n {vdd} 3267.7n 0 4100n 0 4101n {vdd} 4266.7n {vdd} 4267.7n 0
+ 5100n 0 5101n {vdd} 5266.7n {vdd} 5267.7n 0 6100n 0 6101n {vdd} 6266.7n {vdd} 6267.7n 0
+ 7100n 0 7101n {vdd} 7266.7n {vdd} 7267.7n 0 9500n 0 9501n {vdd} 9666.7n {vdd} 9667.7n 0)
Vin ins 0 pwl(0 0 600n 0 601n 0.3 1600n 0.3 1601n 0.6 2600n 0.6 2601n 0.9 3600n 0.9 3601n 1.2
+ 4600n 1.2 4601n 0 5600n 0 5601n 1.2 6600n 1.2 6601n 0.6 7290n 0.6 7291n 0
+ 9420n 0 9421n 0.6 9690n 0.6 9691n 1.2)
Rin ins in 100
Itst 0 out pwl(0 0 180n 0 181n 20u 260n 20u 261n 0 1180n 0 1181n 20u 1260n 20u 1261n 0
+ 2180n 0 2181n 20u 2260n 20u 2261n 0 3180n 0 3181n 20u 3260n 20u 3261n 0
+ 4180n 0 4181n 20u 4260n 20u 4261n 0)
Cl out 0 5.2p

X1 in out smp vdd 0 bulrush_bootstrap

Bsw vsw 0 V = v(out) - v(in)
.save v(vsw) v(in) v(out) v(smp) v(vdd) i(vdd)
.save v(x1.smpf) v(x1.sb) v(x1.sp) v(x1.sbd) v(x1.sbs) v(x1.g) v(x1.ct) v(x1.cb) v(x1.n)
* Gear integration: the trapezoidal rule rings on the small driver nodes and shows 0.2 V of false
* overshoot in the stress figures.  Step 0.05 ns: at ff_hot the stress figures move by under 0.5 mV
* from 0.05 to 0.01 ns, while 0.2 ns misread them by 5 mV (the SMP buffers' edges are 0.5 to 1.6 ns).
.options method=gear
.control
set num_threads=1
tran 0.05n 13u 0 0.05n

let rmax = 0
let rmin = 1e9
let k = 0
while k < 5
  let t1 = k * 1u + 175n
  let t2 = k * 1u + 258n
  meas tran va find v(vsw) at=$&t1
  meas tran vb find v(vsw) at=$&t2
  let r = (vb - va) / 20u
  let lev = k * 0.3
  echo ron at IN = $&lev V: $&r ohm
  if r gt rmax
    let rmax = r
  end
  if r lt rmin
    let rmin = r
  end
  let k = k + 1
end
let ron_max_ohm = rmax
let ron_min_ohm = rmin
echo ron_max_ohm = $&ron_max_ohm
echo ron_min_ohm = $&ron_min_ohm

* device stress over the whole run: elementwise running maximum, max(a,b) = (a+b+|a-b|)/2
* devices as (drain gate source), in the cell's order: Mi1n Mi1p Mi2n Mi2p Mi3n Mi3p Ms MPc MN3 MN3s MPg MNin MPn MNza MNzb MNd
let vz = 0 * v(vdd)
let mgs = abs(v(x1.smpf) - vz)
let y = abs(v(x1.smpf) - v(vdd))
let mgs = 0.5 * (mgs + y + abs(mgs - y))
let y = abs(v(x1.sb) - vz)
let mgs = 0.5 * (mgs + y + abs(mgs - y))
let y = abs(v(x1.sb) - v(vdd))
let mgs = 0.5 * (mgs + y + abs(mgs - y))
let y = abs(v(x1.sp) - vz)
let mgs = 0.5 * (mgs + y + abs(mgs - y))
let y = abs(v(x1.sp) - v(vdd))
let mgs = 0.5 * (mgs + y + abs(mgs - y))
let y = abs(v(x1.g) - v(in))
let mgs = 0.5 * (mgs + y + abs(mgs - y))
let y = abs(v(x1.g) - v(vdd))
let mgs = 0.5 * (mgs + y + abs(mgs - y))
let y = abs(v(x1.sbd) - vz)
let mgs = 0.5 * (mgs + y + abs(mgs - y))
let y = abs(v(x1.sbs) - vz)
let mgs = 0.5 * (mgs + y + abs(mgs - y))
let y = abs(v(x1.n) - v(x1.ct))
let mgs = 0.5 * (mgs + y + abs(mgs - y))
let y = abs(v(x1.g) - v(in))
let mgs = 0.5 * (mgs + y + abs(mgs - y))
let y = abs(v(x1.sp) - v(vdd))
let mgs = 0.5 * (mgs + y + abs(mgs - y))
let y = abs(v(x1.sp) - v(x1.cb))
let mgs = 0.5 * (mgs + y + abs(mgs - y))
let y = abs(v(x1.g) - v(x1.cb))
let mgs = 0.5 * (mgs + y + abs(mgs - y))
let y = abs(v(x1.n) - v(x1.cb))
let mgs = 0.5 * (mgs + y + abs(mgs - y))
let vgs_max_v = vecmax(mgs)
echo vgs_max_v = $&vgs_max_v
let mgd = abs(v(x1.smpf) - v(x1.sb))
let y = abs(v(x1.smpf) - v(x1.sb))
let mgd = 0.5 * (mgd + y + abs(mgd - y))
let y = abs(v(x1.sb) - v(x1.sp))
let mgd = 0.5 * (mgd + y + abs(mgd - y))
let y = abs(v(x1.sb) - v(x1.sp))
let mgd = 0.5 * (mgd + y + abs(mgd - y))
let y = abs(v(x1.sp) - v(x1.sbd))
let mgd = 0.5 * (mgd + y + abs(mgd - y))
let y = abs(v(x1.sp) - v(x1.sbd))
let mgd = 0.5 * (mgd + y + abs(mgd - y))
let y = abs(v(x1.g) - v(out))
let mgd = 0.5 * (mgd + y + abs(mgd - y))
let y = abs(v(x1.g) - v(x1.ct))
let mgd = 0.5 * (mgd + y + abs(mgd - y))
let y = abs(v(x1.sbd) - v(x1.cb))
let mgd = 0.5 * (mgd + y + abs(mgd - y))
let y = abs(v(x1.sbs) - v(x1.cb))
let mgd = 0.5 * (mgd + y + abs(mgd - y))
let y = abs(v(x1.n) - v(x1.g))
let mgd = 0.5 * (mgd + y + abs(mgd - y))
let y = abs(v(x1.g) - v(x1.cb))
let mgd = 0.5 * (mgd + y + abs(mgd - y))
let y = abs(v(x1.sp) - v(x1.n))
let mgd = 0.5 * (mgd + y + abs(mgd - y))
let y = abs(v(x1.sp) - v(x1.n))
let mgd = 0.5 * (mgd + y + abs(mgd - y))
let y = abs(v(x1.g) - v(x1.n))
let mgd = 0.5 * (mgd + y + abs(mgd - y))
let y = abs(v(x1.n) - v(x1.g))
let mgd = 0.5 * (mgd + y + abs(mgd - y))
let vgd_max_v = vecmax(mgd)
echo vgd_max_v = $&vgd_max_v
let mds = abs(v(x1.sb) - vz)
let y = abs(v(x1.sb) - v(vdd))
let mds = 0.5 * (mds + y + abs(mds - y))
let y = abs(v(x1.sp) - vz)
let mds = 0.5 * (mds + y + abs(mds - y))
let y = abs(v(x1.sp) - v(vdd))
let mds = 0.5 * (mds + y + abs(mds - y))
let y = abs(v(x1.sbd) - vz)
let mds = 0.5 * (mds + y + abs(mds - y))
let y = abs(v(x1.sbd) - v(vdd))
let mds = 0.5 * (mds + y + abs(mds - y))
let y = abs(v(out) - v(in))
let mds = 0.5 * (mds + y + abs(mds - y))
let y = abs(v(x1.ct) - v(vdd))
let mds = 0.5 * (mds + y + abs(mds - y))
let y = abs(v(x1.cb) - vz)
let mds = 0.5 * (mds + y + abs(mds - y))
let y = abs(v(x1.cb) - vz)
let mds = 0.5 * (mds + y + abs(mds - y))
let y = abs(v(x1.g) - v(x1.ct))
let mds = 0.5 * (mds + y + abs(mds - y))
let y = abs(v(x1.cb) - v(in))
let mds = 0.5 * (mds + y + abs(mds - y))
let y = abs(v(x1.n) - v(vdd))
let mds = 0.5 * (mds + y + abs(mds - y))
let y = abs(v(x1.n) - v(x1.cb))
let mds = 0.5 * (mds + y + abs(mds - y))
let y = abs(v(x1.n) - v(x1.cb))
let mds = 0.5 * (mds + y + abs(mds - y))
let y = abs(v(x1.g) - v(x1.cb))
let mds = 0.5 * (mds + y + abs(mds - y))
let vds_max_v = vecmax(mds)
echo vds_max_v = $&vds_max_v
* per-device maxima, for the log
let a1 = vecmax(abs(v(x1.smpf) - vz))
let a2 = vecmax(abs(v(x1.smpf) - v(x1.sb)))
let a3 = vecmax(abs(v(x1.sb) - vz))
echo Mi1n: vgs $&a1 vgd $&a2 vds $&a3
let a1 = vecmax(abs(v(x1.smpf) - v(vdd)))
let a2 = vecmax(abs(v(x1.smpf) - v(x1.sb)))
let a3 = vecmax(abs(v(x1.sb) - v(vdd)))
echo Mi1p: vgs $&a1 vgd $&a2 vds $&a3
let a1 = vecmax(abs(v(x1.sb) - vz))
let a2 = vecmax(abs(v(x1.sb) - v(x1.sp)))
let a3 = vecmax(abs(v(x1.sp) - vz))
echo Mi2n: vgs $&a1 vgd $&a2 vds $&a3
let a1 = vecmax(abs(v(x1.sb) - v(vdd)))
let a2 = vecmax(abs(v(x1.sb) - v(x1.sp)))
let a3 = vecmax(abs(v(x1.sp) - v(vdd)))
echo Mi2p: vgs $&a1 vgd $&a2 vds $&a3
let a1 = vecmax(abs(v(x1.sp) - vz))
let a2 = vecmax(abs(v(x1.sp) - v(x1.sbd)))
let a3 = vecmax(abs(v(x1.sbd) - vz))
echo Mi3n: vgs $&a1 vgd $&a2 vds $&a3
let a1 = vecmax(abs(v(x1.sp) - v(vdd)))
let a2 = vecmax(abs(v(x1.sp) - v(x1.sbd)))
let a3 = vecmax(abs(v(x1.sbd) - v(vdd)))
echo Mi3p: vgs $&a1 vgd $&a2 vds $&a3
let a1 = vecmax(abs(v(x1.g) - v(in)))
let a2 = vecmax(abs(v(x1.g) - v(out)))
let a3 = vecmax(abs(v(out) - v(in)))
echo Ms: vgs $&a1 vgd $&a2 vds $&a3
let a1 = vecmax(abs(v(x1.g) - v(vdd)))
let a2 = vecmax(abs(v(x1.g) - v(x1.ct)))
let a3 = vecmax(abs(v(x1.ct) - v(vdd)))
echo MPc: vgs $&a1 vgd $&a2 vds $&a3
let a1 = vecmax(abs(v(x1.sbd) - vz))
let a2 = vecmax(abs(v(x1.sbd) - v(x1.cb)))
let a3 = vecmax(abs(v(x1.cb) - vz))
echo MN3: vgs $&a1 vgd $&a2 vds $&a3
let a1 = vecmax(abs(v(x1.sbs) - vz))
let a2 = vecmax(abs(v(x1.sbs) - v(x1.cb)))
let a3 = vecmax(abs(v(x1.cb) - vz))
echo MN3s: vgs $&a1 vgd $&a2 vds $&a3
let a1 = vecmax(abs(v(x1.n) - v(x1.ct)))
let a2 = vecmax(abs(v(x1.n) - v(x1.g)))
let a3 = vecmax(abs(v(x1.g) - v(x1.ct)))
echo MPg: vgs $&a1 vgd $&a2 vds $&a3
let a1 = vecmax(abs(v(x1.g) - v(in)))
let a2 = vecmax(abs(v(x1.g) - v(x1.cb)))
let a3 = vecmax(abs(v(x1.cb) - v(in)))
echo MNin: vgs $&a1 vgd $&a2 vds $&a3
let a1 = vecmax(abs(v(x1.sp) - v(vdd)))
let a2 = vecmax(abs(v(x1.sp) - v(x1.n)))
let a3 = vecmax(abs(v(x1.n) - v(vdd)))
echo MPn: vgs $&a1 vgd $&a2 vds $&a3
let a1 = vecmax(abs(v(x1.sp) - v(x1.cb)))
let a2 = vecmax(abs(v(x1.sp) - v(x1.n)))
let a3 = vecmax(abs(v(x1.n) - v(x1.cb)))
echo MNza: vgs $&a1 vgd $&a2 vds $&a3
let a1 = vecmax(abs(v(x1.g) - v(x1.cb)))
let a2 = vecmax(abs(v(x1.g) - v(x1.n)))
let a3 = vecmax(abs(v(x1.n) - v(x1.cb)))
echo MNzb: vgs $&a1 vgd $&a2 vds $&a3
let a1 = vecmax(abs(v(x1.n) - v(x1.cb)))
let a2 = vecmax(abs(v(x1.n) - v(x1.g)))
let a3 = vecmax(abs(v(x1.g) - v(x1.cb)))
echo MNd: vgs $&a1 vgd $&a2 vds $&a3
* hold droop over 25 clocks, IN at 0 V and at 1.2 V, top plate near 0.6 V
meas tran vh0a find v(out) at=7300n
meas tran vh0b find v(out) at=9400n
meas tran vh1a find v(out) at=9700n
meas tran vh1b find v(out) at=11800n
let d0 = abs(vh0b - vh0a)
let d1 = abs(vh1b - vh1a)
let droop_in0_mv = d0 * 1e3
let droop_in12_mv = d1 * 1e3
echo droop_in0_mv = $&droop_in0_mv
echo droop_in12_mv = $&droop_in12_mv
let dm = 0.5 * (d0 + d1 + abs(d0 - d1))
let droop_lsb = dm / 2.34e-3
echo droop_lsb = $&droop_lsb

* energy from VDD per conversion (k = 1..4), and power-down current
meas tran qdd integ i(vdd) from=1u to=5u
let vddv = v(vdd)[0]
let e_cycle_pj = -qdd * vddv * 1e12 / 4
echo e_cycle_pj = $&e_cycle_pj
meas tran ipd avg i(vdd) from=12u to=13u
let i_pd_ua = -ipd * 1e6
if i_pd_ua lt 0
  let i_pd_ua = 0
end
echo i_pd_ua = $&i_pd_ua
.endc
.end
