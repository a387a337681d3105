# Comparator offset sigma, attempt 2 (row cmp_offset_sigma)

Change: input pair lvt 44/0.5.
Figure: 2.77 mV sigma over 30 samples at tt (run build/signoff/cmp_v7_reg), but the pair's gate
capacitance on the top plates puts the gain error at ff_hot at 6.30 % against the 6 % row
gain_error, and analog power at 16.0 uW against the plan's 12 uW; not taken. Recorded in the design
note *Comparator: offset sigma from 30 samples, three attempts at the plan's 3 mV*.
