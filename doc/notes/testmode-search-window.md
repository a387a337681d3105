# Test-mode bench: searches that ran off their window on the extracted array

**Seen.** The first whole run on the extracted array (`signoff run signoff/bulrush.toml`,
2026-12-24 from 03:54 UTC, stopped after the spec check) gave testmode_carry and
testmode_carry_mismatch no figure at ff_hot and in samples 1, 3 and 4 at tt: "a search ended on
its window's edge". Their phase 2 and 4 searches (the 767 -> 768 transition and cap 9 alone, near
VREF/2 = 600 mV) ended on the window's low edge, 562.5 mV.

**Cause.** The tester searched +-16 LSB (+-37.5 mV) about the ideal transition. The drawn array
loads each top plate with 227 fF besides its units (design note *The drawn capacitor array*),
which attenuates every DAC step by 5.2 to 5.5 %: the 767 -> 768 transition falls to about
568 mV at tt (13.5 LSB low). A comparator offset of -6 to -8 mV (samples 1, 3, 4) took it past
the edge. The schematic array's 1.5 % had left the window room.

**Fix.** The tester (benches/tester/bulrush_tester.sv, bench code) searches the two sel = 1
phases (767 -> 768 and cap 9 alone) over +-32 LSB in ten steps, still to 1/16 LSB; the two
phases about 0 V keep +-16 LSB in nine, where only the offset and the carry error move the
transition. One more conversion and one more frame a run: 408 clocks in place of 391 (a first
cut widened every phase, 425 clocks; the CI run of 7fc57f0 took 31 min on 8 cores with it).
The tester's own smoke benches follow (fin at falling edge 408; the fail case at 40 LSB of
offset).
The converter and the figure are unchanged: a search that ends on the edge still fails the run.

## Second fix: windows placed by a coarse first step (CI's CPU time)

**Seen.** The test-mode bench was the largest share of CI's CPU time: 79 of 168 minutes in the
clean-clone run of f79a6f2, eight runs of 408 clocks, 22 of the 34 conversions' worth of clocks
spent bisecting +-16 and +-32 LSB windows from scratch (design review finding E4).

**Fix.** The tester places each window by a coarse first step and bisects only about it, still
to 1/16 LSB:
- two conversions at +4 LSB above 0 V and above VREF/2 give codes c0 and c1. Above a transition
  the codes count from it exactly, whatever cap 9 weighs (below it they carry the major-carry
  error), and the points lie above it for an offset under 4 LSB (phase 2's about 16 LSB above,
  with the array's gain error). The converter's own LSB is 256/(c1 - c0) nominal LSB, so V_N and
  V_N2 are estimated to about half an LSB and each is searched +-1 LSB in five conversions;
- the two test-frame searches (V_T, V_T9) bisect +-2 LSB about the normal-mode transition of the
  same DAC state (V_N, V_N2), six frames each. A transition outside leaves the window's edge as
  a lower bound (1.94 LSB or more), printed as the figure with a line saying so: it fails the
  1 LSB rows rather than voiding the run, so a bad array still gets a failing figure. A normal-
  mode search that ends on its edge still voids the run (no reference, no figure);
- the conversion after reset is phase 1's coarse step (no discarded conversions), and each
  phase's result is reported at the end, with the converter in power-down, so phase 2 starts on
  the conversion after phase 1's last.
255 clocks a run in place of 408: twelve conversions in place of 22 and twelve frames in place
of nineteen. The tester's smoke benches follow (fin at falling edge 255; the edge case is cap 9
three units heavy: the major-carry search ends on its window's edge, phase 3's report alone
flags it).

**Runs.** `signoff sim signoff/bulrush.toml testmode --corner tt --samples 0` (2026-12-24,
build/signoff/lead_tm1 with the 293-clock first cut, build/signoff/lead_tm2 with the final
tester): V_N 0.0732 mV, V_N2 572.39 mV, V_T 0.0732 mV, V_T9 572.53 mV in both, carry_err_lsb
0, cap9_err_lsb 0.063, the same words as the run at reltol 1e-4 with the old tester
(build/converge/tight_testmode_tt, 600 s of CPU against 300 s for the new tester at CI's
settings, under the same load). The convergence record (`make converge`, note *Convergence of
the whole-converter benches*) then found one threshold moving by one word (1/16 LSB) between
CI's numerics and reltol 1e-4: V_N2 at tt and V_N at ff_hot (none at ss_cold), moving
cap9_err_lsb and carry_err_lsb by 0.063 LSB. The last word resolves nothing the numerics hold:
third cut below.

## Third cut: the search to 1/8 LSB (CI's CPU time)

**Seen.** CI's `make test` stayed over its 130-minute CPU budget (155.7 min in the clean-clone
run of bef50a1; note *CI's CPU time by bench*), the test-mode bench its largest share (56.7 min).
Its last bisection step bought nothing: the convergence record moved one threshold by that one
word (1/16 LSB) between CI's numerics and reltol 1e-4 at tt and ff_hot.

**Fix.** The tester stops each bisection at 1/8 LSB (two words; the DAC word stays LSB/16): the
two normal-mode searches take four conversions in place of five in the same +-1 LSB windows, the
two test-frame searches five frames in place of six in the same +-2 LSB windows. The coarse
first step, the windows and the edge handling are unchanged: a normal-mode search ending on its
edge voids the run; a test-frame search ending on its edge prints the window's last step as a
failing lower bound (1.875 LSB or more). benches/testmode_post.py takes each transition half the
final step, LSB/16, above the reported word (was LSB/32). 221 clocks a run in place of 255: ten
conversions and ten frames. The deck stops at 222 clocks (reports at falling edges 214 to 220,
fin at 221); the smoke benches follow (fin at falling edge 221; phase 3's first frame after
falling edge 143; in the edge case phase 3 reports word 34, the window's last step, in place of
35). The converter and the rows are unchanged.

**Runs** (2026-12-24, nominal, `signoff sim signoff/bulrush.toml testmode --corner C --samples 0
--out build/signoff/F`, the CPU from `/usr/bin/time`, other sessions' runs on the machine; the two
tt runs one after the other with no other run of this work, ss_cold and ff_hot together; the
array extracted as committed in 3904515, the other cells' schematics):

| corner | tester | V_N | V_N2 | V_T | V_T9 (mV) | carry_err_lsb | cap9_err_lsb | CPU s | F |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1/16 LSB (255 clocks) | 0.0732 | 571.655 | 0.0732 | 571.802 | 0 | 0.063 | 376.6 | cpu_tm_old |
| tt | 1/8 LSB (221 clocks) | 0.1465 | 571.728 | 0.1465 | 571.728 | 0 | 0 | 304.9 | cpu_tm_new |
| ss_cold | 1/8 LSB | 0 | 575.98 | 0 | 575.98 | 0 | 0 | 287.9 | cpu_tm_ss_cold |
| ff_hot | 1/8 LSB | 0.1465 | 566.75 | 0.1465 | 566.75 | 0 | 0 | 291.0 | cpu_tm_ff_hot |

The 1/16 LSB run's figures are from its own results file through the former script (the run's
own post-processing read the new script, edited while it ran, and printed every threshold 1/32
LSB higher; the differences are the same). Both tt runs found the same words for V_N, V_N2 and
V_T; V_T9 lay one 1/16 LSB word above V_N2 in the finer search and in the same 1/8 LSB step in
the coarser. A run costs 71.7 s of CPU less at tt (19 %), about 9.5 CPU minutes over CI's eight
runs at that rate.
