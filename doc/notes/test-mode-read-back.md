# Test mode: the read-back lost cap 9's DP bit

**Seen.** The logic bench (tests/logic) loads test-mode states over older ones and checks SDO at
every shift. With the sequencer as it was, SDO took the register's new bit 19 after each shift
(`sdo <= sreg[18]`): after shift k it showed the old bit 19 - k, so the old bit 19, cap 9's DP,
never appeared. A tester reading a state back got 19 of its 20 bits.

**Cause.** The read-back was written as "SDO is the register's top bit" and registered after the
shift, one bit late.

**Fix.** SDO takes the bit that leaves the register at each shift (`sdo <= sreg[19]`): twenty shifts
read the old state back whole, cap 9's DP first, as a scan chain does. The logic bench checks it
at every shift; a copy of the sequencer with the old line gives read-back failures. The
test-mode tester reads SDO only in frames, so the testmode bench is unchanged; the smoke deck
`tests/logic_smoke/tester_run.sp` now checks SDO at 0 before its first frame (the last bit out of
the cleared register) and leaves the timing of SDO's edges to the logic bench.

**Run.** `bash tests/logic/run_logic.sh` (failures = 0); the same in a copy with `sdo <= sreg[18]`
(read-back failures); `make logic-smoke` (0 failures in all five).
