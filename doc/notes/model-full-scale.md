# Model: full scale and the top plates' load

**Seen.** The model played its SNDR tone at -0.5 dB of +-VREF, but the converter's gain error
puts the full scale near +-VREF/1.05 (review findings D3 and E1). On the model's own nominal
array without the comparator and switch (the extracted C lines and the switch capacitance only)
the tone lay 6.0, 9.5 and 1.7 LSB inside the full scale at tt, ss_cold and ff_hot, and an
offset larger than that clips it: the comparator's 30-instance offsets reach 15.6 mV, 6.7 LSB.
That array's gain, 4.63 / 3.89 / 5.55 %, was 0.2 % short of the transistors' on the power run's
codes (at tt the model read 15, 1012, 187, 827 where the transistors read 14, 1013, 186, 828:
the bench before this change, `signoff sim signoff/bulrush.toml model --corner tt --out
build/signoff/mdl_base_tt`, 2026-12-24; the margins and gains above are that array recomputed
from the runs below with the comparator and switch left out).

**Cause.** The top plates' own load besides the array, the comparator's input and the open
sampling switch's output, was zero in the model. (The array's extracted lines were already
there: at tt 97 fF to ground, 78 fF to the other top plate and 604 fF to the bottom plates a
side, and they make most of the gain error.)

**Fix.** A charge run (benches/model_ctop.sp) drives the comparator's inputs in reset (as while
the plates sample and the DAC moves) differentially, and the open switch's output, over the top
plates' 0..1.2 V; the least-squares slope of Q(V), a side, enters the model as a capacitance
from each top plate to a fixed node (FS = VREF C_T/(C_T + C_p), C_p all the plate's load). The SNDR tone of each draw is 0.5 dB below that draw's own full scale (the
endpoint line of its code edges: FS = 512 LSB about the centre), and the bench prints the least
clipping margin FS - amplitude - |offset - centre| over the draws. The bench compares its
nominal array's codes with the transistors' codes for the power run's eight inputs (a
least-squares code line each) and prints the difference of the two gains, gain_diff_pct.

**Figures** (`signoff sim signoff/bulrush.toml model --corner C --out build/signoff/mdl_v2_C`,
2026-12-24; the array extracted, the other blocks schematic; ss_cold and ff_hot ran together):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator input in reset, a side (fF) | 7.81 | 8.61 | 7.29 |
| open switch output (fF) | 3.79 | 4.07 | 3.46 |
| gain, transistors, 8 codes (%) | 4.841 | 4.018 | 5.752 |
| gain, model, same inputs and line (%) | 4.841 | 4.086 | 5.752 |
| gain_diff_pct | 0.000 | 0.069 | 0.000 |
| full scale, model (V) | +-1.1447 | +-1.1530 | +-1.1345 |
| tone against +-VREF, least full scale of 20 draws (dB) | -0.91 | -0.85 | -0.99 |
| least clipping margin of 20 draws (LSB) | 22.1 | 23.3 | 22.6 |
| sndr_db, worst of 20 draws | 59.27 | 60.05 | 58.31 |

The comparator's input charge is not linear: its chord over 0.2 V steps runs from 7.1 to 8.8 fF
at tt (the pair turns further off as its gate rises); the line's slope is what the gain sees.
Eight codes resolve a gain difference of about 0.1 % (one code at the ends of the range).
