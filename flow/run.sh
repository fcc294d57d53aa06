#!/bin/bash
# sar_ctrl through the stock flow on sky130hd, then timed one corner at a time
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
export NUM_CORES=${NUM_CORES:-2}

# Yosys's abc hangs with a dumb terminal and a long TMPDIR.
export TMPDIR=/tmp
case ${TERM:-dumb} in dumb) export TERM=xterm ;; esac

fail() { echo "ctrl_flow: $*" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME" ] || fail "FLOW_HOME is not set"

# flow; with --timing-only, the routed design already in the run folder is timed again
orfs=$work/orfs
if [ "${1:-}" != "--timing-only" ]; then
    rm -rf "$orfs"
    if ! /usr/bin/time -f "%U %S %e" -o "$work/flow.time" \
        make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
        >"$work/flow.log" 2>&1; then
        tail -30 "$work/flow.log"
        fail "flow failed, see $work/flow.log"
    fi
fi
read -r user sys wall <"$work/flow.time" || fail "no run time in $work/flow.time"

results=$orfs/results/sky130hd/sar_ctrl/base
reports=$orfs/reports/sky130hd/sar_ctrl/base
logs=$orfs/logs/sky130hd/sar_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
    [ -s "$file" ] || fail "missing $file"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"

# Route violations after the last iteration: the report must agree with the
# router's own last count.
violations=$(grep -c '^[[:space:]]*violation type:' "$reports/5_route_drc.rpt" || true)
last=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -1 | grep -o '[0-9]*$' || true)
[ -n "$last" ] || fail "no violation count in 5_2_route.log"
[ "$violations" = "$last" ] || fail "5_route_drc.rpt lists $violations violations, the router counted $last"

# timing, one corner loaded at a time
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
# The cells' own slow and fast corners are judged. The cold slow Liberty
# (ss, -40 C, 1.60 V) is the converter's ss_cold corner, where the cells are
# slower still; it is timed too and printed, and judged by nothing.
declare -A libs=([slow]=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib [fast]=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
    [cold]=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib)
for corner in slow fast cold; do
    log=$work/timing_$corner.log
    CTRL_CORNER=$corner CTRL_LIB=${libs[$corner]} CTRL_ODB=$results/6_final.odb \
        CTRL_SPEF=$results/6_final.spef CTRL_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit "$root/flow/time_corner.tcl" >"$log" 2>&1 \
        || { tail -20 "$log"; fail "timing at $corner failed"; }
    grep -q '^\[ERROR' "$log" && fail "error in $log"
    # The tree's dummy loads drive no net, so they alone may lack parasitics.
    unannotated=$(awk '/unannotated drivers/ {list = 1; next} list && /^ / {print} list && !/^ / {list = 0}' "$log" | grep -vc '^ clkload[0-9]*/' || true)
    grep -q 'Found [0-9]* unannotated drivers' "$log" && [ "$unannotated" = 0 ] \
        || fail "unannotated nets at $corner, see $log"
    grep -Eq '^Warning: There (is|are) [0-9]+ (unconstrained|unclocked)' "$log" && fail "untimed endpoints at $corner, see $log"
done

figure() {
    local value
    value=$(grep -h "^figure $1 " "$work"/timing_*.log | awk '{print $3}')
    [ -n "$value" ] || fail "no figure $1"
    echo "$value"
}
slack_slow=$(python3 -c "print(min($(figure setup_slack_slow_ns), $(figure hold_slack_slow_ns)))")
slack_fast=$(python3 -c "print(min($(figure setup_slack_fast_ns), $(figure hold_slack_fast_ns)))")

# cells and area from the flow's last metrics
metric() { python3 -c "import json, sys; print(json.load(open(sys.argv[1]))[sys.argv[2]])" "$logs/6_report.json" "$1" \
    || fail "no $1 in $logs/6_report.json"; }
cells=$(metric finish__design__instance__count__stdcell)
taps=$(metric finish__design__instance__count__class:tap_cell)
area=$(metric finish__design__instance__area__stdcell)
die=$(metric finish__design__die__area)

echo "route_violations = $violations"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
for name in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns switch_arrival_slow_ns \
    setup_slack_cold_ns hold_slack_cold_ns switch_arrival_cold_ns; do
    value=$(figure $name)
    echo "$name = $value"
done
echo "cells = $((cells - taps))"
echo "cell_area_um2 = $area"
echo "die_area_um2 = $die"
echo "flow_cpu_s = $(python3 -c "print(round($user + $sys))")"
echo "flow_wall_s = $(python3 -c "print(round($wall))")"
