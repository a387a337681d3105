bulrush-adc model: capacitance of the comparator's regenerating nodes in reset (their kT/C)
* The reset NMOS hold XP and XN at VSS until the tail turns on; as they let go, each node keeps
* kT/C_X of noise, which the integration then carries to the decision like an input. The model
* bench copies bulrush_comparator from the netlist as bulrush_comparator_probe with XP and XN
* as ports; here each is held at 0 V (its reset value, CLK low) by a source carrying a 1 V AC
* test signal, XN's in antiphase, so Im(I)/(2 pi f) at 10 MHz is the node's capacitance to the
* differential mode, C_X = C_ground + 2 C_XP-XN, and the difference V(XP) - V(XN) keeps 2kT/C_X;
* the reset switch's conductance shows in Re(I) only.
.include @HEADER@
.include @NETLIST@
@PROBE@
Vdd vdd 0 {vdd}
Vclk clk 0 0
Vip inp 0 {vcm}
Vin inn 0 {vcm}
Vxp xp 0 dc 0 ac 1
Vxn xn 0 dc 0 ac 1 180
X1 inp inn clk outp outn rdy vdd 0 xp xn bulrush_comparator_probe
CLP outp 0 5f
CLN outn 0 5f
.control
set num_threads=1
ac lin 1 10meg 10meg
let cxp = abs(imag(i(vxp)))/(2*pi*10e6)*1e15
let cxn = abs(imag(i(vxn)))/(2*pi*10e6)*1e15
echo "cnode = $&cxp $&cxn"
.endc
.end
