#!/usr/bin/env bash
# cotter_cal OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# Work in signoff's own run folder where there is one, since the two variants' runs call the flow
# at the same time.
work=$(cd "$root" && realpath -m "${SIGNOFF_DIR:-build}/flow")

# check the tools
for command in yosys openroad; do
    command -v "$command" > /dev/null || { echo "missing tool: $command"; exit 1; }
done
test -f "$flow_home/Makefile" || { echo "missing flow: no Makefile in $flow_home"; exit 1; }

# start from an empty work folder
cd "$root"
rm -rf "$work"
mkdir -p "$work"

# run the flow to the finished design
echo "running the flow in $work"
start=$(date +%s)
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow failed: see $work/flow.log"
    exit 1
fi
echo "flow wall time: $(( $(date +%s) - start )) s"

# read the figures
python3 flow/flow_figures.py "$work"
