# Sequencer through OpenROAD's stock flow: constraints the timer would not infer

**Result.** `signoff sim signoff/bulrush.toml flow --out build/signoff/flow_1` (2026-12-24,
bench `flow`, no corners; the flow times its own slow and fast Liberty corners):

| figure | value | row |
|---|---|---|
| route_violations (DRC 0, unrouted 0, antenna 0) | 0 | flow_routed met |
| derate_pct | 5 | flow_derate met |
| setup_slack_ss_ns / hold_slack_ss_ns | 0.191 / 0.848 | met |
| setup_slack_ff_ns / hold_slack_ff_ns | 0.794 / 0.229 | met |

427 cells (fill, taps and decaps aside; 83 flip-flops), 4,423 um2 of cells on a 9,196 um2 core
(40 % utilisation). Flow to detailed routing: 1:34 wall, 123 s CPU (make and its children,
NUM_CORES = 2); the whole bench, three report sessions included, 1:38 wall and 129 s CPU under
`/usr/bin/time`. Detailed routing takes half of it (61 s), global routing with its repairs 27 s.
An earlier run of the same configuration and constraints on a loaded machine took 2:01 and
161 s, and a run by hand (`SIGNOFF_DIR=build/flow/run2 bash flow/run_flow.sh`) 129 s: all three
gave the same cells and slacks to the last digit.

Corners: ss 100 C 1.60 V with the kit's max RC rules, ff -40 C 1.95 V with min RC, each alone in its
own session, parasitics extracted from the routed design, 5 % derate on cell and net delays.

**What binds.** Slow corner setup: cmp into the rdy flops (z), 0.19 ns. The comparator's least lag
from OUTP to RDY (1.23 ns, rdy_lag_ns at ff_hot, taken at both corners) is the whole budget for the
input buffer, the XNOR with p and the flop's 0.3 ns setup. Next: the early reset (rdy flop to dp/dn,
which must leave the DAC 32 ns before the rising edge, review R7) 0.65 ns, and the lag of cmp_clk
behind the falling clk edge (2 ns budget) 0.62 ns. Fast corner hold: 0.23 ns on the enable loops
of the code register (hold repair aims at 0.1 ns). The cmp_clk clock gate: hold 0.85 ns slow,
0.26 ns fast. Each has its own report in `report_slow/` and `report_fast/` of the run folder.

**Seen 1: no clock-gating check on cmp_clk = en_q & ~clk.** Synthesis maps the gate to one nor2b
(A = clk, B_N = en_q). OpenSTA infers a gating check only where the gated clock reaches a register
clock pin (`hasDownstreamClkPin`); cmp_clk reaches an output port alone, so en_q's path stopped at
the gate, unchecked, and the port showed as an unconstrained endpoint.
*Fix:* the SDC finds the gate as the one load of the en_q register and puts set_data_check setup
and hold on its pins. OpenSTA pairs a data check on one edge (zero cycle), a cycle off the gate's
meaning, so `set_multicycle_path -setup 1` and `-hold -1` through the enable put setup at the
falling edge and hold at the launching rising edge (the real race: clk-to-Q against the clock's own
arrival at the gate). The port keeps the clock's own edge: output delay -2 ns against the falling
edge, multicycle 0; en_q past the gate is a false path there.

**Seen 2: rdy as a clock generated from the cmp_clk port carried no latency.** There is no netlist
path from the cmp_clk port back to the rdy port (the comparator lies between them): OpenSTA warned
"generated clock rdy source pin rdy missing paths from master clock" and gave it no insertion
delay, so the sequencer's own clk-to-cmp_clk delay (1.18 ns at the slow corner after routing: input,
two tree buffers, the gate, the port buffer) went missing from every rdy path.
*Fix:* rdy is a clock of its own, rising 2 ns + t_dec after the falling clk edge (t_dec 4.62 ns
slow, 1.96 ns fast, from the comparator bench), and the 2 ns is checked on the cmp_clk port above.

**Seen 3: the stock port buffers are delay cells.** buffer_ports put sky130_fd_sc_hd__clkdlybuf4s15_1
on all 40 ports: 0.47 ns on cmp, a third of its budget, and 0.56 ns on cmp_clk. The first complete
run met setup at the slow corner by 0.15 ns only with the clock uncertainty (0.2 ns) taken off
between cmp and rdy; with it, it would have missed by 0.05 ns.
*Fix:* `BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2` (0.30 ns on cmp); the uncertainty
stays on every clock pair. 0.19 ns.

**Constrained before the first run: the reset and the rdy flops.** rst_n is released at a falling
edge, but no rdy rises in reset (en_q is held at 0) nor before f3: the default recovery check,
against the rdy edge 6.6 ns after that falling edge, would fail (the release may come 10 ns after
it) on a path that cannot occur. Recovery moves three clocks (multicycle 4), removal stays on its
default edge. clr_q's recovery and removal are timed as they stand (46 and 36 ns of slack).

**Not covered.** The flow stops after detailed routing (5_route.odb): no GDS, no KLayout DRC or LVS
(the route figure is the router's own checker run afresh, OpenROAD's antenna check and a count of
nets without wire). t_dec and the lag are the comparator bench's CI figures: if the comparator
changes, the SDC's two numbers must follow. The inputs' 10 ns budget and the tester's 10 ns before
the falling edge are this SDC's own budgets, not measured pins.
