* bulrush_comparator: PMOS-input StrongARM latch with NMOS reset, skewed completion detect,
* NOR SR output latch and a delayed completion flag RDY.
*
* Ports  INP INN : differential input (the array's top plates), common mode about VCM = 0.6 V
*        CLK     : 1 = evaluate, 0 = reset; 0/VDD logic level; drives one inverter's gates only
*        OUTP    : 1 when V(INP) > V(INN) at the last decision; OUTN is its complement. Both hold
*                  through reset (and a CLK held low) and change only on the next decision.
*        RDY     : 0 in reset; rises a fixed lag (>= 1 ns) after OUTP/OUTN hold the new decision
*        VDD VSS
*
* Nodes  CKB      inverted, buffered clock (1 = reset): tail gate and the four reset gates
*        S        tail node; DP DN: input-pair drains; XP XN: regenerating nodes, both at VSS in
*                 reset; XP wins (goes to VDD) when V(INP) > V(INN): the INN device then carries
*                 more current and DP, XP charge faster
*        XPB XNB  high-threshold inverters: a node counts as high only well above VDD/2
*        SP SN    SP = NOR(XPB, XN) = XP high and XN low; SN = NOR(XNB, XP). The NOR's XN/XP input
*                 has a low threshold, so the losing node must be well below VDD/2: SP and SN are
*                 never high together, and the common rise of XP and XN at the start of evaluation
*                 (NMOS reset: both start at VSS) sets neither the latch nor RDY.
*        ZB       AOI22 = not(SP.OUTP + SN.OUTN): falls only once the latch holds the decision
*                 that SP/SN report, whatever the previous one was; D1 D2: delay-chain nodes
* No static path: in reset XP XN DP DN sit at VSS with the tail off, and every gate is CMOS, so
* with CLK low the cell draws leakage only.
* Input pair size: the pair's channel forms as the tail turns on and pulls about 35 fC a side
* through the gates; that common-mode kick leaves the top plates through the array and the
* bottom-plate switches, and any inequality of the two sides' return paths makes it
* differential during integration. W*L = 10 um2 (first cut, 4.2 mV offset sigma) gave 0.6 to
* 1.5 LSB of linearity error in mismatch samples; 5 um2 halves the kick (linearity bench at tt
* with five samples: 0.41, and 0.60 to 0.81 LSB) for about 5.4 mV of untrimmed offset, which the
* converter's figures do not carry (zero-input code, test-mode difference).
* 47 devices.
.subckt bulrush_comparator INP INN CLK OUTP OUTN RDY VDD VSS

* --- CLOCK BUFFER (CLK sees these two gates only)
XMCKP CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives tail + 4 reset gates (~15 fF) with a sub-100 ps edge
XMCKN CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls CKB low: tail on, resets off

* --- STRONGARM CORE
XMT  S  CKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail: small drop keeps the pair's Vsg at ss_cold; regular Vt, off in reset
XM1  DP INN S   VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input pair: lvt for Vsg ~1 V at 1.62 V (a regular pfet stays off at ss_cold); W*L = 5 um2: its channel charge is the kick that the array returns (see header), offset sigma 5.4 mV over ten samples at tt
XM2  DN INP S   VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to XM1
XM3  XP XN  DP  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled PMOS: regeneration gm, short L for speed
XM4  XN XP  DN  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM3
XM5  XP XN  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled NMOS: on near Vtn, ends the integration phase
XM6  XN XP  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM5
XMR1 XP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets XP to VSS in well under 1 ns; small, little C on XP
XMR2 XN CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to XMR1
XMR3 DP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets DP: the reset state does not depend on the decision (no memory, kickback returned)
XMR4 DN CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to XMR3

* --- HIGH-THRESHOLD DETECTORS, one per node (equal loads on XP and XN)
XMIPP XPB XP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-up against ...
XMIPN XPB XP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ... a weak long NMOS: trips well above VDD/2
XMINP XNB XN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMIPP
XMINN XNB XN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XMIPN

* --- DECISION GATES SP = NOR(XPB, XN), SN = NOR(XNB, XP): weak series PMOS, strong NMOS on the loser's input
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

* --- COMPLETION: ZB = AOI22(SP, OUTP; SN, OUTN)
XMAP1 ZA SP   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ (SP | OUTP) ...
XMAP2 ZA OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $
XMAP3 ZB SN   ZA  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ ... in series with (SN | OUTN)
XMAP4 ZB OUTN ZA  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $
XMAN1 ZB SP   ZC  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ SP.OUTP
XMAN2 ZC OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $
XMAN3 ZB SN   ZD  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ SN.OUTN
XMAN4 ZD OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $

* --- RDY LAG: three inverters, the first two long-channel, so RDY trails OUTP/OUTN by >= 1 ns at
*     ff_hot (the sequencer registers OUTP on RDY's rising edge and needs setup time)
XMD1P D1  ZB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel: 1.2 ns lag at ff_hot with XMD2, 2.5 ns at ss_cold
XMD1N D1  ZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel
XMD2P D2  D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel; its gate is D1's load
XMD2N D2  D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel
XMD3P RDY D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output drive: sharp RDY edge into the bridge
XMD3N RDY D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $
.ends bulrush_comparator
