bulrush-adc linearity: DC codes against an endpoint fit, zero-input code subtracted
* 13 conversions in one transient: a discarded start-up conversion, 11 inputs at code centres
* over +-90% of full scale, and 0 V (tests/cases/linearity_inputs.sp). The input steps as
* tracking starts (r1 of each conversion, 1.5*tclk + 12*n*tclk). The codes come from the
* transistors and the sequencer in this run; benches/linearity_post.py fits and prints
* max_err_lsb from lin_codes.txt. resid_mv, the top-plate residue after the first judged
* conversion, is the analog figure printed beside the counts (it moves with mismatch).
.include cir/bulrush_bootstrap.sp
.include cir/bulrush_array.sp
.include cir/bulrush_dacsw.sp
.include cir/bulrush_comparator.sp
.include cir/bulrush_adc.sp
.include benches/conditions.sp
.include tests/cases/linearity_inputs.sp

Vrst rst_n_s 0 pwl(0 0 {tclk} 0 {tclk+1n} {vdd})
Vpd pd_s 0 0
Vtm tm_s 0 0
Vsen sen_s 0 0
Vsdi sdi_s 0 0
* x(t): the input as a fraction of full scale, stepping at r1 of conversion n (1 ns edges)
Vx vx 0 pwl(0 {lin_x0}
+ {13.5*tclk} {lin_x0} {13.5*tclk+1n} {lin_x1}   {25.5*tclk} {lin_x1} {25.5*tclk+1n} {lin_x2}
+ {37.5*tclk} {lin_x2} {37.5*tclk+1n} {lin_x3}   {49.5*tclk} {lin_x3} {49.5*tclk+1n} {lin_x4}
+ {61.5*tclk} {lin_x4} {61.5*tclk+1n} {lin_x5}   {73.5*tclk} {lin_x5} {73.5*tclk+1n} {lin_x6}
+ {85.5*tclk} {lin_x6} {85.5*tclk+1n} {lin_x7}   {97.5*tclk} {lin_x7} {97.5*tclk+1n} {lin_x8}
+ {109.5*tclk} {lin_x8} {109.5*tclk+1n} {lin_x9} {121.5*tclk} {lin_x9} {121.5*tclk+1n} {lin_x10}
+ {133.5*tclk} {lin_x10} {133.5*tclk+1n} {lin_x11} {145.5*tclk} {lin_x11} {145.5*tclk+1n} {lin_x12})
Binp vinp_s 0 V = {vcm} + 0.5*{vref}*v(vx)
Binn vinn_s 0 V = {vcm} - 0.5*{vref}*v(vx)

* KLU in place of ngspice's default Sparse 1.3 (numerics, checked): against Sparse the same time
* points, codes and measures to the last printed digit at tt, ss_cold and ff_hot, and 13 to 25 % less
* CPU a run (note *CI's CPU time by bench*, section *KLU in the whole-converter decks*)
.options klu
.tran 1n {158.5*tclk}
.control
set num_threads=1
save v(vcode) v(EOC) v(xadc.topp) v(xadc.topn)
run
let tc = 1/12e6
echo "# n eoc_rise_ns code" > lin_codes.txt
let n = 0
while n < 13
  let t = (14 + 12*n)*tc
  meas tran c find v(vcode) at=$&t
  let k = n + 1
  meas tran te when v(EOC)=0.9 rise=$&k
  let te_ns = te*1e9
  echo "$&n $&te_ns $&c" >> lin_codes.txt
  let n = n + 1
end
* residue after the first judged conversion, before its last decision fires (f12 = 25*tclk):
* the comparator is in reset, so no kickback rides on it
let t = 24.95*tc
meas tran vtp find v(xadc.topp) at=$&t
meas tran vtn find v(xadc.topn) at=$&t
let resid_mv = (vtp - vtn)*1000
echo "resid_mv = $&resid_mv"
.endc
.end
