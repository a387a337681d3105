* bulrush_bootstrap: bootstrapped NMOS sampling switch, one a side of bulrush-adc
*
* SMP = 1: track.  The boot capacitor CB0 (charged to VDD) is put between the input (bottom, node
*          cb) and the gate of the main switch (top, node ct, via MPg), so Vgs = VDD x CB0/(CB0 +
*          gate parasitics), about 0.9 VDD, for any input.
* SMP = 0: hold, and power-down.  The gate g is held at VSS by the cascode MNg1/MNg2; the boot
*          capacitor is recharged to VDD (MPc from VDD to ct, MN3a/MN3b from cb to VSS).  Static:
*          only leakage flows.
* Order at the end of tracking: g falls first (MNg2 on sb); cb is grounded two inverters later
* (MN3 on sbd), after g has passed below IN + Vth, so the input is not loaded while the switch
* still conducts.  At the start of tracking MN3 lets go two stages late, so cb does not dip below
* VSS while g takes its charge from the boot capacitor; the input sees that overlap at the start
* of tracking only, which the 167 ns of tracking absorb.
* Boot capacitor: cap_mim_m3_1 12 x 12 um (12.15 um effective, about 0.3 pF), top plate (c0) on ct,
* where the boost needs the lower parasitic, bottom (c1) on cb, which the input drives.  MiM rather
* than a MOS capacitor: its value holds at any bias, and ct, 3.2 V above the substrate, meets no
* thin oxide to the bulk.
* Main switch: nfet_01v8 5/0.15: about 200 ohm at IN = 1.2 V, ss_cold (body effect raises Vth);
* smaller than Ron needs would allow (tau = 300 ohm x 5.2 pF against 167 ns of tracking), kept
* small for its channel charge.  Off leakage at ff_hot with 0.6 V across it is a few pA.
* PMOS on ct share an n-well tied to ct (the highest node), so no junction forward-biases.
* PMOS use L >= 0.25 um where they stand off VDD in hold: a 0.15 um pfet_01v8 leaks about 50 nA/um
* at ff_hot.

.subckt bulrush_bootstrap IN OUT SMP VDD VSS
* SMP buffers (the sequencer's bridge sees only XMi1's gates)
XMi1n sb SMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives MNg2, MN3a, XMi2
XMi1p sb SMP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ fast rise: ends tracking; L 0.25 for leakage
XMi2n sp sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives MNza and XMi3; holds sp against MNza's kick
XMi2p sp sb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x for hole mobility
XMi3n sbd sp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sb delayed two stages: grounds cb late
XMi3p sbd sp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for hole mobility

* main switch
XMs OUT g IN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Ron about 200 ohm at ss_cold; small for charge injection

* boot capacitor, top plate on ct
XCb ct cb sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF: about 10x the gate-side parasitics, boost about 0.9 VDD

* recharge in hold
XMPc ct g VDD ct sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ on while g = 0; 800 ns to recharge, so small
XMN3 cb sbd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cb to VSS, two stages after sb: g is low first

* boot capacitor onto the gate in track
XMPg g n ct ct sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ charges g (about 25 fF) in about 2 ns: a slow edge kicks no node past its rail; L 0.25: stands off VDD in hold
XMNin cb g IN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cb follows the input: Vgs = boost
* gate n of MPg: ct in hold (MPz), cb in track (MNzb, started by MNza)
XMPz n g ct ct sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak: MNza wins the start of tracking
XMNza n sp cb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ starts tracking: pulls n down against MPz (0.42/0.5)
XMNzb n g cb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds n at cb once g is high (full Vgs = boost)

* gate pull-down in hold; MNg1 keeps Vds of MNg2 under VDD when g is boosted
XMNg1 g VDD x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, gate at VDD
XMNg2 x sb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends tracking: g from 3 V to 0 in about 0.2 ns
XMPx x sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds x at VDD in track: Vds of MNg1 = IN, of MNg2 = VDD
.ends bulrush_bootstrap
