#!/usr/bin/env bash
# The sequencer bulrush_seq through OpenROAD's stock flow (ORFS) on sky130_fd_sc_hd, to detailed
# routing, then its own reports, one Liberty corner a session (flow/report.tcl):
#   route_violations = DRC violations + unrouted nets + antenna violations (each printed too)
#   derate_pct, setup_slack_ss_ns, hold_slack_ss_ns, setup_slack_ff_ns, hold_slack_ff_ns
# Started in the project's root; everything it writes goes under $SIGNOFF_DIR (by hand:
# SIGNOFF_DIR=build/flow/run bash flow/run_flow.sh). Any failure exits non-zero, and no figure
# is printed unless every one of them was read.
set -euo pipefail

fail() { echo "run_flow: $*" >&2; exit 1; }

[[ -f rtl/bulrush_seq.sv && -f flow/config.mk ]] || fail "start in the project's root"
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold ORFS"
[[ -n "${PDK_ROOT:-}" && -d "$PDK_ROOT/sky130A" ]] || fail "PDK_ROOT does not hold sky130A"
for tool in make yosys openroad; do command -v "$tool" >/dev/null || fail "$tool is not on PATH"; done
[[ -x /usr/bin/time ]] || fail "/usr/bin/time is missing (run time and CPU time are reported)"

root=$(pwd)
out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
case "$out/" in "$root"/rtl/* | "$root"/flow/* | "$FLOW_HOME"/*) fail "output folder $out is a source folder";; esac
work=$out/orfs
rm -rf "$work" "$out"/report_*
export TMPDIR=/tmp  # Yosys's abc hangs with a long TMPDIR

# ---- the flow (fixed seed in config.mk), timed
echo "run_flow: ORFS to detailed routing, log $out/flow.log" >&2
if ! /usr/bin/time -v -o "$out/flow.time" make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 route >"$out/flow.log" 2>&1; then
  tail -n 20 "$out/flow.log" >&2
  fail "the flow failed (see $out/flow.log)"
fi
results=$work/results/sky130hd/bulrush_seq/base
[[ -s $results/5_route.odb ]] || fail "the flow left no routed design ($results/5_route.odb)"

# ---- reports: layout checks, then the slow and the fast corner, each in its own session, with
# the Liberty files that the flow repaired (config.mk's, as make reads them)
liberty() {
  make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "print-$1" \
    | awk -v v="$1" '$1 == v":" && NF == 2 { print $2 }'
}
slow_lib=$(liberty SLOW_LIB_FILES)
fast_lib=$(liberty FAST_LIB_FILES)
[[ -f $slow_lib && -f $fast_lib ]] || fail "no single slow and fast Liberty file in config.mk"
rcx=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A  # the kit's RC rules (calibre sets)
report() {  # mode, Liberty, RC rules
  REPORT_MODE=$1 REPORT_LIB=${2:-} REPORT_RCX=${3:-} REPORT_ODB=$results/5_route.odb \
  REPORT_SDC=$root/flow/constraint.sdc REPORT_DIR=$out/report_$1 \
    openroad -no_init -no_splash -exit "$root/flow/report.tcl" >"$out/report_$1.log" 2>&1 \
    || fail "report $1 failed (see $out/report_$1.log)"
  [[ -s $out/report_$1/figures.txt ]] || fail "report $1 wrote no figures (see $out/report_$1.log)"
}
mkdir -p "$out/report_route" "$out/report_slow" "$out/report_fast"
report route
report slow "$slow_lib" "$rcx.max.calibre"
report fast "$fast_lib" "$rcx.min.calibre"

# ---- read every figure; a missing or unreadable one fails the run
number='^-?[0-9]+(\.[0-9]+)?$'
get() {  # mode, name
  local value
  value=$(awk -v n="$2" '$1 == n && $2 == "=" { print $3 }' "$out/report_$1/figures.txt")
  [[ $(wc -l <<<"$value") -eq 1 && $value =~ $number ]] || fail "report $1: no single number for $2"
  echo "$value"
}
declare -A fig
while read -r mode key; do fig[$mode.$key]=$(get "$mode" "$key"); done <<'END'
route drc_violations
route unrouted_nets
route antenna_violations
route cells
route cell_area_um2
slow derate_pct
fast derate_pct
slow setup_slack_ns
slow hold_slack_ns
fast setup_slack_ns
fast hold_slack_ns
END
[[ ${fig[slow.derate_pct]} == "${fig[fast.derate_pct]}" ]] || fail "the corners ran with different derates"

wall=$(awk -F': ' '/Elapsed \(wall clock\)/ { print $2 }' "$out/flow.time")
cpu=$(awk -F': ' '/User time/ { u = $2 } /System time/ { s = $2 } END { if (u != "") printf "%.1f", u + s }' "$out/flow.time")
[[ -n $wall && -n $cpu ]] || fail "no run time in $out/flow.time"

echo "flow: ${fig[route.cells]} cells (fill, taps and decaps aside), cell area ${fig[route.cell_area_um2]} um2;" \
  "make: wall $wall, cpu $cpu s"
printf '%s = %s\n' \
  drc_violations "${fig[route.drc_violations]}" \
  unrouted_nets "${fig[route.unrouted_nets]}" \
  antenna_violations "${fig[route.antenna_violations]}" \
  route_violations "$((fig[route.drc_violations] + fig[route.unrouted_nets] + fig[route.antenna_violations]))" \
  derate_pct "${fig[slow.derate_pct]}" \
  setup_slack_ss_ns "${fig[slow.setup_slack_ns]}" \
  hold_slack_ss_ns "${fig[slow.hold_slack_ns]}" \
  setup_slack_ff_ns "${fig[fast.setup_slack_ns]}" \
  hold_slack_ff_ns "${fig[fast.hold_slack_ns]}"
