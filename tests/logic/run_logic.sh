#!/usr/bin/env bash
# run_logic.sh: builds the sequencer's self-checking bench (tests/logic/logic_tb.sv with the RTL
# of this tree) with Verilator and runs it; prints its log, which ends with 'failures = N'. Exits 0
# when the bench ran (the figure judges), 1 when the build or the run fails or the figure is
# missing.
. "$(dirname "$0")/common.sh"
need verilator make g++
# Every delay in the bench is positive: --no-sched-zero-delay.
step "$work/logic_build.log" verilator --binary --timing --no-sched-zero-delay -j 1 \
  --timescale 1ns/1ps -I"$root/tests/logic_smoke" --top-module logic_tb \
  -Mdir "$work/logic_obj" -o Vlogic_tb \
  "$root/tests/logic/logic_tb.sv" "$root/rtl/bulrush_seq.sv"
step "$work/logic.log" "$work/logic_obj/Vlogic_tb"
report "$work/logic.log" failures
