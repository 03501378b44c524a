#!/bin/bash
# Run the sequencer benches

set -euo pipefail
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/seq}
mkdir -p "$work"

# compile and run one bench, then print its last figure
# The RTL carries no delays, so it takes its time unit from the bench.
run_bench() {
    local top=$1 bench=$2 figure=$3 log="$work/$1.log" last
    echo "compiling $top"
    if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/$top.vvp" -s "$top" rtl/crehold_seq.sv "$bench" \
            > "$work/$top.compile.log" 2>&1; then
        cat "$work/$top.compile.log"
        echo "compilation of $top failed"
        exit 1
    fi
    echo "running $top"
    if ! vvp -n "$work/$top.vvp" > "$log" 2>&1; then
        cat "$log"
        echo "simulation of $top failed"
        exit 1
    fi
    grep -v -e "^$figure = " -e '$finish called' "$log" | sed 's/^/  /'

    # take the figure from the last line before the finish
    last=$(grep -v '\$finish called' "$log" | tail -n 1)
    if ! [[ $last =~ ^$figure\ =\ [0-9]+$ ]]; then
        echo "$top printed no line '$figure = number' at its end"
        exit 1
    fi
    echo "$last"
}

run_bench crehold_seq_tb tb/crehold_seq_tb.sv failures
run_bench crehold_seq_reset_tb tb/crehold_seq_reset_tb.sv unknown_outputs
