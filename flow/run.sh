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

mkdir -p "$folder"
cd "$folder"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$folder" "$target"
