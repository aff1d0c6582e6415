#!/usr/bin/env bash
set -euo pipefail

run_dir=${SIGNOFF_DIR:-build/sar_bench}
log=$run_dir/sar_bench.log
mkdir -p "$run_dir"

# COMPILE AND RUN
iverilog -g2012 -s sar_bench_tb -o "$run_dir/sar_bench.vvp" rtl/sar_cal.sv tests/logic/sar_bench_tb.sv
if ! vvp -n "$run_dir/sar_bench.vvp" > "$log"; then
    tail -n 20 "$log" >&2
    echo "sar_bench: simulation failed, log in $log" >&2
    exit 1
fi

# FIGURES
grep '^FAIL' "$log" | head -n 20 >&2 || true
figures=$(grep -E '^(failures|cases|unknown_outputs) = [0-9]+$' "$log" || true)
if [ "$(grep -c . <<< "$figures")" -ne 3 ]; then
    echo "sar_bench: figures missing, log in $log" >&2
    exit 1
fi
echo "$figures"
