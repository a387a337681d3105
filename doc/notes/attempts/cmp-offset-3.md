# Comparator offset sigma, attempt 3 (row cmp_offset_sigma): the cell as committed

Change: input pair lvt 20/0.5 (four fingers), cross-coupled PMOS lvt 8/0.35 (two fingers), NMOS
2/0.3.
Figure: 3.95 mV sigma over 30 samples at tt (3.94 mV expected), limit 3 mV; gain error at ff_hot
5.86 % against 6 %. Recorded in the design note *Comparator: offset sigma from 30 samples, three
attempts at the plan's 3 mV*.
