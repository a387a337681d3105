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
