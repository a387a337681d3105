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

Output of `scripts/results_table.py --corners` on @RUN@ (`signoff run` on each configuration in
signoff/). "-": the row is not judged at that corner. Corners: tt 1.8 V 25 C; ss_cold ss 1.62 V
-40 C, res and cap high; ff_hot ff 1.98 V 85 C, res and cap low. Rows marked (project) are this
design's own bounds on its blocks; the others are the specification's. kick_decisions gives each
source resistance of VREF and VCM at each corner.

<!-- generated: corners -->
(filled by scripts/fill_docs.py)
<!-- end generated -->

Not met, each on `signoff/pending` with its reason: boot_vgs, boot_vgd and boot_vds at ff_hot
(1.996 V on the drawn cell against 1.98 V, three recorded attempts, design note *bootstrap:
device stress at ff_hot, the bottom plate and the edges*); cmp_offset_sigma (@OFFSET@ mV against
3 mV at tt, three recorded attempts, design note *Comparator: offset sigma from 30 samples,
three attempts at the plan's 3 mV*); cmp_decision_time at ss_cold (@TDEC@ ns against 5 ns on the
drawn comparator, two recorded attempts; at tt and ff_hot it is met; design note *Comparator
layout: systematic offset of the drawn cell*). A decision of 0.25 LSB still ends within the half
clock (41.7 ns) that the sequencer gives it. Every other row is met at every corner.

## Full scale and gain error

The top plates carry a load besides the units: the array's wiring (@CTOPG@ fF to ground and
@CTOPN@ fF to the other plate a side, the latter counting twice for a differential step), the
comparator's input (@CCMP@ fF at tt, its drawn wiring included) and the open sampling switch
(@CSW@ fF). It attenuates every DAC step: the gain error g is @GAIN@ % at tt / ss_cold / ff_hot
(row gain_error: the least-squares line over the DC set, the two end codes printed beside it;
limit 6 %), and the full scale is +-VREF/(1+g) = @FS@ V (the model bench's transistor power run).
An input beyond it reads 0 or 1023.

**Room left for the core's routes.** At ff_hot, where g is largest, taking the array's
TOPP-TOPN coupling from 78 to 33 fF and each plate's load to ground from 97 and 86 fF to 83 fF
(2 x 45 + 14 = about 100 fF of load a side) moved g by 2.26 points (5.89 to 3.63 %, runs
build/signoff/lead_lin_ff_boot and shield_nopad_lin_ff, design note *The drawn capacitor
array*): about 44 fF a point. The row's 6 % leaves @ROOM@ points, about @ROOMF@ fF a side of new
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

Output of `scripts/model_table.py` on the model bench folders of @RUN@. Each is simulated at the
corner by the model bench on the four blocks, the drawn ones as their extractions.

<!-- generated: model -->
(filled by scripts/fill_docs.py)
<!-- end generated -->

Comparator noise, second method (`make noise-check`, model/noise_check.py, on the model bench's
runs of that target): @NOISE2@ (design note *Model: comparator noise from .noise at the balanced
point read meaningless values*, section *The window's end and the reset gain*).

Long records (`make model-records` on the model bench folders of @RUN@, 10,000 draws, 65,536-point
spectra): @RECORDS@.

## Power

Analog power at 1 MS/s at tt: @POWER@ uW (row analog_power, limit 20 uW; VDDA @EVDD@ pJ and VREF
@EVREF@ pJ a conversion, power bench of @RUN@), above the plan's 12 uW. The cause is the drawn
comparator: its energy a decision at tt is @EDEC@ pJ on the extraction against 0.62 pJ on its
schematic, the wiring of its regenerating, drain, clock and logic nets (216 fF in all) charged
and discharged at every decision; the bootstrap switches' wiring adds a little (1.11 against
1.0 pJ a conversion at ff_hot). Power-down current @PD@ uA at ff_hot.

## Plots

Made by `scripts/datasheet_plots.py` (`make model-records`, then `make plots RUN=...`) from
@RUN@.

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

The drawn comparator (`layout/bulrush_comparator.tcl`): the input pair in two-finger units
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
- **Offset is untrimmed** (@OFFSET@ mV sigma over 30 samples at tt on the drawn comparator). The
  comparator's offset shifts every code alike; the linearity figures subtract the zero-input
  code, and the endpoint fit and the spectrum ignore a static shift.
- **Mismatch coefficients.** The model draws each MiM unit with sigma(dC/C) = 2.8 %·um/sqrt(W·L),
  the local term of the kit's reference cap_mim_m3_1 model (SkyWater SKY130 device models), 1.35 %
  for the 2.1 um unit: the pessimistic case. The transistor mismatch samples (dc_linearity_tt,
  testmode_carry_mismatch) draw from the kit's combined model set that sign-off loads, 0.47 %·um
  (0.21 % a unit): the optimistic case.
