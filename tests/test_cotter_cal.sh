#!/usr/bin/env bash
# cotter_cal logic test in Icarus
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# compile the testbench with the logic
echo "compiling cotter_cal_tb"
if ! iverilog -g2012 -o "$work/logic.vvp" "$root/benches/cotter_cal_tb.sv" "$root/rtl/cotter_cal.sv" > "$work/logic.log" 2>&1; then
    cat "$work/logic.log"
    echo "test_cotter_cal: FAIL"
    exit 1
fi

# simulate, then require the pass line and no failed check
echo "simulating cotter_cal_tb"
vvp -n "$work/logic.vvp" >> "$work/logic.log" 2>&1
code=$?
if [ $code -eq 0 ] && grep -q '^PASS cotter_cal_tb' "$work/logic.log" && grep -q '^failures = 0$' "$work/logic.log"; then
    grep -E '^(search|searches|unknown_outputs|failures)' "$work/logic.log"
    echo "test_cotter_cal: pass"
    exit 0
fi
cat "$work/logic.log"
echo "test_cotter_cal: FAIL"
exit 1
