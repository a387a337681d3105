# CI's CPU time by bench

**Budget.** `make test` at most 130 min of user CPU and 25 min of wall time on 8 cores (issue of
the review repairs; design review finding E4), and at most 180 min at every step. `.ci/run`
prints both.

**Before.** Clean-clone CI of f79a6f2: 168 min of user CPU, the test-mode bench 79 of it (eight
runs of 408 clocks) and linearity 42.

**Cuts made.** The test-mode tester places its windows by a coarse first step (255 clocks a run;
note *Test-mode bench: searches that ran off their window on the extracted array*); the
kickback bench's window is 26 ns in place of 50 (note *Reference source impedance*); the
early-reset order is read from the model bench's own power run, so the power bench runs at tt
alone. **Added:** the kickback bench at three source resistances (nine runs in place of three),
the offset row's 30 samples, the model bench's 30 offset instances and top-plate load runs.

**Shares** (`python3 scripts/cpu_shares.py build/signoff/bulrush` in the clean clone of 0a333cd,
2026-12-24 from 20:45 UTC: each run's span from its command file to its last log, single-threaded
runs, eight at once; that run's model bench failed at ff_hot and the array's configuration did
not run, so both are short of the final run's):

| bench | runs | minutes | share |
|---|---|---|---|
| testmode | 8 | 52.5 | 36 % |
| linearity | 8 | 39.5 | 27 % |
| kickback | 9 | 18.4 | 13 % |
| model | 3 | 9.9 | 7 % |
| fault fault_circuit_model (model) | 3 | 5.7 | 4 % |
| wake | 3 | 5.0 | 3 % |
| power | 1 | 3.2 | 2 % |
| flow | 1 | 2.3 | 2 % |
| comparator_offset | 30 | 1.9 | 1 % |
| dacsw, powerdown, bootstrap, comparator, logic, reset, other faults | 19 | 8.6 | 6 % |
| all runs | 89 | 146.9 | |

`make test` of that run: 1248 s of wall time, 8693 s (144.9 min) of user CPU.

**Under load.** A test-mode run took 300 s of CPU alone at tt (build/signoff/lead_tm2) and 6.6 min
a run in CI with eight at once: the CPU figure of a CI run carries the machine's contention.

**Final run** (clean clone of bef50a1, 2026-12-24 21:08 to 21:33 UTC, the same script over
build/signoff/bulrush and build/signoff/bulrush_array): all runs 158.7 min; testmode 56.7,
linearity 39.8, kickback 18.5, model 11.8, fault_circuit_model 8.0, the other faults' runs 6.9,
wake 5.2, power 3.2, flow 2.3, comparator_offset 2.1, the rest 4.2. `make test`: 1436 s of wall
time (23.9 min) and 9341 s (155.7 min) of user CPU: within the 25-minute wall time and the
180-minute ceiling, **over the 130-minute budget by 26 minutes**.

**The test-mode search to 1/8 LSB** (after bef50a1; note *Test-mode bench: searches that ran off
their window on the extracted array*, third cut): two conversions and two frames fewer a run, 221
clocks in place of 255. One run at tt, alone among this session's runs (other sessions' runs on
the machine), `/usr/bin/time signoff sim signoff/bulrush.toml testmode --corner tt --samples 0`:
376.6 s of user CPU with the 1/16 LSB tester (build/signoff/cpu_tm_old), 304.9 s with the 1/8 LSB
tester (build/signoff/cpu_tm_new), 71.7 s (19 %) less; about 9.5 CPU minutes over CI's eight runs
at that rate. Not yet measured in a CI run. The thresholds had moved by one 1/16 LSB word between
CI's and tight numerics (note *Convergence of the whole-converter benches*), so the last word
resolved nothing.

**Left.** Over the 130-minute budget by about 16 minutes if the cut above saves in CI what it
saved alone (155.7 - 9.5 min). The next cut in order of size: the kickback bench's cases at the
three sources in one run sharing the array's operating point (no saving in matrix size; not
tried).
