#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# receive.sh   Wake-up and settled reference runs of the receive bench
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(pwd)
cd "$SIGNOFF_DIR"

# Deck assembly
# signoff does not rewrite command decks, so every .include $ROOT/... is
# inlined here with $ROOT replaced, one level deeper for the sequencer's image.
expand() {
    local line
    while IFS= read -r line || [[ -n $line ]]; do
        if [[ $line =~ ^\.include[[:space:]]+\$ROOT/([^[:space:]]+) ]]; then
            expand "$root/${BASH_REMATCH[1]}"
        else
            printf '%s\n' "${line//\$ROOT/$root}"
        fi
    done < "$1"
}

assemble() {
    local name=$1 title=$2
    {
        echo "* $title"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".param pd_to_ref_ns=$SIGNOFF_PD_TO_REF_NS"
        expand "$root/benches/$name.sp"
    } > "$name.run.sp"
}

# Runs
# The short reference goes first, so a deck error shows before the long run.
# ngspice can finish with exit 0 after an aborted transient, so its log is
# read as well.
simulate() {
    local name=$1
    rm -f "$name.txt"
    if ! ngspice -b "$name.run.sp" > "$name.log" 2>&1; then
        echo "receive: ngspice failed on $name, see $SIGNOFF_DIR/$name.log" >&2
        exit 1
    fi
    if grep -Eiq 'aborted|timestep too small|error' "$name.log"; then
        grep -Ei 'aborted|timestep too small|error' "$name.log" | head -5 >&2
        echo "receive: $name simulation failed, see $SIGNOFF_DIR/$name.log" >&2
        exit 1
    fi
    if [[ ! -s $name.txt ]]; then
        echo "receive: $name wrote no record" >&2
        exit 1
    fi
}

assemble receive_ref "receive reference at $SIGNOFF_CORNER, pd_to_ref_ns $SIGNOFF_PD_TO_REF_NS"
assemble receive     "receive wake-up at $SIGNOFF_CORNER, pd_to_ref_ns $SIGNOFF_PD_TO_REF_NS"
simulate receive_ref
simulate receive

# Figures
python3 "$root/benches/receive_post.py"
