bulrush-adc power-down current of the analog blocks
* A transient (not .op: a failed operating point turns silently into a transient one and can
* leave latches metastable). RST_N is pulsed at the start, PD stays high, the clock runs; the
* inputs sit at 0 and 1.2 V (full scale, the worst leakage across the sampling switches).
* Each source's delivered current is averaged on its own over the last 1 us (3 to 4 us);
* benches/powerdown_post.py clips a sinking source at zero and sums the parts, so VREF leaking
* into VCM cannot hide in a signed sum.
.include cir/bulrush_bootstrap.sp
.include cir/bulrush_array.sp
.include cir/bulrush_dacsw.sp
.include cir/bulrush_comparator.sp
.include cir/bulrush_adc.sp
.include benches/conditions.sp

Vrst rst_n_s 0 pwl(0 0 {tclk} 0 {tclk+1n} {vdd})
Vpd pd_s 0 {vdd}
Vtm tm_s 0 0
Vsen sen_s 0 0
Vsdi sdi_s 0 0
Vinp vinp_s 0 {vref}
Vinn vinn_s 0 0

.tran 2n 4u
.control
set num_threads=1
save i(Vdda) i(Vvref) i(Vvcm) v(xadc.topp) v(xadc.topn)
run
let idel_vdd = -i(Vdda)
let idel_ref = -i(Vvref)
let idel_cm = -i(Vvcm)
meas tran a_vdd avg idel_vdd from=3u to=4u
meas tran a_ref avg idel_ref from=3u to=4u
meas tran a_cm avg idel_cm from=3u to=4u
let a_vdd_na = a_vdd*1e9
let a_ref_na = a_ref*1e9
let a_cm_na = a_cm*1e9
echo "# source delivered_nA (average 3..4 us, signed)" > pd_currents.txt
echo "1 $&a_vdd_na" >> pd_currents.txt
echo "2 $&a_ref_na" >> pd_currents.txt
echo "3 $&a_cm_na" >> pd_currents.txt
.endc
.end
