#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# seq_sim.sh   Runs the sequencer testbench in Icarus
# ----------------------------------------------------------------------------

set -euo pipefail
cd "$(dirname "$0")/.."

make -s build/pf_seq_tb.vvp

log=$(mktemp)
trap 'rm -f "$log"' EXIT

if ! vvp -n build/pf_seq_tb.vvp | tee "$log"; then
    echo "seq_sim: vvp failed" >&2
    exit 1
fi

# Both figures must be printed
for figure in failures unknown_outputs; do
    if ! grep -Eq "^$figure = [0-9]+$" "$log"; then
        echo "seq_sim: no $figure line" >&2
        exit 1
    fi
done
