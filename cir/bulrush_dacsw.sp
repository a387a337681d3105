* bulrush_dacsw: twenty three-level bottom-plate switches of the bulrush-adc array
* One bulrush_dacsw_bit a capacitor k = 9..0 (cap 0 = termination unit), driving BPk and BNk from the
* sequencer's DPk, DNk (0/VDD, gate inputs only): 10 = state +1, 01 = state -1, 00 and 11 = VCM.

* ---- ONE CAPACITOR'S TWO THREE-LEVEL SWITCHES WITH THEIR DRIVERS ----------------------------------
* wg: ground NMOS width, wr: VREF PMOS width, wc: VCM NMOS width, wdn/wdp: last driver stages
.subckt bulrush_dacsw_bit BP BN DP DN VREF VCM VDD VSS wg=0.42 wr=3.1 wc=0.42 wdn=0.42 wdp=0.84
* input inverters (the sequencer's bridges see only these gates and the NAND inputs); logic and
* driver PMOS take L = 0.25 um: at ff_hot a 0.15 um pfet_01v8 leaks about 50 nA/um at Vgs = 0, a
* 0.25 um one 5 pA/um, and no lvt device sits in a driver
XMi1n ndp DP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: loads the bridge little
XMi1p ndp DP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ L 0.25: leakage at ff_hot
XMi2n ndn DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMi2p ndn DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ L 0.25: leakage

* request A (+1: BP to ground, BN to VREF): aq = NAND(DP, ndn, gBn, gCn). Break-before-make: each
* request also needs the other two switch sets off, read back from the last stage of their drivers
* (gBn, gCn high), so a set turns on only after the one it replaces lets go (dead time: one NAND
* and one inverter). Four-high NMOS stack, so twice the width
XMa1 aq DP a1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 4-stack: 2x width
XMa2 a1 ndn a2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 4-stack
XMa3 a2 gBn a3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ B off read-back
XMa4 a3 gCn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ C off read-back
XMa5 aq DP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parallel pull-up, minimum
XMa6 aq ndn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMa7 aq gBn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMa8 aq gCn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
* A driver: NAND -> INV -> gA (BP's ground NMOS, active high) -> INV -> gAn (BN's VREF PMOS,
* active low, and the "off" read-back)
XMa9  gA aq VSS VSS sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58} ps={2*wdn+0.58} $ sized per cap
XMa10 gA aq VDD VDD sky130_fd_pr__pfet_01v8 w={wdp} l=0.25 ad={wdp*0.29} as={wdp*0.29} pd={2*wdp+0.58} ps={2*wdp+0.58} $ 2x for hole mobility
XMa11 gAn gA VSS VSS sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58} ps={2*wdn+0.58} $ pulls the VREF PMOS on
XMa12 gAn gA VDD VDD sky130_fd_pr__pfet_01v8 w={wdp} l=0.25 ad={wdp*0.29} as={wdp*0.29} pd={2*wdp+0.58} ps={2*wdp+0.58} $ gate to VDD: off

* request B (-1: BP to VREF, BN to ground): bq = NAND(DN, ndp, gAn, gCn)
XMb1 bq DN b1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 4-stack: 2x width
XMb2 b1 ndp b2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 4-stack
XMb3 b2 gAn b3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ A off read-back
XMb4 b3 gCn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ C off read-back
XMb5 bq DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMb6 bq ndp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMb7 bq gAn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMb8 bq gCn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
* B driver: gB drives BN's ground NMOS, gBn drives BP's VREF PMOS
XMb9  gB bq VSS VSS sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58} ps={2*wdn+0.58} $ sized per cap
XMb10 gB bq VDD VDD sky130_fd_pr__pfet_01v8 w={wdp} l=0.25 ad={wdp*0.29} as={wdp*0.29} pd={2*wdp+0.58} ps={2*wdp+0.58} $ 2x for hole mobility
XMb11 gBn gB VSS VSS sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58} ps={2*wdn+0.58} $ pulls the VREF PMOS on
XMb12 gBn gB VDD VDD sky130_fd_pr__pfet_01v8 w={wdp} l=0.25 ad={wdp*0.29} as={wdp*0.29} pd={2*wdp+0.58} ps={2*wdp+0.58} $ gate to VDD: off

* request C (0): cq = NOT( gAn . gBn . (DP.DN + ndp.ndn) ), VCM when DP equals DN and A, B are off;
* power-down (every DP = DN = 0) is this state: every plate on VCM, no static path, leakage only
XMc1 cq gAn c1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 4-high path: 2x width
XMc2 c1 gBn c2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 4-high path
XMc3 c2 DP c3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 11 branch
XMc4 c3 DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 11 branch
XMc5 c2 ndp c4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 00 branch
XMc6 c4 ndn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 00 branch
XMc7 cq gAn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ A on: C off
XMc8 cq gBn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ B on: C off
XMc9 cq DP c5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ DP != DN: (DP+DN)(ndp+ndn), 2-stack
XMc10 cq DN c5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2-stack: 2x width
XMc11 c5 ndp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2-stack
XMc12 c5 ndn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2-stack
* C driver: gC drives both VCM NMOS; gCn is the read-back only
XMc13 gC cq VSS VSS sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58} ps={2*wdn+0.58} $ sized per cap
XMc14 gC cq VDD VDD sky130_fd_pr__pfet_01v8 w={wdp} l=0.25 ad={wdp*0.29} as={wdp*0.29} pd={2*wdp+0.58} ps={2*wdp+0.58} $ drives two VCM gates
XMc15 gCn gC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ read-back: two NAND gates only
XMc16 gCn gC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ read-back: minimum

* the six switches (ad/as/pd/ps from the width: 0.29 um diffusions). The comparator's common-mode
* kick leaves the top plates through the array and these switches: in state +1 the P plates return
* through the ground NMOS to VSS, the N plates through the VREF PMOS to the cell's VREF decoupling
* (Cdec), in state -1 the reverse. Unequal returns make the kick differential, so each cap's ground NMOS
* has the small-signal on-resistance of its VREF PMOS at tt (ratio within about +-7% over the
* corners: NMOS Vgs = VDD and the lvt PMOS's Vt move together). The lvt switches do not leak in
* power-down: the VCM NMOS is on there, and the VREF PMOS's gate sits at VDD, 0.4 to 0.8 V above VREF.
XMsPg BP gA VSS VSS sky130_fd_pr__nfet_01v8 w={wg} l=0.15 ad={wg*0.29} as={wg*0.29} pd={2*wg+0.58} ps={2*wg+0.58} $ BP to ground, state +1
XMsPr BP gBn VREF VREF sky130_fd_pr__pfet_01v8_lvt w={wr} l=0.35 ad={wr*0.29} as={wr*0.29} pd={2*wr+0.58} ps={2*wr+0.58} $ BP to VREF, state -1; lvt: Vsg only 1.2 V; well on VREF: no body effect
XMsPc BP gC VCM VSS sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.15 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58} $ BP to VCM; lvt: Vgs = VDD-0.6 V at the end; on in power-down, so no leak
XMsNg BN gB VSS VSS sky130_fd_pr__nfet_01v8 w={wg} l=0.15 ad={wg*0.29} as={wg*0.29} pd={2*wg+0.58} ps={2*wg+0.58} $ BN to ground, state -1
XMsNr BN gAn VREF VREF sky130_fd_pr__pfet_01v8_lvt w={wr} l=0.35 ad={wr*0.29} as={wr*0.29} pd={2*wr+0.58} ps={2*wr+0.58} $ BN to VREF, state +1
XMsNc BN gC VCM VSS sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.15 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58} $ BN to VCM
.ends bulrush_dacsw_bit

* ---- THE CELL ------------------------------------------------------------------------------------
.subckt bulrush_dacsw BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VREF VCM VDD VSS
* VREF decoupled inside the cell: the kick's return on the VREF side ends on Cdec as the ground
* side's ends on VSS, so each side's path is its own switch whatever the reference's source
* resistance (0.5 to 200 ohm run; design note *Reference source impedance*). 5 pF: 32 ohm at 1 GHz
* against cap 9's 550 ohm switch, and a cap-9 step (about 0.8 pC) droops VREF by about 0.16 V,
* back within 0.25 LSB in 13 ns at ss_cold from 200 ohm. Six 20 x 20 um MiM units (0.81 pF each),
* drawn over the switch row's logic (li to met2); bottom plate (met3) on VSS. VCM needs none: its
* plates sit alike on both sides, so its source impedance returns the kick alike.
XCdec VREF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=6
* cap 9, 256 units (2.6 pF): the VREF PMOS (about 580 ohm at ss_cold) sets the full-scale step, tau
* about 1 ns with the 1.3 pF the plate sees (2.6 pF in series with the rest);
* ground NMOS 1.5/0.15 for the same on-resistance (550 ohm at tt; a hair wide of the DC match to
* offset the PMOS's larger gate-channel capacitance at the kick's edge); VCM NMOS lvt (Vgs = VDD -
* 0.6 V) 6/0.15, about 300 ohm
X9 BP9 BN9 DP9 DN9 VREF VCM VDD VSS bulrush_dacsw_bit wg=1.5 wr=12 wc=6 wdn=1 wdp=2
* cap 8, 128 units: half of cap 9 (NMOS 0.8: below 1 um the NMOS loses width, so not 0.75)
X8 BP8 BN8 DP8 DN8 VREF VCM VDD VSS bulrush_dacsw_bit wg=0.8 wr=6 wc=3 wdn=0.6 wdp=1.2
* caps 7..0: ground NMOS at the kit minimum 0.42/0.15 (2.3 kohm at tt), so the VREF PMOS stays
* at 3.1 um to match it (the defaults); cap 7 had 3 um as its binary share, so only 6..0 grow
X7 BP7 BN7 DP7 DN7 VREF VCM VDD VSS bulrush_dacsw_bit wc=1.5
* cap 6, 32 units
X6 BP6 BN6 DP6 DN6 VREF VCM VDD VSS bulrush_dacsw_bit wc=0.75
* caps 5..1 and the termination unit: VCM NMOS at the minimum
X5 BP5 BN5 DP5 DN5 VREF VCM VDD VSS bulrush_dacsw_bit
X4 BP4 BN4 DP4 DN4 VREF VCM VDD VSS bulrush_dacsw_bit
X3 BP3 BN3 DP3 DN3 VREF VCM VDD VSS bulrush_dacsw_bit
X2 BP2 BN2 DP2 DN2 VREF VCM VDD VSS bulrush_dacsw_bit
X1 BP1 BN1 DP1 DN1 VREF VCM VDD VSS bulrush_dacsw_bit
X0 BP0 BN0 DP0 DN0 VREF VCM VDD VSS bulrush_dacsw_bit
.ends bulrush_dacsw
