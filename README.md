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
| `cir/bulrush_bootstrap.sp` | bootstrapped NMOS sampling switch, one a side |
| `cir/bulrush_array.sp` | 2 x 512 cap_mim_m3_1 units, one instance each (typed by `scripts/gen_array.py`): the array's schematic, for LVS |
| `layout/bulrush_array.tcl`, `mk/layout.mk` | the array drawn in Magic from the kit's MiM generator: common-centroid, a ring of dummies; `make layout` writes `build/layout/bulrush_array.gds` (never committed) |
| `cir/bulrush_dacsw.sp` | twenty three-level bottom-plate switches (ground, VCM, VREF) with break-before-make drivers |
| `cir/bulrush_comparator.sp` | PMOS-input StrongARM, SR latch, RDY completion signal |
| `cir/bulrush_adc.sp` | top level: the four cells, the bridges and the sequencer's d_cosim instance |
| `rtl/bulrush_seq.sv`, `rtl/bulrush_cosim.v` | sequencer (EMCS with early reset on RDY, code output, power-down, test mode) and its d_cosim wrapper |
| `benches/` | ngspice decks and the scripts that turn their output into figures; `benches/tester/` the test-mode bench's tester |
| `signoff/` | sign-off configurations (`bulrush.toml`, the converter, kind models, with the extracted array; `bulrush_array.toml`, the drawn array alone, kind analog), the locked limits, `pending` |
| `tests/` | unit tests of the bench scripts, logic smoke benches, `cases/` (the project's test inputs), `faults/` (planted faults, deliberate test bugs applied to a copy by signoff) |
| `doc/` | design review table, design notes, the layout's picture (`doc/bulrush_array.png`, made by `scripts/layout_png.py`) |

## Use

    make            # builds the sequencer and the tester for d_cosim (Verilator), checks the array
                    # netlist, draws the array (Magic: build/layout/bulrush_array.gds)
    make run        # converts four DC inputs at transistor level at tt: input, code, ideal code
    make test       # the test command: unit tests, logic smoke decks, then signoff run on each configuration

`make test` needs the project's sign-off command, **`signoff`**, installed on this kind of
machine; it runs the benches at the corners tt, ss_cold and ff_hot, with fixed-seed mismatch
samples where matching matters, and holds each figure to the specification. Its last line is the
verdict: **only `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means that every failure stands on
the pending list `signoff/pending`, which CI prints. Also used: ngspice 45 with XSPICE d_cosim,
Verilator, Icarus Verilog, Magic, Netgen and KLayout (through signoff's DRC, LVS and
extraction), the SKY130 kit under `$PDK_ROOT`, Python 3.

## Results

Every row of the specification, then the project's own rows on its block benches. "Transistors
(schematic)": the four cells as hand-written SPICE with estimated wire loads on the array (the
drawn array comes later), the sequencer in d_cosim, one ngspice transient a figure. The table is
the output of `scripts/results_table.py` on the run named below it; rows not built yet stand on
`signoff/pending` with their reasons.

| Row | Limit | Figure | Corners | From | Status |
|---|---|---|---|---|---|
| dc_linearity_tt | <= 1 LSB | 0.805 LSB (at most 1) at tt sample 5; 5 values from 0.597 to 0.805 | tt + 5 mismatch samples | transistors (schematic) | met |
| dc_linearity | <= 2 LSB | 0.603 LSB (at most 2) at ss_cold; 3 values from 0.406 to 0.603 | tt, ss_cold, ff_hot | transistors (schematic) | met |
| first_conversion | <= 2 LSB | 0 LSB (at most 2) at tt; 3 values from 0 to 0 | tt, ss_cold, ff_hot | transistors (schematic) | met |
| analog_power | <= 20 uW | 8.111 uW (at most 20) at tt | tt | transistors (schematic) | met |
| powerdown_current | <= 2 uA | 0.1892 uA (at most 2) at ff_hot; 3 values from 0.0004 to 0.1892 | tt, ss_cold, ff_hot | transistors (schematic) | met |
| testmode_carry | <= 1 LSB | 0.062 LSB (at most 1) at tt; 3 values from 0 to 0.062 | tt, ss_cold, ff_hot | transistors (schematic) | met |
| testmode_carry_mismatch | <= 1 LSB | 0.188 LSB (at most 1) at tt sample 4; 5 values from 0 to 0.188 | tt + 5 mismatch samples | transistors (schematic) | met |
| energy_agreement | <= 15 % | - | tt, ss_cold, ff_hot | model | not built |
| sndr | >= 55 dB | - | tt, ss_cold, ff_hot | model | not built |
| inl_yield | <= 1 LSB | - | tt, ss_cold, ff_hot | model | not built |
| emcs_saving | >= 8 % (stretch) | not run | tt, ss_cold, ff_hot | model | not built |
| logic_bench | <= 0  | - | tt | logic | not built |
| logic_reset | <= 0  | - | tt | logic | not built |
| flow_routed | <= 0  | - | tt | logic | not built |
| flow_derate | >= 5 % | - | tt | logic | not built |
| flow_setup_ss | >= 0 ns | - | tt | logic | not built |
| flow_hold_ss | >= 0 ns | - | tt | logic | not built |
| flow_setup_ff | >= 0 ns | - | tt | logic | not built |
| flow_hold_ff | >= 0 ns | - | tt | logic | not built |
| cmp_rdy_completion (project) | <= 0  | 8 (at most 0) at tt; 3 values from 0 to 8, 1 outside | tt, ss_cold, ff_hot | transistors (schematic) | not met |
| cmp_rdy_lag (project) | >= 1 ns | 1.2337 ns (at least 1) at ff_hot; 3 values from 1.2337 to 2.4695 | tt, ss_cold, ff_hot | transistors (schematic) | met |
| cmp_decision_time (project) | <= 5 ns | 4.6168 ns (at most 5) at ss_cold; 3 values from 1.9641 to 4.6168 | tt, ss_cold, ff_hot | transistors (schematic) | met |
| kick_decisions (project) | <= 0  | 0 (at most 0) at tt; 3 values from 0 to 0 | tt, ss_cold, ff_hot | transistors (schematic) | met |
| boot_ron (project) | <= 500 ohm | 258.187 ohm (at most 500) at ss_cold; 3 values from 211.51 to 258.19 | tt, ss_cold, ff_hot | transistors (schematic) | met |
| boot_vgs (project) | <= 1.98 V | 1.99319 V (at most 1.98) at ff_hot; 3 values from 1.67 to 1.9932, 1 outside | tt, ss_cold, ff_hot | transistors (schematic) | not met |
| boot_vgd (project) | <= 1.98 V | 2.05434 V (at most 1.98) at ff_hot; 3 values from 1.6664 to 2.0543, 1 outside | tt, ss_cold, ff_hot | transistors (schematic) | not met |
| boot_vds (project) | <= 1.98 V | 2.00526 V (at most 1.98) at ff_hot; 3 values from 1.8391 to 2.0053, 1 outside | tt, ss_cold, ff_hot | transistors (schematic) | not met |
| boot_droop (project) | <= 0.1 LSB | 0.0139744 LSB (at most 0.1) at ff_hot; 3 values from 0.0001282 to 0.013974 | tt, ss_cold, ff_hot | transistors (schematic) | met |
| dac_settling (project) | <= 35 ns | 10.075 ns (at most 35) at ss_cold; 3 values from 7.9724 to 10.075 | tt, ss_cold, ff_hot | transistors (schematic) | met |
| dac_break_before_make (project) | <= 0 ns | 0 ns (at most 0) at tt; 3 values from 0 to 0 | tt, ss_cold, ff_hot | transistors (schematic) | met |
| early_reset_order (project) | >= 5 ns | 35 ns (at least 5) at tt | tt | transistors (schematic) | met |

Figures from `make test on a clean clone, commit 13be1e6, 2026-12-24 01:14 UTC` (/tmp/ci/build/signoff/bulrush/report.json).

Other figures of the same run: analog power 8.11 uW = VDDA 5.73 pJ + VREF 2.39 pJ + VCM 0 pJ a
conversion; VREF energy 163.6 Cu·VREF² a conversion on the power code set, against 148.0 for the
ideal EMCS array and 169.4 for ideal plain MCS on the same codes (design note *Reference energy
per conversion against the plan's EMCS and MCS figures*); every early reset reaches VCM 35 ns or
more before the next cap moves; gain error +1.3 to +1.7 % (about 85 fF on each top plate);
power-down current 0.189 uA at ff_hot, all of it from VDDA; test-mode cap-9-alone check
(cap9_err_lsb) 0 to 0.19 LSB. `make test` took 857 s on 8 cores.

Known limits of this first cut: the bootstrap switch overshoots 1.98 V by 13 to 74 mV on its
edges at ff_hot; the comparator's untrimmed offset is 5.4 mV sigma (ten samples at tt, above the
plan's 3 mV budget; the converter's figures subtract it); the model, the logic's own benches,
the flow, the drawn array and the planted faults are not built yet.

## Conventions
Offset binary, D9 first (the first decision); 0 V differential lies on the 511/512 transition;
x = Vin/VREF gives the ideal code floor(512(x+1)). Full scale +-VREF = +-1.2 V, LSB 2.34 mV.
A conversion is 12 clocks of 12 MHz: two to track, ten decisions. PD (sampled on rising edges)
stops conversions and leaves every node on a defined level with no static path; the first rising
edge that sees PD low starts tracking.
