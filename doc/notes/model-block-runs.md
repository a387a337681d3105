# Model: block runs that read wrong before they read right

**Comparator offset.** *Seen:* `.param MC_MM_SWITCH=1` after the corner's header, six instances,
one slow input ramp: sigma 0.4 mV, then 1.8 mV with the ramp's span corrected, against the
comparator's recorded 5.4 mV (ten samples at tt). One instance decided 1, 0, 0, 0, 0, 0, 0, 1 as
the ramp passed its threshold. *Cause:* each decision followed the last without a fresh start
(the threshold depends on the previous decision); a check of vth per instance showed the
redefined switch did draw. *Fix:* each instance bisected on its own, a fresh transient a step
(the method of the comparator's own offset bench), from a copy of the header with the switch set
(the kit's _mm sections differ only there). At most 50 ps a step: at 0.1 ns the thresholds moved
by 1 to 2 mV. *Figures:* sigma 2.52 (tt), 3.96 (ss_cold), 2.24 mV (ff_hot) over six instances.

**Comparator offset from 30 instances.** *Seen:* one deck of 30 instances (one seed) took 226 s
at tt against 18 s for six, and gave sigma 7.49 mV where the first six had given 2.52 mV.
*Cause:* in one transient the step control serves every instance's regeneration at once, so the
cost grew faster than the count; six instances bound sigma only to within 0.6 to 2.4 times.
*Fix:* five decks of six, deck k with the header's seed + k, each decision 5 ns after the
transient starts in place of 25 (the same offsets to the bisection's word: 14 s a deck against
18), the range widened to +-60 mV (10 steps, 117 uV). *Figures* (`signoff sim
signoff/bulrush.toml model --corner C --out build/signoff/mdl_v2_C`, 2026-12-24): sigma 6.45
(tt), 5.34 (ss_cold), 5.88 mV (ff_hot), largest 15.6, 13.0, 13.4 mV, against the plan's 3 mV;
the five decks take about 70 s at tt.

**Switch capacitance (dacsw charge run).** *Seen:* the VREF charge a plate visit of caps 5..1
(identical switches) read 8.8 fF at a 0.1 ns step and 6.5 fF at 0.02 ns (trapezoidal), with the
plates loaded by their array share, whose charge swamps the switch's. *Fix:* 20 fF loads, Gear,
0.1 ns: within 15 % of the 0.02 ns reading for the small caps (cap 9: 21.3 against 24.3 fF); the
switches' whole share is about 3.6 Cu*VREF^2 of 270, so that spread moves the energy by 0.2 %.

**On-resistance.** *Seen:* the bootstrap bench's method (20 uA into 5.2 pF, 78 ns) cannot read
above dt/C = 13 kohm: a weak switch would read as a uniform 13 kohm, a linear RC, and leave SNDR
untouched. *Fix:* a twin switch without the test current cancels the tracking's own drift, the
load is 1 pF and dV = I R (1 - exp(-dt/RC)) is solved for R. A value past the run's reach is
taken at its bound only where that bound already leaves the sample unsettled.
