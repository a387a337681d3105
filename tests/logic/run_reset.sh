#!/usr/bin/env bash
# run_reset.sh: the sequencer's Icarus reset test (tests/logic/reset_tb.sv with the RTL of this
# tree); prints its log, which ends with 'unknown_outputs = N'. Exits 0 when the test ran (the
# figure judges), 1 when the build or the run fails or the figure is missing.
. "$(dirname "$0")/common.sh"
need iverilog vvp
step "$work/reset_build.log" iverilog -g2012 -o "$work/reset_tb.vvp" \
  "$root/tests/logic/reset_tb.sv" "$root/rtl/bulrush_seq.sv"
step "$work/reset.log" vvp -n "$work/reset_tb.vvp"
report "$work/reset.log" unknown_outputs
