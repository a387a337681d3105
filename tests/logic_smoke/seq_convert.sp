* seq_convert: smoke deck of the sequencer through d_cosim (bulrush_cosim.so, Verilator)
* Stand-in analog (bench only): ideal binary DAC for the top-plate difference, an ideal
* comparator latched 1 ns after cmp_clk rises, rdy 5 ns after cmp_clk (never, while rdy_en is
* low: the metastable case), rdy falls 5 ns after cmp_clk falls.
* Checks: 22 conversions of DC inputs at code centres (1,0,1,0 patterns, ends, mid-scale,
* random) against floor(512(x+1)); two without rdy (every bit = d1); pd high 3 us from the
* middle of a conversion (dropped), released one clock before a rising edge that starts the
* next conversion; the early reset of cap 9 between rdy and the next rising edge; two single
* readings (F1): conversion 22 ends with pd sampled high at its r13, and conversion 23 (pd
* released one clock before its r1) with tm sampled high at its r13; each still gives its
* code and eoc.
* Run from the project root: ngspice -b tests/logic_smoke/seq_convert.sp
.param vdd = 1.8
.param vref = 1.2
.param tc = {1/12e6}
.param t0 = {2.5*tc}                  $ r1 of conversion 0: first rising edge after reset
.func tr1(n) {t0 + 12*tc*n}           $ r1 of conversion n, n = 0..20
.param ta = {tr1(20) + 43*tc}         $ r1 of conversion 21: conversion 20 dropped by pd
.func xc(c) {vref*((c + 0.5)/512 - 1)} $ differential input at the centre of code c

* ---- CLOCK AND CONTROL PINS (analog, as in the top level) ----
vclk a_clk 0 pulse(0 {vdd} {tc/2 - 0.5n} 1n 1n {tc/2 - 1n} {tc})
vrst a_rstn 0 pwl(0 0 {2*tc - 0.5n} 0 {2*tc + 0.5n} {vdd})
* pd: high from just after r7 of conversion 20 for 3 us, then low one clock before r1
vpd a_pd 0 pwl(0 0 {tr1(20) + 6*tc + 2n} 0 {tr1(20) + 6*tc + 3n} {vdd}
+ {tr1(20) + 6*tc + 2n + 3u} {vdd} {tr1(20) + 6*tc + 3n + 3u} 0
* pd: high again from the falling edge after r12 of conversion 22 (sampled high at its r13),
* low one clock before r1 of conversion 23
+ {ta + 23.5*tc} 0 {ta + 23.5*tc + 1n} {vdd} {ta + 29.5*tc} {vdd} {ta + 29.5*tc + 1n} 0)
* tm: high from the falling edge after r12 of conversion 23 (sampled high at its r13)
vtm a_tm 0 pwl(0 0 {ta + 41.5*tc} 0 {ta + 41.5*tc + 1n} {vdd})
vsen a_sen 0 0
vsdi a_sdi 0 0
* rdy_en low for conversions 17 and 18 (no rdy at all: metastable comparator)
vrdyen a_rdyen 0 pwl(0 {vdd} {tr1(17) + 0.25*tc} {vdd} {tr1(17) + 0.25*tc + 1n} 0
+ {tr1(19) + 0.25*tc} 0 {tr1(19) + 0.25*tc + 1n} {vdd})
vin vin 0 pwl(
+ 0 {xc(682)}
+ {tr1(1)+0.5*tc} {xc(682)} {tr1(1)+0.5*tc+1n} {xc(341)}
+ {tr1(2)+0.5*tc} {xc(341)} {tr1(2)+0.5*tc+1n} {xc(0)}
+ {tr1(3)+0.5*tc} {xc(0)} {tr1(3)+0.5*tc+1n} {xc(1023)}
+ {tr1(4)+0.5*tc} {xc(1023)} {tr1(4)+0.5*tc+1n} {xc(511)}
+ {tr1(5)+0.5*tc} {xc(511)} {tr1(5)+0.5*tc+1n} {xc(512)}
+ {tr1(6)+0.5*tc} {xc(512)} {tr1(6)+0.5*tc+1n} {xc(767)}
+ {tr1(7)+0.5*tc} {xc(767)} {tr1(7)+0.5*tc+1n} {xc(768)}
+ {tr1(8)+0.5*tc} {xc(768)} {tr1(8)+0.5*tc+1n} {xc(1)}
+ {tr1(9)+0.5*tc} {xc(1)} {tr1(9)+0.5*tc+1n} {xc(1022)}
+ {tr1(10)+0.5*tc} {xc(1022)} {tr1(10)+0.5*tc+1n} {xc(853)}
+ {tr1(11)+0.5*tc} {xc(853)} {tr1(11)+0.5*tc+1n} {xc(170)}
+ {tr1(12)+0.5*tc} {xc(170)} {tr1(12)+0.5*tc+1n} {xc(683)}
+ {tr1(13)+0.5*tc} {xc(683)} {tr1(13)+0.5*tc+1n} {xc(340)}
+ {tr1(14)+0.5*tc} {xc(340)} {tr1(14)+0.5*tc+1n} {xc(665)}
+ {tr1(15)+0.5*tc} {xc(665)} {tr1(15)+0.5*tc+1n} {xc(100)}
+ {tr1(16)+0.5*tc} {xc(100)} {tr1(16)+0.5*tc+1n} {xc(900)}
+ {tr1(17)+0.5*tc} {xc(900)} {tr1(17)+0.5*tc+1n} {xc(300)}
+ {tr1(18)+0.5*tc} {xc(300)} {tr1(18)+0.5*tc+1n} {xc(700)}
+ {tr1(19)+0.5*tc} {xc(700)} {tr1(19)+0.5*tc+1n} {xc(455)}
+ {tr1(20)+0.5*tc} {xc(455)} {tr1(20)+0.5*tc+1n} {xc(222)}
+ {(ta+0*tc)+0.5*tc} {xc(222)} {(ta+0*tc)+0.5*tc+1n} {xc(777)}
+ {(ta+12*tc)+0.5*tc} {xc(777)} {(ta+12*tc)+0.5*tc+1n} {xc(123)}
+ {(ta+30*tc)+0.5*tc} {xc(123)} {(ta+30*tc)+0.5*tc+1n} {xc(600)}
+ )

* ---- BRIDGES AND THE SEQUENCER ----
.model abr adc_bridge in_low = 0.9 in_high = 0.9
.model dbr dac_bridge out_low = 0 out_high = 1.8 out_undef = 0.9 t_rise = 0.2n t_fall = 0.2n
.model seq d_cosim simulation = "build/cosim/bulrush_cosim.so"
ain [a_clk a_rstn a_pd a_tm a_sen a_sdi a_rdyen] [clk rst_n pd tm sen sdi rdy_en] abr
aseq [clk rst_n pd tm sen sdi cmp rdy]
+ [smp cmp_clk dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 eoc sdo] seq
aout [smp cmp_clk dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 eoc sdo rdy]
+ [a_smp a_cmpclk a_dp9 a_dp8 a_dp7 a_dp6 a_dp5 a_dp4 a_dp3 a_dp2 a_dp1 a_dp0
+  a_dn9 a_dn8 a_dn7 a_dn6 a_dn5 a_dn4 a_dn3 a_dn2 a_dn1 a_dn0
+  a_c9 a_c8 a_c7 a_c6 a_c5 a_c4 a_c3 a_c2 a_c1 a_c0 a_eoc a_sdo a_rdy] dbr

* ---- STAND-IN ANALOG: ideal DAC, comparator, rdy ----
* cap k state s = (dp - dn): +1 moves top P down and top N up by VREF/2 * w/256 (w = 2^(k-1),
* the termination w = 1); 11 and 00 are VCM.
btop vtop 0 v = v(vin) - {vref/512/vdd}*(256*(v(a_dp9)-v(a_dn9)) + 128*(v(a_dp8)-v(a_dn8))
+ + 64*(v(a_dp7)-v(a_dn7)) + 32*(v(a_dp6)-v(a_dn6)) + 16*(v(a_dp5)-v(a_dn5))
+ + 8*(v(a_dp4)-v(a_dn4)) + 4*(v(a_dp3)-v(a_dn3)) + 2*(v(a_dp2)-v(a_dn2))
+ + (v(a_dp1)-v(a_dn1)) + (v(a_dp0)-v(a_dn0)))
.model azero adc_bridge in_low = 0 in_high = 0
acmp [vtop] [cmp_now] azero
.model cmpff d_dff clk_delay = 1n set_delay = 1n reset_delay = 1n
aff cmp_now cmp_clk null null cmp null cmpff
.model rdydly d_buffer rise_delay = 4n fall_delay = 4n
ardyd cmp_clk cmp_clk_d rdydly
.model and1 d_and rise_delay = 1n fall_delay = 1n
ardy [cmp_clk_d rdy_en] rdy and1
* code as a number
bcode vcode 0 v = (512*v(a_c9) + 256*v(a_c8) + 128*v(a_c7) + 64*v(a_c6) + 32*v(a_c5)
+ + 16*v(a_c4) + 8*v(a_c3) + 4*v(a_c2) + 2*v(a_c1) + v(a_c0))/{vdd}
bcap vcaps 0 v = v(a_dp9)+v(a_dp8)+v(a_dp7)+v(a_dp6)+v(a_dp5)+v(a_dp4)+v(a_dp3)+v(a_dp2)
+ + v(a_dp1)+v(a_dp0)+v(a_dn9)+v(a_dn8)+v(a_dn7)+v(a_dn6)+v(a_dn5)+v(a_dn4)+v(a_dn3)
+ + v(a_dn2)+v(a_dn1)+v(a_dn0)

.options noinit
.control
set num_threads = 1
save vcode vcaps a_smp a_cmpclk a_eoc a_rdy a_dp9 a_dn9 a_dp8 a_sdo
let tc = 1/12e6
let t0 = 2.5*tc
let ta = t0 + 12*tc*20 + 43*tc
* the run ends after conversion 23 (r1 at ta + 30 tc)
let tend = ta + 42.6*tc
tran 0.1n $&tend
let nfail = 0
* expected codes, conversions 0..23 (20 is dropped by pd: 9999)
compose expc values 682 341 0 1023 511 512 767 768 1 1022 853 170 683 340 665 100 900 0 1023 455 9999 777 123 600
let n = 0
while n < 24
  if expc[n] < 1024
    if n < 21
      let tr = t0 + 12*tc*n
    else
      let tr = ta + 12*tc*(n - 21)
    end
    if n = 23
      let tr = ta + 30*tc
    end
    let tread = tr + 12.5*tc
    meas tran cgot find v(vcode) at = $&tread
    meas tran egot find v(a_eoc) at = $&tread
    let cg = floor(cgot + 0.5)
    let ce = expc[n]
    if cg ne ce | egot < 0.9
      echo FAIL conversion $&n: code $&cg expected $&ce eoc $&egot
      let nfail = nfail + 1
    else
      echo ok conversion $&n: code $&cg
    end
  end
  let n = n + 1
end
* power-down window: from r8 of conversion 20 (+ bridge delays) to just before r1 of 21
let tp1 = t0 + 12*tc*20 + 7*tc + 5n
let tp2 = ta - 1n
meas tran pd_smp max v(a_smp) from = $&tp1 to = $&tp2
meas tran pd_cmpclk max v(a_cmpclk) from = $&tp1 to = $&tp2
meas tran pd_caps max v(vcaps) from = $&tp1 to = $&tp2
meas tran pd_eoc max v(a_eoc) from = $&tp1 to = $&tp2
meas tran pd_cmin min v(vcode) from = $&tp1 to = $&tp2
meas tran pd_cmax max v(vcode) from = $&tp1 to = $&tp2
if pd_smp > 0.9 | pd_cmpclk > 0.9 | pd_caps > 0.9 | pd_eoc > 0.9
  echo FAIL power-down: smp, cmp_clk, caps or eoc active
  let nfail = nfail + 1
end
if floor(pd_cmin + 0.5) ne 455 | floor(pd_cmax + 0.5) ne 455
  echo FAIL power-down: code not held at 455
  let nfail = nfail + 1
end
* the first rising edge that sees pd low is r1: smp rises there (2 to 3 ns of bridges)
let tw1 = ta - 20n
meas tran t_wake when v(a_smp) = 0.9 rise = 1 from = $&tw1
let dwake = (t_wake - ta)/1n
echo wake: smp rises $&dwake ns after the rising edge one clock after pd fell
if dwake < 0 | dwake > 5
  echo FAIL wake: smp does not rise at the first edge with pd low
  let nfail = nfail + 1
end
* early reset, conversion 14 (code 665, d1 = 1, d2 = 0): cap 9 set at r4, back to VCM on
* rdy in clock 4, before r5; cap 8 to +1 at r5
let tr = t0 + 12*tc*14
let tr4 = tr + 3*tc
let tr5 = tr + 4*tc
meas tran t_dp9up when v(a_dp9) = 0.9 rise = 1 from = $&tr
meas tran t_rdy4 when v(a_rdy) = 0.9 rise = 1 from = $&tr4
meas tran t_dp9dn when v(a_dp9) = 0.9 fall = 1 from = $&tr4
meas tran t_dp8up when v(a_dp8) = 0.9 rise = 1 from = $&tr4
let e1 = (t_dp9up - tr4)/1n
let e2 = (t_dp9dn - t_rdy4)/1n
let e3 = (tr5 - t_dp9dn)/1n
let e4 = (t_dp8up - tr5)/1n
echo early reset: cap 9 up $&e1 ns after r4, down $&e2 ns after rdy, $&e3 ns before r5; cap 8 up $&e4 ns after r5
if e1 < 0 | e1 > 5 | e2 < 0 | e2 > 5 | e3 < 20 | e4 < 0 | e4 > 5
  echo FAIL early reset timing
  let nfail = nfail + 1
end
echo smoke_failures = $&nfail
.endc
.end
