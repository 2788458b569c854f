#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh  denro_trim through the stock ORFS flow
# ----------------------------------------------------------------------------

set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-$root/build/flow/work}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# A fresh run every time, so a changed RTL file is always read again
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# ORFS drops some files in its working folder (the extractor's totCap),
# so make runs from the work folder and not from FLOW_HOME.
cd "$work"
make --file="$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish
