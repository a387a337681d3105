bulrush-adc wake: first conversion after power-down against the settled code
* PD high for 5 us from worst-case node states, released one clock before tracking: PD falls
* 2 ns after rising edge 60 (60.5*tclk), so edge 61 (61.5*tclk) is r1 of the first conversion.
* Three conversions of a DC input at +0.8 FS (the centre of code 921); the first code is
* judged against the third. Worst-case states at the start of power-down: top plates at the
* opposite of the input (P low, N high) and the SR latch holding the opposite decision
* (OUTP low), so a first decision that reads the old latch or a top plate that has not
* tracked shows as a wrong code. PD rises again 2 ns after edge 96 (r12 of the third
* conversion), so r13 samples it high: a single reading before the next power-down, whose
* code and EOC must still come (design review F1; the post script needs all three EOCs).
.include cir/bulrush_bootstrap.sp
.include cir/bulrush_array.sp
.include cir/bulrush_dacsw.sp
.include cir/bulrush_comparator.sp
.include cir/bulrush_adc.sp
.include benches/conditions.sp

.param x_wake = 0.7998047
Vrst rst_n_s 0 pwl(0 0 {tclk} 0 {tclk+1n} {vdd})
Vpd pd_s 0 pwl(0 {vdd} {60.5*tclk+2n} {vdd} {60.5*tclk+3n} 0 {96.5*tclk+2n} 0 {96.5*tclk+3n} {vdd})
Vtm tm_s 0 0
Vsen sen_s 0 0
Vsdi sdi_s 0 0
Vinp vinp_s 0 {vcm + 0.5*vref*x_wake}
Vinn vinn_s 0 {vcm - 0.5*vref*x_wake}
.ic v(xadc.topp)=0 v(xadc.topn)={vref} v(xadc.outp)=0 v(xadc.outn)={vdd}

* KLU in place of ngspice's default Sparse 1.3 (numerics, checked): against Sparse the same codes
* and measures to the last printed digit at tt, ss_cold and ff_hot, and 13 to 17 % less CPU a run
* (note *CI's CPU time by bench*, section *KLU in the whole-converter decks*)
.options klu
.tran 1n {98.5*tclk}
.control
set num_threads=1
save v(vcode) v(EOC) v(xadc.topp) v(xadc.topn)
run
let tc = 1/12e6
echo "# n eoc_rise_ns code" > wake_codes.txt
let n = 0
while n < 3
  let t = (74 + 12*n)*tc
  meas tran c find v(vcode) at=$&t
  let k = n + 1
  meas tran te when v(EOC)=0.9 rise=$&k
  let te_ns = te*1e9
  echo "$&n $&te_ns $&c" >> wake_codes.txt
  let n = n + 1
end
* the top-plate difference sampled by the first conversion (as SMP falls, r3 = 63.5*tclk)
let t = 63.4*tc
meas tran vtp find v(xadc.topp) at=$&t
meas tran vtn find v(xadc.topn) at=$&t
let vsampled_mv = (vtp - vtn)*1000
echo "vsampled_mv = $&vsampled_mv"
.endc
.end
