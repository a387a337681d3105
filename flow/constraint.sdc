# bulrush_seq timing constraints, for OpenROAD's flow and flow/report.tcl.
# Ports, clocks and leaf pins only: sign-off reads the layout flat, so no module pin is named.
# Times in ns, loads in pF (the units of sky130_fd_sc_hd's Liberty).
#
# One decision clock (the plan, section Conversion; design review R7):
#   rising clk edge:  the next cap is switched (dp_q/dn_q); cmp_clk falls (comparator reset);
#   falling clk edge: cmp_clk = en_q & ~clk rises and the comparator decides;
#   rdy rises t_dec after cmp_clk: the rdy flops take cmp (c1, g1, z), and a disagreement sends
#   the previous cap back to VCM at once through dp = dp_q & ~rmask (the early reset), which must
#   settle before the next rising clk edge.
#
# The corner: flow/report.tcl sets bulrush_corner to slow or fast before it reads this file, one
# Liberty corner a session. The flow's sessions load both corners and take the slow figures,
# which bind setup; hold has tens of ns wherever t_dec enters.
if {![info exists bulrush_corner]} { set bulrush_corner slow }

set clk_period 83.333  ;# 12 MHz conversion clock (the plan's bench conditions)

# Comparator decision time, from its CLK to RDY at 0.25 LSB of input: t_dec_025_ns of the
# comparator bench in sign-off CI, 4.6168 ns at ss_cold and 1.9641 ns at ff_hot.
set t_dec [dict get {slow 4.6168 fast 1.9641} $bulrush_corner]
# Least lag from cmp (the comparator's OUTP) settling to RDY rising: rdy_lag_ns of the same bench,
# 1.2337 ns at ff_hot (2.47 ns at ss_cold). The least is taken at both corners.
set cmp_rdy_lag 1.2337
# Most delay from the clk port to the cmp_clk port (tree, gate, output buffer): a budget of this
# file, half of the plan's 4 ns for bridges, drivers and dead time, which on silicon are the
# sequencer's own delays. Checked on the cmp_clk port below.
set cmp_clk_lag 2.0

# ---------------- CLOCKS ----------------
create_clock -name clk -period $clk_period [get_ports clk]

# rdy: rises cmp_clk_lag + t_dec after the falling clk edge (the comparator's decision after its
# clock reaches it); falls a few ns after cmp_clk falls, taken as the same delay after the rising
# edge (no check uses that edge: the rdy flops take the rise only, and clear asynchronously).
# Related to clk, so every crossing between the two is timed.
set rdy_rise [expr {$clk_period / 2 + $cmp_clk_lag + $t_dec}]
create_clock -name rdy -period $clk_period \
    -waveform [list $rdy_rise [expr {$rdy_rise + $clk_period / 2}]] [get_ports rdy]

# Jitter and margin on clk edges: the benches' clock is ideal; 0.2 ns covers a crystal
# oscillator's jitter many times over, 0.05 ns on hold covers supply noise on the tree.
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ---------------- DRIVERS AND LOADS ----------------
# In the converter's decks every port crosses a d_cosim bridge (inputs: adc_bridge, 1 ps; outputs:
# dac_bridge, 1 ns edges, the edges of a small kit buffer). On silicon the inputs come from the
# comparator's output inverters (cmp, rdy) and from the converter's pins: a 2x kit inverter
# stands in for each driver.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
# Each output drives the input gates of an analog cell (dacsw: an inverter and a NAND a bit;
# bootstrap: its SMP filter; comparator: one clock inverter, 3 um of gate), a few fF, or a
# converter pin: with the route to the cell, 20 fF a port.
set_load 0.02 [all_outputs]

# ---------------- ON-CHIP VARIATION ----------------
# 5 % on cell and net delays, early and late (the specification: no negative slack with a 5 %
# derate). flow/report.tcl sets the same again before it reports.
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# ---------------- THE DECISION: cmp INTO THE rdy DOMAIN ----------------
# cmp has settled cmp_rdy_lag before rdy rises, at the comparator's pins: a negative delay on the
# rdy edge, checked on that same edge (multicycle 0), so that an rdy flop takes the new decision
# and cannot keep the old one. cmp starts to move no earlier than the comparator's clock, t_dec
# before rdy (the SR latch holds it through reset until the next decision).
set_input_delay -clock rdy -max [expr {-$cmp_rdy_lag}] [get_ports cmp]
set_input_delay -clock rdy -min [expr {-$t_dec}] [get_ports cmp]
set_multicycle_path -setup 0 -from [get_ports cmp] -to [get_clocks rdy]
# cmp also reaches the clk domain (d1_now = g1 ? c1 : cmp, read at the rising edge that ends the
# decision clock): timed from the same rdy edge to that rising edge, by default.

# ---------------- THE CONTROL INPUTS ----------------
# pd, tm, sen, sdi and rst_n come from the tester, which drives every pin on the falling clk
# edge (the test-mode bench's tester, and the benches' reset and power-down sources). Up to
# 10 ns after that edge (its driver, the pin and the wire: a budget of this file, an eighth of
# the period), never before it.
set ctrl_in [get_ports {pd tm sen sdi rst_n}]
set_input_delay -clock clk -clock_fall -max 10.0 $ctrl_in
set_input_delay -clock clk -clock_fall -min 0.0 $ctrl_in

# ---------------- THE ASYNCHRONOUS CLEAR OF THE rdy FLOPS ----------------
# cap_clr = ~rst_n | clr_q. clr_q (clk domain) gets recovery and removal against rdy by default:
# it releases at r3, and the first rdy follows at f3. rst_n: reset holds en_q at 0, so no rdy
# rises in reset; after a release at a falling edge f0 the first rdy follows cmp_clk at f3 (r1 at
# f0 + T/2, en_q set at r3), three clocks after the default recovery edge. Recovery moves there;
# removal stays on its default edge.
set_multicycle_path -setup 4 -from [get_ports rst_n] -to [get_clocks rdy]
set_multicycle_path -hold 3 -from [get_ports rst_n] -to [get_clocks rdy]

# ---------------- THE COMPARATOR CLOCK ----------------
# cmp_clk = en_q & ~clk leaves as data: nothing in this block is clocked by it, and the
# comparator's answer comes back as the rdy clock above. Its rise must reach the port within
# cmp_clk_lag of the falling clk edge (the rdy waveform assumes it): the clock path from the clk
# port is checked on that same edge (multicycle 0). -min 0 gives the port its hold bound (met by
# any delay: the clock cannot lead its own edge).
set_output_delay -clock clk -clock_fall -max [expr {-$cmp_clk_lag}] [get_ports cmp_clk]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports cmp_clk]
set_multicycle_path -setup 0 -from [get_ports clk] -rise_to [get_ports cmp_clk]
# The gate itself is a clock gate with an output port as its only load, which OpenSTA does not
# infer as one. The same check as data checks on the gate's pins: en_q (registered on the rising
# edge) settles before the clock opens the gate at the falling edge (setup) and moves only after
# the rising edge has closed it (hold), so cmp_clk cannot glitch. The gate is the load of the
# en_q register; its other input is the clock.
set en_q_net [get_nets -of_objects [get_pins -of_objects [get_cells en_q*] -filter "direction == output"]]
set gate_en [get_pins -of_objects $en_q_net -filter "direction == input"]
if {[llength $gate_en] != 1} { error "constraint.sdc: en_q drives [llength $gate_en] pins, not one gate" }
set gate_clk {}
foreach pin [get_pins -of_objects [get_cells -of_objects $gate_en] -filter "direction == input"] {
  if {[get_full_name $pin] ne [get_full_name $gate_en]} { lappend gate_clk $pin }
}
if {[llength $gate_clk] != 1} { error "constraint.sdc: the cmp_clk gate has [llength $gate_clk] clock inputs" }
set_data_check -from [lindex $gate_clk 0] -to $gate_en -setup 0.0
set_data_check -from [lindex $gate_clk 0] -to $gate_en -hold 0.0
# OpenSTA pairs a data check on one edge (zero cycle), one edge off from the gate's: setup moves
# to the next (falling) edge, and hold to the launching rising edge itself.
set_multicycle_path -setup 1 -through $gate_en
set_multicycle_path -hold -1 -through $gate_en
# Past the gate, en_q reaches the cmp_clk port only where the check above lets it: there only
# the clock's edge is timed.
set_false_path -through $gate_en -to [get_ports cmp_clk]

# ---------------- OUTPUTS ----------------
# dp, dn (the DAC's switches) and smp (the sampling switches) change at a rising edge and must
# have settled before the comparator fires at the next falling edge: the DAC takes up to 35 ns
# for a full cap-9 step from its control edge, drivers and dead time included (row
# dac_settling), the longest response of the analog cells. So they arrive within 41.7 - 35 ns.
set analog_out [get_ports {dp[*] dn[*] smp}]
set_output_delay -clock clk -clock_fall -max 35.0 $analog_out
set_output_delay -clock clk -clock_fall -min 0.0 $analog_out
# The early reset (dp = dp_q & ~rmask, from the rdy flops) must reach VCM before the next rising
# edge: the plan gives the reset 32 ns there (review R7; the DAC's complete response, drivers
# and dead time included, is 8 to 10 ns over the corners). So dp and dn also arrive 32 ns before
# each rising edge. A new state is a new state: the switches need no hold time (-min 0).
set dac_out [get_ports {dp[*] dn[*]}]
set_output_delay -clock clk -max 32.0 -add_delay $dac_out
set_output_delay -clock clk -min 0.0 -add_delay $dac_out

# code, eoc and sdo change at a rising edge; the tester reads them at the next falling edge, and
# needs them 10 ns before it (pin, wire and its input stage: the inputs' budget); it has read the
# previous values at the falling edge before (-min 0).
set digital_out [get_ports {code[*] eoc sdo}]
set_output_delay -clock clk -clock_fall -max 10.0 $digital_out
set_output_delay -clock clk -clock_fall -min 0.0 $digital_out
