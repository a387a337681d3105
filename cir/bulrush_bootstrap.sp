* bulrush_bootstrap: bootstrapped NMOS sampling switch, one a side of bulrush-adc
*
* SMP = 1: track.  The boot capacitor Cb (charged to VDD) is put between the input side (bottom,
*          node cb) and the gate of the main switch (top, node ct, via MPg).  Cx, from g to cb,
*          is discharged in hold (g = cb = VSS) and shares Cb's charge in track, so
*          Vgs = VDD x Cb/(Cb + Cx + gate parasitics), about 0.84 VDD, for any input: the gate
*          rises to IN + 0.84 VDD, 0.3 V below the 1.98 V stress limit at ff_hot.
* SMP = 0: hold, and power-down.  The gate g is held at VSS by the cascode MNg1/MNg2; the boot
*          capacitor is recharged to VDD (MPc from VDD to ct, MN3/MN3s from cb to VSS).  Static:
*          only leakage flows.
* Soft start.  At the start of tracking the top plate (OUT) holds the previous sample, anywhere in
* 0..1.2 V, and IN can be at the other end.  g first rises to the boost alone (cb held at VSS by
* MN3s), so the switch turns on with Vgd <= boost and OUT follows IN up to about g - Vth; MN3s
* lets go about 2 ns later (sbs falls slowly through MI4r), and cb then climbs to IN through the
* weak MNin (tau a few ns, against 1.5 ns for OUT), so g - OUT stays within boost + 0.1 V.
* Order at the end of tracking: g falls first (MNg2 on sb); cb is grounded two inverters later
* (MN3 on sbd), after g has passed below IN + Vth, so the input is not loaded while the switch
* still conducts.
* Boot capacitor: cap_mim_m3_1 12 x 12 um (12.15 um effective, about 0.3 pF), top plate (c0) on ct,
* where the boost needs the lower parasitic, bottom (c1) on cb, which the input drives.  MiM rather
* than a MOS capacitor: its value holds at any bias, and ct, 3 V above the substrate, meets no
* thin oxide to the bulk.  Cx is MiM too, so the ratio holds over the cap corners.
* Main switch: nfet_01v8 5/0.15: about 300 ohm at IN = 1.2 V, ss_cold, with the 0.84 VDD boost
* (tau = 400 ohm x 5.2 pF against 167 ns of tracking); small for its channel charge.
* PMOS on ct share an n-well tied to ct (the highest node), so no junction forward-biases.
* PMOS use L >= 0.25 um where they stand off VDD in hold: a 0.15 um pfet_01v8 leaks about 50 nA/um
* at ff_hot.

.subckt bulrush_bootstrap IN OUT SMP VDD VSS
* SMP buffers (the sequencer's bridge sees only XMi1's gates)
XMi1n sb SMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: less Miller kick from the 1 ns SMP edge into sb
XMi1p sb SMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for hole mobility; L 0.25 for leakage
XMi2n sp sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives MNza, XMi3, XMi4; holds sp against MNza's kick
XMi2p sp sb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x for hole mobility
XMi3n sbd sp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sb delayed two stages: grounds cb after g is low
XMi3p sbd sp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for hole mobility
* slow-falling copy of sbd: keeps cb at VSS about 2 ns into tracking (soft start)
XMi4p sbs sp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast rise at the end of tracking
XMi4n sbs sp m4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ short switch: small Miller kick from sp into sbs
XMi4r m4 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ always on, about 30 kohm: with XCs a fall of about 2 ns at ff_hot
XCs sbs VSS sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ about 30 fF: sets the fall with MI4r

* main switch
XMs OUT g IN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Ron about 300 ohm at ss_cold; small for charge injection

* boot capacitor, top plate on ct; ratio capacitor, top plate on g
XCb ct cb sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF: about 6x Cx + gate parasitics
XCx g cb sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 $ 49 fF: with about 16 fF of parasitics, boost = 0.82..0.85 VDD

* recharge in hold
XMPc ct g VDD ct sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ on while g = 0; 800 ns to recharge, so small
XMN3 cb sbd VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ grounds cb at the end of tracking against the drag of ct and g (about 1 mA)
XMN3s cb sbs VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds cb while g takes its first charge; lets go late

* boot capacitor onto the gate in track
XMPg g n ct ct sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ charges g and Cx to the boost in about 1 ns; L 0.25: stands off VDD in hold
XMNin cb g IN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak (about 30 kohm): cb, and with it g, climbs to IN in a few ns (soft start)
* gate n of MPg: ct in hold (MPz), cb in track (MNzb, started by MNza)
XMPz n g ct ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak: MNza wins the start of tracking
XMNza n sp cb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ starts tracking: pulls n down against MPz (0.42/0.5)
XMNzb n g cb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds n at cb once g is high (full Vgs = boost)

* gate pull-down in hold; MNg1 keeps Vds of MNg2 under VDD when g is boosted
XMNg1 g VDD x VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, gate at VDD; 2x MNg2 so x does not run ahead of g (Vds of MNg1 at ss_cold)
XMNg2 x sb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends tracking: g from 2.9 V to 0 in about 0.4 ns
XMPx x sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds x at VDD in track against the coupling of g's rise
.ends bulrush_bootstrap
