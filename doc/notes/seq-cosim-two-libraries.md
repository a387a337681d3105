# Two d_cosim libraries in one deck: crash, then a dead sequencer

**Failure.** The tester deck loads the sequencer's and the tester's libraries side by side.
First run: ngspice crashed at set-up after "Duplicate value 1 in cm_irreversible()". With
that cured, the sequencer never produced smp or cmp_clk (every bisection ran to the window's
edge, word 255 or -256).

**Cause.** (1) d_cosim passes its `irreversible` parameter (default 1) to cm_irreversible(),
which wants a distinct value for each instance. (2) vlnggen builds every library with the same
Verilator class names (prefix Vlng) and exports them all; d_cosim opens libraries with
RTLD_GLOBAL, so the second library's calls bind to the first library's model.

**Fix.** The tester's model line takes `irreversible = 2`. The build relinks each library
from vlnggen's objects with a version script that exports `Cosim_setup` alone, plus
`-Bsymbolic`, so each library calls only its own model.

**Run.** The tester smoke deck: segmentation fault; then words 255/-256 with the libraries as
vlnggen links them; words 4, 12, 12, 12 (as expected) after the relink.
