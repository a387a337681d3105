# The kit's two MiM mismatch coefficients

**Seen:** the plan (Model; design review R4) says the transistor mismatch samples draw
sigma(dC/C) = 2.8 %·um/sqrt(W·L) for cap_mim_m3_1, 1.35 % for the unit. Read in the kit on this
machine:

- `libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice` (the model set that
  `libs.tech/ngspice` loads) draws `0.01*2.8*(carea+cperim)/sqrt(wc*lc*mf)`: 2.8 %·um, as the plan
  says;
- `libs.tech/combined/continuous/models_capacitors.spice`, the set that the sign-off command
  loads at every corner (its run decks include `combined/continuous/*`), draws
  `sw_mm_cmim/sqrt(wc*lc*mult)` with `sw_mm_cmim = 4.7e-3` (`models_global.spice`) and
  `wc = w + 0.15 um`: 0.47 %·um, 0.21 % for the 2.1 um unit (2.25 um in the model).

**Consequence:** the whole-converter mismatch samples (dc_linearity_tt, testmode_carry_mismatch)
draw the array six times tighter than the plan's budget assumes. They cannot show the matching
margin that the plan's 1.35 % implies; the model (a later part) keeps the plan's 2.8 %·um,
cited as the local term of the kit's cap_mim_m3_1 model in its reference model set, which is the
larger of the two and so the safe one for the inl_yield and sndr rows.

**Fix:** none in the circuit. The unit stays at w = l = 2.1 um (10.1 fF). The model states both
coefficients and which one each of its figures uses.
