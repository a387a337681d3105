# Reference source impedance: the kick balance from 0.5 to 200 ohm (review finding D1)

**Seen.** The switch cell returned its twenty ground NMOS through one shared 50 ohm poly resistor,
sized as the twin of the bench's 50 ohm VREF source (design note *dacsw: unequal P and N return
paths turn the comparator's kick differential*), so the kick balance held only near that source.
The review's ideal kick step left 2.9 mV at 0.5 ohm against 0.16 mV at 50 ohm. On the kickback
bench with the real comparator (VREF and VCM from `rsrc`, reltol 1e-4, 20 ps ceiling) every
decision was still right at 0.5, 50 and 200 ohm at tt, ss_cold and ff_hot, but a bisection of the
residue (scratch deck, six halvings of +-1.5 mV, +-0.023 mV) found the balance at ff_hot moving
with the source:

| ff_hot, former cell | threshold, state +1 | threshold, state -1 |
|---|---|---|
| 0.5 ohm | -0.070 mV | **+0.305 mV** |
| 50 ohm | +0.070 mV | +0.164 mV |
| 200 ohm | **+0.258 mV** | +0.023 mV |

At 0.5 ohm the state -1 threshold sat at the bench's +0.3 mV case itself (it decided right by less
than 0.02 mV), and at 200 ohm state +1 was 0.04 mV from it. The row held, with no margin.

**Cause.** The kick returns through the ground NMOS plus the 50 ohm resistor on one side and
through the VREF PMOS plus the reference's source on the other. Only at 50 ohm are the two shared
terms equal; at 0.5 ohm the ground side is the heavier, at 200 ohm the VREF side.

**Fix.** The shared resistor is gone: the ground NMOS return straight to VSS, and VREF is
decoupled inside the cell by 5 pF of MiM (six 20 x 20 um cap_mim_m3_1 units, drawn over the switch
row's logic), so the VREF side's return ends on that capacitor as the ground side's ends on VSS,
whatever the source. VCM needs none: its plates sit alike on both sides. An ideal 5 pF with the
resistor shorted gave the same thresholds at 0.5 and 200 ohm (ff_hot: +0.070 and +0.164 mV); 2 pF
gave +0.117 and +0.164 mV at 200 ohm. 5 pF keeps the droop of a cap-9 step near 0.16 V. With the
MiM in the cell the thresholds at ff_hot are +0.070 (state +1) and +0.164 mV (state -1) at 0.5 ohm
and at 200 ohm alike: the former cell's balance at 50 ohm, now at both ends, at least 0.13 mV
inside the +-0.3 mV cases. The common +0.12 mV between the two states is no kick-by-state error;
it stays the same at every source.

**Runs** (2026-12-24, `signoff sim CONFIG BENCH --corner C [--at rsrc=R] --out build/signoff/F`):
the kickback bench as committed (`signoff/bulrush.toml`, F = imp_kick_C_rR); the bisection
build/imp/kickbis.sp through the scratch build/imp/bulrush.toml (imp_kickbis_ff_hot_rR for the
former cell, imp_v2_kickbis_ff_hot_rR with the MiM; the ideal-capacitor trials through
build/imp/dec.toml and dec2.toml, imp_dec5_* and imp_dec2_*).

## The kickback bench at three sources (the kick_decisions row)

The bench now starts its clock at 5 ns and stops at 26 ns (was 20 and 50 ns): before the clock
every node holds its operating point. At tt from 0.5 ohm the four cases' peak kicks were equal to
six digits (0.932931, 0.655203, 0.731129, 1.0563 mV) in the 50 ns and the 26 ns bench, and a run
took 101 s of CPU in place of 170 s (one run each). The bench prints the peak of the plates' differential
excursion before the decision (kick_dm_mv) and its mean over the same window (kick_avg_mv).

Cell with the MiM decoupling, reltol 1e-4, 20 ps (runs 18:55 to 19:05 UTC, imp_kick_C_rR);
kick_wrong / kick_dm_mv / kick_avg_mv, and the run's CPU seconds:

| corner | 0.5 ohm | 50 ohm | 200 ohm |
|---|---|---|---|
| tt | 0 / 0.475 / 0.046 (118 s) | 0 / 0.992 / 0.126 (112 s) | 0 / 1.279 / 0.160 (96 s) |
| ss_cold | 0 / 0.157 / 0.043 (90 s) | 0 / 0.332 / 0.128 (84 s) | 0 / 0.628 / 0.204 (76 s) |
| ff_hot | 0 / 0.659 / 0.073 (94 s) | 0 / 1.317 / 0.160 (95 s) | 0 / 1.581 / 0.189 (60 s) |

Former cell, the same bench (runs 17:45 to 18:05 UTC, now imp_v1_kick_C_rR):

| corner | 0.5 ohm | 50 ohm | 200 ohm |
|---|---|---|---|
| tt | 0 / 1.056 / 0.241 | 0 / 0.423 / 0.042 | 0 / 2.143 / 0.461 |
| ss_cold | 0 / 0.256 / 0.116 | 0 / 0.152 / 0.026 | 0 / 0.687 / 0.294 |
| ff_hot | 0 / 1.241 / 0.295 | 0 / 0.636 / 0.068 | 0 / 2.839 / 0.560 |

The peak and mean are no decision margin (the comparator weighs its early integration most; the
thresholds above are the margin). The nine runs took 824 CPU seconds (13.7 min, the table's sum, on a
shared machine), against about 8.5 min for three runs of the former 50 ns bench (170 s at tt).

## Numerics

Former cell, ff_hot from 200 ohm (the largest kick), the same four decisions at every setting:

| setting | kick_dm_mv | kick_avg_mv | CPU s |
|---|---|---|---|
| reltol 1e-4, 20 ps (the bench) | 2.839 | 0.560 | 72 |
| reltol 1e-5, 20 ps | 3.060 | - | 112 |
| reltol 1e-4, 10 ps | 2.990 | 0.588 | 143 |
| reltol 1e-4, 5 ps | 3.124 | - | 216 |
| reltol 1e-5, 5 ps | 3.124 | 0.594 | 214 |

The mean agrees within 0.034 mV; the peak, a spike of tens of picoseconds, is sampled 0.29 mV low
by the 20 ps ceiling (0.045 mV at tt from 200 ohm; 0.16 mV at ff_hot from 0.5 ohm, whose tight
run also decided all four right). With the MiM cell at ff_hot from 200 ohm (committed comparator,
build/imp/pin.toml, imp_pin_kicktight_ff_hot_r200) reltol 1e-5 and 5 ps gave the same four
decisions, kick_dm_mv 1.663 against 1.581 and kick_avg_mv 0.201 against 0.189. The row reads the decisions, which no setting moved, so the
bench keeps reltol 1e-4 and 20 ps; a 5 ps ceiling would cost 2.3 times the CPU for a printed
figure.

## The switch cell and the converter with the MiM decoupling

Block and converter rows, 50 ohm unless stated (2026-12-24; the converter runs through
build/imp/pin.toml, the cells as committed in c15e8da with this switch cell, since the
comparator in the working tree was being changed at the time):

| bench, corner | figure | former cell | MiM cell | run |
|---|---|---|---|---|
| dacsw tt / ss_cold / ff_hot | t_settle_ns (<= 35) | 8.72 at tt | 8.62 / 9.98 / 7.92 | imp_dacsw_C |
| dacsw ss_cold, 200 ohm | t_settle_ns | - | 13.18 | imp_dacsw_ss_cold_r200 |
| dacsw, all four | overlap_ns (<= 0) | 0 | 0 | imp_dacsw_* |
| dacsw tt / ss_cold / ff_hot | e_conv_pj, i_pd_ua | 0.540, 0.00046 at tt | 0.540 / 0.406 / 0.724, 0.00046 / 0.00037 / 0.0031 | imp_dacsw_C |
| power tt | analog_uw (plan 12) | 10.182 | 10.137 (VDDA 6.198, VREF 3.939 pJ) | imp_pin_power_tt |
| powerdown ff_hot | idd_ua (<= 2) | - | 0.263 | imp_pin_powerdown_ff_hot |

The former cell's figures are the lead's runs build/signoff/lead_t_dacsw and lead_t_power of the
same day, whose netlists differ from these in the switch cell alone.

## The whole converter at both ends (make impedance)

`make impedance IMPEDANCE_RSRC='0.5 50 200'` (2026-12-24 19:14 to 19:35 UTC, 21 min of wall
time, 41 CPU minutes for six runs, two at once; the linearity bench, nominal only, committed
comparator; folders build/signoff/impedance_C_rR). The former cell's runs (17:47 to 18:08 UTC)
are in build/signoff/imp_v1_impedance_C_rR.

| corner, source | max_err_lsb (dc_linearity <= 2; tt row <= 1) | gain_err_pct | codes, inputs 1..11 |
|---|---|---|---|
| tt, 0.5 / 50 / 200 ohm | 0.419 | 4.777 | 29 898 222 705 415 512 608 318 801 125 994 (all three) |
| ff_hot, 0.5 ohm | 0.606 | 5.863 | 24 901 219 707 414 512 609 316 804 122 999 |
| ff_hot, 50 ohm | 0.883 | 5.755 | the same, input 11 at 998 |
| ff_hot, 200 ohm | 0.883 | 5.755 | the same, input 11 at 998 |
| former cell, ff_hot, 200 ohm | 0.583 | 5.646 | input 1 at 25, input 11 at 998 |

The former cell gave the same codes at tt and at ff_hot from 0.5 and 50 ohm. At tt every code is
the same from 0.5 to 200 ohm; at ff_hot only the end codes move by one, and each end code moves the
endpoint fit by about half an LSB (design note *Comparator kickback turned into a differential
error by the switches*): the ten codes between them do not move. Zero code 511 in every run.

**Not run** at the ends of the source range in these runs: ss_cold linearity and the test-mode
bench (both run since: next section), mismatch samples, the wake, power and powerdown benches,
and the crossings. The kickback balance is that of the committed comparator: a comparator with a
larger input pair (more kick) needs the kickback bench and the threshold search again.

## Test mode and linearity from 0.5 and 200 ohm at three corners

**Ran:** VREF and VCM each behind 0.5 ohm and behind 200 ohm (the ends of the accepted range;
50 ohm is CI's), at tt, ss_cold and ff_hot, nominal (no mismatch samples): the test-mode bench
with the 1/8 LSB tester (note *Test-mode bench: searches that ran off their window on the
extracted array*, third cut) and the linearity bench. Twelve runs, 2026-12-24 23:56 to
2026-12-25 00:36 UTC, two at once, all on one netlist: the array extracted from its layout as
committed in ab57705, the bootstrap switch drawn and extracted (capacitance only, its layout as
committed in ab57705, listed in the working configuration then), the switch cell and comparator
as committed in ab57705 (schematics; the comparator's change there is in comments only).

Test mode, `signoff sim signoff/bulrush.toml testmode --corner C --samples 0 --at rsrc=R --out
build/signoff/imp_tm_C_rR` (the two tt runs through build/cpu/set2.toml, the same configuration
with the array and bootstrap GDS held in build/cpu/layout, since the array's layout was being
changed in the working tree; their netlist equals the other runs'). Thresholds in mV, figures in
LSB (rows testmode_carry and cap9_err, at most 1):

| corner, source | V_N | V_N2 | V_T | V_T9 | carry_err_lsb | cap9_err_lsb | CPU s |
|---|---|---|---|---|---|---|---|
| tt, 0.5 ohm | 0.1465 | 571.7285 | 0.1465 | 571.7285 | 0 | 0 | 298 |
| tt, 200 ohm | 0.1465 | 571.7285 | 0.1465 | 571.7285 | 0 | 0 | 285 |
| ss_cold, 0.5 ohm | 0 | 575.6835 | 0 | 575.9765 | 0 | 0.125 | 342 |
| ss_cold, 200 ohm | 0 | 575.9765 | 0 | 575.9765 | 0 | 0 | 282 |
| ff_hot, 0.5 ohm | 0.1465 | 566.4555 | 0.1465 | 566.4555 | 0 | 0 | 271 |
| ff_hot, 200 ohm | 0.1465 | 566.7485 | 0.1465 | 566.7485 | 0 | 0 | 301 |

No search ended on its window's edge; every run finished with no missed eoc. From 200 ohm every
threshold equals the 50 ohm run's at the same corner (build/signoff/cpu_tm_C, bootstrap still
schematic); from 0.5 ohm the VREF/2 transition in normal mode lies one search step (1/8 LSB,
0.29 mV) lower at ss_cold and ff_hot, and at ff_hot the cap-9-alone transition with it.

Linearity, `make impedance` (IMPEDANCE_CORNERS now tt ss_cold ff_hot by default, IMPEDANCE_RSRC
0.5 200; 2026-12-25 00:10 to 00:25 UTC, 15.4 min of wall time, 30.2 CPU minutes for the six
runs; folders build/signoff/impedance_C_rR). gain_err_pct is the least-squares line's, as the
post-processing printed it then, with the end-point line's beside it:

| corner, source | max_err_lsb | gain_err_pct | end-point gain % | codes, inputs 1..11 |
|---|---|---|---|---|
| tt, 0.5 ohm | 0.405 | 4.973 | 4.995 | 28 898 221 705 414 512 609 318 802 125 995 |
| tt, 200 ohm | 0.405 | 4.973 | 4.995 | the same |
| ss_cold, 0.5 ohm | 0.796 | 4.243 | 4.126 | 32 896 223 704 415 512 608 319 800 127 991 |
| ss_cold, 200 ohm | 0.592 | 4.164 | 4.126 | the same but input 2 at 895, input 10 at 128 |
| ff_hot, 0.5 ohm | 0.577 | 5.890 | 5.863 | 24 902 219 707 413 512 609 316 804 121 999 |
| ff_hot, 200 ohm | 0.577 | 5.890 | 5.863 | the same |

Zero code 511 in every run; every run met dc_linearity (at most 2 LSB) and gain_error (at most
6 %). At tt and ff_hot the codes are the same from 0.5 and 200 ohm. At ss_cold the inputs at
+-0.72 of full scale read one code further from mid-scale from 0.5 ohm (+-0.80 LSB of error
against +-0.20 from 200 ohm); the end codes, and so the end-point line, do not move.

**Still not run** at the ends of the source range: mismatch samples, the wake, power and
powerdown benches, and the crossings.
