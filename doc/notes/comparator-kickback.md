# Comparator: common-mode kickback decides by the DAC state

*Closed elsewhere:* the return paths were matched in the switch cell and the input pair halved
(design note *Comparator kickback turned into a differential error by the switches*). The
comparator-side attempts below were not taken.

**Seen.** On the array and switch cells in a converter state (kickback bench, residues of
+-0.3 mV on the floating top plates), the comparator decides by the state, not the residue:
kick_wrong = 2 of 4 at every corner (kick_dm_mv = 15.0 at tt, 4.9 at ss_cold, 22.6 at
ff_hot). A bisection of the residue in the same bench
(scratch variant) puts the decision threshold at +4.68 mV in state +1 and -4.68 mV in state -1
at tt. On ideal floating capacitors the cell is right down to 0.3 mV.

**Cause.** In reset the tail is off and S sinks to about 0.74 V (the pair's drains sit at VSS).
When CLK rises, S goes to VDD within about 1 ns and the pair's drains follow S within 0.1 ns (they
carry only a few fF), so the pair goes from weak inversion to deep triode and its whole channel
charge, about 70 fC a side, is drawn through the gates: the top plates rise by 12 mV common mode.
That charge returns to ground through the bottom-plate switches, NMOS to ground on one side and
PMOS plus the 50 ohm VREF source on the other, so the top plates part by i(t) times the
difference of the two return resistances, up to 15 mV, while the latch integrates (2 to 7 mV of
wrong sign while X and Y part, at 0.3 mV of residue).

**Tried (tt unless stated, threshold of state +1; state -1 is its mirror).**
- Drain-switched core: pair sources on VDD, the clock switch moved from the tail to two PMOS
  switches between the pair's drains and the cross-coupled PMOS, resets on the switch side. The
  pair stays in triode through reset with zero current (drains float at VDD), so its channel
  is never discharged: the common-mode kick falls from 12 mV to a bipolar 2.5 mV pulse (the
  drains dip by 50 mV when the switches close). Threshold 2.39 mV: the drains now sit on a low resistance, and the pair's
  gate-drain capacitance (half the channel, in triode) couples the rate of the remaining
  differential straight into them (DP - DN = -0.17 mV at +0.3 mV of residue), which outweighs
  the residue's own signal. At ss_cold it decides
  +0.59 mV right and -0.59 mV wrong in the block bench: the triode pair's gain to the drains
  is only about Vds/Vov (0.06), so the small asymmetric loads of the detectors and the latch
  show up at the input as an offset above 0.6 mV. Not taken.
- The same with cross-coupled neutralisation devices (lvt PMOS, gate on one input, source and
  drain on the other side's drain, W = 7 to 10 um, L = 0.5 um): the derivative term cancels, but
  the devices add their own common-mode path, and the two terms balance at a width that moves
  with corner. Thresholds at W = 7 um: +0.62 mV (tt), -0.22 mV (ss_cold), +1.46 mV (ff_hot);
  W = 8 um at tt: +0.11 mV; W = 10 um at tt: -1.10 mV. Not robust. Not taken.
- A drain reservoir of 100 fF on each drain (nfet gate capacitance): threshold 3.08 mV, worse.
  The dip comes from the pair's resistance, not charge sharing.

**Left open at the time.** The cell was the first cut. Both mechanisms scale with the return-resistance
difference of the bottom-plate paths, which belongs to the switch cell and the reference
source, and with the kick charge times the pair's Ron, which goes with L squared. What is left to try:
a drain-switched core with a real preamplifier gain (pair in saturation into a load reset to
VSS, charge-steering), a shorter pair of the same area, and
matched return paths (PMOS and NMOS switch resistances equal at the instant of the decision).

**Run.** `signoff sim build/dev/kick.toml kickback --corner tt -j 2` (kick_wrong, kick_dm_mv);
the thresholds come from a bisection variant of the kickback bench in the scratch folder.
