# Comparator: RDY lag under 1 ns at ff_hot

**Seen.** First cut, delay chain of two inverters with W/L = 0.42/1 (both types) and an output
inverter: the least lag from the later of OUTP/OUTN crossing VDD/2 to RDY crossing VDD/2 was
0.81 ns at ff_hot (1.10 ns at tt, 1.68 ns at ss_cold), under the 1 ns setup the sequencer needs.

**Cause.** The long-channel stages were too short for the fast corner; the lag's corner spread is
about 2:1 (ss_cold against ff_hot).

**Fix.** Both long stages at L = 1.3 um: lag 1.23 ns at ff_hot, 1.65 ns at tt, 2.47 ns at ss_cold.
The decision time at 0.25 LSB, lag included, went from 3.72 to 4.50 ns at ss_cold (budget 5 ns).

**Run.** `signoff sim build/dev/cmp.toml comparator --corner ff_hot` (and ss_cold, tt), figure
rdy_lag_ns and t_dec_025_ns.
