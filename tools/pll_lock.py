# ----------------------------------------------------------------------------
# pll_lock.py   Closed-loop PLL acquisition on transistors against the model
# ----------------------------------------------------------------------------
"""Usage: python3 tools/pll_lock.py, or make pll_lock from the project root.

python3 tools/pll_lock.py --reuse COMMIT WALL CPU writes the document again
from the runs that make pll_lock, or its commands run one by one, left in
build/pll_lock on COMMIT, with the wall and CPU seconds that /usr/bin/time
gave around them, and runs nothing. A run that is missing is reported as
not made.
"""

import glob
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import simruns

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from potash import pll  # noqa: E402

CONFIG      = "signoff/long/potash_front.toml"
OUT         = "build/pll_lock"
DOC         = "doc/pll_lock.rst"

F_REF       = 20e6
RELEASE_S   = 20e-9
PHASE_BAND  = 1e-9
PPM_BAND    = 100
TAIL        = 10
SPUR_PERIODS = 20

# the typical corner at the default code, and the band's hardest crossing at
# the top channel
CASES = [("tt", 2), ("ff_wcs_cold_high", 3)]


def folder(corner, channel, bench):
    return f"{OUT}/{bench}_{corner}_ch{channel}"


def command(corner, channel, bench):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
            "--at", f"ch={channel}", "--out", folder(corner, channel, bench)]


RUNS = {(corner, channel, bench): command(corner, channel, bench)
        for corner, channel in CASES for bench in ("pll_lock", "pll_model")}


# ============================================================================
# Runs
# ============================================================================

def simulate(run):
    started = time.time()
    corner, _, bench = run
    log = folder(*run) + ".log"
    try:
        simruns.sim(RUNS[run], log, bench, corner)
    except Exception as error:
        with open(log, "w") as stream:
            stream.write(" ".join(RUNS[run]) + "\n" + f"tools/pll_lock.py: {error!r}\n")
    return time.time() - started


def read(run):
    corner, _, bench = run
    if not os.path.exists(folder(*run) + ".log"):
        return {"failed": "not made", "figures": {}}
    try:
        result = simruns.read_log(folder(*run) + ".log", bench, corner)
        figures = simruns.numbers(result["summary"])
    except (OSError, ValueError) as error:
        result, figures = {"failed": f"tools/pll_lock.py: {error!r}"}, {}
    return {"failed": result["failed"], "figures": figures}


def run_file(corner, channel, name):
    paths = glob.glob(f"{folder(corner, channel, 'pll_lock')}/spec/pll_lock/*/{name}")
    if not paths:
        raise pll.PllError(f"the transistor run at {corner} left no {name}")
    return paths[0]


def vctrl_record(corner, channel):
    data = np.loadtxt(run_file(corner, channel, "pll_vctrl.txt"), skiprows=1)
    return data[:, 0] - RELEASE_S, data[:, 1]


def judge(corner, channel, kvco):
    """Lock time, final phase error, the frequency error from the lock to the
    last divider edge (the last TAIL periods if unlocked), and the reference
    spur over the record's tail."""
    n = 120 + channel
    ref, div = pll.read_edges(run_file(corner, channel, "pll_edges.txt"), RELEASE_S)
    result = {"ref_edges": len(ref), "div_edges": len(div)}
    start = div[-TAIL - 1]
    try:
        locked_at, phase, _ = pll.lock_time(ref, div, n, F_REF, PHASE_BAND, PPM_BAND)
        result["lock_us"] = locked_at * 1e6
        result["phase_ps"] = phase * 1e12
        start = locked_at
    except pll.PllError as error:
        result["unlocked"] = str(error)
    span = div[div >= start]
    result["periods"] = len(span) - 1
    result["final_ppm"] = ((len(span) - 1) / (F_REF * (span[-1] - span[0])) - 1) * 1e6
    result["final_khz"] = result["final_ppm"] * n * F_REF * 1e-9
    if kvco is not None:
        record = vctrl_record(corner, channel)
        result["spur_dbc"] = pll.reference_spur(*record, kvco * 1e9, F_REF, SPUR_PERIODS)
    return result


# ============================================================================
# Document
# ============================================================================

def plot(records, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for label, (time_s, vctrl) in records.items():
        axis.plot(time_s * 1e6, vctrl, linewidth=1, label=label)
    axis.set_xlabel("time from PLLPD falling (us)")
    axis.set_ylabel("VTUNE at the varactors (V)")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="best", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def rows(corner, channel, results, verdict):
    lock_run = results[corner, channel, "pll_lock"]
    model = results[corner, channel, "pll_model"]
    flags = lock_run["figures"]
    lines = []
    if "error" in verdict:
        lines.append(["Transistor run", f"not judged: {verdict['error']}"])
    else:
        if "lock_us" in verdict:
            lines.append(["Lock time, transistors", f"{verdict['lock_us']:.3f} us"])
            lines.append(["Phase error at the last divider edge", f"{verdict['phase_ps']:.1f} ps"])
        else:
            lines.append(["Lock time, transistors", f"not locked: {verdict['unlocked']}"])
        lines.append([f"Frequency error over the last {verdict['periods']} divider periods",
                      f"{verdict['final_ppm']:+.2f} ppm ({verdict['final_khz']:+.1f} kHz)"])
        if "spur_dbc" in verdict:
            lines.append([f"Reference spur, last {SPUR_PERIODS} REF periods, model's Kvco",
                          f"{verdict['spur_dbc']:.1f} dBc"])
        lines.append(["REF and divider edges in the record",
                      f"{verdict['ref_edges']} and {verdict['div_edges']}"])
    for name, label, unit in (("hold_us", "HOLD falling, the search's end", "us"),
                              ("band_end", "Band code at the end", ""),
                              ("lock_flag_us", "LOCK rising (-1: never)", "us"),
                              ("timeout_seen", "TIMEOUT seen (1) or not (0)", "")):
        value = flags.get(name)
        lines.append([label, "not available" if value is None else f"{value:g} {unit}".strip()])
    for name, label in (("lock_time_us", "Lock time, model (us)"), ("band", "Band, model"),
                        ("search_us", "Search, model (us)"), ("v_lock", "Locked VTUNE, model (V)"),
                        ("kvco_ghz_v", "Kvco, model (GHz/V)"), ("icp_ua", "Icp, model (uA)"),
                        ("crossover_mhz", "Crossover, model (MHz)"),
                        ("pm_sampled_deg", "Sampled phase margin, model (deg)")):
        value = model["figures"].get(name)
        lines.append([label, f"not available: {model['failed'] or 'not printed'}"
                      if value is None else f"{value:g}"])
    for bench, run in (("transistor", lock_run), ("model", model)):
        if run["failed"]:
            lines.append([f"signoff on the {bench} run", f"failed: {run['failed']}"])
    return lines


def write(results, verdicts, origin, timing, plotted):
    text = [
        ".. ---------------------------------------------------------------------------",
        ".. pll_lock.rst   Closed-loop PLL search and acquisition on transistors",
        ".. ---------------------------------------------------------------------------",
        ".. Generated by tools/pll_lock.py through make pll_lock. Edit the script,",
        ".. not this file.",
        "",
        "1. Search and acquisition from power-down",
        "=========================================",
        "",
        *simruns.wrap("The PLL runs on transistors from PLLPD falling, its pump fed by pf_bias and its "
              "LO outputs loaded with 40 fF each, with pf_pllctl co-simulated in Icarus on the "
              "PLL's gated REF, divider output and PFD (benches/pll_lock.sp). The logic holds the "
              "pump off and VTUNE at its preset while it searches the band, then closes the loop "
              "and watches for lock. A short current pulse across the coil starts the tank, which "
              "a noiseless simulation would otherwise leave at rest. The loop counts as locked "
              f"from the first divider edge after which every PFD pulse is narrower than "
              f"{PHASE_BAND * 1e9:g} ns and every divider period lies within {PPM_BAND} ppm of the "
              "REF period, the criterion of the model bench. The reference spur is read from the "
              "REF-rate ripple at the varactors over the record's tail with the model's Kvco."),
        "",
        *simruns.wrap(origin + " The commands below were run from the project root."),
        "",
        "::",
        "",
        *(f"   {' '.join(line)}" for line in RUNS.values()),
        "",
        "2. Results",
        "==========",
        "",
    ]
    for number, (corner, channel) in enumerate(CASES, 1):
        text += [f"2.{number} {corner}, CH = {channel}", "-" * len(f"2.{number} {corner}, CH = {channel}"), "",
                 f"The table below gives the transistor run at {corner} with CH = {channel} "
                 f"(N = {120 + channel}) beside the loop model at the same corner and code.", "",
                 ".. list-table::", "   :header-rows: 1", "   :widths: 50 50", "",
                 "   * - Quantity", "     - Value"]
        for label, value in rows(corner, channel, results, verdicts[corner, channel]):
            text += [f"   * - {simruns.escape(label)}", f"     - {simruns.escape(value)}"]
        text.append("")
    text += ["3. Run time", "===========", "", *simruns.wrap(timing), ""]
    if plotted:
        text += ["The figure below shows VTUNE at the varactors against time.", "",
                 f".. image:: {os.path.basename(plotted)}", ""]
    with open(DOC, "w") as stream:
        stream.write("\n".join(text).replace("\xa0", " "))


# ============================================================================
# Main
# ============================================================================

def main():
    os.chdir(ROOT)
    commit = simruns.commit_name()
    if len(sys.argv) == 5 and sys.argv[1] == "--reuse":
        run_commit = sys.argv[2]
        timing = (f"The transistor runs that were made took {float(sys.argv[3]):.0f} s of wall "
                  f"time and {float(sys.argv[4]):.0f} CPU s, and each model run takes about "
                  "100 CPU s.")
        origin = (f"These figures come from the commands below, run on commit {run_commit}. "
                  f"This document was written from their logs by ``tools/pll_lock.py --reuse`` "
                  f"on commit {commit}, and the times are those that /usr/bin/time gave around "
                  "the runs that were made.")
    elif len(sys.argv) == 1:
        os.makedirs(OUT, exist_ok=True)
        started = time.time()
        with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
            list(pool.map(simulate, RUNS))
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        timing = (f"All {len(RUNS)} runs took {time.time() - started:.0f} s of wall time and "
                  f"{usage.ru_utime + usage.ru_stime:.0f} CPU s.")
        origin = f"These figures come from ``make\xa0pll_lock`` on commit {commit}."
    else:
        print(__doc__, file=sys.stderr)
        return 2
    results = {run: read(run) for run in RUNS}

    verdicts, records = {}, {}
    for corner, channel in CASES:
        kvco = results[corner, channel, "pll_model"]["figures"].get("kvco_ghz_v")
        try:
            verdicts[corner, channel] = judge(corner, channel, kvco)
        except (pll.PllError, OSError, ValueError) as error:
            verdicts[corner, channel] = {"error": str(error)}
        try:
            records[f"{corner}, CH = {channel}"] = vctrl_record(corner, channel)
        except (pll.PllError, OSError, ValueError):
            pass
    plotted = "doc/pll_lock_vtune.png"
    if records:
        plot(records, plotted)
    else:
        plotted = None
    write(results, verdicts, origin, timing, plotted)

    problems = [f"{' '.join(map(str, run))} failed: {result['failed']}"
                for run, result in results.items() if result["failed"]]
    for case, verdict in verdicts.items():
        for key in ("error", "unlocked"):
            if key in verdict:
                problems.append(f"{case[0]}: {verdict[key]}")
        if results[case + ("pll_lock",)]["figures"].get("lock_flag_us", -1) < 0:
            problems.append(f"{case[0]}: LOCK never rose")
    for problem in problems:
        print(f"pll_lock: {problem}", file=sys.stderr)
    print(f"pll_lock: table in {DOC}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
