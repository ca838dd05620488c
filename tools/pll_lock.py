# ----------------------------------------------------------------------------
# pll_lock.py   Closed-loop PLL acquisition on transistors against the model
# ----------------------------------------------------------------------------
"""Usage: python3 tools/pll_lock.py, or make pll_lock from the project root.

python3 tools/pll_lock.py --reuse COMMIT WALL CPU writes the document again
from the runs that make pll_lock left in build/pll_lock on COMMIT, with the
wall and CPU seconds that /usr/bin/time gave around that make, and runs
nothing.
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

LONG_CONFIG = "signoff/long/potash_front.toml"
CONFIG      = "signoff/potash_front.toml"
OUT         = "build/pll_lock"
DOC         = "doc/pll_lock.rst"
PLOT        = "doc/pll_lock_vctrl.png"
CORNER      = "tt"

N           = 122
F_REF       = 20e6
RELEASE_S   = 20e-9
PHASE_BAND  = 1e-9
PPM_BAND    = 100
TAIL        = 10

RUNS = {
    "transistors": ["signoff", "sim", LONG_CONFIG, "pll_lock", "--corner", CORNER, "-j", "1",
                    "--out", f"{OUT}/transistors"],
    "model": ["signoff", "sim", CONFIG, "pll_model", "--corner", CORNER, "-j", "1",
              "--out", f"{OUT}/model"],
}


# ============================================================================
# Runs
# ============================================================================

def simulate(name):
    command = RUNS[name]
    started = time.time()
    try:
        simruns.sim(command, f"{OUT}/{name}.log", command[3], CORNER)
    except Exception as error:
        with open(f"{OUT}/{name}.log", "w") as stream:
            stream.write(" ".join(command) + "\n" + f"tools/pll_lock.py: {error!r}\n")
    return time.time() - started


def read(name):
    try:
        run = simruns.read_log(f"{OUT}/{name}.log", RUNS[name][3], CORNER)
        figures = simruns.numbers(run["summary"])
    except (OSError, ValueError) as error:
        run, figures = {"failed": f"tools/pll_lock.py: {error!r}"}, {}
    return {"failed": run["failed"], "figures": figures}


def edges():
    paths = glob.glob(f"{OUT}/transistors/spec/pll_lock/*/pll_edges.txt")
    if not paths:
        raise pll.PllError("the transistor run left no pll_edges.txt")
    return pll.read_edges(paths[0], RELEASE_S)


def print_resolution():
    """Step of the printed edge times where the run echoed them to six digits
    (an older form of the deck), or None where it printed twelve."""
    paths = glob.glob(f"{OUT}/transistors/spec/pll_lock/*/pll_edges.txt")
    if not paths:
        return None
    with open(paths[0]) as stream:
        last = [line.split() for line in stream if line.startswith("ref_edge")]
    if not last:
        return None
    value = float(last[-1][1])
    return 10.0 ** (np.floor(np.log10(value)) - 5)


def vctrl_record():
    paths = glob.glob(f"{OUT}/transistors/spec/pll_lock/*/pll_vctrl.txt")
    if not paths:
        return None
    data = np.loadtxt(paths[0], skiprows=1)
    return data[:, 0] - RELEASE_S, data[:, 1]


def judge():
    """Lock time, final phase error, and the frequency error from the lock
    to the last divider edge (the last TAIL periods if unlocked)."""
    ref, div = edges()
    result = {"ref_edges": len(ref), "div_edges": len(div)}
    start = div[-TAIL - 1]
    try:
        locked_at, phase, _ = pll.lock_time(ref, div, N, F_REF, PHASE_BAND, PPM_BAND)
        result["lock_us"] = locked_at * 1e6
        result["phase_ps"] = phase * 1e12
        start = locked_at
    except pll.PllError as error:
        result["unlocked"] = str(error)
    span = div[div >= start]
    result["periods"] = len(span) - 1
    result["final_ppm"] = ((len(span) - 1) / (F_REF * (span[-1] - span[0])) - 1) * 1e6
    result["final_khz"] = result["final_ppm"] * N * F_REF * 1e-9
    return result


# ============================================================================
# Document
# ============================================================================

def plot(record, model_lock_us):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us, vctrl = record[0] * 1e6, record[1]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time_us, vctrl, linewidth=1, label="transistors")
    if model_lock_us is not None:
        axis.axvline(model_lock_us, color="grey", linestyle="--", linewidth=1,
                     label="model's lock time")
    axis.set_xlabel("time from PLLPD falling (us)")
    axis.set_ylabel("VCTRL at the VCO (V)")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="best", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOT)
    plt.close(figure)


def write(results, verdict, origin, timing):
    model = results["model"]
    model_lock = model["figures"].get("lock_time_us")
    rows = []
    if "error" in verdict:
        rows.append(["Transistor run", f"not judged: {verdict['error']}"])
    else:
        if "lock_us" in verdict:
            rows.append(["Lock time, transistors", f"{verdict['lock_us']:.3f} us"])
            rows.append(["Phase error at the last divider edge", f"{verdict['phase_ps']:.1f} ps"])
        else:
            rows.append(["Lock time, transistors", f"not locked: {verdict['unlocked']}"])
        rows.append([f"Frequency error over the last {verdict['periods']} divider periods",
                     f"{verdict['final_ppm']:+.2f} ppm ({verdict['final_khz']:+.1f} kHz)"])
        rows.append(["REF and divider edges in the record",
                     f"{verdict['ref_edges']} and {verdict['div_edges']}"])
    rows.append(["Lock time, model",
                 f"{model_lock:.3f} us" if model_lock is not None
                 else f"not available: {model['failed']}"])
    for name, label in (("v_lock", "Locked VCTRL, model (V)"), ("kvco_ghz_v", "Kvco, model (GHz/V)"),
                        ("icp_ua", "Icp, model (uA)"), ("crossover_mhz", "Crossover, model (MHz)"),
                        ("pm_deg", "Phase margin, model (deg)")):
        value = model["figures"].get(name)
        rows.append([label, "not available" if value is None else f"{value:g}"])
    rows.append(["Wall time", f"{timing[0]:.0f} s"])
    rows.append(["CPU time, both runs", f"{timing[1]:.0f} s"])

    table = [".. list-table::", "   :header-rows: 1", "   :widths: 50 50", "",
             "   * - Quantity", "     - Value"]
    for label, value in rows:
        table += [f"   * - {simruns.escape(label)}", f"     - {simruns.escape(value)}"]

    text = [
        ".. ---------------------------------------------------------------------------",
        ".. pll_lock.rst   Closed-loop PLL acquisition on transistors",
        ".. ---------------------------------------------------------------------------",
        ".. Generated by tools/pll_lock.py through make pll_lock. Edit the script,",
        ".. not this file.",
        "",
        "1. Acquisition from power-down",
        "==============================",
        "",
        *simruns.wrap(f"The PLL runs on transistors from PLLPD falling at {CORNER} with CH = 2 (N = {N}), "
              "its pump fed by pf_bias and its LO outputs loaded with 40 fF each "
              "(benches/pll_lock.sp). VCTRL starts from the pump's power-down preset. A short "
              "current pulse across the coil starts the tank, which a noiseless simulation would "
              "otherwise leave at rest. The loop counts as locked from the first divider edge "
              f"after which every PFD pulse is narrower than {PHASE_BAND * 1e9:g} ns and every "
              f"divider period lies within {PPM_BAND} ppm of the REF period, the criterion of "
              "the model bench."),
        "",
        *simruns.wrap(origin + " The commands below were run from the project root."),
        "",
        "::",
        "",
        *(f"   {' '.join(command)}" for command in RUNS.values()),
        "",
        "2. Results",
        "==========",
        "",
        "The table below gives the transistor run beside the loop model at the same corner.",
        "",
        *table,
        "",
    ]
    resolution = print_resolution()
    if resolution:
        text += [*simruns.wrap(f"The run printed its edge times to six digits, {resolution * 1e12:.0f} ps "
                       "at the end of the record, so the five-period frequency of the lock "
                       f"criterion is known within {resolution * F_REF / 5 * 1e6:.0f} ppm there."), ""]
    if results["transistors"]["failed"]:
        text += [*simruns.wrap("signoff reported the transistor run as failed: "
                       f"{results['transistors']['failed']}. The edges and VCTRL above come from "
                       "the files that the run wrote."), ""]
    if os.path.exists(PLOT):
        text += ["The figure below shows VCTRL at the VCO against time.", "",
                 f".. image:: {os.path.basename(PLOT)}", ""]
    with open(DOC, "w") as stream:
        stream.write("\n".join(text).replace("\xa0", " "))


# ============================================================================
# Main
# ============================================================================

def main():
    os.chdir(ROOT)
    commit = simruns.commit_name()
    if len(sys.argv) == 5 and sys.argv[1] == "--reuse":
        run_commit, timing = sys.argv[2], (float(sys.argv[3]), float(sys.argv[4]))
        origin = (f"These figures come from ``make\xa0pll_lock`` on commit {run_commit}. This "
                  f"document was written again from that run's logs by ``tools/pll_lock.py "
                  f"--reuse`` on commit {commit}, and the times are those of /usr/bin/time "
                  "around the make, which includes the package check and the build.")
    elif len(sys.argv) == 1:
        os.makedirs(OUT, exist_ok=True)
        started = time.time()
        with ThreadPoolExecutor(max_workers=2) as pool:
            list(pool.map(simulate, RUNS))
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        timing = (time.time() - started, usage.ru_utime + usage.ru_stime)
        origin = f"These figures come from ``make\xa0pll_lock`` on commit {commit}."
    else:
        print(__doc__, file=sys.stderr)
        return 2
    results = {name: read(name) for name in RUNS}

    try:
        verdict = judge()
    except (pll.PllError, OSError, ValueError) as error:
        verdict = {"error": str(error)}
    record = None
    try:
        record = vctrl_record()
    except (OSError, ValueError):
        pass
    if record is not None:
        plot(record, results["model"]["figures"].get("lock_time_us"))
    elif os.path.exists(PLOT):
        os.remove(PLOT)
    write(results, verdict, origin, timing)

    problems = [f"{name} run failed: {result['failed']}"
                for name, result in results.items() if result["failed"]]
    if "error" in verdict:
        problems.append(verdict["error"])
    elif "unlocked" in verdict:
        problems.append(verdict["unlocked"])
    for problem in problems:
        print(f"pll_lock: {problem}", file=sys.stderr)
    print(f"pll_lock: table in {DOC}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
