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

## Where a whole-converter run's time goes

**Linearity at tt** (`signoff sim build/cpu2/pin.toml linb --corner tt --samples 0 --out
build/signoff/cpu2_lin_base`, the committed deck on the pinned configuration below: 270.2 s of user
CPU; its run.sp rerun with `rusage all` in build/cpu2/prof_lin: 253.7 s). The deck expands to
128,762 lines, read in 3.2 s. 3,330 equations, 19,474 non-zeros and 2,254 fill-ins. 36,179 time
points: 29,857 accepted and 6,322 rejected (17 %), with 137,253 Newton iterations (3.8 a point). Of
the transient's 251.6 s, device load takes 172.8 s (69 %), LU factor 41.9 s (17 %), solve 17.4 s (7
%), truncation error 7.6 s (3 %), and the rest 12 s. A 90 s `perf record` of that run puts 99 % in
ngspice itself and libm (exp and log, 7.7 %). The sequencer's d_cosim library and XSPICE's digital
code models take under 0.1 %, so the event side costs nothing worth cutting.

**Kickback at tt** (build/signoff/cpu2_kick_base, 75.5 s; rerun with `rusage all` in
build/cpu2/prof_kick, 78.7 s). Four cases each carry an array, a switch set and a comparator, and
the kit's device subcircuits expand to 464,711 lines. Subcircuit expansion takes 21.2 s and parsing
12.4 s, 43 % of the run. There are 12,023 equations. The 20 ps step ceiling sets 1,313 points over
26 ns (1 rejected). Gmin stepping settles the operating point in about 10 s (dynamic gmin stepping
fails, true gmin stepping succeeds). The transient takes 48.0 s: load 30.0, factor 8.4, solve 4.1.
`save all` held 12,000 vectors and 1.93 GB of resident memory, almost all of it the expanded deck.

**Saved vectors.** The linearity, wake, power and power-down decks already save only what they read.
The test-mode and power-down decks also save V(TOPP) and V(TOPN), which nothing reads. That is two
vectors of about 3,300, and the cost was too small to measure, so those decks stand as they were.
The kickback bench now saves the 21 vectors that its measures read, not `save all`. Runs at tt with
VREF and VCM from 50 ohm, back to back on the same cells: build/signoff/cpu2_kick_base_r50
(committed deck) and build/signoff/cpu2_kick_save_r50 (the cut). Both runs had the same 1,313 time
points and printed the same measures. The cut saved no CPU (72.5 s and 72.8 s) and 80 MB of memory
(1.93 to 1.85 GB). The 0.5 and 200 ohm cases ran with the cut too (build/signoff/cpu2_kick_save),
but were not compared with the committed deck; the `save` list does not enter the solution.

## KLU in the whole-converter decks

ngspice runs Sparse 1.3 here unless a deck asks for KLU (`.options klu`). KLU changes the linear
solver only, so it is a numerics change. It was checked as one: each deck was run back to back with
the committed deck on one pinned configuration (a copy of the project's, with the cells' GDS copied
under build/cpu2: the same cells.spice bar its title line), at tt, ss_cold and ff_hot with
`--samples 0` (`signoff sim build/cpu2/pin.toml BENCH --corner C --samples 0 --out
build/signoff/NAME`). Each pair was compared in its measure lines (ten digits), its tables and its
post script's output. User CPU of one `signoff sim` each, the two of a pair running side by side
(folders build/signoff/cpu2_{lin,tm,wake,pw,pd}_{base,klu}_{tt,ss,ff}):

| deck | tt | ss_cold | ff_hot | results against Sparse |
|---|---|---|---|---|
| linearity | 270.2 -> 207.4 s (-23 %) | 253.4 -> 220.2 s (-13 %) | 258.8 -> 194.8 s (-25 %) | same; same time points |
| testmode | 301.5 -> 236.5 s (-22 %) | 257.7 -> 237.7 s (-8 %) | 280.4 -> 219.5 s (-22 %) | same (at ss_cold 35,156 points, one fewer) |
| wake | 85.9 -> 71.3 s (-17 %) | 84.5 -> 73.6 s (-13 %) | 81.6 -> 67.4 s (-17 %) | same (1 to 3 points fewer at tt, ff_hot) |
| power | 197.4 -> 148.5 s (-25 %) | 190.7 -> 137.3 s (-28 %) | stopped | **differs**: e_vdd 7.0167e-11 -> 7.0175e-11, analog_uw 12.707 -> 12.708, e_cm -5.3694e-14 -> -5.2799e-14 at tt |
| powerdown | 19.5 -> 18.3 s | 26.1 -> 19.5 s | 19.9 -> 20.2 s | **differs**: a_vdd 1.7026e-09 -> 1.7022e-09 at tt, a_ref at every corner |

Linearity's tt pair is cpu2_lin_base and cpu2_lin_klu, run with other runs of this session beside
it.

In linearity, testmode and wake, every code, EOC time, word, flag and analog measure matched to its
last printed digit, and the post scripts printed the same. Those three decks now set `.options klu`,
and each deck's comment records the check. The power and power-down figures moved in their fourth or
fifth digit: the solver's rounding shows in an integrated supply current. Those decks keep Sparse.
The model bench runs benches/power.sp's own text, so it keeps Sparse too; model/model_bench.py is
unchanged. Mismatch samples were not compared.

**Expected saving in CI** (from the alone-run figures above; CI's eight-at-once runs carry
contention): linearity's eight runs (three corners and five tt samples) about 7.9 min, test mode's
eight about 7.9 min, wake's three 0.7 min: about 16 CPU minutes a `make test`. Not yet measured in a
CI run.

**Not cut, and why.** Relaxing the step ceiling, reltol or the integration method was not tried:
each moves the time points themselves, and the solver alone already moved the power run's figures.
The kickback bench's operating point (10 s) feeds the state its `.ic` starts from. Its 33 s of
parsing is the kit's subcircuits for four converters' worth of cells. The model bench runs nothing
twice: at tt it repeats the power bench's transient, but benches share no results. Inside the bench,
the power run is about half the CPU, five offset decks of six instances about a third, and the block
decks (noise part excepted: not touched) are short.

## With the drawn comparator and bootstraps (issue of the comparator drawn)

**Cuts made before the extractions:** the test-mode search to 1/8 LSB (221 clocks a run, was
255; 19 % of a run's CPU at tt, run cpu_tm_old against cpu_tm_new) and KLU in the linearity,
test-mode and wake decks (13 to 25 % of a run, results equal at three corners; section above).
No CI run measured the tree between these cuts and the extractions: the estimate from the runs
alone is 155.7 - 9.5 - 16 = about 130 min.

**Added with the extractions:** every converter, block and model bench simulates the drawn
comparator and bootstraps (capacitance only), their own configurations run the comparator's
offset row on its RC extraction (3 runs, about 4 min each) and the bootstrap's Ron row (3 runs,
about 2 min each), and the comparator's layout fault (LVS only).

**Measured** (clean-clone CI run of 054cc3b, 2026-12-25 02:33 to 03:07 UTC, with `make converge`
running four simulations beside it for its first 17 minutes): `make test` 1997 s of wall time
(33.3 min) and 9853 s (164.2 min) of user CPU: within the 180-minute ceiling after the
extractions, over the 30-minute wall time while shared. Spans by bench (`python3
scripts/cpu_shares.py` over its four run folders; spans include the waits of that shared
machine, 196 min in all): linearity 53.8 min (8 runs), testmode 46.3 (8), kickback 19.3 (9), model
15.5 (3), comparator_sysoffset 10.4 (3), the model's planted fault 10.2 (3), other faults 10.1,
wake 7.3, bootstrap 6.2 (6, both configurations), power 5.3, the rest 12.

A second clean-clone run, of 29063ab (the same circuits and benches; only signoff/pending's text
differs), alone on the machine (2026-12-25 03:10 to 03:40 UTC): `make test` 1778 s of wall time
(29.6 min) and 10169 s (169.5 min) of user CPU: within the 30-minute wall time and the 180-minute
ceiling after the extractions. Its figures equal the first run's (values.csv of every
configuration), but for boot_ron_drawn at ss_cold in its sixth digit (479.646 against 479.647).
