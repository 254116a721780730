#!/usr/bin/env bash
# cotter_cal logic test in Icarus
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0

# run_bench NAME RTL: compile and simulate the testbench against one copy of the logic
run_bench() {
    local name=$1 rtl=$2
    echo "compiling $name"
    if ! iverilog -g2012 -o "$work/$name.vvp" "$root/tests/cotter_cal_tb.sv" "$rtl" > "$work/$name.log" 2>&1; then
        cat "$work/$name.log"
        return 2
    fi
    echo "simulating $name"
    vvp -n "$work/$name.vvp" >> "$work/$name.log" 2>&1
    local code=$?
    if [ $code -eq 0 ] && grep -q '^PASS cotter_cal_tb' "$work/$name.log" && grep -q '^failures = 0$' "$work/$name.log"; then
        return 0
    fi
    return 1
}

# check the logic itself
if run_bench logic "$root/rtl/cotter_cal.sv"; then
    grep -E '^(search|searches|unknown_outputs|failures)' "$work/logic.log"
    echo "logic: pass"
else
    cat "$work/logic.log"
    echo "logic: FAIL"
    status=1
fi

# check that the testbench catches planted bugs
# Each logic patch in tests/faults carries one deliberate bug; it is applied to a copy of the
# logic, and the run on that copy must fail. The circuit and layout patches are signoff's faults.
for patch in "$root"/tests/faults/*.patch; do
    name=$(basename "$patch" .patch)
    grep -q '^+++ b/rtl/cotter_cal.sv' "$patch" || continue
    mkdir -p "$work/$name/rtl"
    cp "$root/rtl/cotter_cal.sv" "$work/$name/rtl/"
    if ! patch -s -d "$work/$name" -p1 < "$patch"; then
        echo "$name: the planted bug no longer applies to rtl/cotter_cal.sv: FAIL"
        status=1
        continue
    fi
    if run_bench "$name" "$work/$name/rtl/cotter_cal.sv"; then
        echo "$name: not caught: FAIL"
        status=1
    else
        echo "$name: caught ($(grep -c '^FAIL' "$work/$name.log") failed checks)"
    fi
done

if [ $status -eq 0 ]; then
    echo "test_cotter_cal: pass"
else
    echo "test_cotter_cal: FAIL"
fi
exit $status
