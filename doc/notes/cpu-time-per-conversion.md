# CPU time of one conversion (plan budget: 20 s on one thread)

**Run:** `signoff sim signoff/bulrush.toml linearity --corner tt` on 2026-12-23, first-cut cells
(comparator 47 MOSFETs, switches 500, bootstraps 2 x 17, array 1024 MiM units), sequencer in
d_cosim, one ngspice thread a run, six runs at once (tt and five mismatch samples) on the 8-core
machine while other simulations shared it.

**Measured:** 29 min 44 s of user time for six runs of 13.2 us each (13 conversions): about
5.0 min a run, **22.5 s a conversion**, 13 % over the plan's 20 s. The same deck took 5 min 13 s
of wall time for all six.

**Where it goes:** the switch cell's 500 MOSFETs are most of the matrix; the array's 1024
capacitors add nodes only on the 22 plate nets. A conversion has about 40 switching events
(twenty plates, ten comparator firings, the logic's edges), each forcing short time steps.

**What follows for CI:** the whole `signoff run` (linearity 8 runs, testmode 8 runs of 32.8 us,
wake 3, power 1, powerdown 3, block benches) took 1188 s (19.8 min) on 8 cores in the first full
run (build/signoff/bulrush, 2026-12-23), within the 30 min aim; the testmode runs (about 12 min
each) set the critical path. Faults added later rerun their rows at every corner and must aim at
the short benches.

**Second full run** (`signoff run signoff/bulrush.toml`, 2026-12-24, the cells as committed then,
no helper simulations alongside): the spec check took 933 s (15.6 min) on 8 cores.
