* bulrush_comparator: PMOS-input StrongARM latch with NMOS reset, skewed completion detect, NOR SR
* output latch and a delayed completion flag RDY (SP.OUTP + SN.OUTN, then a lag).
* OUTP = 1 when V(INP) > V(INN); OUTP, OUTN hold through reset. 47 devices.
.subckt bulrush_comparator INP INN CLK OUTP OUTN RDY VDD VSS

* --- CLOCK BUFFER (CLK sees these two gates only)
XMCKP CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives tail + 4 reset gates (~15 fF) with a sub-100 ps edge; CKB = 1 is reset
XMCKN CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls CKB low: tail on, resets off

* --- STRONGARM CORE
XMT  S  CKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail, regular Vt, off in reset: no static path (XP XN DP DN at VSS, every gate CMOS); it sets the pair's current. Tried: 14/0.15 with a 36/0.5 pair kicked harder while the latch decided and turned a +0.3 mV residue over on the kickback bench (tt, ff_hot); 4/0.15 kept since the first cut
XM1  DP INN S   VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ input pair, lvt: Vsg ~1 V at 1.62 V leaves a regular pfet off at ss_cold (12/1 and 24/0.5 regular: no decision). History: 10/0.5 first cut (offset sigma 5.8 mV, 30 samples); 5/0.5 halved the kick that the array returns (linearity 0.50..1.50 LSB at 20/0.5 before the switch cell's VREF return was matched); 44/0.5 gave 2.77 mV but 6.30 % gain error at ff_hot and 16 uW; 24/0.5 read 5.97 %; 20/0.5 taken: 3.95 mV (3.7 of it the pair), linearity 0.41..0.81 LSB over 20 samples at tt, its gate about 7.5 fF of each top plate's load
XM2  DN INP S   VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matched to XM1; XP wins (to VDD) when V(INP) > V(INN): XM1 then carries more current
XM3  XP XN  DP  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cross-coupled PMOS, lvt: 0.11 mV of offset per mV of Vt shift, 1.0 mV of the sigma. History: regular 2/0.15 took 0.38 mV/mV and 5.8 mV; regular 4/0.3 0.95 mV/mV and 8.9 ns at ss_cold; lvt 16/0.35 0.06 mV less than 8/0.35 for 0.12 pJ more a decision; 8/0.35 taken
XM4  XN XP  DN  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to XM3
XM5  XP XN  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled NMOS: on near Vtn, ends the integration phase. History: 1/0.15 first cut (1.3 mV of the sigma); 2/0.3 holds its share to 1.0 mV
XM6  XN XP  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM5
XMR1 XP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets XP to VSS in well under 1 ns; small, little C on XP
XMR2 XN CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to XMR1
XMR3 DP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets DP: the reset state does not depend on the decision (no memory, kickback returned)
XMR4 DN CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to XMR3

* --- HIGH-THRESHOLD DETECTORS, one per node (equal loads on XP and XN)
XMIPP XPB XP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-up against ...
XMIPN XPB XP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ... a weak long NMOS: trips well above VDD/2
XMINP XNB XN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMIPP
XMINN XNB XN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XMIPN

* --- DECISION GATES SP = NOR(XPB, XN), SN = NOR(XNB, XP): weak series PMOS, strong NMOS on the loser's input,
*     so SP and SN are never high together and the common rise of XP and XN as evaluation starts sets neither
XMSP1 SPA XPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pull-up, detector side
XMSP2 SP  XN  SPA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pull-up, loser side
XMSN1 SP  XPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clears SP while XP is not high
XMSN2 SP  XN  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong: XN counts as low only well below VDD/2
XMTP1 SNA XNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to XMSP1
XMTP2 SN  XP  SNA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to XMSP2
XMTN1 SN  XNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XMSN1
XMTN2 SN  XP  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMSN2

* --- NOR SR LATCH: OUTN = NOR(SP, OUTP), OUTP = NOR(SN, OUTN); SP = SN = 0 (reset) holds it
XMLP1 LNA  SP   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pull-up, 2x n for the series pair
XMLP2 OUTN OUTP LNA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pull-up
XMLN1 OUTN SP   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: loads are a few fF
XMLN2 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMLP3 LPA  SN   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to XMLP1
XMLP4 OUTP OUTN LPA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to XMLP2
XMLN3 OUTP SN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XMLN1
XMLN4 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XMLN2

* --- COMPLETION: ZB = AOI22(SP, OUTP; SN, OUTN) falls only once the latch holds the decision that SP/SN report
XMAP1 ZA SP   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ (SP | OUTP) ...
XMAP2 ZA OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $
XMAP3 ZB SN   ZA  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ ... in series with (SN | OUTN)
XMAP4 ZB OUTN ZA  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $
XMAN1 ZB SP   ZC  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ SP.OUTP
XMAN2 ZC OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $
XMAN3 ZB SN   ZD  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ SN.OUTN
XMAN4 ZD OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $

* --- RDY LAG: three inverters, the first two long-channel, so RDY trails OUTP/OUTN by >= 1 ns at
*     ff_hot on the drawn cell (the sequencer registers OUTP on RDY's rising edge and needs setup time)
XMD1P D1  ZB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.95 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel: sets the lag with XMD2. l = 1.3: 1.23 ns at ff_hot on the schematic (2.47 at ss_cold), 2.66 ns on the first drawn cell (5.73 at ss_cold: D1, D2 6.9 fF of wiring each), 1.89 ns with the output block drawn compact (3.96 at ss_cold); l = 0.8, 0.9, 1.0 on that extraction: 1.05, 1.19, 1.34 ns at ff_hot; l = 0.95 taken
XMD1N D1  ZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.95 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, with XMD1P (l = 1.3 until the drawn cell's wiring added its own lag)
XMD2P D2  D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.95 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel; its gate is D1's load (l = 1.3 before, as XMD1P)
XMD2N D2  D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.95 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel (l = 1.3 before, as XMD1P)
XMD3P RDY D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output drive: sharp RDY edge into the bridge
XMD3N RDY D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $
.ends bulrush_comparator
