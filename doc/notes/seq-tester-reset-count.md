# Tester: reset held one clock instead of two

**Failure.** fin rose at falling edge 390, not at the 391 stated for the tester's fixed length.

**Cause.** The reset state raised rst_n at the first falling edge, not the second.

**Fix.** rst_n rises when the clock counter reads 1 at a falling edge (the second one).

**Run.** The Icarus tester bench printed "fin at falling edge 390"; 391 after the fix, and the
ngspice tester deck finds fin 2.1 ns (d_cosim and bridge delays) after falling edge 391.
