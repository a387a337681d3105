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
| `cir/bulrush_array.sp` | 2 x 512 cap_mim_m3_1 units, one instance each (typed by `scripts/gen_array.py`) |
| `cir/bulrush_dacsw.sp` | twenty three-level bottom-plate switches (ground, VCM, VREF) with break-before-make drivers |
| `cir/bulrush_comparator.sp` | PMOS-input StrongARM, SR latch, RDY completion signal |
| `cir/bulrush_adc.sp` | top level: the four cells, the bridges and the sequencer's d_cosim instance |
| `rtl/bulrush_seq.sv`, `rtl/bulrush_cosim.v` | sequencer (EMCS with early reset on RDY, code output, power-down, test mode) and its d_cosim wrapper |
| `benches/` | ngspice decks and the scripts that turn their output into figures; `benches/tester/` the test-mode bench's tester |
| `signoff/` | sign-off configuration, the locked limits, `pending` |
| `doc/` | design review table, design notes |

## Use

    make            # builds the sequencer and the tester for d_cosim (Verilator), checks the array netlist
    make run        # converts four DC inputs at transistor level at tt: input, code, ideal code
    make test       # the test command: unit tests, logic smoke decks, then signoff run on each configuration

`make test` needs the project's sign-off command, **`signoff`**, installed on this kind of
machine; it runs the benches at the corners tt, ss_cold and ff_hot, with fixed-seed mismatch
samples where matching matters, and holds each figure to the specification. Its last line is the
verdict: **only `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means that every failure stands on
the pending list `signoff/pending`, which CI prints. Also used: ngspice 45 with XSPICE d_cosim,
Verilator, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3.

## Results

RESULTS_TABLE

## Conventions
Offset binary, D9 first (the first decision); 0 V differential lies on the 511/512 transition;
x = Vin/VREF gives the ideal code floor(512(x+1)). Full scale +-VREF = +-1.2 V, LSB 2.34 mV.
A conversion is 12 clocks of 12 MHz: two to track, ten decisions. PD (sampled on rising edges)
stops conversions and leaves every node on a defined level with no static path; the first rising
edge that sees PD low starts tracking.
