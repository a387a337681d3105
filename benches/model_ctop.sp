bulrush-adc model: the top plates' own load besides the array (comparator input, open sampling switch)
* Each top plate carries the comparator's input (in reset, as while the plates sample and the DAC
* moves) and the sampling switch's output (in hold). Their charge is read over the top plates'
* range: INP = VCM + d, INN = VCM - d and the switch's OUT = VCM + d, with d stepped from -VCM to
* +VCM over @NLEV@ levels, a 1 ns ramp and a @TW_NS@ ns window each. The model bench fits Q(d)
* with a line; its slope is the load a side that the gain sees. The switch's IN sits at VCM:
* in hold it is a fixed node, whatever the held input. A failed measure keeps its old value, so
* each is set to 1 C first, which the bench rejects.
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
Vclk clk 0 0
Vsmp smp 0 0
Vd d 0 pwl(@PWL@)
Bcp inp 0 V = {vcm} + v(d)
Bcn inn 0 V = {vcm} - v(d)
Bsw out 0 V = {vcm} + v(d)
Vip inp inp1 0
Vin inn inn1 0
Vos out out1 0
Vswin swin 0 {vcm}
X1 inp1 inn1 clk outp outn rdy vdd 0 bulrush_comparator
CLP outp 0 5f
CLN outn 0 5f
X2 swin out1 smp vdd 0 bulrush_bootstrap
.options method=gear
.control
set num_threads=1
save v(d) i(vip) i(vin) i(vos)
tran 0.02n @TSTOP_NS@n 0 0.05n
let k = 0
while k < @NLEV@ - 1
  let t0 = (k+1)*@TW_NS@e-9 - 1n
  let t1 = (k+2)*@TW_NS@e-9 - 1n
  let qp = 1
  let qn = 1
  let qs = 1
  let va = 0
  let vb = 0
  meas tran qp integ i(vip) from=$&t0 to=$&t1
  meas tran qn integ i(vin) from=$&t0 to=$&t1
  meas tran qs integ i(vos) from=$&t0 to=$&t1
  meas tran va find v(d) at=$&t0
  meas tran vb find v(d) at=$&t1
  let qp_fc = qp*1e15
  let qn_fc = qn*1e15
  let qs_fc = qs*1e15
  echo "ctop = $&va $&vb $&qp_fc $&qn_fc $&qs_fc"
  let k = k + 1
end
.endc
.end
