# ----------------------------------------------------------------------------
# liberty.py   Delay-table look-up and SDF for the delay gates
# ----------------------------------------------------------------------------

import bisect
import math
import re


class LibertyError(ValueError):
    pass


def _numbers(text, what):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise LibertyError(f"{what}: '{text}' is not a list of numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise LibertyError(f"{what}: '{text}' holds nan or inf")
    return values


def table(library, cell, kind):
    """Input slews, output loads and values of one cell's first table of a
    kind (cell_rise, cell_fall, ...)."""
    start = library.find(f"cell ({cell})")
    if start < 0:
        raise LibertyError(f"no cell {cell}")
    end = library.find("cell (", start + 1)
    block = library[start:end if end > 0 else len(library)]
    match = re.search(kind + r" \([^)]*\) \{\s*index_1 \(\"([^\"]*)\"\);\s*"
                      r"index_2 \(\"([^\"]*)\"\);\s*values \((.*?)\);", block, re.S)
    if not match:
        raise LibertyError(f"{cell} has no {kind} table")
    slews = _numbers(match.group(1), f"{cell} {kind} index_1")
    loads = _numbers(match.group(2), f"{cell} {kind} index_2")
    rows = [_numbers(row, f"{cell} {kind} values") for row in re.findall(r"\"([^\"]*)\"", match.group(3))]
    if len(slews) < 2 or len(loads) < 2 or len(rows) != len(slews) \
            or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{cell} {kind}: the table's shape does not match its indices")
    if any(b <= a for a, b in zip(slews, slews[1:])) or any(b <= a for a, b in zip(loads, loads[1:])):
        raise LibertyError(f"{cell} {kind}: indices do not increase")
    return slews, loads, rows


def delay(library, cell, kind, slew, load):
    """Bilinear look-up, extrapolated from the edge segments outside the table."""
    slews, loads, rows = table(library, cell, kind)

    def place(axis, value):
        index = min(max(bisect.bisect(axis, value) - 1, 0), len(axis) - 2)
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    i, di = place(slews, slew)
    j, dj = place(loads, load)
    low = rows[i][j] + (rows[i][j + 1] - rows[i][j]) * dj
    high = rows[i + 1][j] + (rows[i + 1][j + 1] - rows[i + 1][j]) * dj
    return low + (high - low) * di


def sdf(library, design, instances, slew, load):
    """SDF with the rise and fall delay of each (instance, cell) from A to X."""
    lines = [f'(DELAYFILE (SDFVERSION "3.0") (DESIGN "{design}") (TIMESCALE 1ns)']
    for instance, cell in instances:
        rise = delay(library, cell, "cell_rise", slew, load)
        fall = delay(library, cell, "cell_fall", slew, load)
        lines.append(f' (CELL (CELLTYPE "{cell}") (INSTANCE {instance})\n'
                     f'  (DELAY (ABSOLUTE (IOPATH A X ({rise:.3f}) ({fall:.3f})))))')
    lines.append(")")
    return "\n".join(lines) + "\n"


# ============================================================================
# pf_pllctl's sampling chains
# ============================================================================
# Each gate sees its own kind's output edge and the next gate, a clock pin and
# a short wire.
CHAIN_SLEW_NS = 0.06
CHAIN_LOAD_PF = 0.004
CHAINS = {"fine":   ["sg13g2_dlygate4sd3_1"] * 2 + ["sg13g2_dlygate4sd1_1"],
          "coarse": ["sg13g2_dlygate4sd3_1"] * 5}


def pllctl_sdf(library):
    gates = [(f"{side}_{tap}_delay_{stage}", cell)
             for side in ("ref", "div") for tap, cells in CHAINS.items()
             for stage, cell in enumerate(cells)]
    return sdf(library, "pf_pllctl", gates, CHAIN_SLEW_NS, CHAIN_LOAD_PF)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m potash.liberty LIBERTY SDF")
    with open(arguments[0]) as library:
        text = pllctl_sdf(library.read())
    with open(arguments[1], "w") as out:
        out.write(text)


if __name__ == "__main__":
    import sys
    main(sys.argv[1:])
