# bulrush-adc

A 10-bit, 1 MS/s fully differential SAR ADC in SKY130 at 1.8 V: the monitor converter of
optical-transceiver link chips (laser bias, received power, die temperature). It samples on the
top plates of a 2 x 512-unit MiM array, converts with early-reset merged capacitor switching
(EMCS), and draws only leakage between samples: the comparator is dynamic, the switches and the
sampling switches hold no bias. A test mode lets a production tester shift any three-level DAC
state into the array through a serial port and read the raw comparator decision, so the array's
major carry can be checked on the tester.

Everything analog is hand-written SPICE at transistor level on the kit's devices; the sequencer
is synthesisable SystemVerilog, run inside ngspice through d_cosim and Verilator.

```
 VINP -[100R]-> bulrush_bootstrap --TOPP--+------------------+--> bulrush_comparator --OUTP,RDY--+
 VINN -[100R]-> bulrush_bootstrap --TOPN--+  bulrush_array   |    (PMOS-in StrongARM, SR latch,  |
                                          |  2 x (256..1,T)  |     RDY = completion)             v
 VREF -[50R]-> bulrush_dacsw (20 three-level switches) -BP9..BP0, BN9..BN0-+          bulrush_seq (SystemVerilog,
 VCM  -[50R]->   DP9..DP0, DN9..DN0 <----------------------------------------------- d_cosim / Verilator)
 CLK 12 MHz, RST_N, PD, TM, SEN, SDI ----------------------------------------------> SMP, CMP_CLK, D9..D0, EOC, SDO
```

| File | Block |
|---|---|
| `cir/bulrush_bootstrap.sp`, `layout/bulrush_bootstrap.tcl` | bootstrapped NMOS sampling switch, one a side, and its layout (Magic, the kit's device generators) |
| `cir/bulrush_array.sp` | 2 x 512 cap_mim_m3_1 units, one instance each (typed by `scripts/gen_array.py`): the array's schematic, for LVS |
| `layout/bulrush_array.tcl`, `mk/layout.mk` | the array drawn in Magic from the kit's MiM generator: common-centroid, a ring of dummies; `make layout` writes every drawn cell's GDS into `build/layout/` (never committed) |
| `cir/bulrush_dacsw.sp` | twenty three-level bottom-plate switches (ground, VCM, VREF) with break-before-make drivers |
| `cir/bulrush_comparator.sp`, `layout/bulrush_comparator.tcl` | PMOS-input StrongARM, SR latch, RDY completion signal, and its layout (common-centroid pair, mirrored latch) |
| `cir/bulrush_adc.sp` | top level: the four cells, the bridges and the sequencer's d_cosim instance |
| `rtl/bulrush_seq.sv`, `rtl/bulrush_cosim.v` | sequencer (EMCS with early reset on RDY, code output, power-down, test mode) and its d_cosim wrapper |
| `benches/` | ngspice decks and the scripts that turn their output into figures; `benches/tester/` the test-mode bench's tester |
| `model/` | the error model (`bulrush_model.py`: switching energy, MiM mismatch, comparator offset and noise, sampling settling, quantisation) and its command bench (`model_bench.py`), which simulates the four blocks at each corner and feeds the model |
| `flow/` | the sequencer through OpenROAD's stock flow on sky130_fd_sc_hd: `config.mk`, `constraint.sdc`, `run_flow.sh` (routing violations and 5 %-derated slacks at the slow and fast corners) |
| `signoff/` | sign-off configurations (`bulrush.toml`, the converter, kind models, with the extracted array, comparator and bootstraps; `bulrush_array.toml`, `bulrush_comparator.toml`, `bulrush_bootstrap.toml`, each drawn cell alone, kind analog), the locked limits, `pending` |
| `tests/` | unit tests of the bench scripts and the model, `logic/` (the sequencer's Verilator self-checking bench and Icarus reset test), logic smoke benches, `cases/` (the project's test inputs), `faults/` (planted faults, deliberate test bugs applied to a copy by signoff) |
| `doc/` | the datasheet (`datasheet.md`), design review table, design notes, the datasheet's plots and the layout's picture (PNG, each made by a committed script in `scripts/`) |

## Use

    make            # builds the sequencer and the tester for d_cosim (Verilator), checks the array
                    # netlist, draws the array (Magic: build/layout/bulrush_array.gds)
    make run        # converts four DC inputs at transistor level at tt (plain ngspice, the drawn
                    # cells as their extractions): input, code, ideal code, ideal with the gain error
    make test       # the test command: unit tests, logic smoke decks, then signoff run on each configuration
    make model-records   # the model's long records (10,000 draws, 65,536-point spectra) at each
                    # corner, from the model bench folders of the last signoff run
    make plots RUN=...   # the datasheet's plots from those records (names the run on each plot)
    make layout-png      # the drawn cells' pictures (doc/bulrush_*.png)
    make mismatch20      # linearity at tt on 20 mismatch samples (doc/notes/mismatch20.md)
    make noise-check     # the comparator's noise by decisions in a seeded-noise transient
    make converge        # the converter benches at CI's numerics and tightened (doc/notes/convergence.md)
    make impedance       # linearity with VREF and VCM from 0.5 and 200 ohm at three corners

`make test` needs the project's sign-off command, **`signoff`**, installed on this kind of
machine; it runs the benches at the corners tt, ss_cold and ff_hot, with fixed-seed mismatch
samples where matching matters, and holds each figure to the specification. Its last line is the
verdict: **only `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means that every failure stands on
the pending list `signoff/pending`, which CI prints. Also used: ngspice 45 with XSPICE d_cosim,
Verilator, Icarus Verilog, Magic, Netgen and KLayout (through signoff's DRC, LVS and
extraction), Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit
under `$PDK_ROOT`, Python 3 with numpy, scipy and matplotlib (`.ci/run` installs them).

## Results

Every row of the specification, then the project's own rows on its block benches, then each
drawn cell's own rows. "Transistors, extracted array, comparator and bootstraps": the array, the
comparator and the two bootstrapped switches as Magic's capacitance extraction of their drawn
layouts, the switch cell as hand-written SPICE, the sequencer in d_cosim, one ngspice transient a
figure. "Block bench": one cell with bench-side loads. "Alone (RC)": a drawn cell's own
configuration, extracted with resistance. The table is filled by `scripts/fill_docs.py` (with
`scripts/results_table.py`) from the run named below it; rows not met stand on `signoff/pending`
with their reasons.

Mismatch: the samples of dc_linearity_tt and testmode_carry_mismatch draw cap_mim_m3_1 mismatch
from the kit's combined model set that sign-off loads, 0.47 %·um (0.21 % a unit), six times
tighter than the reference model's 2.8 %·um: they are the optimistic case for the array. The
error model takes 2.8 %·um, the pessimistic one, and prints its INL yield at 0.47 %·um beside it.

<!-- generated: rows -->
| Row | Limit | Figure | Corners | From | Status |
|---|---|---|---|---|---|
| dc_linearity_tt | <= 1 LSB | 0.691 LSB (at most 1) at tt sample 1; 5 values from 0.484 to 0.691 | tt + 5 mismatch samples | transistors, extracted array, comparator and bootstraps | met |
| dc_linearity | <= 2 LSB | 0.797 LSB (at most 2) at tt; 3 values from 0.41 to 0.797 | tt, ss_cold, ff_hot | transistors, extracted array, comparator and bootstraps | met |
| first_conversion | <= 2 LSB | 0 LSB (at most 2) at tt; 3 values from 0 to 0 | tt, ss_cold, ff_hot | transistors, extracted array, comparator and bootstraps | met |
| analog_power | <= 20 uW | 16.127 uW (at most 20) at tt | tt | transistors, extracted array, comparator and bootstraps | met |
| powerdown_current | <= 2 uA | 0.2921 uA (at most 2) at ff_hot; 3 values from 0.0004 to 0.2921 | tt, ss_cold, ff_hot | transistors, extracted array, comparator and bootstraps | met |
| testmode_carry | <= 1 LSB | 0 LSB (at most 1) at tt; 3 values from 0 to 0 | tt, ss_cold, ff_hot | transistors, extracted array, comparator and bootstraps | met |
| testmode_carry_mismatch | <= 1 LSB | 0.125 LSB (at most 1) at tt sample 2; 5 values from 0 to 0.125 | tt + 5 mismatch samples | transistors, extracted array, comparator and bootstraps | met |
| energy_agreement | <= 15 % | 1.45 % (at most 15) at ff_hot; 3 values from 0.44 to 1.45 | tt, ss_cold, ff_hot | model, extracted array, comparator and bootstraps | met |
| sndr | >= 55 dB | 59.13 dB (at least 55) at ff_hot; 3 values from 59.13 to 60.53 | tt, ss_cold, ff_hot | model, extracted array, comparator and bootstraps | met |
| inl_yield | <= 1 LSB | 0.258 LSB (at most 1) at ss_cold; 3 values from 0.25 to 0.258 | tt, ss_cold, ff_hot | model, extracted array, comparator and bootstraps | met |
| emcs_saving | >= 8 % (stretch) | 9.65 % (at least 8) at ff_hot; 3 values from 9.65 to 10.26 | tt, ss_cold, ff_hot | model, extracted array, comparator and bootstraps | met |
| logic_bench | <= 0  | 0 (at most 0) at tt | tt | sequencer RTL | met |
| logic_reset | <= 0  | 0 (at most 0) at tt | tt | sequencer RTL | met |
| flow_routed | <= 0  | 0 (at most 0) at tt | tt | sequencer, routed (stock flow) | met |
| flow_derate | >= 5 % | 5 % (at least 5) at tt | tt | sequencer, routed (stock flow) | met |
| flow_setup_ss | >= 0 ns | 0.191 ns (at least 0) at tt | tt | sequencer, routed (stock flow) | met |
| flow_hold_ss | >= 0 ns | 0.8483 ns (at least 0) at tt | tt | sequencer, routed (stock flow) | met |
| flow_setup_ff | >= 0 ns | 0.7943 ns (at least 0) at tt | tt | sequencer, routed (stock flow) | met |
| flow_hold_ff | >= 0 ns | 0.229 ns (at least 0) at tt | tt | sequencer, routed (stock flow) | met |
| gain_error (project) | <= 6 % | 3.72 % (at most 6) at ff_hot; 3 values from 2.625 to 3.72 | tt, ss_cold, ff_hot | transistors, extracted array, comparator and bootstraps | met |
| model_gain_agreement (project) | <= 0.5 % | 0.045 % (at most 0.5) at ff_hot; 3 values from 0 to 0.045 | tt, ss_cold, ff_hot | model, extracted array, comparator and bootstraps | met |
| cap9_err (project) | <= 1 LSB | 0 LSB (at most 1) at tt; 3 values from 0 to 0 | tt, ss_cold, ff_hot | transistors, extracted array, comparator and bootstraps | met |
| cap9_err_mismatch (project) | <= 1 LSB | 0.125 LSB (at most 1) at tt sample 2; 5 values from 0 to 0.125 | tt + 5 mismatch samples | transistors, extracted array, comparator and bootstraps | met |
| early_reset_order (project) | >= 5 ns | 20 ns (at least 5) at ss_cold; 3 values from 20 to 35 | tt, ss_cold, ff_hot | model, extracted array, comparator and bootstraps | met |
| kick_decisions (project) | <= 0  | 0 (at most 0) at tt rsrc=0.5; 9 values from 0 to 0 | tt, ss_cold, ff_hot | transistors, extracted array, comparator and bootstraps | met |
| cmp_rdy_completion (project) | <= 0  | 0 (at most 0) at tt; 3 values from 0 to 0 | tt, ss_cold, ff_hot | transistors (block bench, extracted cell) | met |
| cmp_rdy_lag (project) | >= 1 ns | 1.2437 ns (at least 1) at ff_hot; 3 values from 1.2437 to 2.719 | tt, ss_cold, ff_hot | transistors (block bench, extracted cell) | met |
| cmp_decision_time (project) | <= 5 ns | 6.0782 ns (at most 5) at ss_cold; 3 values from 2.9052 to 6.0782, 1 outside | tt, ss_cold, ff_hot | transistors (block bench, extracted cell) | not met |
| boot_ron (project) | <= 500 ohm | 402.557 ohm (at most 500) at ss_cold; 3 values from 231.79 to 402.56 | tt, ss_cold, ff_hot | transistors (block bench, extracted cell) | met |
| boot_vgs (project) | <= 1.98 V | 1.99583 V (at most 1.98) at ff_hot; 3 values from 1.654 to 1.9958, 1 outside | tt, ss_cold, ff_hot | transistors (block bench, extracted cell) | not met |
| boot_vgd (project) | <= 1.98 V | 1.99559 V (at most 1.98) at ff_hot; 3 values from 1.6539 to 1.9956, 1 outside | tt, ss_cold, ff_hot | transistors (block bench, extracted cell) | not met |
| boot_vds (project) | <= 1.98 V | 1.99583 V (at most 1.98) at ff_hot; 3 values from 1.654 to 1.9958, 1 outside | tt, ss_cold, ff_hot | transistors (block bench, extracted cell) | not met |
| boot_droop (project) | <= 0.1 LSB | 0.0111966 LSB (at most 0.1) at ff_hot; 3 values from 0.00042735 to 0.011197 | tt, ss_cold, ff_hot | transistors (block bench, extracted cell) | met |
| dac_settling (project) | <= 35 ns | 9.975 ns (at most 35) at ss_cold; 3 values from 7.9193 to 9.975 | tt, ss_cold, ff_hot | transistors (block bench) | met |
| dac_break_before_make (project) | <= 0 ns | 0 ns (at most 0) at tt; 3 values from 0 to 0 | tt, ss_cold, ff_hot | transistors (block bench) | met |
| cmp_offset_sigma (project) | <= 3 mV | 4.504316 mV (at most 3) at tt, sigma of 30 samples | tt + 30 mismatch samples | transistors (block bench, extracted cell) | not met |
| array_weight_err (project) | <= 0.1 LSB | 0.0203 LSB (at most 0.1) at ff_hot; 3 values from 0.014 to 0.0203 | tt, ss_cold, ff_hot | extracted array alone | met |
| cmp_sys_offset (project) | <= 0.3 mV | 0.179443 mV (at most 0.3) at ff_hot; 3 values from 0.032959 to 0.17944 | tt, ss_cold, ff_hot | extracted comparator alone (RC) | met |
| boot_ron_drawn (project) | <= 500 ohm | 479.646 ohm (at most 500) at ss_cold; 3 values from 308.19 to 479.65 | tt, ss_cold, ff_hot | extracted bootstrap alone (RC) | met |

Figures from `the clean-clone CI run of 054cc3b` (build/signoff/bulrush/report.json, build/signoff/bulrush_array/report.json, build/signoff/bulrush_comparator/report.json, build/signoff/bulrush_bootstrap/report.json).
<!-- end generated -->

Figures from the clean-clone CI run of commit 054cc3b (2026-12-25, 02:33 to 03:07 UTC, `CI=true .ci/run` in a fresh clone with a read-only copy of shared/ beside it): `make test` 1997 s of wall time (33.3 min) and 9853 s (164.2 min) of user CPU on 8 cores, with `make converge` running beside it for its first 17 minutes; a second clean-clone run of 29063ab (the same circuits and benches; 03:10 to 03:40 UTC) alone on the machine: 1778 s of wall time (29.6 min) and 10169 s (169.5 min) of user CPU, every figure equal but one bootstrap Ron in its sixth digit; `signoff run signoff/bulrush.toml` SIGNOFF OPEN (spec 30 of 35, each failure on `signoff/pending`; faults 3 of 3 caught), `signoff/bulrush_array.toml`, `bulrush_comparator.toml` and `bulrush_bootstrap.toml` each SIGNOFF PASS. The datasheet (`doc/datasheet.md`) gives each
row at every corner and the model's parameters from this run.

Other records (each a make target, not in CI, with its note): `make mismatch20` 0.484 to 0.797 LSB over 20 samples at tt, none above 1 LSB (commit b3c7773) (note
*Linearity at tt on 20 mismatch samples*); `make noise-check` 527 uV rms at ff_hot (95 % interval 473 to 596 uV) against the model's 500 uV, and 363 uV at tt (327 to 408 uV) against 354 uV, on the drawn comparator (2026-12-25 02:00 to 02:33 UTC, build/signoff/noise_ff_hot and noise_tt, commit b3c7773); `make converge` every code and figure of linearity, wake, power and testmode agreed between CI's numerics and reltol 1e-4 with a 0.1 ns ceiling at the three corners (commit b3c7773) (note
*Convergence of the whole-converter benches*); `make impedance` and the test-mode bench from 0.5
and 200 ohm at tt, ss_cold and ff_hot, on the resized comparator's schematic: linearity at most
0.796 LSB, carry and cap-9 errors at most 0.125 LSB (note *Reference source impedance*).

![The drawn capacitor array](doc/bulrush_array.png)

The drawn array (`layout/bulrush_array.tcl`, design note *The drawn capacitor array*): 34 x 34
sites of 5.2 x 5.1 um, a ring of dummies on VSS around 2 x 512 units, P and N columns interleaved
so that every group is symmetric about the centre, top plates on met4 column lines to the TOPP
(met5) and, 2 um above it, TOPN (met4) buses at the top, bottom-plate tracks on met1 to twenty met2
buses at the bottom. The comparator (`layout/bulrush_comparator.tcl`, design note *Comparator
layout: systematic offset of the drawn cell*) and the bootstrap switch
(`layout/bulrush_bootstrap.tcl`) are drawn the same way, from the kit's device generators; their
pictures are in the datasheet. The pictures are made by `scripts/layout_png.py` from the built GDS.

Known limits: the bootstrap's devices see 1.996 V at ff_hot on the drawn cell against the
project's 1.98 V rows (three recorded attempts; every switching node is kicked past its rail by
its driver's edge, and at ff_hot VDD is the limit itself); the comparator's untrimmed offset is
4.50 mV sigma against the plan's 3 mV (three recorded attempts: a pair large enough for 3 mV
puts the gain error over its 6 % row); the drawn comparator decides 0.25 LSB in 6.08 ns at
ss_cold against the plan's 5 ns (two recorded attempts; its RDY lag, which the sequencer's setup
needs at ff_hot, runs 2.2 times slower at ss_cold); analog power 16.13 uW at tt, above the
plan's 12 uW, from the drawn comparator's wiring (the specification's 20 uW met). The planted
faults: fault_circuit (a VREF switch width slip in the switch cell, row dac_settling),
fault_circuit_model (a driver's source on VREF, row energy_agreement), fault_logic (row
logic_bench), and in the drawn cells' configurations layout_cap7_on_cap9_track (array, LVS) and
layout_cmp_reset_on_dp (comparator, LVS).

## Conventions
Offset binary, D9 first (the first decision); 0 V differential lies on the 511/512 transition;
x = Vin/VREF gives the ideal code floor(512(x+1)), LSB 2.34 mV. The converter's gain error g
(+2.6 to +3.7 %, the top plates' own load besides the units) makes the full scale +-VREF/(1+g),
about +-1.157 to +-1.169 V by corner (datasheet, *Full scale and gain error*): an input beyond it
reads 0 or 1023. VREF and VCM may come from any source of 0.5 to 200 ohm (the range that was run).
A conversion is 12 clocks of 12 MHz: two to track, ten decisions. PD (sampled on rising edges)
stops conversions and leaves every node on a defined level with no static path; the first rising
edge that sees PD low starts tracking.
