# Comparator: offset and energy both over the first-cut budget

**Seen.** With the lvt pair at W/L = 20/0.5 (10 um2 a device), ten fixed-seed mismatch samples
at tt give an input offset sigma of 4.2 mV (range -8.3 to +6.4 mV), against a 3 mV budget, and
the block bench gives 0.50 pJ a decision at tt, against about 0.4 pJ.

**Cause.** Both scale with the pair's W*L. The kit's lvt PMOS draws sigma(Vt) = 10.9 mV*um /
sqrt(W*L) a device, so the pair alone gives 15.4 mV*um / sqrt(W*L): 3 mV needs about 26 um2 a
device, 2.5 mV about 38 um2. The tail delivers 0.32 pJ of the 0.47 pJ of a 0.25 LSB decision at
tt (clock buffer 0.04 pJ, logic 0.11 pJ), mostly the pair's channel charge, which the reset
dumps to ground each cycle; it grows in proportion to W*L. 3 mV at this topology costs about
0.8 pJ a decision.

**Tried.** Cutting the tail off once SP or SN rises (NOR of SP, SN into a NAND with CLK on the tail
gate, 8 more devices) saved nothing (0.51 pJ): the tail's charge has flowed by then.

**Left.** A first cut at 10 um2: the offset is static and the merged capacitor switching keeps the
top-plate common mode constant, so it shifts every code alike and the zero-input code subtraction
removes it; 0.1 pJ over costs 1 uW of the 5 uW power reserve. A larger pair is a choice between
the power reserve and the offset budget.

**Run.** `signoff sim build/dev/cmp.toml comparator_offset --corner tt --samples 10` (offset_mv);
`signoff sim build/dev/cmp.toml comparator --corner tt` (e_dec_pj).

**Later.** The 30-sample row and its three attempts: design note *Comparator: offset sigma from
30 samples, three attempts at the plan's 3 mV*. The cross-coupled PMOS, not only the pair, carried
half of the offset variance, and the pair's gate capacitance, not the power reserve, now bounds it.
