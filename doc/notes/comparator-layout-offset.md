# Comparator layout: systematic offset of the drawn cell

The row `cmp_sys_offset` (signoff/bulrush_comparator.toml) bisects the threshold of the
extracted cell (Magic, R and C) with no mismatch, its inputs sampled onto 5 pF a side and floating
before CLK; the limit is 0.3 mV at every corner. The schematic reads 0.0007 mV (tt, `signoff sim
signoff/bulrush_comparator.toml comparator_sysoffset --corner tt --schematic --out
build/signoff/cmpl_sch_tt`): every offset below is the drawn cell's. A negative figure means XP
(the DP side, XM1, gate INN) is favoured.

**1. Dummies sharing the end source strips: -1.6 mV at tt.** First cut: one row of ten fingers
(dummy, A A B B B B A A, dummy) sharing one diffusion. Splitting the extracted netlist (scratch
runs, tt, 9-step bisection): devices only (R shorted, C removed) -0.006 mV; C only -0.36 mV; R
only -1.22 mV; R only with S's resistors shorted -0.02 mV. Cause: Magic's resistance extraction
gives each finger's source terminal about 100 ohm to its strip and joins the two terminals of a
shared strip by 12 ohm; the two end A fingers shared their strips with idle dummies and so had
both halves of a strip each, less source degeneration than the B fingers (source drops 63 and 62
against 67 to 68 mV for 100 uA a finger). A dummy on its own diffusion turned it over: the end A
fingers alone at the diffusion's ends read about 200 ohm (drops 78 against 68 mV).
*Fix:* each like pair of fingers is a two-finger unit on a diffusion of its own (source, drain,
source), the units in the order A B B A, a dummy at each end on its own diffusion: every finger
has one shared drain strip, one source strip at a diffusion edge and the same poly neighbours.
Drops 77.70 against 77.89 mV. tt -0.19 mV.

**2. Mirror nets, mirror labels.** Magic grows each net's resistor network from its label: with
every label at its track's left end (DP's outer end, DN's inner end), XM3's source terminals
read 70 ohm from DP's label and XM4's 134 ohm from DN's, on mirror-image wiring. *Fix:* every
label sits at its track's outer end, so mirror nets get mirror networks (70.7 ohm both).

**3. Clock coupling into XP and XN: +2.79 mV at tt.** XP and XN cross over in a channel. With the
crossovers in C0 and C1 and CKB's gate row in C1 running left only (to the clock buffer), the
gate stubs of XN (XM3's gate, XMSP2) crossed CKB's row on the left and XP's mirror stubs did not
cross it on the right: CKB to XP 1.56 fF, to XN 1.43 fF, and the clock edge set XN's side
(+2.79 mV at tt, about 20 mV a femtofarad of imbalance). *Fix:* CKB's row runs as far right as
left; XM3's and XM4's gates go down to C1, so XP and XN cross once, in C1's last two rows, away
from CKB; CKB to XP and XN 0.965 and 0.967 fF. tt -0.0095 mV, ff_hot -0.305 mV.

**4. The tail's strips beside XP's and XN's links: ff_hot -0.31 to -0.44 mV.** The tail XMT (one
4 um finger at the centre of row P) put its drain strip (S) on one side of the axis and its source
strip (VDD) on the other; XP's and XN's met4 links pass 2 um either side, and VDD's strip shielded
one of them: S to XP 0.167 fF, to XN 0.154 fF. S rises by about 1 V as the tail turns on.
*Fix:* the tail is two 2 um halves mirrored about the axis, drains inside, sources outside (LVS
joins them): S to XP and to XN 0.166 fF each.
The wider source line (1.4 um in place of 0.28 um) took ff_hot from -0.18 to -0.06 mV in the same
scratch runs (9-step bisection): the A units sit at the line's ends and the tail current enters
it from below, so its drop left them the stronger fingers.

**Result** (`signoff run -j 2 signoff/bulrush_comparator.toml`, out build/signoff/bulrush_comparator,
SIGNOFF PASS): offset_mv -0.0022 (tt), +0.0476 (ss_cold), -0.0608 (ff_hot); DRC zero in KLayout
and Magic, LVS 47 devices and 8 ports, planted fault caught by LVS. The rows of XP/XN, DP/DN that
matter at the clock edge now read within 0.01 fF of each other: to CKB 1.005/1.006 fF, to S
0.171/0.171 fF, DP and DN to S 3.505/3.505 fF.

**Lesson.** Moving the CKB imbalance from -0.04 to +0.13 fF moved the threshold by 3 mV (about
18 mV a femtofarad of unequal coupling into XP or XN from a net that switches at the clock edge:
CKB, S, DP/DN), and a 2.5 mV difference in the mean source drop of the two sides (100 uA a
finger) gave 1.2 mV. Mirror images are needed down to the labels and the tail; a channel
crossover belongs where no switching net runs beside it.

## The drawn cell's wiring load: decision time at ss_cold

**Failure.** With the converter's benches on the C-only extraction of the first drawn cell, the
row `cmp_decision_time` (CLK to RDY at 0.25 LSB, at most 5 ns) read 6.10 ns at tt, 9.72 ns at
ss_cold and 4.58 ns at ff_hot (schematic 2.77, 4.21, 2.15), and `rdy_lag_ns` 3.64, 5.73 and 2.66 ns
(schematic 1.65, 2.47, 1.23). `signoff sim signoff/bulrush.toml comparator --corner ss_cold --out
build/signoff/cmp2_0` and `--corner ff_hot --out build/signoff/cmp2_0f`.

**Cause.** 330 fF of wiring, most of it on nets driven by minimum or long-channel devices. Every
output of a logic gate went from its PMOS drain up to C0 and from its NMOS drain down to C2,
joined by a met4 link about 22 um long, with tracks up to 30 um long in each channel; the
completion gate's halves lay at the two ends of the rows, and the RDY lag beyond them. Scratch
runs on that extraction at ss_cold, each removing one net's wiring capacitance: D1 (6.9 fF)
-2.36 ns, D2 (6.9 fF) -1.30 ns, ZB (11.4 fF) -0.98 ns, OUTP/OUTN (14 fF) -1.02 ns, SP/SN (10.5 fF)
-0.74 ns, XP/XN (19.5 fF) -0.59 ns, XPB/XNB (7.9 fF) -0.50 ns. D1 and D2 cost 0.34 and 0.19 ns a
femtofarad: XMD1 and XMD2 (0.42/1.3) carry a few uA at ss_cold. With all wiring removed the cell
reads 4.32 ns at ss_cold, 2.47 ns of it the lag.

**Fix.**
1. *Output block.* The SR latch, the completion gate and the RDY lag left rows P and N for a block
   of their own under the p-ring: its NMOS row flipped just below the ring's bottom side (which
   taps it and carries VSS), gates in a channel BM between the two rows, its PMOS row in an n-well
   of its own over an n-tap line (VDD, joined to C0's VDD track by one met4 line). Each output's
   drains are 6 um apart and every net spans a few 1.6 um columns. The clock buffer moved from the
   rows' end to column c4. Wiring 330 to 248 fF; D1 3.6, D2 3.0, ZB 6.2, OUTP 6.8 fF. ss_cold
   7.41 ns (lag 3.96), ff_hot 3.57 ns (lag 1.89): `--out build/signoff/cmp2_1`, `cmp2_1f`.
2. *Rows P and N together.* With the logic gone C0 needs 8 tracks, C1 5 and C2 6; row P's gates now
   sit just above the n-ring and C1 lies over both rings, between XM5's gate contacts and the
   tail's: every core link is 10 um shorter. Region A and the pair keep their own geometry, moved
   down 10.45 um. Wiring 207 fF. ss_cold 7.24 ns, but at ff_hot the decisions at -0.59 mV came
   out 1 (`rdy_wrong` 2): `cmp2_2`, `cmp2_2f`.
3. *CKB mirrored again.* The buffer's single link at -10.6 and the C1 rows that left with the
   logic (they had lain between CKB's row and XP's and XN's) gave CKB to XP 0.943 fF and to XN
   0.978 fF: the -0.035 fF is about 0.6 mV at 18 mV a femtofarad. A mirror link at +10.6 with
   short mirror pieces of CKB's C0 and C2 rows left it at 0.944/0.979; CKB's C0 and C2 rows run
   from -10.6 to +10.6 instead, with mirror met2 stubs at +10.02, and a VDD shield on CLK's row of
   C1 (tied to the n-ring at +-8.7) stands between CKB's row and XP's and XN's: 0.922/0.918 fF.
   Running CLK's row across as the shield gave 0.922/0.918 too, but CLK then took 0.74 and
   0.83 fF from XP and XN. Wiring 216 fF. ss_cold 7.32 ns, ff_hot 3.55 ns, `rdy_wrong` 0:
   `cmp2_3`, `cmp2_3f`.
4. *Lag length.* XMD1P/N and XMD2P/N from l = 1.3 to 0.95 (scratch runs on that extraction at
   ff_hot: l = 0.8, 0.9, 1.0 gave 1.05, 1.19, 1.34 ns of lag).

**Result** (`signoff sim signoff/bulrush.toml comparator --corner C --out build/signoff/cmp2_4`,
`cmp2_4f`, `cmp2_4t`; wiring 215.6 fF):

| corner | t_dec_025_ns | rdy_lag_ns | rdy_wrong | e_dec_pj |
|---|---|---|---|---|
| tt | 3.80 (was 6.10) | 1.71 | 0 | 0.99 |
| ss_cold | 6.08 (was 9.72) | 2.72 | 0 | 0.63 |
| ff_hot | 2.91 (was 4.58) | 1.24 | 0 | 1.68 |

The row still misses at ss_cold. The systematic offset row holds:
`signoff run -j 2 signoff/bulrush_comparator.toml` (out build/signoff/bulrush_comparator, SIGNOFF
PASS), offset_mv -0.094 (tt), -0.033 (ss_cold), -0.179 (ff_hot) against -0.002, +0.048, -0.061
before; DRC zero, LVS 47 devices, the planted fault caught.

**What is left.** CLK to the settled outputs is 3.36 ns at ss_cold against 1.85 ns with no
wiring, and the lag chain runs 2.2 times slower at ss_cold than at ff_hot, so 1.2 ns of lag at
ff_hot costs about 2.6 ns at ss_cold. With no wiring at all the floor is about 4.4 ns at
ss_cold. 4.5 ns is therefore out of reach with this lag chain, and 5 ns needs about 1 ns more
off the core and the logic. The largest loads left are XP/XN 16.5 fF, CKB 18.4 fF, S 14.8 fF,
DP/DN 10.3 fF, SP/SN 7.8/8.8 fF (their links now run from C0 down to the block, about 30 um)
and OUTP/OUTN 6.8/6.3 fF. The next step is the detectors and decision gates in the block too,
next to the latch, so that SP and SN stay local.
