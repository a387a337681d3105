# Reference energy per conversion on the extracted array

**Run:** `signoff sim signoff/bulrush.toml model --corner tt --out build/signoff/mdl_v1_tt`,
2026-12-24, tt (1.8 V, 25 C), the array from its capacitance-only extraction, the other three
blocks schematic. The model bench runs the power deck (the power bench's own text) inside:
eight conversions at 1 MS/s of the inputs of tests/cases/power_codes.sp. The transistors gave
codes 14, 1013, 186, 828, 351, 662, 464, 593 (ideal 37, 990, 201, 813, 358, 655, 466, 589: the
converter's gain error is +4.84 %, see *Model: full scale and the top plates' load*). VREF
delivered **3.940 pJ a conversion, 270.3 Cu·VREF²** (Cu = 10.125 fF, the unit's AC run at tt).

**Model on the same codes** (model/bulrush_model.py, charge conservation on the extracted
netlist, the sequencer's EMCS with the reset as its own event), adding one part at a time:

| Array | EMCS, same codes | MCS, same codes | EMCS, all codes | MCS, all codes | Saving, all codes |
|---|---|---|---|---|---|
| units only | 145.2 | 166.3 | 149.0 | 170.2 | 12.46 % |
| + extracted C lines | 265.1 | 295.1 | 270.1 | 299.9 | 9.92 % |
| + switch capacitance | 268.8 | 298.8 | 273.8 | 303.6 | 9.80 % |
| + top plates' own load | 269.1 | 299.0 | 274.0 | 303.7 | 9.78 % |

(Cu·VREF²; the last row is the model bench's own figure: 0.44 % below the transistors, the
energy_agreement row's figure.) The extracted lines, each kind alone on the units: bottom plate to
bottom plate 1478.6 fF in all, **+72.3**; bottom plate to ground 1023.6 fF, +24.9; top plate to
bottom plates besides the units 1208.6 fF (603.7 a side), +17.8; top plate to ground and
TOPP to TOPN 260.6 fF, +5.0; together +120.0. The switches add 3.7 and the comparator's and
sampling switch's load on the top plates 0.3.

**Reading:** the transistors draw 86 % more than the ideal array and the model follows them to
half a percent, so the excess is the wiring's charge, not a loss the model leaves out. The
largest share is the coupling between bottom-plate buses: a plate that moves while its neighbour
holds charges the capacitance between them from VREF, which the ideal array never sees.
The early reset still saves 9.8 % of plain MCS over all codes, above the stretch row's 8 %,
because every term scales both schemes alike; the units alone would save 12.5 %.

**What the method paper states, and what is computed here.** *Enhanced SAR ADC Energy
Efficiency from the Early Reset Merged Capacitor Switching Algorithm* states savings, not
averages: 12.5 % lower average switching energy on a uniform input and 18.4 % on a Gaussian
one, for its 12-bit energy per code (section III), and about 10 % in its transistor-level runs
of a 10-bit converter, "lowered due to capacitive parasitics" (section IV). The averages 149.0
(EMCS, with the reset of cap 1 after a disagreeing tenth decision that the sequencer makes;
148.8 without it) and 170.2 Cu·VREF² (MCS) over the 1024 codes are computed by the model from
charge conservation, and give the paper's 12.5 % on 10 bits as well.

Not run: the other corners for this note (the model bench prints the same figures at each).
