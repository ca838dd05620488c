# ----------------------------------------------------------------------------
# twotone.py   Two-tone IIP3 of the transistors against the model
# ----------------------------------------------------------------------------
"""Usage: python3 tools/twotone.py [--jobs N] [--long-config PATH] [--saved], or make twotone
from the project root."""

import argparse
import glob
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import simruns

ROOT          = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
LONG_CONFIG   = "signoff/long/potash_front.toml"
CONFIG        = "signoff/potash_front.toml"
OUT           = "build/twotone"
COMMIT        = f"{OUT}/commit.txt"
DOC           = "doc/twotone.rst"
CORNERS       = ["tt", "ss_hot"]
CHECK_AT      = "tt"

MAIN_DBM      = -45
CHECK_DBM     = -40
LNA_DBM       = -40
LNA_CHECK_DBM = -35
SLOPE_BAND    = 1
AGREEMENT     = 1
JOBS          = 4

# ============================================================================
# Runs
# ============================================================================

def plan(long_config):
    """Every run by name. The long configuration can be named, so that a bench
    can be tried from a scratch configuration before the long one lists it."""
    def tone_run(bench, corner, dbm, folder, *more):
        return ["signoff", "sim", long_config, bench, "--corner", corner, "-j", "1",
                "--at", f"tone_dbm={dbm}", *more, "--out", f"{OUT}/{folder}"]

    runs = {}
    for corner in CORNERS:
        runs[f"chain_{corner}"] = tone_run("twotone", corner, MAIN_DBM, f"chain_{corner}")
        runs[f"lna_{corner}"] = tone_run("twotone_lna", corner, LNA_DBM, f"lna_{corner}")
        runs[f"parked_{corner}"] = tone_run("twotone_lna", corner, LNA_DBM, f"parked_{corner}",
                                            "--at", "lo_parked=1")
        runs[f"mixer_{corner}"] = ["signoff", "sim", long_config, "twotone_mixer", "--corner", corner,
                                   "-j", "1", "--out", f"{OUT}/mixer_{corner}"]
        runs[f"model_{corner}"] = ["signoff", "sim", CONFIG, "model", "--corner", corner, "-j", "1",
                                   "--out", f"{OUT}/model_{corner}"]
    runs["check"] = tone_run("twotone", CHECK_AT, CHECK_DBM, "check")
    runs["lna_check"] = tone_run("twotone_lna", CHECK_AT, LNA_CHECK_DBM, "lna_check")
    return runs


RUNS = plan(LONG_CONFIG)


def simulate(name):
    try:
        return run(name)
    except Exception as error:
        return {"failed": f"tools/twotone.py: {error!r}", "figures": {}, "netlist": ""}


def run(name):
    command = RUNS[name]
    bench = command[3]
    corner = command[command.index("--corner") + 1]
    return result_of(simruns.sim(command, f"{OUT}/{name}.log", bench, corner))


def saved(name):
    """A run that an earlier pass saved in its log, read back."""
    command = RUNS[name]
    try:
        found = simruns.read_log(f"{OUT}/{name}.log", command[3], command[command.index("--corner") + 1])
    except OSError as error:
        return {"failed": f"no saved run: {error}", "figures": {}, "netlist": ""}
    return result_of(found)


def result_of(found):
    figures = {key: float(value) for _, pairs in found["summary"] for key, value in pairs}
    return {"failed": found["failed"], "figures": figures, "netlist": found["netlist"]}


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


# The LNA is judged with the LO parked. With the LO running the gates also
# carry the mixer's own products, which the model counts with the mixer, so
# that row is shown but not judged.
COMPARED = [
    ("Chain IIP3", "chain", "iip3_dbm", "iip3_dbm", "dBm", True),
    ("LNA IIP3, RFIN to the gates, LO parked", "parked", "lna_iip3_dbm", "lna_iip3_dbm", "dBm", True),
    ("LNA IIP3, RFIN to the gates, LO running", "lna", "lna_iip3_dbm", "lna_iip3_dbm", "dBm", False),
    ("Mixer IIP3 at the gates", "mixer", "mixer_iip3_mv", "mixer_iip3_mv", "mV", True),
]


STATIC = [("LNA IIP3 from M1's static transfer", "lna_static_iip3_dbm", "dBm"),
          ("Mixer IIP3 from the static transfer", "mixer_static_iip3_mv", "mV")]


def intercept_rows(results):
    """Rows of the stage table and the corners where the model misses the
    transistors by more than the agreement, for the chain or a stage."""
    rows, misses = [], []
    for label, run, name, model_name, unit, judged in COMPARED:
        cells_transistor, cells_model, cells_difference = [], [], []
        for corner in CORNERS:
            value, reason = figure(results[f"{run}_{corner}"], name)
            predicted, model_reason = figure(results[f"model_{corner}"], model_name)
            cells_transistor.append(number(value, unit, reason))
            cells_model.append(number(predicted, unit, model_reason))
            gap = difference(predicted, value, unit)
            cells_difference.append("not available, a run failed" if gap is None else f"{gap:+.2f} dB")
            if judged and (gap is None or abs(gap) > AGREEMENT):
                misses.append((label, corner))
        rows.append([f"{label}, transistors", *cells_transistor])
        rows.append([f"{label}, model", *cells_model])
        rows.append([f"{label}, model minus transistors", *cells_difference])
    for label, name, unit in STATIC:
        static = []
        for corner in CORNERS:
            value, reason = figure(results[f"model_{corner}"], name)
            static.append(number(value, unit, reason))
        rows.append([f"{label}, for comparison", *static])
    return rows, misses


CHAIN_LEVELS = [("Fundamental f1", "fund1_dbv", "dBV"),
                ("Fundamental f2", "fund2_dbv", "dBV"),
                ("Product 2f1 - f2", "im3_low_dbv", "dBV"),
                ("Product 2f2 - f1", "im3_high_dbv", "dBV"),
                ("IIP3, lower side", "iip3_dbm", "dBm")]
LNA_LEVELS = [*CHAIN_LEVELS[:4],
              ("Products over the fifth order", "im5_margin_db", "dB"),
              ("IIP3, worse side", "lna_iip3_dbm", "dBm")]


def level_check(results, main_run, check_run, main_dbm, check_dbm, levels):
    """Rows of a level table and the sentence that judges the slope."""
    main, check = results[main_run], results[check_run]
    rows, moved = [], []
    sign = 1 if main_dbm > check_dbm else -1
    for label, name, unit in levels:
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
    step = abs(main_dbm - check_dbm)
    expected = 3 * step
    held = all(abs(change - expected) <= SLOPE_BAND for change in moved)
    verdict = "within" if held else "outside"
    sentence = (f"The products moved by {moved[0]:.2f} and {moved[1]:.2f}\xa0dB for {step}\xa0dB of "
                f"input, {verdict} {SLOPE_BAND}\xa0dB of the {expected}\xa0dB of a third-order product.")
    return rows, sentence, held


def level_checks(results):
    """The chain's and the LNA's level tables."""
    return [level_check(results, f"chain_{CHECK_AT}", "check", MAIN_DBM, CHECK_DBM, CHAIN_LEVELS),
            level_check(results, f"lna_{CHECK_AT}", "lna_check", LNA_DBM, LNA_CHECK_DBM, LNA_LEVELS)]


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
    (chain_rows, chain_sentence, _), (lna_rows, lna_sentence, _) = level_checks(results)
    stages, misses = intercept_rows(results)
    if misses:
        verdict = "The model is not within {}\xa0dB of the transistors for: {}.".format(
            AGREEMENT, ", ".join(f"{label} at {corner}" for label, corner in misses))
    else:
        verdict = (f"The model is within {AGREEMENT}\xa0dB of the transistors for the chain and for "
                   f"each stage at {' and '.join(CORNERS)}.")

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
              "and the lower side is the IIP3 of the chain. The running mixer alone is driven by two "
              "tone currents into the LNA's drain node, so the gates see the tank and the balun "
              "as their source while RFIN rests on 50\xa0ohm (benches/twotone_mixer.sp). Its IIP3 "
              "is the differential peak amplitude at the gates."),
        "",
        *simruns.wrap("The LNA alone is read from the tones and products at the mixer gates, with the "
              f"chain and its tones as above but at {LNA_DBM}\xa0dBm a tone and a 2.5\xa0ps step "
              "(benches/twotone_lna.sp). At -45\xa0dBm a tone the gate products sit below the floor "
              "that the integrator leaves around the tones at the 10\xa0ps step of the chain run. "
              "The LNA's IIP3 is the worse of its two sides, and a run "
              "whose products stand less than 10\xa0dB over the fifth-order products fails."),
        "",
        *simruns.wrap("The LNA is run once with the LO parked, the LO+ switches on as in the model's "
              "LNA run, and once with the LO running. With the LO running the mixer's own "
              "products also reach the gates through its switched sources, and these the model "
              "counts with the mixer, whose IIP3 is read from gates to IF. The LNA is therefore "
              "judged with the LO parked, and the running figure is listed beside it."),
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
        *simruns.wrap("The table below compares the transistor runs with the figures that the model "
              "bench prints for the chain and for each stage. The model takes the mixer's "
              "third-order term from a two-tone run of the running mixer and the LNA's from a "
              "short two-tone run with the LO parked (benches/model_lna.sp). The figures that "
              "each stage's static transfer gives are listed beside them."),
        "",
        *table([40, 30, 30], ["Quantity", *CORNERS], stages),
        "",
        *simruns.wrap(verdict),
        "",
        "3. Level check",
        "==============",
        "",
        *simruns.wrap(f"A third-order product grows by 3\xa0dB for each dB of input, so the chain's "
              f"run at {MAIN_DBM}\xa0dBm is repeated at {CHECK_DBM}\xa0dBm at {CHECK_AT}. The "
              "table below gives the output levels of both runs in dB of the peak differential "
              "voltage, and the change from the lower level to the higher."),
        "",
        *table([34, 22, 22, 22], ["Quantity", f"{MAIN_DBM} dBm", f"{CHECK_DBM} dBm", "Change"],
               chain_rows),
        "",
        *simruns.wrap(chain_sentence),
        "",
        *simruns.wrap(f"The LNA's run with the LO running at {LNA_DBM}\xa0dBm is repeated at "
              f"{LNA_CHECK_DBM}\xa0dBm at {CHECK_AT}. The table below gives the levels at the "
              "gates in the same way."),
        "",
        *table([34, 22, 22, 22], ["Quantity", f"{LNA_DBM} dBm", f"{LNA_CHECK_DBM} dBm", "Change"],
               lna_rows),
        "",
        *simruns.wrap(lna_sentence),
    ]
    # the no-break space keeps the command on one line through the wrap
    with open(DOC, "w") as stream:
        stream.write("\n".join(text).replace("\xa0", " ") + "\n")


# ============================================================================
# Main
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="Two-tone transistor runs against the model")
    parser.add_argument("--jobs", type=int, default=JOBS, help="runs at a time, each on one core")
    parser.add_argument("--long-config", default=LONG_CONFIG, help="configuration of the long benches")
    parser.add_argument("--saved", action="store_true",
                        help="rewrite the document from the runs saved in build/twotone")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    RUNS.clear()
    RUNS.update(plan(arguments.long_config))

    os.chdir(ROOT)
    os.makedirs(OUT, exist_ok=True)
    if arguments.saved:
        try:
            with open(COMMIT) as stream:
                commit = stream.read().strip()
        except OSError as error:
            print(f"twotone: no record of the runs' commit: {error}", file=sys.stderr)
            return 1
        results = {name: saved(name) for name in RUNS}
    else:
        commit = simruns.commit_name()
        with open(COMMIT, "w") as stream:
            stream.write(commit + "\n")
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = dict(zip(RUNS, pool.map(simulate, RUNS)))

    write(results, commit)
    held = [check[2] for check in level_checks(results)]
    _, misses = intercept_rows(results)
    failed = [name for name, result in results.items() if result["failed"]]
    for name in failed:
        print(f"twotone: {name} run failed: {results[name]['failed']}", file=sys.stderr)
    for name, kept in zip(["chain", "LNA"], held):
        if not kept:
            print(f"twotone: the {name}'s level check did not hold", file=sys.stderr)
    for label, corner in misses:
        print(f"twotone: the model is not within {AGREEMENT} dB of the transistors for "
              f"{label} at {corner}", file=sys.stderr)
    print(f"twotone: {len(RUNS) - len(failed)} of {len(RUNS)} runs done, table in {DOC}")
    return 1 if failed or not all(held) or misses else 0


if __name__ == "__main__":
    sys.exit(main())
