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
