#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  lock detector bench on the RTL or a netlist
# ----------------------------------------------------------------------------

set -euo pipefail

usage() {
  echo "usage: tb/run.sh [--root DIR] rtl | netlist FILE" >&2
  exit 2
}

# ---------------------------------------------------------------- arguments
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ ${1:-} == --root ]]; then
  [[ $# -ge 2 ]] || usage
  root=$(cd "$2" && pwd)
  shift 2
fi

mode=${1:-}
case $mode in
  rtl)
    [[ $# -eq 1 ]] || usage
    sources=("$root/rtl/lock_detector.v" "$root/rtl/lock_detector_core.v" "$root"/cells/*.v)
    flags=()
    ;;
  netlist)
    [[ $# -eq 2 ]] || usage
    if [[ ! -f $2 ]]; then
      echo "run.sh: no netlist $2" >&2
      exit 1
    fi
    sources=("$2" "$root"/cells/*.v)
    flags=(-gspecify)
    ;;
  *)
    usage
    ;;
esac

bench=$root/tb/tb_lock_detector.v
build=$root/build/tb
image=$build/$mode.vvp
log=$build/$mode.log
mkdir -p "$build"
rm -f "$image" "$log"

# ---------------------------------------------------------------- compile
# The bench goes first so that its timescale also covers a netlist without one.
iverilog -g2012 -Wall -Wno-timescale ${flags[@]+"${flags[@]}"} -s tb_lock_detector \
  -o "$image" "$bench" "${sources[@]}"

# ---------------------------------------------------------------- simulate
# the bench's watchdog ends a run that hangs, after 200 us of simulated time
status=0
vvp -n "$image" > "$log" || status=$?
cat "$log"

last=$(tail -n 1 "$log")
if [[ $status -ne 0 || $last != "TB PASS" ]]; then
  echo "run.sh: $mode bench did not pass (exit $status)" >&2
  exit 1
fi
