# Early-reset order at ss_cold: a neighbour's kick read as a move

**Seen.** With row early_reset_order judged at every corner (it ran at tt only before), the power
bench printed reset_lead_ns = -4 ns at ss_cold (`signoff sim signoff/bulrush.toml power --corner
ss_cold --out build/signoff/lead-power-ss`, 2026-12-24, schematic cells); ff_hot gave 37 ns and tt
35 ns (the clean-clone CI run of 13be1e6).

**Cause.** Not a late reset. In conversions 6 and 8 (codes 657 and 590: d1 = 1, d2 = 0) cap 9's P
plate resets from ground to VCM in about 2 ns; the top plate follows it, and every P plate still on
VCM is pulled up with it, cap 8's and cap 7's by 0.30 and 0.31 V for about 1 ns before their VCM
switches hold them again (BP8 0.898 V, BP7 0.900 V at 6425 ns). The script took a plate more than
0.3 V from VCM, in either direction, as having left it, so it read the kick as cap 8 leaving VCM
4 ns before cap 9 arrived there. Cap 8 left for ground 36 ns later, at r5, as the sequencer meant.

**Fix.** In the bench script: the next plate leaves VCM when it is half way *towards its new level*
(ground for p = 1, VREF for p = 0, on the P side). A reset plate's kick always pushes the plates
at VCM towards the level that the reset plate left, the other way. Figures from the same run's
output: ss_cold 27 ns, ff_hot 37 ns. A reset that moves with the next cap, or later, still gives
zero or less (test `Power.test_late_reset_is_caught`); a 0.35 V kick away from the move is no
move (test `Power.test_kick_away_from_the_move_is_no_move`).

**Left.** The kick itself returns through the VCM switches within about 5 ns and does not reach
the decisions (dc_linearity at ss_cold 0.603 LSB in the same configuration's CI run).
