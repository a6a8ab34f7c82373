#!/bin/sh
# usage: flow/run.sh [WORK_FOLDER]   (default build/flow/work)
set -eu

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=${1:-$flow_dir/../build/flow/work}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# every run starts from synthesis and ends with the platform's KLayout deck on the GDS
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# two threads, because the machine is shared with simulations
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 finish drc
