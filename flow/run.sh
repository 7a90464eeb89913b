#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
folder=$(realpath -m "${1:-$root/build/flow}")
target=${2:-finish}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow of the kit}"

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp
export PESCLK_ROOT=$root

mkdir -p "$folder"
cd "$folder"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$folder" "$target"
