* bulrush_adc: 10-bit 1 MS/s differential SAR ADC, early-reset merged capacitor switching
* Top level: the four analog cells and the sequencer (Verilator through d_cosim); the pins are the
* datasheet's (section *Pins*). Decks .include this file and the four cells' files.
.subckt bulrush_adc VINP VINN VREF VCM VDDA VSSA CLK RST_N PD TM SEN SDI SDO
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 EOC

* sampling switches, one a side; OUT is the array's top plate
xbsp VINP TOPP SMP VDDA VSSA bulrush_bootstrap
xbsn VINN TOPN SMP VDDA VSSA bulrush_bootstrap

* capacitor array, 2 x 512 units
xarr TOPP TOPN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ VSSA bulrush_array

* three-level bottom-plate switches with their drivers
xsw BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ VREF VCM VDDA VSSA bulrush_dacsw

* comparator on the top plates
xcmp TOPP TOPN CMP_CLK OUTP OUTN RDY VDDA VSSA bulrush_comparator

* logic: bridges and the sequencer. The logic's outputs reach only gate inputs of the cells' own
* drivers, so its power stays outside the analog figure; outputs swing 0..VDDA with 1 ns edges
* (a small standard-cell buffer's), thresholds at VDDA/2
abin [CLK RST_N PD TM SEN SDI OUTP RDY] [clk_d rstn_d pd_d tm_d sen_d sdi_d cmp_d rdy_d] bulrush_bin
aseq [clk_d rstn_d pd_d tm_d sen_d sdi_d cmp_d rdy_d]
+ [smp_d cmpclk_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+  d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d eoc_d sdo_d] null bulrush_seq_model
about [smp_d cmpclk_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+  d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d eoc_d sdo_d]
+ [SMP CMP_CLK DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+  D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 EOC SDO] bulrush_bout
.model bulrush_bin adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model bulrush_bout dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1e-9 t_fall=1e-9)
* the library is built by make; $ROOT is the project root
.model bulrush_seq_model d_cosim simulation="$ROOT/build/cosim/bulrush_cosim.so"
.ends bulrush_adc
