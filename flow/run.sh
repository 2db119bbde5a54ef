#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/calsearch/base
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  HUMSLICE_ROOT="$root" NUM_CORES=2 finish > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log"
  exit 1
}

export RESULTS_DIR="$results" HUMSLICE_ROOT="$root"
openroad -no_init -exit "$root/flow/antenna.tcl" > "$work/antenna.log" 2>&1
sta -no_init -exit "$root/flow/sta.tcl" > "$work/sta.log" 2>&1
