#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
folder=$(realpath -m "${1:-$root/build/flow}")
target=${2:-finish}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow of the kit}"

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp
export PESCLK_ROOT=$root

# Idle OpenMP threads sleep instead of spinning, which takes 12 to 22% off global
# placement's CPU time on four threads. The results are the same either way.
export OMP_WAIT_POLICY=PASSIVE

# ALLOCATOR
# Pin access spends about 40% of its time in glibc's malloc and free, and detailed
# routing about 16%. With the machine's jemalloc preloaded, pin access took 91 CPU-s
# against 123 and the flow bench 756 against 879, with every stage database and the
# parasitics the same byte for byte. Without the library the flow runs as before.
jemalloc=/usr/lib/x86_64-linux-gnu/libjemalloc.so.2
if [ -f "$jemalloc" ]; then
    export LD_PRELOAD=$jemalloc${LD_PRELOAD:+:$LD_PRELOAD}
fi

mkdir -p "$folder"
cd "$folder"
stock() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$folder" "$@"
}

if [ "$target" != layout ]; then
    stock "$target"
    exit 0
fi

# ROUTED LAYOUT FOR THE BENCH
# The kit's synthesis, then its stages in two sessions (flow/layout.tcl). The do- target
# copies the floorplan's constraints to the name that global placement loads.
stock "$folder/results/asap7/pesclk_ctrl/base/1_2_yosys.v"
session() {
    local name=$1
    shift
    LAYOUT_STAGES="$*" stock run RUN_SCRIPT="$root/flow/layout.tcl" RUN_LOG_NAME_STEM="layout_$name"
}
session floorplan synth_odb floorplan macro_place tapcell pdn global_place_skip_io io_placement
stock do-2_floorplan.sdc
session place_route global_place resize detail_place cts global_route detail_route fillcell parasitics
