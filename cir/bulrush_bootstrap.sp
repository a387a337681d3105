* bulrush_bootstrap: bootstrapped NMOS sampling switch, one a side of bulrush-adc
*
* SMP = 1: track.  The boot capacitor CB0 (charged to VDD) is put between the input (bottom, node
*          cb) and the gate of the main switch (top, node ct, via MPg), so Vgs = VDD x CB0/(CB0 +
*          gate parasitics), about 0.9 VDD, for any input.
* SMP = 0: hold, and power-down.  The gate g is held at VSS by the cascode MNg1/MNg2; the boot
*          capacitor is recharged to VDD (MPc from VDD to ct, MN3a/MN3b from cb to VSS).  Static:
*          only leakage flows.
* Order at the end of tracking: g falls first (MNg2 on sb); cb is grounded one inverter later
* (MN3b on sbd), after g has passed below IN + Vth, so the input is not loaded while the switch
* still conducts.
* Boot capacitor: cap_mim_m3_1 12 x 12 um (12.15 um effective, about 0.3 pF), top plate (c0) on ct,
* where the boost needs the lower parasitic, bottom (c1) on cb, which the input drives.  MiM rather
* than a MOS capacitor: its value holds at any bias, and ct, 3.2 V above the substrate, meets no
* thin oxide to the bulk.
* Main switch: nfet_01v8 8/0.15: about 250 ohm at IN = 1.2 V, ss_cold (body effect raises Vth),
* and 0.4 nA of off leakage at ff_hot (0.15 mV of droop in 2.1 us on 5.2 pF).
* PMOS on ct share an n-well tied to ct (the highest node), so no junction forward-biases.
* PMOS use L >= 0.25 um where they stand off VDD in hold: a 0.15 um pfet_01v8 leaks about 50 nA/um
* at ff_hot.

.subckt bulrush_bootstrap IN OUT SMP VDD VSS
* SMP buffers (the sequencer's bridge sees only XMi1's gates)
XMi1n sb SMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives MNg2, MN3a, XMi2
XMi1p sb SMP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ fast rise: ends tracking; L 0.25 for leakage
XMi2n sp sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives MNza and XMi3
XMi2p sp sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for hole mobility
XMi3n sbd sp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sb delayed two stages: grounds cb late
XMi3p sbd sp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for hole mobility

* main switch
XMs OUT g IN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron <= ~250 ohm at ss_cold; leakage sets the upper bound

* boot capacitor, top plate on ct
XCb ct cb sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF: about 10x the gate-side parasitics, boost about 0.9 VDD

* recharge in hold
XMPc ct g VDD ct sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ on while g = 0; 800 ns to recharge, so small
XMN3a cb sb n3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cb to VSS: off at once when tracking starts
XMN3b n3 sbd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on two stages late when tracking ends

* boot capacitor onto the gate in track
XMPg g n ct ct sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges g (about 30 fF) in < 1 ns; L 0.25: stands off VDD in hold
XMNin cb g IN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cb follows the input: Vgs = boost
* gate n of MPg: ct in hold (MPz), cb in track (MNzb, started by MNza)
XMPz n g ct ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak: MNza wins the start of tracking
XMNza n sp cb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts tracking: pulls n down against MPz
XMNzb n g cb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds n at cb once g is high (full Vgs = boost)

* gate pull-down in hold; MNg1 keeps Vds of MNg2 under VDD when g is boosted
XMNg1 g VDD x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, gate at VDD
XMNg2 x sb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends tracking: g from 3 V to 0 in about 0.2 ns
.ends bulrush_bootstrap
