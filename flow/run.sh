#!/usr/bin/env bash
# Run the sequencer through the stock flow

set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
work=${SIGNOFF_DIR:-$root/build/flow}
orfs=$work/orfs
results=$orfs/results/sky130hd/crehold_seq/base
logs=$orfs/logs/sky130hd/crehold_seq/base
reports=$orfs/reports/sky130hd/crehold_seq/base
started=$SECONDS

# start from an empty run folder
rm -rf "$orfs" "$work"/flow_*.log
mkdir -p "$work"

# run one step, keep its log, show its end when it fails
step() {
    local name=$1
    shift
    echo "$name"
    if ! "$@" > "$work/flow_$name.log" 2>&1; then
        tail -n 30 "$work/flow_$name.log"
        echo "$name failed, see $work/flow_$name.log"
        exit 1
    fi
}

# call the stock flow on two threads
# Other runs share the machine, so the placer and router take two threads.
flow() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2 "$@"
}

# synthesise, place, route and check
step synthesis flow synth
step floorplan flow floorplan
step placement flow place
step clock_tree flow cts
step routing flow route
step finish flow finish
step drc flow drc

# time the routed block at each corner
corners=$(flow -s print-CORNERS | sed 's/^CORNERS: *//')
if [[ " $corners " != *" slow "* || " $corners " != *" fast "* ]]; then
    echo "the flow's configuration must name the corners slow and fast, not '$corners'"
    exit 1
fi
timings=()
for corner in $corners; do
    key=$(echo "$corner" | tr '[:lower:]' '[:upper:]')_LIB_FILES
    liberty=$(flow -s "print-$key" | sed "s/^$key: *//")
    if [[ -z ${liberty// /} ]]; then
        echo "the flow's configuration names no $key"
        exit 1
    fi
    step "timing_$corner" env RESULTS="$results" SDC="$root/flow/crehold_seq.sdc" LIBERTY_FILES="$liberty" \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl"
    timings+=("$corner=$work/flow_timing_$corner.log")
done

# print the figures
echo "flow and timing took $((SECONDS - started)) s"
python3 "$root/flow/figures.py" --route "$logs/5_2_route.json" --drc "$reports/6_drc.lyrdb" --timing "${timings[@]}"
