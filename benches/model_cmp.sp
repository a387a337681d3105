bulrush-adc model: the comparator's integration phase (one decision of bulrush_comparator)
* CLK rises at 25 ns with V(INP) - V(INN) = 0.5 mV. The integration phase runs from CLK's 50 %
* rise until the mean of the regenerating nodes XP, XN reaches VDD/4, where the cross-coupled
* NMOS begin to conduct and regeneration takes over: its length T_int and the mean tail node S
* and drain node DP over it set the bias of the input pair for the noise run (model_noise.sp).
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
save v(clk) v(x1.xp) v(x1.xn) v(x1.s) v(x1.dp) v(x1.dn) v(outp) v(rdy)
tran 2p 60n 0 5p
let xa = (v(x1.xp) + v(x1.xn))/2
let da = (v(x1.dp) + v(x1.dn))/2
let tck = -1
let tx = -1
let trdy = -1
meas tran tck when v(clk)=0.9 rise=1 from=20n
let vq = @VDD@/4
meas tran tx when xa=$&vq rise=1 from=20n
meas tran trdy when v(rdy)=0.9 rise=1 from=20n
meas tran vs_avg avg v(x1.s) from=$&tck to=$&tx
meas tran vd_avg avg da from=$&tck to=$&tx
meas tran dec find v(outp) at=59n
let tint_ns = (tx - tck)*1e9
let tdec_ns = (trdy - tck)*1e9
echo "cmp = $&tint_ns $&vs_avg $&vd_avg $&tdec_ns $&dec"
.endc
.end
