#!/usr/bin/env bash
# Controller to a routed layout, then timed and checked: run.sh [WORK]
set -euo pipefail

flow="$(cd "$(dirname "$0")" && pwd)"
work="${1:-$flow/../build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set}"

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
results="$work/results/ihp-sg13g2/tac/base"
checks="$work/checks"

# Yosys's abc hangs when TMPDIR is long.
export TMPDIR=/tmp

# Every run starts from synthesis.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$checks"
mkdir -p "$checks"

"${orfs[@]}"

# timing, one corner a session
for corner in slow fast; do
    liberty="$("${orfs[@]}" -s "print-${corner^^}_LIB_FILES" | sed 's/^[A-Z_]*: //')"
    CORNER=$corner LIBERTY="$liberty" RESULTS="$results" SDC="$flow/tac.sdc" \
        REPORT="$checks/$corner.rpt" PATHS="$checks/${corner}_paths.rpt" \
        sta -no_init -no_splash -exit "$flow/sta.tcl" | tee "$checks/$corner.log"
done

# layout
RESULTS="$results" REPORT="$checks/layout.rpt" ANTENNA="$checks/antenna.rpt" \
    openroad -no_init -no_splash -threads 2 -exit "$flow/checks.tcl" | tee "$checks/layout.log"
