bulrush-adc model: the comparator's integration phase (one decision of bulrush_comparator)
* CLK rises at 25 ns with V(INP) - V(INN) = 0.5 mV. The integration phase runs from the tail's
* turn-on (its current at 10 % of its peak, about 35 ps after CLK's 50 % rise at tt: the clock
* buffer's delay, in which no input noise is integrated) to the onset of regeneration. With the
* lvt cross-coupled PMOS this latch regenerates as soon as they conduct, before the NMOS pair
* does, so the onset is read off the waveform, not off a node level: the model bench takes it
* where V(XP) - V(XN) has its final sign and grows with a local time constant within twice the
* regeneration's own (fitted where it is 10 to 1000 times the input), and from there on.
* This deck writes the waveform for it (cmp_wave.txt: V(XP) - V(XN), the pair's gm on each side,
* the tail node S, the drains' mean, the tail current) and echoes what needs no window: CLK's
* 50 % rise, the tail's turn-on, RDY at 0.9 V, the decision, and the reset's release (CKB through
* 0.1 VDD falling), where the charge-injection runs (model_inject.sp) place their charge.
* The tail's and the pair's devices (@TAIL@, @PAIRP@, @PAIRN@: sums over their fingers) are found
* in the netlist by the model bench.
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
save v(clk) v(x1.xp) v(x1.xn) v(x1.s) v(x1.dp) v(x1.dn) v(x1.ckb) v(outp) v(rdy) @SAVES@
tran 2p 60n 0 5p
let da = (v(x1.dp) + v(x1.dn))/2
let itail = abs(@TAIL@)
let gmp = @PAIRP@
let gmn = @PAIRN@
let xd = v(x1.xp) - v(x1.xn)
let tck = -1
let ton = -1
let trdy = -1
let toff = -1
meas tran tck when v(clk)=0.9 rise=1 from=20n
meas tran itpk max itail from=20n to=30n
let it10 = 0.1*itpk
meas tran ton when itail=$&it10 rise=1 from=20n
meas tran trdy when v(rdy)=0.9 rise=1 from=20n
let vck = 0.1*@VDD@
meas tran toff when v(x1.ckb)=$&vck fall=1 from=20n
meas tran dec find v(outp) at=59n
let tlag_ns = (ton - tck)*1e9
let tdec_ns = (trdy - tck)*1e9
echo "cmp = $&ton $&tdec_ns $&dec $&tlag_ns $&toff"
linearize xd gmp gmn v(x1.s) da itail
wrdata cmp_wave.txt xd gmp gmn v(x1.s) da itail
.endc
.end
