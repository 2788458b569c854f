#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# reset_bench.sh  Icarus reset test of the trim search
# ----------------------------------------------------------------------------
set -u

work=${SIGNOFF_DIR:-build/reset_bench}
mkdir -p "$work"

figures=(checkpoints unknown_outputs)

# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

if ! iverilog -g2012 -o "$work/denro_trim_reset_tb.vvp" -s denro_trim_reset_tb \
        tb/denro_trim_reset_tb.sv rtl/denro_trim.sv > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "reset_bench: compilation failed" >&2
    exit 1
fi

if ! vvp -n "$work/denro_trim_reset_tb.vvp" > "$work/simulation.log" 2>&1; then
    tail -n 20 "$work/simulation.log" >&2
    echo "reset_bench: simulation failed" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

grep '^unit ' "$work/simulation.log"

status=0
for name in "${figures[@]}"; do
    line=$(grep -E "^$name +=" "$work/simulation.log" | sed -E 's/ +=/ =/')
    if [ "$(printf '%s\n' "$line" | grep -cE "^$name = [0-9]+$")" -ne 1 ]; then
        echo "reset_bench: no single figure line for $name" >&2
        status=1
    else
        echo "$line"
    fi
done
exit $status
