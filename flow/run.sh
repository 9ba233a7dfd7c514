#!/usr/bin/env bash
# The loop logic through ORFS on ASAP7, then its slack and power read back from the routed layout
# usage: flow/run.sh [RUN_FOLDER]   (default build/flow; FLOW_THREADS, default 2)
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
run=$(realpath -m "${1:-$here/../build/flow}")
threads=${FLOW_THREADS:-2}
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

# A make above this script (the Makefile's signoff target) passes its -j and jobserver down through
# MAKEFLAGS, and ORFS run in parallel asks for 2_1_floorplan.sdc before the floorplan step has
# written it. ORFS runs serially here, as it is written to.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$run" NUM_CORES="$threads" "$@"
}

setting() {
  orfs -s "print-$1" | sed -n "s/^$1: //p"
}

mkdir -p "$run"
cd "$run"

# stock flow to the filled, routed layout
if ! orfs finish > "$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  echo "flow: ORFS stopped, see $run/flow.log" >&2
  exit 1
fi

# slack and power
SLOW_LIBS=$(setting WC_NLDM_LIB_FILES)
FAST_LIBS=$(setting BC_NLDM_LIB_FILES)
TYPICAL_LIBS=$(setting TC_NLDM_LIB_FILES)
RESULTS="$run/results/asap7/$(setting DESIGN_NICKNAME)/base"
SDC="$here/constraint.sdc"
export SLOW_LIBS FAST_LIBS TYPICAL_LIBS RESULTS SDC
if ! openroad -exit -no_init -no_splash -threads "$threads" "$here/report.tcl" > "$run/report.txt" 2> "$run/report.err"; then
  tail -n 30 "$run/report.txt" "$run/report.err" >&2
  echo "flow: the timing and power report stopped" >&2
  exit 1
fi
