* bulrush_bootstrap: bootstrapped NMOS sampling switch, one a side of bulrush-adc
* OUT is the array's top plate; SMP = 1 tracks with the gate boosted to about IN + 0.8 VDD,
* SMP = 0 holds (and is power-down) with the gate at the boot capacitor's bottom plate, cb = VSS.
.subckt bulrush_bootstrap IN OUT SMP VDD VSS
* SMP FILTER. At ff_hot VDD (1.98 V) is the stress limit itself, so a node that rings past its
* rail overstresses the device across it; the ring is the Miller kick of each driver's own gate
* edge, so the sequencer's 1 ns SMP edge is slowed here and each logic node loaded or its driver
* kept small (design note *bootstrap: device stress at ff_hot, the bottom plate and the edges*)
XRf SMP smpf VSS sky130_fd_pr__res_high_po w=0.35 l=21 $ about 20 kohm
XCf smpf VSS sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 $ 49 fF: smpf edge 2.6 ns (10-90 %, tt)
* SMP BUFFERS: sb = not SMP, sp = SMP, sbd = not SMP. PMOS that hold a node at VDD have L = 0.15:
* a lone inverter on a 1 ns edge at ff_hot rings 5.8 mV past VDD, against 14 mV at 0.25 um.
XMi1n sb smpf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: small Miller kick into sb
XMi1p sb smpf VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for hole mobility
XMi2n sp sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, with Csp: sp's edges 0.7 to 0.9 ns at tt
XMi2p sp sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for hole mobility
XCsp sp VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 55 fF: slows sp, whose edge kicks n and sbd
XMi3n sbd sp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sbd on the same stage as n: cb and g let go together
XMi3p sbd sp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for hole mobility
* SOFT-START DELAY: sbs follows sb through Rs into Cs (no MOSFET drives it, so it cannot ring).
* At the start of tracking OUT holds the last sample, anywhere in 0..1.2 V, and IN can be at the
* other end: g first rises to the boost alone while MN3s holds cb at VSS (tau 4.4 to 6.9 ns), so
* the switch turns on with Vgd <= boost; then cb climbs to IN through MNin and g - OUT stays
* within the boost.
XRs sb sbs VSS sky130_fd_pr__res_high_po w=0.35 l=80 $ about 75 kohm
XCs sbs VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 $ 62 fF: tau 5.6 ns at tt; MN3s holds cb while g rises

* MAIN SWITCH: tau = 400 ohm x 5.2 pF at ss_cold against 167 ns of tracking
XMs OUT g IN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ Ron about 300 ohm at ss_cold; small for charge injection

* BOOT CAPACITOR, top plate (c0) on ct, where the boost needs the lower parasitic, bottom (c1) on
* cb, which the input drives. MiM, not a MOS capacitor: its value holds at any bias, and ct, 3 V
* above the substrate, meets no thin oxide to the bulk. Cx (g to cb) is discharged in hold and
* shares Cb's charge in track: Vgs = VDD x Cb/(Cb + Cx + gate parasitics) for any input; MiM too,
* so the ratio holds over the cap corners.
XCb ct cb sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF: about 4x Cx + gate parasitics
XCx g cb sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 $ 49 fF: with the gate parasitics, boost = 0.80..0.81 VDD

* RECHARGE IN HOLD. The PMOS on ct share an n-well tied to ct, the highest node in track; early
* in hold, while MPc recharges it, ct sits up to 0.4 V below VDD (ff_hot), a diode drop under
* MPc's source. PMOS that stand off a boosted node use L = 0.25 um for leakage.
XMPc ct g VDD ct sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ on while g = 0; 800 ns to recharge, so small
XMN3 cb sbd VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ grounds cb at the end of tracking; g follows through MNd, ct through Cb
XMN3s cb sbs VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds cb while g takes its charge (Cgate x dg/dt), lets go with sbs

* BOOT CAPACITOR ONTO THE GATE IN TRACK
XMPg g n ct ct sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ g to 90 % of the boost in 1.1 ns (2.2 at ss_cold), while MN3s still holds cb; L 0.25: stands off VDD in hold
XMNin cb g IN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak (about 30 kohm): cb, and with it g, climbs to IN in a few ns (soft start)
* GATE n OF MPg: VDD in hold (MPn), cb in track (MNza starts, MNzb holds)
XMPn n sp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ ends tracking: n up in 0.24 ns at tt, against MNzb
XMNza n sp cb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ starts tracking: n to cb, MPg on, MNd off
XMNzb n g cb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeps n at cb once g is high; long, so MPn wins at the end of tracking
* GATE DISCHARGE INTO THE BOTTOM PLATE. The gate is never pulled to VSS on its own: that dragged
* ct through MPg, and cb through Cb, to 0.42 V below VSS. MN3 grounds cb and, on the same edge,
* MPn lifts n: MPg turns off and MNd on, so g, ct and cb discharge only into cb and through MN3.
XMNd g n cb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Vgs = boost when n rises: g down in 0.34 ns at tt; ties g to cb in hold
.ends bulrush_bootstrap
