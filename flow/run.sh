#!/bin/sh
set -eu
project=$(cd "$(dirname "$0")/.." && pwd)
work=$project/build/flow
results=$work/results/sky130hd/bpsk_modulator/base
reports=$work/reports/sky130hd/bpsk_modulator/base
rm -rf "$work"
mkdir -p "$work"

# make runs in the work folder, so that nothing is written under FLOW_HOME
start=$(date +%s)
if ! (cd "$work" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" \
        PROJECT="$project" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" \
        OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" YOSYS_EXE="$(command -v yosys)" \
        finish >"$work/flow.log" 2>&1); then
    tail -30 "$work/flow.log"
    echo "error: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow_seconds = $(( $(date +%s) - start ))"

# the routed netlist on the kit's SPICE cells, and the same netlist for Icarus through d_cosim
python3 "$project/flow/spice_netlist.py" --output "$work/bpsk_modulator.spice"
python3 "$project/flow/cosim.py" --output "$work"
