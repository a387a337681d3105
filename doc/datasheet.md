# bulrush-adc datasheet

10-bit, 1 MS/s fully differential successive-approximation ADC in SKY130 at 1.8 V, the monitor
converter of optical-transceiver link chips (laser bias, received power, die temperature). It
samples on the top plates of a 2 x 512-unit MiM array through bootstrapped switches, converts with
early-reset merged capacitor switching (EMCS: the method paper *Enhanced SAR ADC Energy Efficiency
from the Early Reset Merged Capacitor Switching Algorithm*, sections III and IV), and draws only
leakage between samples: the comparator is dynamic, and no block holds a bias. A test mode lets a
production tester shift any three-level DAC state into the array and read the raw comparator
decision, so the array's major carry is checked on the tester.

Every figure below names the run that made it. "Transistors, extracted array, comparator and
bootstraps": the array, the comparator and the two bootstrapped switches as Magic's capacitance
extraction of their drawn layouts, the switch cell as hand-written SPICE, the sequencer in ngspice
through d_cosim and Verilator. "Model": the error model `model/bulrush_model.py` with its
parameters from block simulations that the same run made at the same corner (bench `model`), on
the same extractions. Each drawn cell's own rows run on its extraction alone, with resistance for
the comparator and the bootstrap switch.

## Block diagram

```
 VINP -[100R]-> bulrush_bootstrap --TOPP--+------------------+--> bulrush_comparator --OUTP,RDY--+
 VINN -[100R]-> bulrush_bootstrap --TOPN--+  bulrush_array   |    (PMOS-in StrongARM, SR latch,  |
                                          |  2 x (256..1,T)  |     RDY = completion)             v
 VREF -[50R]-> bulrush_dacsw (20 three-level switches) -BP9..BP0, BN9..BN0-+          bulrush_seq (SystemVerilog,
 VCM  -[50R]->   DP9..DP0, DN9..DN0 <----------------------------------------------- d_cosim / Verilator)
 CLK 12 MHz, RST_N, PD, TM, SEN, SDI ----------------------------------------------> SMP, CMP_CLK, D9..D0, EOC, SDO
```

The 100 ohm and 50 ohm resistors are the bench's stated source impedances, not part of the IP;
the switch cell decouples VREF with 5 pF of MiM inside the IP.

## Pins (subcircuit `bulrush_adc`, `cir/bulrush_adc.sp`)

| Pin | Dir | Description |
|---|---|---|
| VINP, VINN | in | differential input, each 0 to VREF about VCM; full scale +-VREF/(1+g), g the gain error (section *Full scale and gain error*); sampled on the top plates |
| VREF | in | reference, 1.2 V, from a source of 0.5 to 200 ohm (section *Reference source impedance*) |
| VCM | in | common mode, 0.6 V, from 0.5 to 200 ohm; also the input common mode |
| VDDA, VSSA | supply | 1.62 to 1.98 V, ground; every analog charge comes from VDDA, VREF and VCM |
| CLK | in | conversion clock, 12 MHz, 50 % duty; 12 clocks a conversion (1 MS/s) |
| RST_N | in | asynchronous reset, active low |
| PD | in | power-down, active high, sampled on rising CLK edges |
| TM, SEN, SDI | in | test mode; serial enable; serial data into the 20-bit DAC state |
| SDO | out | test mode: the raw comparator decision (while SEN = 1: the state's read-back) |
| D9..D0 | out | code, offset binary, D9 the first decision; 0 V differential lies on the 511/512 transition |
| EOC | out | end of conversion: high for one clock when D9..D0 load |

Logic levels are VDDA and VSSA. The sequencer's outputs drive only gate inputs of the analog cells'
own drivers, so the logic's supply stays outside the analog power figure.

## Conversion timing

A conversion is 12 rising edges r1..r12 of CLK (T = 83.33 ns); r13 is r1 of the next.

| Edge | Action |
|---|---|
| r1 | SMP rises: both top plates track the inputs; every bottom plate at VCM |
| r3 | SMP falls (tracking ends, no plate moves on this edge) |
| falling edge of clock j + 2 (j = 1..10) | CMP_CLK rises: decision j; RDY rises when the SR latch holds it |
| RDY of decision j >= 2, if it disagrees with the first decision p | the capacitor switched at the last edge returns to VCM at once (early reset), before the next edge |
| r4 | cap 9 to p (P plate to ground, N plate to VREF for p = 1) |
| r(j + 3), j = 2..9 | cap 10 - j to p |
| r13 | D9..D0 load, EOC high for one clock |

The first rising edge that sees PD low is r1 of a conversion; a conversion that has run its twelfth
clock loads its code at r13 whatever PD samples there, so a host may hold PD low for exactly twelve
edges for a single reading. While PD is high: SMP = CMP_CLK = 0, every plate at VCM, the code held,
no static current path (leakage only). If RDY has not risen by the rising edge that ends a decision
(a metastable comparator), the decision counts as agreeing.

## Test frame timing (TM = 1)

| Phase | Action |
|---|---|
| SEN = 1 | each rising edge shifts SDI into the 20-bit state (cap 9 first; per cap DP then DN; 11 reads as VCM); SDO shows the bit shifted out |
| SEN = 0, frame of 5 clocks t1..t5 | t1 SMP rises, all plates at VCM; t3 SMP falls; t4 the state is applied to all ten caps (termination included), one clock after sampling, as cap 9 moves in normal mode; CMP_CLK from the falling edge of clock 4 to t5; SDO shows the raw decision from t5 to the next t5 |

A held state serves any number of frames, so the tester sweeps the input per frame. The frame never
moves the array on the edge that ends tracking (design review finding R1).

## Specification rows: figures at every corner

Output of `scripts/results_table.py --corners` on the clean-clone CI run of commit 054cc3b (2026-12-25, 02:33 to 03:07 UTC, `CI=true .ci/run` in a fresh clone with a read-only copy of shared/ beside it) (`signoff run` on each configuration in
signoff/). "-": the row is not judged at that corner. Corners: tt 1.8 V 25 C; ss_cold ss 1.62 V
-40 C, res and cap high; ff_hot ff 1.98 V 85 C, res and cap low. Rows marked (project) are this
design's own bounds on its blocks; the others are the specification's. kick_decisions gives each
source resistance of VREF and VCM at each corner.

<!-- generated: corners -->
| Row | Limit | tt | ss_cold | ff_hot | mismatch samples at tt | From |
|---|---|---|---|---|---|---|
| dc_linearity_tt | <= 1 LSB | - | - | - | 0.484 to 0.691 (5) | transistors, extracted array, comparator and bootstraps |
| dc_linearity | <= 2 LSB | 0.797 | 0.41 | 0.585 | - | transistors, extracted array, comparator and bootstraps |
| first_conversion | <= 2 LSB | 0 | 0 | 0 | - | transistors, extracted array, comparator and bootstraps |
| analog_power | <= 20 uW | 16.13 | - | - | - | transistors, extracted array, comparator and bootstraps |
| powerdown_current | <= 2 uA | 0.0019 | 0.0004 | 0.2921 | - | transistors, extracted array, comparator and bootstraps |
| testmode_carry | <= 1 LSB | 0 | 0 | 0 | - | transistors, extracted array, comparator and bootstraps |
| testmode_carry_mismatch | <= 1 LSB | - | - | - | 0 to 0.125 (5) | transistors, extracted array, comparator and bootstraps |
| energy_agreement | <= 15 % | 0.86 | 0.44 | 1.45 | - | model, extracted array, comparator and bootstraps |
| sndr | >= 55 dB | 59.9 | 60.53 | 59.13 | - | model, extracted array, comparator and bootstraps |
| inl_yield | <= 1 LSB | 0.255 | 0.258 | 0.25 | - | model, extracted array, comparator and bootstraps |
| emcs_saving | >= 8 % (stretch) | 9.96 | 10.26 | 9.65 | - | model, extracted array, comparator and bootstraps |
| logic_bench | <= 0  | 0 | - | - | - | sequencer RTL |
| logic_reset | <= 0  | 0 | - | - | - | sequencer RTL |
| flow_routed | <= 0  | 0 | - | - | - | sequencer, routed (stock flow) |
| flow_derate | >= 5 % | 5 | - | - | - | sequencer, routed (stock flow) |
| flow_setup_ss | >= 0 ns | 0.191 | - | - | - | sequencer, routed (stock flow) |
| flow_hold_ss | >= 0 ns | 0.8483 | - | - | - | sequencer, routed (stock flow) |
| flow_setup_ff | >= 0 ns | 0.7943 | - | - | - | sequencer, routed (stock flow) |
| flow_hold_ff | >= 0 ns | 0.229 | - | - | - | sequencer, routed (stock flow) |
| gain_error (project) | <= 6 % | 3.118 | 2.625 | 3.72 | - | transistors, extracted array, comparator and bootstraps |
| model_gain_agreement (project) | <= 0.5 % | 0 | 0 | 0.045 | - | model, extracted array, comparator and bootstraps |
| cap9_err (project) | <= 1 LSB | 0 | 0 | 0 | - | transistors, extracted array, comparator and bootstraps |
| cap9_err_mismatch (project) | <= 1 LSB | - | - | - | 0 to 0.125 (5) | transistors, extracted array, comparator and bootstraps |
| early_reset_order (project) | >= 5 ns | 32 | 20 | 35 | - | model, extracted array, comparator and bootstraps |
| kick_decisions (project) | <= 0  | 0 (rsrc=0.5) / 0 (rsrc=50) / 0 (rsrc=200) | 0 (rsrc=0.5) / 0 (rsrc=50) / 0 (rsrc=200) | 0 (rsrc=0.5) / 0 (rsrc=50) / 0 (rsrc=200) | - | transistors, extracted array, comparator and bootstraps |
| cmp_rdy_completion (project) | <= 0  | 0 | 0 | 0 | - | transistors (block bench, extracted cell) |
| cmp_rdy_lag (project) | >= 1 ns | 1.71 | 2.719 | 1.244 | - | transistors (block bench, extracted cell) |
| cmp_decision_time (project) | <= 5 ns | 3.796 | 6.078 | 2.905 | - | transistors (block bench, extracted cell) |
| boot_ron (project) | <= 500 ohm | 282.6 | 402.6 | 231.8 | - | transistors (block bench, extracted cell) |
| boot_vgs (project) | <= 1.98 V | 1.819 | 1.654 | 1.996 | - | transistors (block bench, extracted cell) |
| boot_vgd (project) | <= 1.98 V | 1.819 | 1.654 | 1.996 | - | transistors (block bench, extracted cell) |
| boot_vds (project) | <= 1.98 V | 1.82 | 1.654 | 1.996 | - | transistors (block bench, extracted cell) |
| boot_droop (project) | <= 0.1 LSB | 0.0004701 | 0.0004274 | 0.0112 | - | transistors (block bench, extracted cell) |
| dac_settling (project) | <= 35 ns | 8.623 | 9.975 | 7.919 | - | transistors (block bench) |
| dac_break_before_make (project) | <= 0 ns | 0 | 0 | 0 | - | transistors (block bench) |
| cmp_offset_sigma (project) | <= 3 mV | - | - | - | 4.504 to 4.504 (1) | transistors (block bench, extracted cell) |
| array_weight_err (project) | <= 0.1 LSB | 0.0166 | 0.014 | 0.0203 | - | extracted array alone |
| cmp_sys_offset (project) | <= 0.3 mV | 0.09448 | 0.03296 | 0.1794 | - | extracted comparator alone (RC) |
| boot_ron_drawn (project) | <= 500 ohm | 359.1 | 479.6 | 308.2 | - | extracted bootstrap alone (RC) |

Figures from `the clean-clone CI run of 054cc3b` (build/signoff/bulrush/report.json, build/signoff/bulrush_array/report.json, build/signoff/bulrush_comparator/report.json, build/signoff/bulrush_bootstrap/report.json).
<!-- end generated -->

Not met, each on `signoff/pending` with its reason: boot_vgs, boot_vgd and boot_vds at ff_hot
(1.996 V on the drawn cell against 1.98 V, three recorded attempts, design note *bootstrap:
device stress at ff_hot, the bottom plate and the edges*); cmp_offset_sigma (4.50 mV against
3 mV at tt, three recorded attempts, design note *Comparator: offset sigma from 30 samples,
three attempts at the plan's 3 mV*); cmp_decision_time at ss_cold (6.08 ns against 5 ns on the
drawn comparator, two recorded attempts; at tt and ff_hot it is met; design note *Comparator
layout: systematic offset of the drawn cell*). A decision of 0.25 LSB still ends within the half
clock (41.7 ns) that the sequencer gives it. Every other row is met at every corner.

## Full scale and gain error

The top plates carry a load besides the units: the array's wiring (83.2 fF to ground and
33.3 fF to the other plate a side, the latter counting twice for a differential step), the
comparator's input (20.3 fF at tt, its drawn wiring included) and the open sampling switch
(4.4 to 4.8 fF). It attenuates every DAC step: the gain error g is +3.12 / +2.63 / +3.72 % at tt / ss_cold / ff_hot
(row gain_error: the least-squares line over the DC set, the two end codes printed beside it;
limit 6 %), and the full scale is +-VREF/(1+g) = +-1.163 / +-1.169 / +-1.157 V (the model bench's transistor power run).
An input beyond it reads 0 or 1023.

**Room left for the core's routes.** At ff_hot, where g is largest, taking the array's
TOPP-TOPN coupling from 78 to 33 fF and each plate's load to ground from 97 and 86 fF to 83 fF
(2 x 45 + 14 = about 100 fF of load a side) moved g by 2.26 points (5.89 to 3.63 %, runs
build/signoff/lead_lin_ff_boot and shield_nopad_lin_ff, design note *The drawn capacitor
array*): about 44 fF a point. The row's 6 % leaves 2.28 points, about 100 fF a side of new
load to ground (half that between the two plates) for the assembled core's top-plate routes.

## Reference source impedance

VREF and VCM have been run from 0.5, 50 and 200 ohm: the kickback bench at tt, ss_cold and ff_hot
in every CI run (row kick_decisions, nine runs, no wrong decision), and the test-mode bench and
the linearity bench from 0.5 and 200 ohm at tt, ss_cold and ff_hot (twelve runs of 2026-12-24
23:56 to 2026-12-25 00:36 UTC on the resized comparator's schematic, the drawn array before its
top-plate rerouting and the drawn bootstrap; design note *Reference source impedance*, section
*Test mode and linearity from 0.5 and 200 ohm at three corners*): carry_err_lsb 0 in every run,
cap9_err_lsb at most 0.125 LSB, linearity at most 0.796 LSB (ss_cold from 0.5 ohm) with the zero
code 511 in every run. The switch cell decouples VREF with 5 pF of MiM. Not run at the ends of
the range: mismatch samples, the wake, power and powerdown benches.

## Model parameters (bench `model`)

Output of `scripts/model_table.py` on the model bench folders of the clean-clone CI run of commit 054cc3b (2026-12-25, 02:33 to 03:07 UTC, `CI=true .ci/run` in a fresh clone with a read-only copy of shared/ beside it). Each is simulated at the
corner by the model bench on the four blocks, the drawn ones as their extractions.

<!-- generated: model -->
| Parameter | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|
| MiM unit (fF) | 10.1250 | 12.2628 | 8.2664 | cap_mim_m3_1 w=2.1 l=2.1, one-unit AC run |
| sampled capacitance a side (pF) | 5.8765 | 6.9728 | 4.9236 | top plate in tracking: extracted array, comparator and switch |
| TOPP wiring to ground, array (fF) | 83.2 | 83.2 | 83.2 | TOPP to VSS and substrate, extracted C lines |
| TOPP to TOPN, array (fF) | 33.3 | 33.3 | 33.3 | TOPP to TOPN, extracted C lines |
| comparator input in reset (fF) | 20.26 | 21.84 | 19.20 | comparator input in reset, dQ/dV over the top plate's 0..1.2 V, charge run |
| open sampling switch's output (fF) | 4.62 | 4.80 | 4.41 | open sampling switch's output, the same run |
| gain error, transistors' power run (%) | 3.143 | 2.692 | 3.727 | transistors, power transient: least-squares code line over its 8 inputs |
| full scale +-VREF/(1+g) (V) | 1.1634 | 1.1685 | 1.1569 | transistors' full scale +-VREF/(1+g) from gain_tr_pct |
| sampling switch Ron, max over 0..1.2 V (ohm) | 281.9 | 400.1 | 231.5 | bootstrap transient |
| SMP to 90 % of the boost (ns) | 17.66 | 22.47 | 15.00 | bootstrap transient, SMP to 90 % of the boost |
| comparator integration window T_int (ns) | 0.282 | 0.761 | 0.221 | comparator transient, the tail's turn-on (10 % of its peak current) to the onset of regeneration (V(XP) - V(XN) growing within twice the regeneration's time constant) |
| regeneration time constant (ps) | 89.0 | 153.3 | 78.3 | the same run, regeneration time constant, fitted where V(XP) - V(XN) is 10 to 1000 times the input |
| gain to XP - XN, charge injection | 2.55 | 5.34 | 1.65 | input to V(XP) - V(XN): charge on XP, XN as the reset lets go over the input that cancels it, bisected (the bench fails under 1) |
| comparator noise: input pair (uV rms) | 282.6 | 163.3 | 344.4 | .noise of the pair over sinc^2(f T_int) from fs/4096 (thermal and flicker), referred through gm_win |
| comparator noise: reset kT/C of XP/XN and DP/DN (uV rms) | 213.1 | 89.2 | 362.5 | the two in quadrature |
| comparator noise, input-referred, estimate (uV rms) | 353.9 | 186.0 | 500.0 | pair and resets in quadrature, the model's decision noise (estimate; the latch's own noise during regeneration is not included) |
| comparator offset sigma, 30 instances (mV, untrimmed) | 4.26 | 4.46 | 4.21 | 30 comparator instances, kit mismatch on; static: removed by the endpoint fit, DC in the spectrum |
| VREF energy a conversion, transistors (pJ) | 3.9216 | 4.3361 | 3.5528 | power transient, conversions 1..8 |
| the same, model (pJ) | 3.8878 | 4.3169 | 3.5012 | model, EMCS reset first, same codes |
| energy agreement (%) | 0.86 | 0.44 | 1.45 | the model |
| least early-reset lead (ns) | 32.00 | 20.00 | 35.00 | the same: least time from a reset plate at VCM to the next plate leaving it (benches/power_post.py's reset_leads); the row early_reset_order |
| SNDR near Nyquist, worst of 20 draws (dB) | 59.90 | 60.53 | 59.13 | the model |
| peak INL, 95th percentile of 1000 draws, 2.8 %*um (LSB) | 0.255 | 0.258 | 0.250 | the model |
| the same at 0.47 %*um (LSB) | 0.055 | 0.053 | 0.058 | comparison only: the combined set's 0.47 %*um |
| EMCS saving against plain MCS, all codes (%) | 9.96 | 10.26 | 9.65 | the model |

Model bench figures from `the clean-clone CI run of 054cc3b` (build/signoff/bulrush/spec/model/*/command.log).
<!-- end generated -->

Comparator noise, second method (`make noise-check`, model/noise_check.py, on the model bench's
runs of that target): 527 uV rms at ff_hot (95 % interval 473 to 596 uV) against the model's 500 uV, and 363 uV at tt (327 to 408 uV) against 354 uV, on the drawn comparator (2026-12-25 02:00 to 02:33 UTC, build/signoff/noise_ff_hot and noise_tt, commit b3c7773) (design note *Model: comparator noise from .noise at the balanced
point read meaningless values*, section *The window's end and the reset gain*).

Long records (`make model-records` on the model bench folders of the clean-clone CI run of commit 054cc3b (2026-12-25, 02:33 to 03:07 UTC, `CI=true .ci/run` in a fresh clone with a read-only copy of shared/ beside it), 10,000 draws, 65,536-point
spectra): INL p95 0.258 / 0.261 / 0.255 LSB, DNL p95 0.392 / 0.398 / 0.384 LSB, worst SNDR of 20 draws 59.86 / 60.52 / 59.06 dB (tt / ss_cold / ff_hot).

## Power

Analog power at 1 MS/s at tt: 16.13 uW (row analog_power, limit 20 uW; VDDA 12.21 pJ and VREF
3.92 pJ a conversion, power bench of the clean-clone CI run of commit 054cc3b (2026-12-25, 02:33 to 03:07 UTC, `CI=true .ci/run` in a fresh clone with a read-only copy of shared/ beside it)), above the plan's 12 uW. The cause is the drawn
comparator: its energy a decision at tt is 0.99 pJ on the extraction against 0.62 pJ on its
schematic, the wiring of its regenerating, drain, clock and logic nets (216 fF in all) charged
and discharged at every decision. Power-down current 0.29 uA at ff_hot.

## Plots

Made by `scripts/datasheet_plots.py` (`make model-records`, then `make plots RUN=...`) from
the clean-clone CI run of commit 054cc3b (2026-12-25, 02:33 to 03:07 UTC, `CI=true .ci/run` in a fresh clone with a read-only copy of shared/ beside it).

![DNL and INL, model with the extracted array](ds_linearity.png)

DNL and INL over the 1024 codes: the nominal extracted array at each corner, and the 95th
percentile of |DNL| and |INL| per code over 10,000 draws at tt (2.8 %·um).

![Spectrum near Nyquist, model](ds_spectrum.png)

A 65,536-point coherent record near Nyquist at -0.5 dBFS, the worst of 20 draws with comparator
noise, kT/C, sampling settling and mismatch, at the worst corner.

![Reference energy per code](ds_energy.png)

VREF energy per conversion for every code, EMCS with the reset first and plain MCS on the
extracted array at tt (model), with the eight conversions of the power bench on transistors.
The array's bottom-plate wiring (cap 9's plate 242 fF to ground and 209 fF to cap 8's) and the
switches' own capacitance lift both curves above the ideal array's 148.8 and 170.2 Cu·VREF²;
the saving stays near 10 %.

![The drawn array](bulrush_array.png)

The drawn array (`layout/bulrush_array.tcl`): 34 x 34 sites, a ring of dummies, P and N
interleaved common-centroid, 34,336 um2; the TOPP bus (met5) and, 2 um above it, the TOPN bus
(met4) at the top, the twenty bottom-plate buses (met2) at the bottom.

![The drawn comparator](bulrush_comparator.png)

The drawn comparator (`layout/bulrush_comparator.tcl`, 1,148 um2): the input pair in two-finger units
A A B B B B A A with a dummy on its own diffusion at each end, the tail in two mirrored halves,
the cross-coupled pairs and resets mirrored about the cell's axis, INP and INN as mirror images on
met3 with their pins at the top edge, the output block (SR latch, completion, RDY lag) below,
tap rings round the n-well and the NMOS.

![The drawn bootstrap switch](bulrush_bootstrap.png)

The drawn bootstrap switch (`layout/bulrush_bootstrap.tcl`, 1,097 um2): the main switch as four
fingers at the right edge with OUT (a top plate) lifted to a met4 bar, the boot and ratio
capacitors above the PMOS row, the poly resistors and small capacitors at the left. Pictures by
`scripts/layout_png.py` (`make layout-png`).


## Statements

- **Comparator noise** is an estimate from `.noise`, as the specification asks. It counts the
  input pair's channel noise (ngspice `.noise` of the pair's device at the mean bias of the
  integration window, from the tail's turn-on to the onset of regeneration read off the
  waveform, integrated over sinc^2(f T_int) and referred to the input through the pair's gm
  averaged over that window in a transient) and the reset switches' kT/C on XP/XN and on DP/DN,
  each referred to the input by the gain that a charge placed on those nodes as the reset lets go
  meets (the input that cancels it, bisected). It leaves out the latch's noise during
  regeneration, the tail's noise and clock jitter. The model bench fails when the pair's figure
  lies outside 0.8 to 1.5 of 4 gamma kT/(gm T_int), when the gain to XP, XN is under 1, and
  checks `.noise` against 4kTR on a resistor divider. A second method, decisions in a transient
  with seeded noise sources of the same sizes (`make noise-check`), agrees (section *Model
  parameters*).
- **Offset is untrimmed** (4.50 mV sigma over 30 samples at tt on the drawn comparator). The
  comparator's offset shifts every code alike; the linearity figures subtract the zero-input
  code, and the endpoint fit and the spectrum ignore a static shift.
- **Mismatch coefficients.** The model draws each MiM unit with sigma(dC/C) = 2.8 %·um/sqrt(W·L),
  the local term of the kit's reference cap_mim_m3_1 model (SkyWater SKY130 device models), 1.35 %
  for the 2.1 um unit: the pessimistic case. The transistor mismatch samples (dc_linearity_tt,
  testmode_carry_mismatch) draw from the kit's combined model set that sign-off loads, 0.47 %·um
  (0.21 % a unit): the optimistic case.
