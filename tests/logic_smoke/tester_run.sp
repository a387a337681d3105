* tester_run: smoke deck of the test-mode tester (bulrush_tester.so) driving the sequencer
* (bulrush_cosim.so) and an ideal input DAC, vd = sel*VREF/2 + word*LSB/16, around the same
* ideal stand-in analog as seq_convert, with two known errors so that each phase has its own
* answer: comparator offset vos = +0.3 LSB and cap 9 heavy by e = 0.5 unit (0.5 LSB).
* The tester bisects to 1/8 LSB (two words); here every window starts on an even word, so
* expected words (lo, in LSB/16): phase 1 (511 -> 512, sel 0): 2 floor(8 vos) = 4;
* phase 2 (767 -> 768, sel 1): 2 floor(8 (vos + e)) = 12; phase 3 (major carry, DAC sum e,
* sel 0): 12; phase 4 (cap 9 alone, sel 1): 12; no edge flag, fail low; fin at falling edge 221.
* Also checked: the first frame of phase 3 (t1 at the rising edge after falling edge 143):
* smp falls at t3, the state reaches the caps at t4, cmp_clk fires from f4 to t5, sdo is 0 at t1
* (the last bit shifted out of the register, cleared by reset) and holds the frame's decision (0)
* after t5. The logic bench (tests/logic) times sdo's edges.
* Run from the project root: ngspice -b tests/logic_smoke/tester_run.sp
.param vdd = 1.8
.param vref = 1.2
.param lsb = {vref/512}
.param vos = {0.3*lsb}
.param e9 = 0.5
.param tc = {1/12e6}

vclk a_clk 0 pulse(0 {vdd} {tc/2 - 0.5n} 1n 1n {tc/2 - 1n} {tc})

.model abr adc_bridge in_low = 0.9 in_high = 0.9
.model dbr dac_bridge out_low = 0 out_high = 1.8 out_undef = 0.9 t_rise = 0.2n t_fall = 0.2n
.model seq d_cosim simulation = "build/cosim/bulrush_cosim.so"
.model tst d_cosim simulation = "build/cosim/bulrush_tester.so" irreversible = 2
ain [a_clk] [clk] abr

* ---- TESTER ----
atst [clk sdo eoc c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [rst_n pd tm sen sdi sel rep fin fail edge w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] tst
atout [sel rep fin fail edge w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0]
+ [a_sel a_rep a_fin a_fail a_edge a_w11 a_w10 a_w9 a_w8 a_w7 a_w6 a_w5 a_w4 a_w3 a_w2 a_w1 a_w0] dbr
bword vword 0 v = (-2048*v(a_w11) + 1024*v(a_w10) + 512*v(a_w9) + 256*v(a_w8) + 128*v(a_w7)
+ + 64*v(a_w6) + 32*v(a_w5) + 16*v(a_w4) + 8*v(a_w3) + 4*v(a_w2) + 2*v(a_w1) + v(a_w0))/{vdd}
* ideal input DAC
bvin vin 0 v = v(a_sel)/{vdd}*{vref/2} + v(vword)*{lsb/16}

* ---- SEQUENCER ----
aseq [clk rst_n pd tm sen sdi cmp rdy]
+ [smp cmp_clk dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 eoc sdo] seq
aout [smp cmp_clk dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  sdo]
+ [a_smp a_cmpclk a_dp9 a_dp8 a_dp7 a_dp6 a_dp5 a_dp4 a_dp3 a_dp2 a_dp1 a_dp0
+  a_dn9 a_dn8 a_dn7 a_dn6 a_dn5 a_dn4 a_dn3 a_dn2 a_dn1 a_dn0 a_sdo] dbr

* ---- STAND-IN ANALOG: DAC with cap 9 heavy by e9 units, comparator with offset vos ----
btop vtop 0 v = v(vin) - {vos} - {vref/512/vdd}*((256 + {e9})*(v(a_dp9)-v(a_dn9))
+ + 128*(v(a_dp8)-v(a_dn8)) + 64*(v(a_dp7)-v(a_dn7)) + 32*(v(a_dp6)-v(a_dn6))
+ + 16*(v(a_dp5)-v(a_dn5)) + 8*(v(a_dp4)-v(a_dn4)) + 4*(v(a_dp3)-v(a_dn3))
+ + 2*(v(a_dp2)-v(a_dn2)) + (v(a_dp1)-v(a_dn1)) + (v(a_dp0)-v(a_dn0)))
.model azero adc_bridge in_low = 0 in_high = 0
acmp [vtop] [cmp_now] azero
.model cmpff d_dff clk_delay = 1n set_delay = 1n reset_delay = 1n
aff cmp_now cmp_clk null null cmp null cmpff
.model rdydly d_buffer rise_delay = 5n fall_delay = 5n
ardy cmp_clk rdy rdydly
bcap vcaps 0 v = v(a_dp9)+v(a_dp8)+v(a_dp7)+v(a_dp6)+v(a_dp5)+v(a_dp4)+v(a_dp3)+v(a_dp2)
+ + v(a_dp1)+v(a_dp0)+v(a_dn9)+v(a_dn8)+v(a_dn7)+v(a_dn6)+v(a_dn5)+v(a_dn4)+v(a_dn3)
+ + v(a_dn2)+v(a_dn1)+v(a_dn0)

.options noinit
.control
set num_threads = 1
save vword vcaps a_sel a_rep a_fin a_fail a_edge a_smp a_cmpclk a_dp9 a_sdo
let tc = 1/12e6
let tend = 222*tc
tran 0.1n $&tend
let nfail = 0
* the four reports: word and sel at the middle of each rep pulse
compose expw values 4 12 12 12
compose exps values 0 1 0 1
let k = 0
while k < 4
  let kk = k + 1
  meas tran trep when v(a_rep) = 0.9 rise = $&kk
  let tmid = trep + 0.5*tc
  meas tran wgot find v(vword) at = $&tmid
  meas tran sgot find v(a_sel) at = $&tmid
  let wg = floor(wgot + 0.5)
  let sg = floor(sgot/1.8 + 0.5)
  let we = expw[k]
  let se = exps[k]
  if wg ne we | sg ne se
    echo FAIL phase $&kk: word $&wg sel $&sg, expected word $&we sel $&se
    let nfail = nfail + 1
  else
    echo ok phase $&kk: word $&wg sel $&sg
  end
  let k = k + 1
end
* fin at falling edge 221 (d_cosim and bridge delays 1 ns), fail and edge never
meas tran tfin when v(a_fin) = 0.9 rise = 1
let dfin = (tfin - 221*tc)/1n
meas tran failmax max v(a_fail)
meas tran edgemax max v(a_edge)
echo fin rises $&dfin ns after falling edge 221
if dfin < 0 | dfin > 5 | failmax > 0.9 | edgemax > 0.9
  echo FAIL fin or fail
  let nfail = nfail + 1
end
* first frame of phase 3: t1 at 143.5 tc
let tf1 = 143.5*tc
let tf3 = 145.5*tc
let tf4 = 146.5*tc
let tf5 = 147.5*tc
meas tran t_smpup when v(a_smp) = 0.9 rise = 1 from = $&tf1
meas tran t_smpdn when v(a_smp) = 0.9 fall = 1 from = $&tf1
meas tran t_dp9 when v(a_dp9) = 0.9 rise = 1 from = $&tf1
meas tran t_cc when v(a_cmpclk) = 0.9 rise = 1 from = $&tf1
meas tran sdo_before find v(a_sdo) at = $&tf1
let tf55 = tf5 + 0.5*tc
meas tran sdo_after find v(a_sdo) at = $&tf55
let tf45 = tf4 + 0.25*tc
meas tran caps4 find v(vcaps) at = $&tf45
let f1 = (t_smpup - tf1)/1n
let f3 = (t_smpdn - tf3)/1n
let f4 = (t_dp9 - tf4)/1n
let f45 = (t_cc - tf4 - 0.5*tc)/1n
let ncaps = floor(caps4/1.8 + 0.5)
echo frame: smp up t1+$&f1 ns, down t3+$&f3 ns, cap 9 t4+$&f4 ns, cmp_clk f4+$&f45 ns, sdo $&sdo_before at t1 and $&sdo_after after t5, $&ncaps plates switched
if abs(f1 - 2.5) > 2 | abs(f3 - 2.5) > 2 | abs(f4 - 2.5) > 2 | abs(f45 - 1.5) > 2 | ncaps ne 10 | sdo_before > 0.9 | sdo_after > 0.9
  echo FAIL test frame timing
  let nfail = nfail + 1
end
echo smoke_failures = $&nfail
.endc
.end
