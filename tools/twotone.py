# ----------------------------------------------------------------------------
# twotone.py   Two-tone IIP3 of the transistors against the model
# ----------------------------------------------------------------------------
"""Usage: python3 tools/twotone.py, or make twotone from the project root."""

import glob
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import simruns

ROOT        = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
LONG_CONFIG = "signoff/long/potash_front.toml"
CONFIG      = "signoff/potash_front.toml"
OUT         = "build/twotone"
DOC         = "doc/twotone.rst"
CORNER      = "tt"

MAIN_DBM    = -45
CHECK_DBM   = -40
SLOPE_BAND  = 1

# ============================================================================
# Runs
# ============================================================================

RUNS = {
    "transistor": ["signoff", "sim", LONG_CONFIG, "twotone", "--corner", CORNER, "-j", "1",
                   "--at", f"tone_dbm={MAIN_DBM}", "--out", f"{OUT}/transistor"],
    "check":      ["signoff", "sim", LONG_CONFIG, "twotone", "--corner", CORNER, "-j", "1",
                   "--at", f"tone_dbm={CHECK_DBM}", "--out", f"{OUT}/check"],
    "model":      ["signoff", "sim", CONFIG, "model", "--corner", CORNER, "-j", "1",
                   "--out", f"{OUT}/model"],
}


def simulate(name):
    try:
        return run(name)
    except Exception as error:
        return {"failed": f"tools/twotone.py: {error!r}", "figures": {}, "netlist": ""}


def run(name):
    command = RUNS[name]
    bench = command[3]
    run = simruns.sim(command, f"{OUT}/{name}.log", bench, CORNER)
    figures = {key: float(value) for _, pairs in run["summary"] for key, value in pairs}
    return {"failed": run["failed"], "figures": figures, "netlist": run["netlist"]}


def figure(result, name):
    """A figure of a run, or the reason it is missing."""
    if result["failed"]:
        return None, f"failed: {result['failed']}"
    value = result["figures"].get(name)
    if value is None or math.isnan(value):
        return None, f"failed: the run printed no {name}"
    return value, None


# ============================================================================
# Document
# ============================================================================

def tones():
    """EMF, f1, f2 and LO frequency that the main run's deck wrote."""
    for path in glob.glob(f"{OUT}/transistor/spec/twotone/*/twotone_tones.txt"):
        try:
            with open(path) as stream:
                return [float(word) for word in stream.read().split()]
        except (OSError, ValueError):
            pass
    return None


def core_netlist(results):
    line = results["transistor"]["netlist"] or results["check"]["netlist"]
    if not line:
        return "a netlist that no run named"
    return "schematic" if simruns.core_is_schematic(line) else "extraction"


def table(widths, header, rows):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        text += [f"   * - {simruns.escape(row[0])}", *(f"     - {simruns.escape(cell)}" for cell in row[1:])]
    return text


def number(value, unit, reason):
    return reason if value is None else f"{value:.2f} {unit}"


def intercept_rows(results):
    transistor, model = results["transistor"], results["model"]
    low, low_reason = figure(transistor, "iip3_low_dbm")
    high, high_reason = figure(transistor, "iip3_high_dbm")
    worst, worst_reason = figure(transistor, "iip3_dbm")
    predicted, model_reason = figure(model, "iip3_dbm")
    missing = [name for name, value in (("transistor", worst), ("model", predicted)) if value is None]
    if missing:
        difference = f"not available, because the {' and the '.join(missing)} run failed"
    else:
        difference = f"{predicted - worst:+.2f} dB"
    return [
        ["Transistor IIP3, 2f1 - f2 side", number(low, "dBm", low_reason)],
        ["Transistor IIP3, 2f2 - f1 side", number(high, "dBm", high_reason)],
        ["Transistor IIP3, lower side", number(worst, "dBm", worst_reason)],
        ["Model IIP3", number(predicted, "dBm", model_reason)],
        ["Model minus transistor", difference],
    ]


LEVELS = [("Fundamental f1", "fund1_dbv", "dBV"),
          ("Fundamental f2", "fund2_dbv", "dBV"),
          ("Product 2f1 - f2", "im3_low_dbv", "dBV"),
          ("Product 2f2 - f1", "im3_high_dbv", "dBV"),
          ("IIP3, lower side", "iip3_dbm", "dBm")]


def level_check(results):
    """Rows of the level table and the sentence that judges the slope."""
    main, check = results["transistor"], results["check"]
    rows, moved = [], []
    sign = 1 if MAIN_DBM > CHECK_DBM else -1
    for label, name, unit in LEVELS:
        at_main, main_reason = figure(main, name)
        at_check, check_reason = figure(check, name)
        change = None if at_main is None or at_check is None else sign * (at_main - at_check)
        rows.append([f"{label} ({unit})", number(at_main, "", main_reason).strip(),
                     number(at_check, "", check_reason).strip(),
                     "not available" if change is None else f"{change:+.2f} dB"])
        if name.startswith("im3"):
            moved.append(change)

    if None in moved:
        return rows, "The check cannot be judged, because a run failed.", False
    step = abs(MAIN_DBM - CHECK_DBM)
    expected = 3 * step
    held = all(abs(change - expected) <= SLOPE_BAND for change in moved)
    verdict = "within" if held else "outside"
    sentence = (f"The products moved by {moved[0]:.2f} and {moved[1]:.2f}\xa0dB for {step}\xa0dB of "
                f"input, {verdict} {SLOPE_BAND}\xa0dB of the {expected}\xa0dB of a third-order product.")
    return rows, sentence, held


def wrap(text, width=76):
    lines, line = [], ""
    for word in text.split(" "):
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line]


def write(results, commit):
    found = tones()
    if found:
        emf, f1, f2, f_lo = found
        ifs = [abs(f - f_lo) / 1e6 for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1)]
        setup = (f"Two tones of equal EMF at {f1 / 1e9:.3f} and {f2 / 1e9:.3f}\xa0GHz drive RFIN through "
                 f"the 50\xa0ohm source, with the LO at {f_lo / 1e9:.2f}\xa0GHz (benches/twotone.sp). The "
                 f"fundamentals fall at IF {ifs[0]:g} and {ifs[1]:g} MHz and the products 2f1 - f2 and "
                 f"2f2 - f1 at {ifs[2]:g} and {ifs[3]:g}\xa0MHz of the differential output, read over "
                 "the last 200 ns of the run.")
    else:
        setup = ("Two tones of equal EMF drive RFIN through the 50 ohm source with the LO running "
                 "(benches/twotone.sp). The main run left no record of its tones.")
    rows, sentence, _ = level_check(results)

    text = [
        ".. ---------------------------------------------------------------------------",
        ".. twotone.rst   Two-tone IIP3 of the transistors against the model",
        ".. ---------------------------------------------------------------------------",
        ".. Generated by tools/twotone.py through make twotone. Edit the script,",
        ".. not this file.",
        "",
        "1. Two-tone intercept",
        "=====================",
        "",
        *wrap(setup),
        "",
        *wrap("The IIP3 of each side is referred to the available power of one tone at the port, "
              "and the lower side is the IIP3 of the chain. These figures come from "
              f"``make\xa0twotone`` on commit {commit}, at the typical corner, with pf_core "
              f"simulated as its {core_netlist(results)}. The commands below were run from the "
              "project root."),
        "",
        "::",
        "",
        *(f"   {' '.join(command)}" for command in RUNS.values()),
        "",
        "2. Intercept",
        "============",
        "",
        *wrap(f"The table below compares the transistor run at {MAIN_DBM}\xa0dBm a tone with the "
              "IIP3 that the model bench prints."),
        "",
        *table([40, 60], ["Quantity", "Value"], intercept_rows(results)),
        "",
        "3. Level check",
        "==============",
        "",
        *wrap(f"A third-order product grows by 3\xa0dB for each dB of input, so the run at "
              f"{MAIN_DBM}\xa0dBm is repeated at {CHECK_DBM}\xa0dBm. The table below gives the "
              "output levels of both runs in dB of the peak differential voltage, and the "
              "change from the lower level to the higher."),
        "",
        *table([34, 22, 22, 22], ["Quantity", f"{MAIN_DBM} dBm", f"{CHECK_DBM} dBm", "Change"], rows),
        "",
        *wrap(sentence),
    ]
    # the no-break space keeps the command on one line through the wrap
    with open(DOC, "w") as stream:
        stream.write("\n".join(text).replace("\xa0", " ") + "\n")


# ============================================================================
# Main
# ============================================================================

def main():
    os.chdir(ROOT)
    commit = simruns.commit_name()
    os.makedirs(OUT, exist_ok=True)

    # Two runs at a time, each held to one core with -j 1.
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(RUNS, pool.map(simulate, RUNS)))

    write(results, commit)
    _, _, held = level_check(results)
    failed = [name for name, result in results.items() if result["failed"]]
    for name in failed:
        print(f"twotone: {name} run failed: {results[name]['failed']}", file=sys.stderr)
    if not held:
        print("twotone: the level check did not hold", file=sys.stderr)
    print(f"twotone: {len(RUNS) - len(failed)} of {len(RUNS)} runs done, table in {DOC}")
    return 1 if failed or not held else 0


if __name__ == "__main__":
    sys.exit(main())
