# ----------------------------------------------------------------------------
# pll_model.py   PLL block runs and the loop model
# ----------------------------------------------------------------------------

import ast
import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from potash import measure, pll  # noqa: E402
from potash.measure import MeasureError  # noqa: E402

# ============================================================================
# Loop constants
# ============================================================================
F_REF          = 20e6
N_BASE         = 120
CH_DEFAULT     = 2
LOCK_PHASE_S   = 1e-9
LOCK_PPM       = 100
ACQUIRE_S      = 20e-6
FIRST_REF_S    = 25e-9      # PLLPD falls half a REF period before an edge
FIT_LIMIT      = 0.01
FIT_BAND_HZ    = 10e6
PUMP_OVERDRIVE = 0.2        # the pump sources' VGS - VT, for the noise estimate
NOISE_FACTOR   = 2.0        # the VCO's, for Leeson's estimate
OFFSETS_HZ     = (100e3, 1e6, 10e6)

BANDS          = 4
CONTROL        = os.path.join(ROOT, "rtl", "pf_pllctl.sv")
SEARCH_PARAMETERS = ("WINDOW", "SETTLE", "PASS_COUNT", "START_HIGH")

# starting point of the filter fit: R2, C1 and C2 of cells/pf_lf.spice, and the
# VCO's series resistor and control node as R3 and C3
FILTER_GUESS = (37e3, 24.6e-12, 0.77e-12, 2e3, 1.1e-12)

FIGURE = re.compile(r"^(\w+) = (\S+)$")


# ============================================================================
# Runs
# ============================================================================

def assemble(name, parameters=None):
    """Header and netlist from signoff, then the deck with $ROOT resolved and
    the given .param lines set."""
    with open(os.path.join(ROOT, "benches", name + ".sp")) as handle:
        title, body = handle.read().split("\n", 1)
    for key, value in (parameters or {}).items():
        line = re.compile(rf"^\.param {key}\s*=.*$", re.MULTILINE)
        if len(line.findall(body)) != 1:
            raise MeasureError(f"{name}.sp has no single .param {key} to set")
        body = line.sub(f".param {key} = {value:.6g}", body)
    deck = "\n".join([title,
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      body.replace("$ROOT", os.path.abspath(ROOT))])
    path = name + ".run.sp"
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def simulate(name, parameters=None):
    """Run one deck and return the figures it printed.

    ngspice can exit 0 after an aborted analysis, so its log is read too.
    """
    deck = assemble(name, parameters)
    log = name + ".log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0 or re.search(r"aborted|timestep too small|error", text, re.IGNORECASE):
        raise MeasureError(f"ngspice failed on {name}, see {os.path.abspath(log)}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def printed(figures, name):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise MeasureError(f"no {name} in the block runs")
    return value


# ============================================================================
# Blocks from their runs
# ============================================================================

def tuning_curve(figures):
    """f(VCTRL) from the VCO's staircase, points v_00, f_00, v_01, f_01, ..."""
    points = sorted(key[2:] for key in figures if re.fullmatch(r"f_\d\d", key))
    if len(points) < 5:
        raise MeasureError(f"the VCO run printed {len(points)} tuning points")
    vctrl = [printed(figures, "v_" + point) for point in points]
    frequency = [printed(figures, "f_" + point) for point in points]
    return pll.Tuning(vctrl, frequency)


def search_timing():
    """Count window, settling gap, pass count and first count's start of the
    band search, in REF periods, as the logic's parameters give them. A
    parameter may be a sum or difference of whole numbers and earlier ones."""
    try:
        with open(CONTROL) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the band search's timing: {error}") from None
    values = {}
    for name in SEARCH_PARAMETERS:
        found = re.findall(rf"\b(?:localparam|parameter)\s+int\s+{name}\s*=\s*([^,;\n]+)", text)
        if len(found) != 1:
            raise MeasureError(f"{CONTROL} has no single parameter {name}")
        values[name] = whole_sum(found[0].strip(), values)
    return tuple(values[name] for name in SEARCH_PARAMETERS)


def whole_sum(expression, known):
    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) is int:
            return node.value
        if isinstance(node, ast.Name) and node.id in known:
            return known[node.id]
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub)):
            left, right = value(node.left), value(node.right)
            return left + right if isinstance(node.op, ast.Add) else left - right
        raise MeasureError(f"cannot read the band search's parameter '{expression}'")
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise MeasureError(f"cannot read the band search's parameter '{expression}'") from None
    return value(tree.body)


def pump_curve():
    sweep = measure.read_wrdata("cp_sweep.txt", ["i_up", "i_dn"])
    return pll.Pump(sweep["time"], sweep["i_up"], sweep["i_dn"])


def fitted_filter():
    """R2, C1, C2, R3 and C3 fitted to the pump-node and varactor-node
    impedances, so the corner's rppd, cap_cmim and varactors reach the model."""
    sweep = measure.read_wrdata("model_lf.txt", ["cp_re", "cp_im", "tune_re", "tune_im"])
    frequency = sweep["time"]
    measured = np.concatenate([sweep["cp_re"] + 1j * sweep["cp_im"],
                               sweep["tune_re"] + 1j * sweep["tune_im"]])

    def modelled(log_values):
        loop_filter = pll.Filter(*np.exp(log_values))
        s = 2j * math.pi * frequency
        tune = loop_filter.impedance(frequency)
        return np.concatenate([tune * (1 + s * loop_filter.r3 * loop_filter.c3), tune])

    # The varactors' channel resistance shows near 100 MHz, where no five
    # elements follow it, so the fit is made and judged up to ten times the
    # crossover, and its miss over the whole run is printed beside.
    in_band = np.tile(frequency <= FIT_BAND_HZ, 2)
    if np.count_nonzero(in_band) < 2 * len(FILTER_GUESS):
        raise MeasureError("the filter's AC run holds too few points in the loop's band")

    def residual(log_values):
        error = ((modelled(log_values) - measured) / np.abs(measured))[in_band]
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.log(FILTER_GUESS), x_scale=1.0, xtol=1e-12, ftol=1e-12)
    error = np.abs(modelled(result.x) - measured) / np.abs(measured)
    worst = float(np.max(error[in_band]))
    if worst > FIT_LIMIT:
        raise MeasureError(f"the filter fit misses the AC run by {100 * worst:.2f} %")
    return pll.Filter(*np.exp(result.x)), worst, float(np.max(error))


# ============================================================================
# Main
# ============================================================================

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    os.chdir(folder)
    text = os.environ.get("SIGNOFF_CH", str(CH_DEFAULT))
    try:
        channel = float(text)
    except ValueError:
        channel = math.nan
    if channel not in (0, 1, 2, 3):
        raise MeasureError(f"channel code {text!r} is not 0 to 3")
    n = N_BASE + int(channel)
    supply = float(os.environ["SIGNOFF_VDD"])
    f_lock = n * F_REF

    # pump, then the band search at its preset
    figures = simulate("cp")
    v_start = printed(figures, "preset_v")
    figures.update(simulate("pll_model_band", {"v_preset": v_start}))
    bands = [printed(figures, f"f_band{code}") for code in range(BANDS)]
    window, settle, pass_count, start = search_timing()
    search = pll.band_search(bands, n, F_REF, window, settle, pass_count, start,
                             first_ref=FIRST_REF_S)

    # the chosen band's tuning curve, then the filter with the VCO's control node
    figures.update(simulate("pll_model_vco", {"band": search.code}))
    tuning = tuning_curve(figures)
    pump = pump_curve()
    v_lock = tuning.voltage(f_lock)
    figures.update(simulate("pll_model_lf", {"v_lock": v_lock, "band": search.code}))
    loop_filter, fit_error, fit_error_wide = fitted_filter()

    kvco = tuning.kvco(v_lock)
    icp = pump.nominal(v_lock)
    fc = pll.crossover(icp, kvco, n, loop_filter)
    pm = pll.phase_margin(icp, kvco, n, loop_filter)

    # lock from PLLPD falling: the search, then the loop from the preset
    # the loop closes on a REF edge, so the PFD's first REF edge is the next
    record = pll.acquire(tuning, pump, loop_filter, n, F_REF, v_start, ACQUIRE_S,
                         first_ref=1 / F_REF, supply=supply, cycles=search.cycles)
    locked_at, phase, ppm = pll.lock_time(record.ref_edges, record.div_edges, n, F_REF,
                                          LOCK_PHASE_S, LOCK_PPM)
    locked_at += search.closed_at

    # phase noise: Leeson for the tank, the pump's sources for the in-band part
    q_coil = printed(figures, "coil_q")
    tank_ohm = q_coil * 2 * math.pi * f_lock * printed(figures, "coil_l_nh") * 1e-9
    tank_power = printed(figures, "tank_amp_v") ** 2 / (2 * tank_ohm)
    on_fraction = printed(figures, "reset_ps") * 1e-12 * F_REF
    density = pll.pump_noise(icp, PUMP_OVERDRIVE, on_fraction)

    for code, frequency in enumerate(bands):
        print(f"f_band{code}_ghz = {frequency / 1e9:.4f}")
    print(f"band = {search.code}")
    print(f"search_us = {search.closed_at * 1e6:.4f}")
    print(f"v_lock = {v_lock:.4f}")
    print(f"kvco_ghz_v = {kvco / 1e9:.4f}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"r2_kohm = {loop_filter.r2 / 1e3:.3f}")
    print(f"c1_pf = {loop_filter.c1 * 1e12:.4f}")
    print(f"c2_pf = {loop_filter.c2 * 1e12:.4f}")
    print(f"r3_kohm = {loop_filter.r3 / 1e3:.3f}")
    print(f"c3_pf = {loop_filter.c3 * 1e12:.4f}")
    print(f"c_total_pf = {loop_filter.capacitance() * 1e12:.3f}")
    print(f"filter_fit_pct = {100 * fit_error:.4f}")
    print(f"filter_fit_wide_pct = {100 * fit_error_wide:.4f}")
    print(f"crossover_mhz = {fc / 1e6:.4f}")
    print(f"pm_deg = {pm:.2f}")
    print(f"pm_sampled_deg = {pm - pll.sampling_loss(fc, F_REF):.2f}")
    print(f"preset_v = {v_start:.4f}")
    print(f"lock_time_us = {locked_at * 1e6:.4f}")
    print(f"lock_phase_ps = {phase * 1e12:.2f}")
    print(f"lock_error_ppm = {ppm:.3f}")
    for offset in OFFSETS_HZ:
        vco = pll.leeson(offset, f_lock, q_coil, tank_power, NOISE_FACTOR)
        total = pll.closed_loop_noise(offset, icp, kvco, n, loop_filter, vco, density)
        print(f"pn_est_{offset / 1e3:.0f}k_dbc = {total:.2f}")
    print("note: pn_est_* is an estimate: Leeson's tank noise with an assumed noise factor "
          f"of {NOISE_FACTOR:g} and the pump sources' white noise, no flicker, reference or "
          "divider noise")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, pll.PllError) as error:
        sys.exit(f"pll_model: {error}")
