#!/usr/bin/env bash
# Kowlane control logic through the kit's stock OpenROAD flow, in build/flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "no flow Makefile in $FLOW_HOME"; exit 1; }

# Yosys's abc can hang when TMPDIR is a long path, as a bench run's can be
export TMPDIR=/tmp

# A whole run starts clean, so every run routes the same; a named target reuses build/flow
work=$root/build/flow
if [ $# -eq 0 ]; then
  rm -rf "$work"
fi
mkdir -p "$work"
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" "$@"
