# Comparator kickback turned into a differential error by the switches

**Seen:** first whole-converter run (`signoff sim signoff/bulrush.toml linearity --corner tt`,
2026-12-23): max_err_lsb 0.999 at tt, 1.40 at ff_hot and in two of five mismatch samples, and a
top-plate residue of -6.9 mV (3 LSB) after a conversion. A debug copy of the deck printing the
residue before each decision showed wrong decisions on residues of -4.6 mV and +1.2 mV
(conversion 1, decision 9; conversion 2, decision 9), while the comparator alone on ideal
floating 5.2 pF inputs decides right down to 0.3 mV after either previous decision.

**Cause:** as the comparator's clock rises, its tail turns on and the input pair's common source
jumps by about 0.7 V; the pair's Cgs kicks both top plates up by about 12 mV within 1 ns. The top
plates reach AC ground through the array and the bottom-plate switches, and these differ between
the sides: in state +1 the P plates sit on ground through NMOS switches, the N plates on VREF
through PMOS switches and the 50 ohm source (time constants 0.7 and 2 ns for cap 9). The
common-mode kick becomes a differential error of a few mV while the comparator integrates, with
the sign of the DAC state. The bench `benches/kickback.sp` isolates it: with +-0.3 mV residues
the comparator answered 0 in state +1 and 1 in state -1 whatever the residue (kick_wrong = 2 of 4).

**Fix, step 1 (comparator, not taken):** moving the clock switch from the tail to the drains,
cross-coupled neutralisation devices, drain reservoirs, and a dummy pair clocked in antiphase
(gates on the inputs, source and drain on a copy of the clock) were each run on the kickback
bench; none held at all three corners (design note *Comparator: common-mode kickback decides by
the DAC state*, and the dummy pair overcompensated from 4 um of width up).

**Fix, step 2 (switches, taken):** each cap's ground path made the twin of its VREF path: the
ground NMOS sized for the VREF PMOS's on-resistance, and the twenty ground NMOS returned through
one shared 50 ohm poly resistor, the twin of the VREF source's 50 ohm (design note *dacsw:
unequal P and N return paths turn the comparator's kick differential*). An ideal 12 mV
common-mode kick now parts the top plates by 0.8 / 1.4 / 1.5 mV peak (tt / ss_cold / ff_hot),
against 22 to 24 mV before, and 0.3 mV or less averaged over 2 ns.

**Bench fault found on the way:** the first kickback bench fed its four cases from one 50 ohm
VREF source, so each array's VREF path saw four times the source impedance of one converter.
Each case now has its own 50 ohm VREF and VCM impedance. With the balanced switches and the
first-cut comparator: kick_wrong = 0 of 4 at tt, ss_cold and ff_hot; kick_dm_mv 0.33 / 0.23 /
1.38 (`signoff sim signoff/bulrush.toml kickback --corner C`).

**Effect on linearity** (`signoff sim signoff/bulrush.toml linearity --corner tt`): max_err_lsb
0.797 at tt (was 0.999); the five mismatch samples 0.61, 1.00, 0.50, 1.50, 0.50 (were 1.20,
0.70, 1.40, 0.80, 0.60).

**Fix, step 3 (comparator pair, taken):** the pair's channel charge is the kick, so the input
pair went from W*L = 10 to 5 um2 (lvt 10/0.5). Linearity at tt with five mismatch samples
(`signoff sim CONFIG linearity --corner tt`, the cell overridden in a scratch configuration):

| pair (W/L, um) | tt | samples |
|---|---|---|
| 20/0.5 | 0.797 | 0.61, 1.00, 0.50, 1.50, 0.50 |
| 14/0.5 | 1.402 | four of five above 1 (worst 1.502) |
| 12/0.5 | 0.602 | one above 1 (1.406) |
| 10/0.5 (taken) | 0.406 | 0.597 to 0.805 |
| 8/0.35 | 0.602 | 0.597 to 0.896 |

The figure moves in steps of about half an LSB: the converter's gain error (1.5 to 1.7 %, from
about 85 fF on each top plate) moves the inputs off its own code centres, so each judged code
carries up to half an LSB of quantization that the endpoint fit does not remove. The sizes are
therefore compared on all six runs, not on one. The 10/0.5 pair costs offset (5.4 mV sigma over
ten samples at tt, `signoff sim signoff/bulrush.toml comparator_offset --corner tt --samples 10`;
the plan's budget is 3 mV and stays missed), which the converter's figures do not carry. In the
comparator's own bench at tt it decides the +-0.1 mV cases on a systematic offset of about
0.1 mV (rdy_wrong = 2 there, with no RDY rising before the latch holds its final decision);
at ss_cold and ff_hot rdy_wrong = 0, and the kickback bench gives kick_wrong = 0 at all three
corners.
