#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# receive.sh   Wake-up and settled reference runs of the receive bench
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(pwd)
cd "$SIGNOFF_DIR"

# Deck assembly
# signoff does not rewrite command decks, so every .include $ROOT/... is
# inlined here with $ROOT replaced. The sequencer's image keeps no path,
# because it is linked into the run folder below.
expand() {
    local line
    while IFS= read -r line || [[ -n $line ]]; do
        if [[ $line =~ ^\.include[[:space:]]+\$ROOT/([^[:space:]]+) ]]; then
            expand "$root/${BASH_REMATCH[1]}"
        elif [[ $line == *sim_args* ]]; then
            printf '%s\n' "${line//\$ROOT\/build\//}"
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
#
# The Icarus shim of d_cosim can deadlock on its first step (both threads in
# a condition wait, no CPU used). A run whose CPU time has not moved over
# three polls 20 s apart is killed and started again, three tries at most.
# A live run always uses CPU, so this never cuts a slow one short.
poll_s=${RECEIVE_POLL_S:-20}

cpu_ticks() {
    awk '{print $14 + $15}' "/proc/$1/stat" 2>/dev/null
}

run_ngspice() {
    local name=$1 pid last now still=0 second=0
    ngspice -b "$name.run.sp" > "$name.log" 2>&1 &
    pid=$!
    last=$(cpu_ticks "$pid")
    while kill -0 "$pid" 2>/dev/null; do
        sleep 1
        second=$((second + 1))
        ((second % poll_s == 0)) || continue
        now=$(cpu_ticks "$pid")
        [[ -z $now ]] && break
        if [[ $now == "$last" ]]; then still=$((still + 1)); else still=0; fi
        last=$now
        if ((still >= 3)); then
            kill "$pid"
            wait "$pid" 2>/dev/null
            return 75
        fi
    done
    wait "$pid"
}

simulate() {
    local name=$1 try status
    rm -f "$name.txt"
    for try in 1 2 3; do
        status=0
        run_ngspice "$name" || status=$?
        ((status == 75)) || break
        echo "receive: $name used no CPU over 3 polls, try $try of 3 stopped" >&2
    done
    if ((status != 0)); then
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

# ngspice lowercases the strings of a .model line, so the sequencer's image
# is linked into the run folder and named there without the project's path.
ln -sf "$root/build/pf_seq.vvp" pf_seq.vvp

assemble receive_ref "receive reference at $SIGNOFF_CORNER, pd_to_ref_ns $SIGNOFF_PD_TO_REF_NS"
assemble receive     "receive wake-up at $SIGNOFF_CORNER, pd_to_ref_ns $SIGNOFF_PD_TO_REF_NS"
simulate receive_ref
simulate receive

# Figures
python3 "$root/benches/receive_post.py"
