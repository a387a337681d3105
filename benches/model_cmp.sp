bulrush-adc model: the comparator's integration phase (one decision of bulrush_comparator)
* CLK rises at 25 ns with V(INP) - V(INN) = 0.5 mV. The integration phase runs from the tail's
* turn-on (its current at 10 % of its peak, about 35 ps after CLK's 50 % rise at tt: the clock
* buffer's delay, in which no input noise is integrated) until the mean of the regenerating nodes
* XP, XN reaches VDD/4, where the cross-coupled NMOS begin to conduct and regeneration takes
* over: its length T_int and the mean tail node S and drain node DP over it set the bias of the
* input pair for the noise run (model_noise.sp); V(XP) - V(XN) at its end over the 0.5 mV input
* is the gain A_X that refers the regenerating nodes' reset kT/C to the input. The pair's charge
* gain over the window, G = integral of gm dt (mean of its two devices), refers its channel noise
* to the input: sigma^2 = 4 gamma kT/G however gm varies as the tail node rises. The tail's and
* the pair's devices (@TAIL@, @PAIRP@, @PAIRN@) are found in the netlist by the model bench.
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 25n 0.1n 0.1n 30n 100n)
Vip inp 0 {vcm+0.25m}
Vin inn 0 {vcm-0.25m}
X1 inp inn clk outp outn rdy vdd 0 bulrush_comparator
CLP outp 0 5f
CLN outn 0 5f
.control
set num_threads=1
save v(clk) v(x1.xp) v(x1.xn) v(x1.s) v(x1.dp) v(x1.dn) v(outp) v(rdy) @m.x1.@TAIL@[id]
+ @m.x1.@PAIRP@[gm] @m.x1.@PAIRN@[gm]
tran 2p 60n 0 5p
let xa = (v(x1.xp) + v(x1.xn))/2
let da = (v(x1.dp) + v(x1.dn))/2
let itail = abs(@m.x1.@TAIL@[id])
let tck = -1
let ton = -1
let tx = -1
let trdy = -1
let axp = 0
meas tran tck when v(clk)=0.9 rise=1 from=20n
meas tran itpk max itail from=20n to=30n
let it10 = 0.1*itpk
meas tran ton when itail=$&it10 rise=1 from=20n
let vq = @VDD@/4
meas tran tx when xa=$&vq rise=1 from=20n
meas tran trdy when v(rdy)=0.9 rise=1 from=20n
meas tran vs_avg avg v(x1.s) from=$&ton to=$&tx
meas tran vd_avg avg da from=$&ton to=$&tx
let xd = v(x1.xp) - v(x1.xn)
meas tran axp find xd at=$&tx
meas tran dec find v(outp) at=59n
let tint_ns = (tx - ton)*1e9
let tlag_ns = (ton - tck)*1e9
let tdec_ns = (trdy - tck)*1e9
let gain_x = axp/0.5m
let gmp = @m.x1.@PAIRP@[gm]
let gmn = @m.x1.@PAIRN@[gm]
let gint_p = 0
let gint_n = 0
meas tran gint_p integ gmp from=$&ton to=$&tx
meas tran gint_n integ gmn from=$&ton to=$&tx
let gwin_us = (gint_p + gint_n)/2/(tx - ton)*1e6
echo "cmp = $&tint_ns $&vs_avg $&vd_avg $&tdec_ns $&dec $&tlag_ns $&gain_x $&gwin_us"
.endc
.end
