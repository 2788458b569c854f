#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow_bench.sh  Routed slack and violations of denro_trim
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow/bench}
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/flow
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow_bench: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

if ! bash "$root/flow/run_flow.sh" "$work" > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    fail "the flow failed, see $out/flow.log"
fi

results=$work/results/sky130hd/denro_trim/base
reports=$work/reports/sky130hd/denro_trim/base
logs=$work/logs/sky130hd/denro_trim/base

for file in "$results/6_final.odb" "$results/6_final.gds" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
    [[ -f $file ]] || fail "missing $file"
done

# ----------------------------------------------------------------------------
# Detailed-route DRC
# ----------------------------------------------------------------------------

# The router's last count and its final report must agree.
route_count=$(grep -oP 'Number of violations = \K[0-9]+' "$logs/5_2_route.log" | tail -n 1 || true)
[[ $route_count =~ ^[0-9]+$ ]] || fail "no violation count in $logs/5_2_route.log"
report_count=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
[[ $route_count == "$report_count" ]] ||
    fail "router log gives $route_count violations, 5_route_drc.rpt lists $report_count"

# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------

# One Liberty corner a session, on the final database, with the wiring
# extracted again and scaled to the same corner.
declare -A corner_lib=([slow]=sky130_fd_sc_hd__ss_100C_1v60 [fast]=sky130_fd_sc_hd__ff_n40C_1v95)
declare -A corner_rc=([slow]=1.10 [fast]=0.90)
declare -A figure

read_figure() {
    local value
    value=$(grep -oP "^$1 = \K\S+" "$2" | tail -n 1 || true)
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $1 in $2"
    echo "$value"
}

for corner in slow fast; do
    report_dir=$out/sta_$corner
    mkdir -p "$report_dir"
    log=$report_dir/sta.log

    if ! CORNER_LIB=$lib_dir/${corner_lib[$corner]}.lib \
        FINAL_ODB=$results/6_final.odb \
        SDC_FILE=$root/flow/constraint.sdc \
        RCX_RULES=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules \
        RC_SCALE=${corner_rc[$corner]} \
        REPORT_DIR=$report_dir \
        openroad -no_init -threads 2 -exit "$root/flow/corner_slack.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "OpenSTA failed at the $corner corner, see $log"
    fi

    # An unconstrained path would hide behind a clean slack.
    [[ -f $report_dir/check_setup.rpt ]] || fail "missing $report_dir/check_setup.rpt"
    if [[ -s $report_dir/check_setup.rpt ]]; then
        cat "$report_dir/check_setup.rpt" >&2
        fail "check_setup is not clean at the $corner corner"
    fi

    setup=$(read_figure setup_slack "$log")
    hold=$(read_figure hold_slack "$log")
    antenna=$(read_figure antenna_nets "$log")

    # OpenSTA gives a huge slack when no path is timed at all.
    for value in "$setup" "$hold"; do
        awk -v slack="$value" 'BEGIN { exit !(slack > -1000 && slack < 1000) }' ||
            fail "slack $value at the $corner corner times no path"
    done

    figure[setup_$corner]=$setup
    figure[hold_$corner]=$hold
    figure[antenna_$corner]=$antenna
done

[[ ${figure[antenna_slow]} == "${figure[antenna_fast]}" ]] ||
    fail "antenna counts differ between sessions"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

echo "setup_slack_slow_ns = ${figure[setup_slow]}"
echo "hold_slack_slow_ns = ${figure[hold_slow]}"
echo "setup_slack_fast_ns = ${figure[setup_fast]}"
echo "hold_slack_fast_ns = ${figure[hold_fast]}"
echo "violations = $((route_count + figure[antenna_slow]))"
