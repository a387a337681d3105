# common.sh: sourced by run_logic.sh and run_reset.sh, from the project root (signoff starts its
# command benches there; under a planted fault, the root of the patched copy). Sets $work, the run
# folder ($SIGNOFF_DIR, or build/logic/run by hand), and gives the steps both benches share.
set -u
export TMPDIR=/tmp
[ -f rtl/bulrush_seq.sv ] ||
  { echo "logic bench: rtl/bulrush_seq.sv not found: run from the project root" >&2; exit 1; }
root=$PWD
work=${SIGNOFF_DIR:-build/logic/run}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# need TOOL...: each tool must be on PATH
need() {
  for tool in "$@"; do
    command -v "$tool" >/dev/null || { echo "logic bench: $tool not found" >&2; exit 1; }
  done
}

# step LOG CMD...: runs a build or simulation step with its output in LOG; on failure prints the
# log's tail and exits 1
step() {
  local log=$1
  shift
  "$@" >"$log" 2>&1 || { tail -40 "$log"; echo "logic bench: failed: $*" >&2; exit 1; }
}

# report LOG NAME: prints the log (signoff reads its figures) and exits 1 unless it holds exactly
# one line 'NAME = integer'
report() {
  cat "$1"
  local found
  found=$(grep -c -E "^$2 = [0-9]+\$" "$1" || true)
  [ "$found" = 1 ] ||
    { echo "logic bench: $found result lines '$2 = N' in $1, expected one" >&2; exit 1; }
}
