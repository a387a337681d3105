* Bench conditions of bulrush-adc (the plan's section "Bench conditions and benches"), shared by
* the whole-converter decks: VDDA ideal at {vdd}; VREF and VCM ideal behind 50 ohm (rsrc); CLK 12 MHz,
* 50% duty, 1 ns edges, behind 50 ohm; control pins behind 50 ohm; each input behind 100 ohm.
* A deck that includes this file drives the ideal nodes vinp_s, vinn_s, rst_n_s, pd_s, tm_s,
* sen_s and sdi_s itself. Rising clock edges (50%) at (k + 0.5) * tclk, k = 0, 1, ...
.param tclk = {1/12e6}
Vdda VDDA 0 {vdd}
.param rsrc = 50 $ VREF and VCM source resistance; make impedance runs 0.5 and 200 ohm (signoff sim --at rsrc=...)
Vvref vref_s 0 {vref}
Rvref vref_s VREF {rsrc}
Vvcm vcm_s 0 {vcm}
Rvcm vcm_s VCM {rsrc}
Vclk clk_s 0 pulse(0 {vdd} {0.5*tclk-0.5n} 1n 1n {0.5*tclk-1n} {tclk})
Rclk clk_s CLK 50
Rinp vinp_s VINP 100
Rinn vinn_s VINN 100
Rrst rst_n_s RST_N 50
Rpd pd_s PD 50
Rtm tm_s TM 50
Rsen sen_s SEN 50
Rsdi sdi_s SDI 50
xadc VINP VINN VREF VCM VDDA 0 CLK RST_N PD TM SEN SDI SDO D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 EOC
+ bulrush_adc
* the code as a number, read off the output pins (for .meas only; it loads nothing)
Bcode vcode 0 V = (v(D9) > 0.5*{vdd} ? 512 : 0) + (v(D8) > 0.5*{vdd} ? 256 : 0)
+ + (v(D7) > 0.5*{vdd} ? 128 : 0) + (v(D6) > 0.5*{vdd} ? 64 : 0) + (v(D5) > 0.5*{vdd} ? 32 : 0)
+ + (v(D4) > 0.5*{vdd} ? 16 : 0) + (v(D3) > 0.5*{vdd} ? 8 : 0) + (v(D2) > 0.5*{vdd} ? 4 : 0)
+ + (v(D1) > 0.5*{vdd} ? 2 : 0) + (v(D0) > 0.5*{vdd} ? 1 : 0)
