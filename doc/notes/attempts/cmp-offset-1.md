# Comparator offset sigma, attempt 1 (row cmp_offset_sigma)

Change: the latch only: cross-coupled PMOS lvt 16/0.35 (was regular 2/0.15), NMOS 2/0.3 (was
1/0.15), input pair lvt 10/0.5 unchanged.
Figure: 5.49 mV sigma over 30 fixed-seed samples at tt (5.26 mV expected from the per-pair shares),
limit 3 mV. Run build/signoff/cmp_v10_reg, recorded in the design note *Comparator: offset sigma from
30 samples, three attempts at the plan's 3 mV*.
