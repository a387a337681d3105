# bulrush-adc datasheet

10-bit, 1 MS/s fully differential successive-approximation ADC in SKY130 at 1.8 V, the monitor
converter of optical-transceiver link chips (laser bias, received power, die temperature). It
samples on the top plates of a 2 x 512-unit MiM array through bootstrapped switches, converts with
early-reset merged capacitor switching (EMCS: the method paper *Enhanced SAR ADC Energy Efficiency
from the Early Reset Merged Capacitor Switching Algorithm*, sections III and IV), and draws only
leakage between samples: the comparator is dynamic, and no block holds a bias. A test mode lets a
production tester shift any three-level DAC state into the array and read the raw comparator
decision, so the array's major carry is checked on the tester.

Every figure below names the run that made it. "Transistors, extracted array": the bootstrap
switches, the switch cell and the comparator as hand-written SPICE, the array as Magic's
capacitance extraction of its drawn layout, the sequencer in ngspice through d_cosim and
Verilator. "Model": the error model `model/bulrush_model.py` with its parameters from block
simulations that the same run made at the same corner (bench `model`).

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

Output of `scripts/results_table.py --corners` on the clean-clone CI run of commit bef50a1
(2026-12-24, `.ci/run`: `signoff run signoff/bulrush.toml`, SIGNOFF OPEN only on the four rows
below with three recorded attempts each; `signoff run signoff/bulrush_array.toml`, SIGNOFF PASS).
"-": the row is not judged at that corner. Corners: tt 1.8 V 25 C; ss_cold ss 1.62 V -40 C, res
and cap high; ff_hot ff 1.98 V 85 C, res and cap low. Rows marked (project) are this design's own
bounds on its blocks; the others are the specification's. kick_decisions holds at 0.5, 50 and
200 ohm of VREF and VCM source at each corner (the column gives the worst of the three).

<!-- generated: corners -->
(filled by scripts/fill_docs.py)
<!-- end generated -->

Not met: boot_vgs, boot_vgd and boot_vds at ff_hot (1.990 V against 1.98 V, three recorded
attempts, design note *bootstrap: device stress at ff_hot, the bottom plate and the edges*), and
cmp_offset_sigma (3.95 mV against 3 mV at tt, three recorded attempts, design note *Comparator:
offset sigma from 30 samples, three attempts at the plan's 3 mV*); they stand on
`signoff/pending`. Every other row is met at every corner.

## Full scale and gain error

The top plates carry a load besides the units (the array's wiring, 97 fF to ground and 78 fF to
the other plate a side at tt, the comparator's input and the open sampling switch), which
attenuates every DAC step: the gain error g is +4.99 / +4.13 / +5.86 % at tt / ss_cold / ff_hot
(row gain_error, linearity bench, run above), and the full scale is +-VREF/(1+g) = +-1.143 /
+-1.152 / +-1.133 V (the model bench's transistor power run). An input beyond it reads 0 or 1023.

## Reference source impedance

VREF and VCM were run from 0.5, 50 and 200 ohm: the kickback bench at tt, ss_cold and ff_hot in
CI (row kick_decisions, nine runs, no wrong decision), and the linearity bench at tt and ff_hot in
`make impedance` (0.419 LSB at tt from every source; 0.606 / 0.883 / 0.883 LSB at ff_hot from
0.5 / 50 / 200 ohm; runs of 19:14 to 19:35 UTC on the comparator before its offset repair,
design note *Reference source impedance*). The switch cell decouples VREF with 5 pF of MiM.

## Model parameters (bench `model`)

The noise and offset lines are from the clean-clone CI run of bef50a1; the other lines, the long
records and the plots below are from the run of da9fa6f, before the comparator's offset repair and
the switch cell's VREF decoupling (in the run of bef50a1: sndr 59.26 / 60.35 / 56.34 dB, energy
error 0.31 / 0.29 / 1.0 %, VREF energy 3.93 / 4.37 / 3.56 pJ a conversion).

Each is simulated at the corner by the model bench on the four blocks, the array read from its
extraction.

<!-- generated: model -->
(filled by scripts/fill_docs.py)
<!-- end generated -->

Long records (`make model-records` on the same run's model bench folders, 10,000 draws, 65,536-point
spectra): INL p95 0.257 / 0.261 / 0.254 LSB, DNL p95 0.391 / 0.398 / 0.386 LSB, worst SNDR of
20 draws 59.49 / 60.11 / 59.45 dB (tt / ss_cold / ff_hot). With the combined model set's
0.47 %·um the INL p95 is 0.06 LSB at tt.

Power at 1 MS/s, tt (power bench, same run): 10.18 uW analog (VDDA 6.24 pJ, VREF 3.94 pJ, VCM 0 a
conversion). Power-down current 0.26 uA at ff_hot. The drawn array is 34,073 um2.


## Plots

Made by `scripts/datasheet_plots.py` (`make model-records`, then `make plots RUN=...`) from the
clean-clone CI run of da9fa6f.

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

The drawn array (`layout/bulrush_array.tcl`; picture by `scripts/layout_png.py`): 34 x 34 sites,
a ring of dummies, P and N interleaved common-centroid.


## Statements

- **Comparator noise** is an estimate, not a measured or transient-noise figure. It counts the
  input pair's channel noise (ngspice `.noise` of one pair device at the mean bias of the
  integration window, from the tail's turn-on to the regenerating nodes' common mode at VDD/4,
  integrated over sinc^2(f T_int) and referred to the input through the pair's gm averaged over
  that window in a transient) and the reset switches' kT/C on the regenerating nodes, divided by
  the gain to them at the end of the window. It leaves out the drain nodes' reset kT/C, the
  cross-coupled pairs' and the latch's noise during regeneration, the tail's noise and clock
  jitter. The model bench fails when the pair's figure lies outside 0.8 to 1.5 of 4 gamma kT/(gm
  T_int) and checks `.noise` against 4kTR on a resistor divider.
- **Offset is untrimmed** (3.95 mV sigma over 30 samples at tt). The comparator's offset shifts every code alike; the linearity figures
  subtract the zero-input code, and the endpoint fit and the spectrum ignore a static shift.
- **Mismatch coefficients.** The model draws each MiM unit with sigma(dC/C) = 2.8 %·um/sqrt(W·L),
  the local term of the kit's reference cap_mim_m3_1 model (SkyWater SKY130 device models), 1.35 %
  for the 2.1 um unit: the pessimistic case. The transistor mismatch samples (dc_linearity_tt,
  testmode_carry_mismatch) draw from the kit's combined model set that sign-off loads, 0.47 %·um
  (0.21 % a unit): the optimistic case.
