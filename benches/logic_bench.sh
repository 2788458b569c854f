#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic_bench.sh  Trim search testbench around the oscillator model
# ----------------------------------------------------------------------------
set -u

work=${SIGNOFF_DIR:-build/logic_bench}
mkdir -p "$work"

figures=(sweep_points boundary_points nearest_share_pct within_1pct_share_pct neighbour_picks ties_seen
         residual_mean_pct residual_max_pct residual_max_steps model_step_max_pct count_error_max
         slope_points slope_in_range_points slope_nearest_share_pct slope_within_1step_share_pct
         slope_residual_max_steps slope_residual_max_pct slope_ties_seen failures)

# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

# The power-cycle case forces the logic's state unknown, which only a
# four-state simulator holds, so this bench runs in Icarus.
if ! iverilog -g2012 -o "$work/denro_trim_tb.vvp" -s denro_trim_tb \
        tb/denro_trim_tb.sv rtl/denro_trim.sv model/denro_osc.sv > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "logic_bench: compilation failed" >&2
    exit 1
fi

if ! vvp -n "$work/denro_trim_tb.vvp" > "$work/simulation.log" 2>&1; then
    tail -n 20 "$work/simulation.log" >&2
    echo "logic_bench: simulation failed" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

misses=$(grep -c '^miss: ' "$work/simulation.log")
grep '^miss: ' "$work/simulation.log" | head -n 40
if [ "$misses" -gt 40 ]; then
    echo "($misses misses in all, listed in $work/simulation.log)"
fi
grep '^case ' "$work/simulation.log"

status=0
for name in "${figures[@]}"; do
    line=$(grep -E "^$name +=" "$work/simulation.log" | sed -E 's/ +=/ =/')
    if [ "$(printf '%s\n' "$line" | grep -cE "^$name = [-+0-9.eE]+$")" -ne 1 ]; then
        echo "logic_bench: no single figure line for $name" >&2
        status=1
    else
        echo "$line"
    fi
done
exit $status
