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
| `model/` | the error model (`bulrush_model.py`: switching energy, MiM mismatch, comparator offset and noise, sampling settling, quantisation) and its command bench (`model_bench.py`), which simulates the four blocks at each corner and feeds the model |
| `flow/` | the sequencer through OpenROAD's stock flow on sky130_fd_sc_hd: `config.mk`, `constraint.sdc`, `run_flow.sh` (routing violations and 5 %-derated slacks at the slow and fast corners) |
| `signoff/` | sign-off configurations (`bulrush.toml`, the converter, kind models, with the extracted array; `bulrush_array.toml`, the drawn array alone, kind analog), the locked limits, `pending` |
| `tests/` | unit tests of the bench scripts and the model, `logic/` (the sequencer's Verilator self-checking bench and Icarus reset test), logic smoke benches, `cases/` (the project's test inputs), `faults/` (planted faults, deliberate test bugs applied to a copy by signoff) |
| `doc/` | the datasheet (`datasheet.md`), design review table, design notes, the datasheet's plots and the layout's picture (PNG, each made by a committed script in `scripts/`) |

## Use

    make            # builds the sequencer and the tester for d_cosim (Verilator), checks the array
                    # netlist, draws the array (Magic: build/layout/bulrush_array.gds)
    make run        # converts four DC inputs at transistor level at tt (plain ngspice, the
                    # schematic array without its wiring): input, code, ideal code
    make test       # the test command: unit tests, logic smoke decks, then signoff run on each configuration
    make model-records   # the model's long records (10,000 draws, 65,536-point spectra) at each
                    # corner, from the model bench folders of the last signoff run
    make plots RUN=...   # the datasheet's plots from those records (names the run on each plot)

`make test` needs the project's sign-off command, **`signoff`**, installed on this kind of
machine; it runs the benches at the corners tt, ss_cold and ff_hot, with fixed-seed mismatch
samples where matching matters, and holds each figure to the specification. Its last line is the
verdict: **only `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means that every failure stands on
the pending list `signoff/pending`, which CI prints. Also used: ngspice 45 with XSPICE d_cosim,
Verilator, Icarus Verilog, Magic, Netgen and KLayout (through signoff's DRC, LVS and
extraction), Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit
under `$PDK_ROOT`, Python 3 with numpy, scipy and matplotlib (`.ci/run` installs them).

## Results

Every row of the specification, then the project's own rows on its block benches, then the drawn
array's own row. "Transistors, extracted array": the bootstrap switches, the switch cell and the
comparator as hand-written SPICE, the array as Magic's capacitance extraction of its drawn layout,
the sequencer in d_cosim, one ngspice transient a figure. "Block bench": one cell with bench-side
loads. The table is the output of `scripts/results_table.py` on the run named below it; rows not
met stand on `signoff/pending` with their reasons.

Mismatch: the samples of dc_linearity_tt and testmode_carry_mismatch draw cap_mim_m3_1 mismatch
from the kit's combined model set that sign-off loads, 0.47 %·um (0.21 % a unit), six times
tighter than the reference model's 2.8 %·um: they are the optimistic case for the array. The
error model takes 2.8 %·um, the pessimistic one, and prints its INL yield at 0.47 %·um beside it.

<!-- generated: rows -->
(filled by scripts/fill_docs.py)
<!-- end generated -->

Figures from the clean-clone CI run of commit bef50a1 (2026-12-24, 21:08 to 21:33 UTC, `CI=true .ci/run` on a fresh clone with `shared/` beside it): `make test` 1436 s on 8 cores (23.9 min) and 155.7 min of user CPU (budget 130 min: over it, design note *CI's CPU time by bench*); `signoff run signoff/bulrush.toml` SIGNOFF OPEN (spec 31 of 35, the four failures on `signoff/pending`, each with three recorded attempts in `out_of_reach`; faults 3 of 3 caught), `signoff run signoff/bulrush_array.toml` SIGNOFF PASS. The datasheet (`doc/datasheet.md`) gives each row at every corner from this run.

Other figures of the same run (bench outputs in its run folders): analog power 12.38 uW at tt
(10.18 uW with the comparator before its offset repair); gain error +4.99 / +4.13 / +5.86 % at
tt / ss_cold / ff_hot, so the full scale is +-VREF/(1+g) = +-1.143 / +-1.152 / +-1.133 V (the
model bench's transistor power run); the kick decisions hold with VREF and VCM from 0.5, 50 and
200 ohm at every corner (nine runs); comparator offset sigma 3.95 mV over 30 samples at tt (the
model's 30 instances a corner: 3.91 / 4.17 / 3.99 mV); comparator noise, an estimate from
`.noise` and the reset kT/C, 456 / 234 / 941 uV rms; every early reset reaches VCM 21 ns
(ss_cold) to 36 ns (ff_hot) before the next cap leaves it; power-down current 0.27 uA at ff_hot.
`make converge` (design note *Convergence of the whole-converter benches*): every code and figure
of linearity, wake and testmode agreed with reltol 1e-4 and a 0.1 ns ceiling at the three
corners; one power-bench code at ff_hot flipped (an input 0.04 LSB from its code edge; note
*Convergence: one power-bench code at ff_hot*). `make impedance` (note *Reference source
impedance*): linearity 0.419 LSB at tt from 0.5, 50 and 200 ohm, 0.606 / 0.883 / 0.883 LSB at
ff_hot, on the comparator before its offset repair.

![The drawn capacitor array](doc/bulrush_array.png)

The drawn array (`layout/bulrush_array.tcl`, design note *The drawn capacitor array*): 34 x 34
sites of 5.2 x 5.1 um, a ring of dummies on VSS around 2 x 512 units, P and N columns interleaved
so that every group is symmetric about the centre, top plates on met4 column lines to the TOPP
(met5) and TOPN (met4) buses at the top, bottom-plate tracks on met1 to twenty met2 buses at the
bottom. The picture is made by `scripts/layout_png.py` from the built GDS.

Known limits: the bootstrap's devices see 1.990 V at ff_hot against the project's 1.98 V rows
(three recorded attempts; every switching node is kicked past its rail by its driver's edge, and
at ff_hot VDD is the limit itself); the comparator's untrimmed offset is 3.95 mV sigma against
the plan's 3 mV (three recorded attempts: a pair large enough for 3 mV puts the gain error over
its 6 % row); its noise estimate is 941 uV at ff_hot, above the plan's 0.59 mV budget (sndr
56.3 dB there, the row met); analog power 12.4 uW at tt, above the plan's 12 uW (the
specification's 20 uW met); `make test` takes 156 min of user CPU against the 130-minute budget
(under the 180-minute ceiling). The planted circuit fault of the model (the bootstrap's ratio
capacitor ten times too wide) fails the sndr row at two corners of three in the run above (13.2 dB at
ss_cold; 55.9 dB at the third); faults 3 of 3 caught.

## Conventions
Offset binary, D9 first (the first decision); 0 V differential lies on the 511/512 transition;
x = Vin/VREF gives the ideal code floor(512(x+1)), LSB 2.34 mV. The converter's gain error g
(+4.1 to +5.9 %, the top plates' own load besides the units) makes the full scale +-VREF/(1+g),
about +-1.13 to +-1.15 V by corner (datasheet, *Full scale and gain error*): an input beyond it
reads 0 or 1023. VREF and VCM may come from any source of 0.5 to 200 ohm (the range that was run).
A conversion is 12 clocks of 12 MHz: two to track, ten decisions. PD (sampled on rising edges)
stops conversions and leaves every node on a defined level with no static path; the first rising
edge that sees PD low starts tracking.
