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

**Fix:** see the entries below, added as each was run.
