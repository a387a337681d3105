# Comparator: offset sigma from 30 samples, three attempts at the plan's 3 mV

**Seen.** Finding D4: the datasheet's 2.5 / 4.0 / 2.2 mV (six instances), the cell's 5.4 mV (ten
samples) and test-mode samples 6 to 8 mV off disagreed. The cell as it stood (pair lvt 10/0.5,
cross-coupled PMOS 2/0.15, NMOS 1/0.15) gave **5.83 mV over 30 fixed-seed samples at tt** with the
row `cmp_offset_sigma` (`signoff sim build/cmp/bulrush.toml comparator_offset --corner tt --out
build/signoff/cmp_base30`, 2026-12-24; the previous 14-step bench). That figure is low by chance:
the expected sigma from the kit's coefficients is 7.7 mV (below).

**Where it comes from.** Two measures at tt on the cell as it stood:
- a DC source of +-5 mV in series with one gate of each matched pair (scratch copy of the cell,
  `build/cmp/sens`, run `build/signoff/cmp_sens`): offset per mV of gate shift 1.00 for the pair,
  0.49 for the cross-coupled PMOS, 0.046 for the cross-coupled NMOS, 0.014 for the detector NMOS,
  below 0.006 for the reset devices, decision gates and latch;
- the 30 samples again, printing each matched pair's delvto difference, and a least-squares fit of
  offset_mv on them (run `build/signoff/cmp_reg`): 0.71 mV per mV for the pair, 0.38 for the
  PMOS, 0.038 for the NMOS, residual 0.8 mV. A Vt shift moves the threshold less than a gate shift
  in the kit's model (its mobility term follows Vt).
Per-device Vt sigma in the combined models (SkyWater SKY130 device models, matching constants):
lvt PMOS 10.89 mV*um/sqrt(WL), PMOS 5.856, NMOS 3.356 times a size factor that is 2.36 at 1/0.15.
So the pair gave 4.9 mV, the cross-coupled PMOS 5.8 mV, the NMOS 1.1 mV: 7.7 mV in quadrature.
The figures below use the same fit: "expected" is the fit's coefficients times the kit's sigma.

**Attempt 1, latch only (free in kick).** Cross-coupled PMOS lvt 16/0.35, NMOS 2/0.3, pair
unchanged: **5.49 mV** over 30 samples, 5.26 mV expected (pair 5.07, PMOS 0.53, NMOS 1.31); run
`build/signoff/cmp_v10_reg`. A larger regular PMOS was worse: 4/0.3 took 0.95 mV per mV and the
decision at 0.25 LSB took 8.9 ns at ss_cold (`build/signoff/cmp_v1a_*`); the lvt device's lower
Vt lets XP and XN take the pair's current early. Missed: the pair alone is 4.9 mV.

**Attempt 2, the pair grown for 3 mV.** Pair 44/0.5 (22 um2, 8 fingers), tail 4/0.15, latch as
attempt 1: **2.77 mV** over 30 samples, 2.77 mV expected (`build/signoff/cmp_v7_reg`). The
comparator rows held at all three corners and the kickback bench at 50 ohm decided all four cases
right at all three. Not taken:
- the gain error at ff_hot is 6.30 % against the row's 6 % (5.76 % with the cell as it stood):
  the pair's gate, off in reset, is about 32 fF a device against 7.5 fF (`linearity --corner
  ff_hot`, runs `cmp_v7_linc`, `cmp_v0_linff`); a 30/0.75 pair of the same area read the same;
- it draws 0.99 pJ a decision at tt against 0.37 (analog power 16.0 uW against 10.2, run
  `cmp_v7_pow`), over the plan's 12 uW;
- with a stronger tail (14/0.15) the same kind of pair (36/0.5) turned a +0.3 mV residue over on
  the kickback bench at tt and ff_hot (`cmp_v2c_kick_*`): the tail at 4/0.15 is kept;
- an antiphase dummy pair on CKB (8 and 14 um) moved nothing: its charge leaves the plates before
  the tail turns on (`cmp_v4*`).

**Attempt 3, the pair the gain error allows (taken).** The top-plate load leaves room for about
12 um2 of pair at ff_hot: 24/0.5 read 5.972 %, 20/0.5 read 5.863 % (`cmp_v12a_linff`,
`cmp_v12b_linff`). Taken: pair lvt 20/0.5 (4 fingers), cross-coupled PMOS lvt 8/0.35 (2 fingers;
16/0.35 gave 0.06 mV less for 0.12 pJ more), NMOS 2/0.3, tail, clock buffer and the rest as before.
**3.95 mV over 30 fixed-seed samples at tt**, 3.94 mV expected (pair 3.68, PMOS 0.99, NMOS 0.96);
`signoff sim build/cmp/final.toml comparator_offset --corner tt --out build/signoff/cmp_final_off`,
2026-12-24, cir/bulrush_comparator.sp and benches/comparator_offset.sp as now in the tree.
The other rows with this cell (runs `build/signoff/cmp_final_*`, schematic blocks, extracted array):

| figure | tt | ss_cold | ff_hot | before |
|---|---|---|---|---|
| rdy_wrong | 0 | 0 | 0 | 0 |
| rdy_lag_ns | 1.648 | 2.470 | 1.235 | 1.648 / 2.470 / 1.234 |
| t_dec_025_ns | 2.766 | 4.210 | 2.150 | 2.72 / 4.62 / 1.96 |
| e_dec_pj | 0.615 | 0.365 | 1.187 | 0.370 / 0.236 / 0.631 |
| i_idle_ua | 0.0009 | 0.0003 | 0.143 | 0.0008 / 0.0002 / 0.140 |
| kick_wrong at 0.5 / 50 / 200 ohm | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | |
| gain_err_pct (linearity) | 4.995 | not run | 5.863 | 4.78 / - / 5.76 |

Linearity at tt: max_err_lsb 0.405 (0.419 before); the five mismatch samples of dc_linearity_tt
0.495, 0.620, 0.810, 0.524, 0.810 (run `cmp_final_lin5`, 27 CPU minutes). Analog power at tt 12.38 uW
(10.14 uW before, the same switch cell). The kickback runs at 0.5 and 200 ohm used the switch cell
as changed in the tree at 18:52; the same runs on the switch cell before it turned one case of four
over at ff_hot for every resized variant, including attempt 1 (the cell as it stood passed).

**Left.** 3 mV is unmet after three attempts: the pair's area sets the offset, and its gate
capacitance the gain error at ff_hot; freeing the top-plate load elsewhere would let the pair grow
towards attempt 2. The row stays pending with 3.95 mV. The bench's threshold moves by up to
0.12 mV between the default tolerances and reltol 1e-4 with a 20 ps ceiling (four samples, run
`cmp_bench`), so it bisects in 10 steps to 47 uV; 3.6 s of CPU a sample, 113 s for the 30 and the
nominal run. A threshold at the end of its +-24 mV range prints no offset_mv, so the run fails.
