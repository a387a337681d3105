bulrush-adc test mode: major-carry transition against the normal-mode 511-to-512 transition
* The tester (benches/tester/bulrush_tester.sv) finds V_N (511 -> 512), V_N2 (767 -> 768),
* V_T (major-carry state shifted in) and V_T9 (cap 9 alone) to 1/8 LSB (the DAC word is LSB/16,
* the search stops at two words); benches/testmode_post.py prints carry_err_lsb = |V_T - V_N| and
* cap9_err_lsb = |V_T9 - V_N2| in LSB.
.include cir/bulrush_bootstrap.sp
.include cir/bulrush_array.sp
.include cir/bulrush_dacsw.sp
.include cir/bulrush_comparator.sp
.include cir/bulrush_adc.sp
.include benches/conditions.sp

* the tester: clock and the converter's outputs in, control pins and the DAC word out
abtin [CLK SDO EOC D9 D8 D7 D6 D5 D4 D3 D2 D1 D0]
+ [t_clk t_sdo t_eoc t_d9 t_d8 t_d7 t_d6 t_d5 t_d4 t_d3 t_d2 t_d1 t_d0] tester_bin
atest [t_clk t_sdo t_eoc t_d9 t_d8 t_d7 t_d6 t_d5 t_d4 t_d3 t_d2 t_d1 t_d0]
+ [t_rst t_pd t_tm t_sen t_sdi t_sel t_rep t_fin t_fail t_edge
+  t_w11 t_w10 t_w9 t_w8 t_w7 t_w6 t_w5 t_w4 t_w3 t_w2 t_w1 t_w0] null tester_model
abtout [t_rst t_pd t_tm t_sen t_sdi] [rst_n_s pd_s tm_s sen_s sdi_s] tester_bout
abtflag [t_sel t_rep t_fin t_fail t_edge t_w11 t_w10 t_w9 t_w8 t_w7 t_w6 t_w5 t_w4 t_w3 t_w2 t_w1 t_w0]
+ [sel rep fin fail edge w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] tester_bflag
.model tester_bin adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model tester_bout dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1e-9 t_fall=1e-9)
.model tester_bflag dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1e-9 t_fall=1e-9)
.model tester_model d_cosim simulation="$ROOT/build/cosim/bulrush_tester.so" irreversible=2

* the ideal input DAC (bench side), word in two's complement, bits at 0/1 V
Bword vword 0 V = (v(w10)>0.5 ? 1024 : 0) + (v(w9)>0.5 ? 512 : 0) + (v(w8)>0.5 ? 256 : 0)
+ + (v(w7)>0.5 ? 128 : 0) + (v(w6)>0.5 ? 64 : 0) + (v(w5)>0.5 ? 32 : 0) + (v(w4)>0.5 ? 16 : 0)
+ + (v(w3)>0.5 ? 8 : 0) + (v(w2)>0.5 ? 4 : 0) + (v(w1)>0.5 ? 2 : 0) + (v(w0)>0.5 ? 1 : 0)
+ - (v(w11)>0.5 ? 2048 : 0)
Bvd vd 0 V = (v(sel)>0.5 ? 0.5*{vref} : 0) + v(vword)*2*{vref}/1024/16
Binp vinp_s 0 V = {vcm} + 0.5*v(vd)
Binn vinn_s 0 V = {vcm} - 0.5*v(vd)

* the tester reports each phase (rep high one clock, word = lo, the transition within two words
* above) at falling edges 214, 216, 218 and 220, and raises fin at 221
* KLU in place of ngspice's default Sparse 1.3 (numerics, checked): against Sparse the same words,
* flags and measures to the last printed digit at tt, ss_cold and ff_hot, and 8 to 22 % less CPU a
* run (note *CI's CPU time by bench*, section *KLU in the whole-converter decks*)
.options klu
.tran 1n {222*tclk}
.control
set num_threads=1
save v(vd) v(rep) v(fin) v(fail) v(edge) v(xadc.topp) v(xadc.topn)
run
echo "# phase vd_at_rep_uv edge fail" > tm_results.txt
let k = 1
while k < 5
  meas tran tr when v(rep)=0.5 rise=$&k
  let t = tr + 20e-9
  meas tran vdk find v(vd) at=$&t
  meas tran ed find v(edge) at=$&t
  meas tran fl find v(fail) at=$&t
  let vd_uv = vdk*1e6
  echo "$&k $&vd_uv $&ed $&fl" >> tm_results.txt
  let k = k + 1
end
let tc = 1/12e6
let t = 221.5*tc
meas tran fi find v(fin) at=$&t
meas tran fl find v(fail) at=$&t
echo "5 0 $&fi $&fl" >> tm_results.txt
.endc
.end
