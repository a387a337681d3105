# flow/report.tcl: the routed sequencer's figures, one session a mode (flow/run_flow.sh):
#   route       DRC violations (the detailed router's own checker, run afresh on the routed
#               design), unrouted nets, antenna violations, cells and their area
#   slow, fast  that Liberty corner alone: parasitics extracted from the routed design with the
#               corner's RC rules, the project's SDC, a 5 % derate; worst setup and hold slack
#               over every check (setup, recovery, data and gating checks, ports; hold, removal)
# Every figure goes to REPORT_DIR/figures.txt as 'name = value'; any error stops the session
# before that file is written.

proc need {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "report.tcl: $name is not set" }
  return $::env($name)
}
proc need_file {name} {
  set path [need $name]
  if {![file readable $path]} { error "report.tcl: $name = $path can't be read" }
  return $path
}
set mode [need REPORT_MODE]
set dir [need REPORT_DIR]
set figures {}
proc figure {name value} {
  if {![string is double -strict $value]} { error "report.tcl: $name is not a number: $value" }
  lappend ::figures "$name = $value"
}

if {$mode eq "route"} {
  read_db [need_file REPORT_ODB]
  set block [ord::get_db_block]

  # DRC: the detailed router's checker on the whole routed block, one 'violation type' a marker.
  drt::check_drc -output_file $dir/drc.rpt
  set handle [open $dir/drc.rpt]
  set drc [regexp -all -line {^\s*violation type:} [read $handle]]
  close $handle
  figure drc_violations $drc

  # Unrouted: a signal net with two or more pins and no wire.
  set unrouted 0
  foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
      incr unrouted
      puts "unrouted: [$net getName]"
    }
  }
  figure unrouted_nets $unrouted

  figure antenna_violations [check_antennas -report_file $dir/antenna.rpt]

  # Cells with a function (no fill, tap or decap) and their area.
  set cells 0
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[regexp {__(fill|tap|decap|fakediode)} [$master getName]]} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  }
  set dbu [$block getDbUnitsPerMicron]
  figure cells $cells
  figure cell_area_um2 [format %.1f [expr {$area / $dbu / $dbu}]]

} elseif {$mode in {slow fast}} {
  read_liberty [need_file REPORT_LIB]
  read_db [need_file REPORT_ODB]
  set bulrush_corner $mode
  read_sdc [need_file REPORT_SDC]
  set_propagated_clock [all_clocks]

  # Parasitics of the routed layout: slow with the kit's max RC rules, fast with its min.
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file [need_file REPORT_RCX]
  write_spef $dir/$mode.spef
  read_spef $dir/$mode.spef

  # 5 % on-chip variation on cell and net delays (as the SDC sets it; set here again so that
  # the printed figure is what this session applied).
  set derate_pct 5
  set_timing_derate -early [expr {1 - $derate_pct / 100.0}] -cell_delay -net_delay
  set_timing_derate -late [expr {1 + $derate_pct / 100.0}] -cell_delay -net_delay
  figure derate_pct $derate_pct

  # Nothing unconstrained: OpenSTA's own list (registers without a clock, inputs without an
  # input delay, outputs without an output delay, unconstrained endpoints, loops, clocks)...
  set problems [sta::check_timing_cmd 1 1 1 1 1 1 1]
  foreach problem $problems { puts "check_setup: [join $problem { }]" }
  if {[llength $problems]} { error "report.tcl: [llength $problems] kinds of unconstrained timing (above)" }
  # ... and every port that is not a clock's own starts or ends a timed path.
  set clock_ports {}
  foreach clock [all_clocks] { foreach source [get_property $clock sources] { lappend clock_ports [get_full_name $source] } }
  foreach port [all_inputs] {
    if {[get_full_name $port] in $clock_ports} continue
    if {![llength [find_timing_paths -from $port -path_delay min_max]]} {
      error "report.tcl: no timed path from input [get_full_name $port]"
    }
  }
  foreach port [all_outputs] {
    if {![llength [find_timing_paths -to $port -path_delay min_max]]} {
      error "report.tcl: no timed path to output [get_full_name $port]"
    }
  }

  set setup [sta::worst_slack_cmd max]
  set hold [sta::worst_slack_cmd min]
  foreach slack [list $setup $hold] {
    if {abs($slack) > 1e3} { error "report.tcl: no timed path at $mode (worst slack $slack)" }
  }
  # Figures in ns (OpenSTA's internal unit is the second).
  figure setup_slack_ns [format %.4f [expr {$setup * 1e9}]]
  figure hold_slack_ns [format %.4f [expr {$hold * 1e9}]]

  # The paths behind them, for the reader: the worst of each group, and the worst of each check
  # the converter relies on (gate_en is the cmp_clk gate's enable pin that the SDC found).
  report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $dir/setup.rpt
  report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > $dir/hold.rpt
  foreach {name through} [list decision [list -from [get_ports cmp] -to [get_clocks rdy]] \
      early_reset [list -from [get_clocks rdy] -to [get_ports {dp[*] dn[*]}]] \
      cmp_clk_lag [list -to [get_ports cmp_clk]] cmp_clk_gate [list -to $gate_en] \
      capture_clear [list -to [get_clocks rdy] -through [get_pins -hierarchical */RESET_B]]] {
    report_checks {*}$through -path_delay min_max -format full_clock_expanded > $dir/$name.rpt
  }
  report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators > $dir/electrical.rpt

} else {
  error "report.tcl: REPORT_MODE is $mode, not route, slow or fast"
}

set handle [open $dir/figures.txt w]
puts $handle [join $figures \n]
close $handle
puts [join $figures \n]
