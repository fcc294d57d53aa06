#!/bin/bash
# sar_ctrl through the stock flow on sky130hd, then timed one Liberty corner at a time
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
export NUM_CORES=${NUM_CORES:-2}
# another constraint file can be tried without touching the committed one
sdc=$(realpath "${CTRL_SDC:-$root/flow/constraint.sdc}")

# Yosys's abc hangs with a dumb terminal and a long TMPDIR.
export TMPDIR=/tmp
case ${TERM:-dumb} in dumb) export TERM=xterm ;; esac

fail() { echo "ctrl_flow: $*" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME" ] || fail "FLOW_HOME is not set"
[ -s "$sdc" ] || fail "missing $sdc"

# flow; with --timing-only, the routed design already in the run folder is timed again
orfs=$work/orfs
if [ "${1:-}" != "--timing-only" ]; then
    rm -rf "$orfs"
    if ! /usr/bin/time -f "%U %S %e" -o "$work/flow.time" \
        make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
        SDC_FILE="$sdc" CTRL_SDC="$sdc" >"$work/flow.log" 2>&1; then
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

# Timing, one Liberty corner loaded at a time. The flow repairs at ss_cold
# and ff_cold; the hot ends of ss and ff are timed here too, and tt for the
# output arrivals.
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A libs=([ss_cold]=ss_n40C_1v60 [ss_hot]=ss_100C_1v60 [ff_cold]=ff_n40C_1v95
    [ff_hot]=ff_100C_1v95 [tt]=tt_025C_1v80)
corners=(ss_cold ss_hot ff_cold ff_hot tt)

rm -f "$work"/timing_*.log
for corner in "${corners[@]}"; do
    log=$work/timing_$corner.log
    CTRL_CORNER=$corner CTRL_LIB=$lib_dir/sky130_fd_sc_hd__${libs[$corner]}.lib CTRL_ODB=$results/6_final.odb \
        CTRL_SPEF=$results/6_final.spef CTRL_SDC=$sdc \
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

# A missing figure stops the script, also inside a command substitution.
worse() {
    local name value values=()
    for name in "$@"; do
        value=$(figure "$name") || exit 1
        values+=("$value")
    done
    python3 -c "import sys; print(min(float(x) for x in sys.argv[1:]))" "${values[@]}"
}
slack_slow=$(worse setup_slack_ss_cold_ns hold_slack_ss_cold_ns setup_slack_ss_hot_ns hold_slack_ss_hot_ns)
slack_fast=$(worse setup_slack_ff_cold_ns hold_slack_ff_cold_ns setup_slack_ff_hot_ns hold_slack_ff_hot_ns)
show() {
    local value
    value=$(figure "$1") || exit 1
    echo "$1 = $value"
}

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
for corner in "${corners[@]}"; do
    show setup_slack_${corner}_ns
    show hold_slack_${corner}_ns
done
# arrivals after clk_bit's edge at the pin, clock tree included
for corner in tt ss_cold ff_hot; do
    for name in out_max out_min stb_max stb_min rd_ahead cmp_ahead clock_latency_max clock_latency_min; do
        show ${name}_${corner}_ns
    done
done
echo "cells = $((cells - taps))"
echo "cell_area_um2 = $area"
echo "die_area_um2 = $die"
echo "flow_cpu_s = $(python3 -c "print(round($user + $sys))")"
echo "flow_wall_s = $(python3 -c "print(round($wall))")"
