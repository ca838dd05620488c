#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# pll_sim.sh   Runs the PLL control testbench in Icarus
# ----------------------------------------------------------------------------

set -euo pipefail
cd "$(dirname "$0")/.."

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

make -s build/pf_pllctl_tb.vvp

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# ============================================================================
# Delay-gate timing
# ============================================================================

# The kit's Verilog models carry zero delays, so each Liberty corner's delay
# gate is written into an SDF file. The PFD's reset pulse follows the same
# corner (280 to 530 ps).
corners=(slow typ fast)
declare -A liberty=(
    [slow]=sg13g2_stdcell_slow_1p08V_125C.lib
    [typ]=sg13g2_stdcell_typ_1p20V_25C.lib
    [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
)
declare -A reset_ns=([slow]=0.53 [typ]=0.40 [fast]=0.28)

for corner in "${corners[@]}"; do
    python3 -m potash.liberty "$lib_dir/${liberty[$corner]}" "$work/$corner.sdf"
done

# ============================================================================
# Runs
# ============================================================================

total_failures=0
total_unknowns=0
search_us=""
lock_us=""

for corner in "${corners[@]}"; do
    log=$work/$corner.log
    if ! vvp -n build/pf_pllctl_tb.vvp +sdf="$work/$corner.sdf" +corner="$corner" \
            +reset_ns="${reset_ns[$corner]}" > "$log" 2>&1; then
        cat "$log"
        echo "pll_sim: vvp failed at $corner" >&2
        exit 1
    fi
    grep -v -E '^(failures|unknown_outputs|search_us|lock_us) = ' "$log" || true

    # An SDF file that does not match leaves the gates without delay
    if grep -q 'SDF ERROR' "$log"; then
        echo "pll_sim: delay annotation failed at $corner" >&2
        exit 1
    fi

    # Every figure must be printed
    for figure in failures unknown_outputs search_us lock_us; do
        if ! grep -Eq "^$figure = [0-9.]+$" "$log"; then
            echo "pll_sim: no $figure line at $corner" >&2
            exit 1
        fi
    done

    failures=$(sed -n 's/^failures = //p' "$log")
    unknowns=$(sed -n 's/^unknown_outputs = //p' "$log")
    total_failures=$((total_failures + failures))
    total_unknowns=$((total_unknowns + unknowns))
    search_us=$(printf '%s\n%s\n' "$search_us" "$(sed -n 's/^search_us = //p' "$log")" | sort -g | tail -n 1)
    lock_us=$(printf '%s\n%s\n' "$lock_us" "$(sed -n 's/^lock_us = //p' "$log")" | sort -g | tail -n 1)
done

echo "search_us = $search_us"
echo "lock_us = $lock_us"
echo "failures = $total_failures"
echo "unknown_outputs = $total_unknowns"
