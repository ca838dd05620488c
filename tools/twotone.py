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
CORNERS     = ["tt", "ss_hot"]
CHECK_AT    = "tt"

MAIN_DBM    = -45
CHECK_DBM   = -40
SLOPE_BAND  = 1
AGREEMENT   = 1

# ============================================================================
# Runs
# ============================================================================

def chain_run(corner, dbm, folder):
    return ["signoff", "sim", LONG_CONFIG, "twotone", "--corner", corner, "-j", "1",
            "--at", f"tone_dbm={dbm}", "--out", f"{OUT}/{folder}"]


RUNS = {}
for corner in CORNERS:
    RUNS[f"chain_{corner}"] = chain_run(corner, MAIN_DBM, f"chain_{corner}")
    RUNS[f"mixer_{corner}"] = ["signoff", "sim", LONG_CONFIG, "twotone_mixer", "--corner", corner,
                               "-j", "1", "--out", f"{OUT}/mixer_{corner}"]
    RUNS[f"model_{corner}"] = ["signoff", "sim", CONFIG, "model", "--corner", corner, "-j", "1",
                               "--out", f"{OUT}/model_{corner}"]
RUNS["check"] = chain_run(CHECK_AT, CHECK_DBM, "check")


def simulate(name):
    try:
        return run(name)
    except Exception as error:
        return {"failed": f"tools/twotone.py: {error!r}", "figures": {}, "netlist": ""}


def run(name):
    command = RUNS[name]
    bench = command[3]
    corner = command[command.index("--corner") + 1]
    run = simruns.sim(command, f"{OUT}/{name}.log", bench, corner)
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
    for path in glob.glob(f"{OUT}/chain_{CHECK_AT}/spec/twotone/*/twotone_tones.txt"):
        try:
            with open(path) as stream:
                return [float(word) for word in stream.read().split()]
        except (OSError, ValueError):
            pass
    return None


def core_netlist(results):
    line = results[f"chain_{CHECK_AT}"]["netlist"] or results["check"]["netlist"]
    if not line:
        return "a netlist that no run named"
    blocks = simruns.schematic_blocks(line) & {"pf_core", "pf_lobuf", "pf_bbsf", "pf_bias"}
    return f"extractions, except {', '.join(sorted(blocks))} as schematic" if blocks else "extractions"


def table(widths, header, rows):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        text += [f"   * - {simruns.escape(row[0])}", *(f"     - {simruns.escape(cell)}" for cell in row[1:])]
    return text


def number(value, unit, reason):
    return reason if value is None else f"{value:.2f} {unit}"


def difference(model_value, transistor_value, unit):
    """Model over transistors in dB, for dBm figures or for amplitudes."""
    if model_value is None or transistor_value is None:
        return None
    if unit == "dBm":
        return model_value - transistor_value
    return 20 * math.log10(model_value / transistor_value)


COMPARED = [
    ("Chain IIP3", "chain", "iip3_dbm", "model", "iip3_dbm", "dBm"),
    ("LNA IIP3, RFIN to the gates", "chain", "lna_iip3_dbm", "model", "lna_iip3_dbm", "dBm"),
    ("Mixer IIP3 at the gates", "mixer", "mixer_iip3_mv", "model", "mixer_iip3_mv", "mV"),
]


def intercept_rows(results):
    """Rows of the stage table and the model's misses beyond the agreement."""
    rows, misses = [], []
    for label, run, name, model_run, model_name, unit in COMPARED:
        cells_transistor, cells_model, cells_difference = [], [], []
        for corner in CORNERS:
            value, reason = figure(results[f"{run}_{corner}"], name)
            predicted, model_reason = figure(results[f"{model_run}_{corner}"], model_name)
            cells_transistor.append(number(value, unit, reason))
            cells_model.append(number(predicted, unit, model_reason))
            gap = difference(predicted, value, unit)
            cells_difference.append("not available, a run failed" if gap is None else f"{gap:+.2f} dB")
            if label == "Chain IIP3" and (gap is None or abs(gap) > AGREEMENT):
                misses.append(corner)
        rows.append([f"{label}, transistors", *cells_transistor])
        rows.append([f"{label}, model", *cells_model])
        rows.append([f"{label}, model minus transistors", *cells_difference])
    static = []
    for corner in CORNERS:
        value, reason = figure(results[f"model_{corner}"], "mixer_static_iip3_mv")
        static.append(number(value, "mV", reason))
    rows.append(["Mixer IIP3 from the static transfer, for comparison", *static])
    return rows, misses


LEVELS = [("Fundamental f1", "fund1_dbv", "dBV"),
          ("Fundamental f2", "fund2_dbv", "dBV"),
          ("Product 2f1 - f2", "im3_low_dbv", "dBV"),
          ("Product 2f2 - f1", "im3_high_dbv", "dBV"),
          ("IIP3, lower side", "iip3_dbm", "dBm")]


def level_check(results):
    """Rows of the level table and the sentence that judges the slope."""
    main, check = results[f"chain_{CHECK_AT}"], results["check"]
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
    stages, misses = intercept_rows(results)
    if misses:
        verdict = (f"The model's chain IIP3 is not within {AGREEMENT}\xa0dB of the transistors at "
                   f"{' and '.join(misses)}.")
    else:
        verdict = (f"The model's chain IIP3 is within {AGREEMENT}\xa0dB of the transistors at "
                   f"{' and '.join(CORNERS)}.")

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
        *simruns.wrap(setup),
        "",
        *simruns.wrap("The IIP3 of each side is referred to the available power of one tone at the port, "
              "and the lower side is the IIP3 of the chain. The same run gives the LNA alone from "
              "the tones and products at the mixer gates. The running mixer alone is driven by two "
              "tone currents into the LNA's drain node, so the gates see the tank and the balun "
              "as their source while RFIN rests on 50\xa0ohm (benches/twotone_mixer.sp). Its IIP3 "
              "is the differential peak amplitude at the gates."),
        "",
        *simruns.wrap(f"These figures come from ``make\xa0twotone`` on commit {commit}, at "
              f"{' and '.join(CORNERS)}, with the analog blocks simulated as their "
              f"{core_netlist(results)}. The commands below were run from the project root."),
        "",
        "::",
        "",
        *(f"   {' '.join(command)}" for command in RUNS.values()),
        "",
        "2. Intercept",
        "============",
        "",
        *simruns.wrap(f"The table below compares the transistor runs at {MAIN_DBM}\xa0dBm a tone with "
              "the figures that the model bench prints for the chain and for each stage. The "
              "model takes the mixer's third-order term from a two-tone run of the running mixer "
              "and the LNA's from M1's static transfer. The mixer's static figure is listed "
              "beside them."),
        "",
        *table([40, 30, 30], ["Quantity", *CORNERS], stages),
        "",
        *simruns.wrap(verdict),
        "",
        "3. Level check",
        "==============",
        "",
        *simruns.wrap(f"A third-order product grows by 3\xa0dB for each dB of input, so the run at "
              f"{MAIN_DBM}\xa0dBm is repeated at {CHECK_DBM}\xa0dBm at {CHECK_AT}. The table "
              "below gives the output levels of both runs in dB of the peak differential voltage, "
              "and the change from the lower level to the higher."),
        "",
        *table([34, 22, 22, 22], ["Quantity", f"{MAIN_DBM} dBm", f"{CHECK_DBM} dBm", "Change"], rows),
        "",
        *simruns.wrap(sentence),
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

    # Four runs at a time, each held to one core with -j 1.
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = dict(zip(RUNS, pool.map(simulate, RUNS)))

    write(results, commit)
    _, _, held = level_check(results)
    _, misses = intercept_rows(results)
    failed = [name for name, result in results.items() if result["failed"]]
    for name in failed:
        print(f"twotone: {name} run failed: {results[name]['failed']}", file=sys.stderr)
    if not held:
        print("twotone: the level check did not hold", file=sys.stderr)
    for corner in misses:
        print(f"twotone: the model is not within {AGREEMENT} dB of the transistors at {corner}",
              file=sys.stderr)
    print(f"twotone: {len(RUNS) - len(failed)} of {len(RUNS)} runs done, table in {DOC}")
    return 1 if failed or not held or misses else 0


if __name__ == "__main__":
    sys.exit(main())
