#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# seq_flow.sh   Sequencer and PLL control through the stock ORFS flow
# ----------------------------------------------------------------------------

set -euo pipefail
cd "$(dirname "$0")/.."

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Work folder outside the repository
if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$SIGNOFF_DIR/orfs
    rm -rf "$work"
    mkdir -p "$work"
else
    work=$(mktemp -d)
fi
echo "seq_flow: work folder $work" >&2

# Flow
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
        > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "seq_flow: flow stopped, see $work/flow.log" >&2
    exit 1
fi

# Figures from the flow's own reports
python3 - "$work" <<'EOF'
import json
import math
import re
import sys
from pathlib import Path

work = Path(sys.argv[1])
logs = work / "logs/ihp-sg13g2/pf_logic/base"
reports = work / "reports/ihp-sg13g2/pf_logic/base"


def fail(message):
    print(f"seq_flow: {message}", file=sys.stderr)
    sys.exit(1)


def metric(path, key):
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        fail(f"{path.name} has no readable {key} ({error!r})")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{path.name}: {key} = {value!r} is not a number")
    return value


# Both corners must appear in the final timing report
try:
    final = (reports / "6_finish.rpt").read_text()
except OSError as error:
    fail(f"no final report ({error!r})")
for corner in ("slow", "fast"):
    if not re.search(rf"^Corner: {corner}$", final, re.MULTILINE):
        fail(f"6_finish.rpt has no timing at the {corner} corner")

setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
hold = metric(logs / "6_report.json", "finish__timing__hold__ws")
violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
if not isinstance(violations, int) or violations < 0:
    fail(f"route violations {violations!r} is not a count")

print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"route_violations = {violations}")
EOF
