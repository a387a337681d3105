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
