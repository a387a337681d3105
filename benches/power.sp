bulrush-adc power: supply plus reference power of the analog blocks at 1 MS/s
* Nine back-to-back conversions (12 MHz clock, 12 clocks each: 1 MS/s) of the fixed code set
* in tests/cases/power_codes.sp; the first is discarded. Each source's energy is the integral
* of its own V*I over conversions 1..8 (13.5*tclk to 109.5*tclk); a source that returns
* energy counts zero. The logic's bridges are ideal and outside the figure. The bottom-plate
* waveforms are written for benches/power_post.py, which also checks the early-reset order:
* a plate reset to VCM must arrive there before the next plate leaves VCM.
.include cir/bulrush_bootstrap.sp
.include cir/bulrush_array.sp
.include cir/bulrush_dacsw.sp
.include cir/bulrush_comparator.sp
.include cir/bulrush_adc.sp
.include benches/conditions.sp
.include tests/cases/power_codes.sp

Vrst rst_n_s 0 pwl(0 0 {tclk} 0 {tclk+1n} {vdd})
Vpd pd_s 0 0
Vtm tm_s 0 0
Vsen sen_s 0 0
Vsdi sdi_s 0 0
Vx vx 0 pwl(0 {pw_x0}
+ {13.5*tclk} {pw_x0} {13.5*tclk+1n} {pw_x1} {25.5*tclk} {pw_x1} {25.5*tclk+1n} {pw_x2}
+ {37.5*tclk} {pw_x2} {37.5*tclk+1n} {pw_x3} {49.5*tclk} {pw_x3} {49.5*tclk+1n} {pw_x4}
+ {61.5*tclk} {pw_x4} {61.5*tclk+1n} {pw_x5} {73.5*tclk} {pw_x5} {73.5*tclk+1n} {pw_x6}
+ {85.5*tclk} {pw_x6} {85.5*tclk+1n} {pw_x7} {97.5*tclk} {pw_x7} {97.5*tclk+1n} {pw_x8})
Binp vinp_s 0 V = {vcm} + 0.5*{vref}*v(vx)
Binn vinn_s 0 V = {vcm} - 0.5*{vref}*v(vx)

.tran 1n {111*tclk}
.control
set num_threads=1
save v(vcode) v(EOC) v(VDDA) v(vref_s) v(vcm_s) i(Vdda) i(Vvref) i(Vvcm)
+ v(xadc.bp9) v(xadc.bp8) v(xadc.bp7) v(xadc.bp6) v(xadc.bp5) v(xadc.bp4) v(xadc.bp3)
+ v(xadc.bp2) v(xadc.bp1) v(VCM)
run
let tc = 1/12e6
let t0 = 13.5*tc
let t1 = 109.5*tc
* energy delivered by each ideal source (current out of its + terminal is -i)
let p_vdd = -v(VDDA)*i(Vdda)
let p_ref = -v(vref_s)*i(Vvref)
let p_cm = -v(vcm_s)*i(Vvcm)
meas tran e_vdd integ p_vdd from=$&t0 to=$&t1
meas tran e_ref integ p_ref from=$&t0 to=$&t1
meas tran e_cm integ p_cm from=$&t0 to=$&t1
let e_vdd_pj = e_vdd*1e12
let e_ref_pj = e_ref*1e12
let e_cm_pj = e_cm*1e12
echo "# source energy_pJ over 8 conversions" > power_energy.txt
echo "1 $&e_vdd_pj" >> power_energy.txt
echo "2 $&e_ref_pj" >> power_energy.txt
echo "3 $&e_cm_pj" >> power_energy.txt
echo "# n eoc_rise_ns code" > power_codes.txt
let n = 0
while n < 9
  let t = (14 + 12*n)*tc
  meas tran c find v(vcode) at=$&t
  let k = n + 1
  meas tran te when v(EOC)=0.9 rise=$&k
  let te_ns = te*1e9
  echo "$&n $&te_ns $&c" >> power_codes.txt
  let n = n + 1
end
* VREF energy of each measured conversion n = 1..8 ((1.5 + 12n) to (13.5 + 12n) clocks), for the
* datasheet's energy-per-code plot against the model
echo "# n e_ref_pJ" > power_vref.txt
let n = 1
while n < 9
  let ta = (1.5 + 12*n)*tc
  let tb = (13.5 + 12*n)*tc
  meas tran e_n integ p_ref from=$&ta to=$&tb
  let e_n_pj = e_n*1e12
  echo "$&n $&e_n_pj" >> power_vref.txt
  let n = n + 1
end
* bottom plates of the P side on the output grid (tstep), for the early-reset order check
linearize v(xadc.bp9) v(xadc.bp8) v(xadc.bp7) v(xadc.bp6) v(xadc.bp5) v(xadc.bp4)
+ v(xadc.bp3) v(xadc.bp2) v(xadc.bp1) v(VCM)
set wr_singlescale
wrdata power_plates.txt v(xadc.bp9) v(xadc.bp8) v(xadc.bp7) v(xadc.bp6) v(xadc.bp5)
+ v(xadc.bp4) v(xadc.bp3) v(xadc.bp2) v(xadc.bp1) v(VCM)
.endc
.end
