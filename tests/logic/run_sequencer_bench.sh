#!/bin/sh
# Builds and runs the sequencer testbench in its run folder. Arguments go to vvp (+verbose, +vcd).
set -u

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "run_sequencer_bench: $tool not found" >&2
        exit 2
    fi
done

run=${SIGNOFF_DIR:-build/seqbench}
mkdir -p "$run"

iverilog -g2012 -Wall -o "$run/sahmac_sequencer_tb.vvp" -s sahmac_sequencer_tb \
    rtl/sahmac_sequencer.sv tests/logic/standins.sv tests/logic/sahmac_sequencer_tb.sv \
    || exit 2

cd "$run" || exit 2
vvp -n sahmac_sequencer_tb.vvp "$@" > vvp.log 2>&1
status=$?
cat vvp.log

if [ "$status" -ne 0 ]; then
    echo "run_sequencer_bench: vvp ended with status $status" >&2
    exit 2
fi
if ! grep -Eq '^failures = [0-9]+$' vvp.log; then
    echo "run_sequencer_bench: no failures line in $run/vvp.log" >&2
    exit 2
fi
