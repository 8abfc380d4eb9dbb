#!/usr/bin/env bash
# wadtia_seq through the stock OpenROAD flow into WORK (default build/flow), then its timing and violations
set -euo pipefail
cd "$(dirname "$0")/.."
work=$(realpath -m "${1:-build/flow}")
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "error: FLOW_HOME has no OpenROAD flow" >&2; exit 1; }
for tool in yosys openroad; do
    command -v "$tool" >/dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done

# the folder is emptied first, so it must not hold the project
case "$PWD/" in "$work"/*) echo "error: $work holds the project" >&2; exit 1 ;; esac
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log" >&2; echo "error: the flow failed; see $work/flow.log" >&2; exit 1; }

results="$work/results/ihp-sg13g2/wadtia_seq/base"
reports="$work/reports/ihp-sg13g2/wadtia_seq/base"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
RESULTS="$results" REPORTS="$reports" SDC="$PWD/flow/constraint.sdc" RCX_RULES="$platform/rcx_patterns.rules" \
    SLOW_LIB="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" FAST_LIB="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
    openroad -no_init -no_splash -exit flow/report.tcl > "$work/report.log" 2>&1 \
    || { tail -30 "$work/report.log" >&2; echo "error: the timing report failed; see $work/report.log" >&2; exit 1; }
grep -E '^[a-z_]+ = ' "$work/report.log" || { echo "error: the timing report printed no figures; see $work/report.log" >&2; exit 1; }
