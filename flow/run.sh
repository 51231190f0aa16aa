#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh  sequencer through the stock flow, then its figures
# ------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2

rm -rf "$work"
mkdir -p "$work"
cd "$work"

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" URBEAM_ROOT="$root" \
        NUM_CORES="$(nproc)" > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi

export FLOW_RESULTS=$work/results/ihp-sg13g2/urbeam_seq/base
export FLOW_LOGS=$work/logs/ihp-sg13g2/urbeam_seq/base

for corner in slow fast; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    FLOW_CORNER=$corner FLOW_LIB=$lib openroad -no_init -exit "$root/flow/report.tcl" \
        > "report_$corner.log" 2>&1 || { cat "report_$corner.log" >&2; exit 1; }
    grep -E '^[a-z_]+ = ' "report_$corner.log"
done
