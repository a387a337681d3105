bulrush-adc model: capacitance of a pair of the comparator's reset nodes in reset (their kT/C)
* The reset NMOS hold XP, XN and DP, DN at VSS until the tail turns on; as they let go, each node
* keeps kT/C of noise, which the integration then carries to the decision like an input. The model
* bench copies bulrush_comparator from the netlist as bulrush_comparator_probe with XP XN DP DN
* as ports; here each is held at 0 V (its reset value, CLK low) by a source, and the pair under
* test (@NODE@P, @NODE@N) carries a 1 V AC test signal, the N side in antiphase, so Im(I)/(2 pi f)
* at 10 MHz is the node's capacitance to the differential mode, C = C_ground + 2 C_P-N (the other
* pair, held, counts as ground, as its own reset switch holds it), and the difference keeps
* 2kT/C; the reset switch's conductance shows in Re(I) only.
.include @HEADER@
.include @NETLIST@
@PROBE@
Vdd vdd 0 {vdd}
Vclk clk 0 0
Vip inp 0 {vcm}
Vin inn 0 {vcm}
Vxp xp 0 dc 0 ac @ACX@
Vxn xn 0 dc 0 ac @ACX@ 180
Vdp dp 0 dc 0 ac @ACD@
Vdn dn 0 dc 0 ac @ACD@ 180
X1 inp inn clk outp outn rdy vdd 0 xp xn dp dn bulrush_comparator_probe
CLP outp 0 5f
CLN outn 0 5f
.control
set num_threads=1
ac lin 1 10meg 10meg
let cp = abs(imag(i(v@NODE@p)))/(2*pi*10e6)*1e15
let cn = abs(imag(i(v@NODE@n)))/(2*pi*10e6)*1e15
echo "cnode = $&cp $&cn"
.endc
.end
