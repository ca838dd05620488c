# ----------------------------------------------------------------------------
# pll_model.py   PLL block runs and the loop model
# ----------------------------------------------------------------------------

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
N_DEFAULT      = 122
LOCK_PHASE_S   = 1e-9
LOCK_PPM       = 100
ACQUIRE_S      = 20e-6
FIRST_REF_S    = 25e-9      # PLLPD falls half a REF period before an edge
FIT_LIMIT      = 0.01
PUMP_OVERDRIVE = 0.2        # the pump sources' VGS - VT, for the noise estimate
NOISE_FACTOR   = 2.0        # the VCO's, for Leeson's estimate
OFFSETS_HZ     = (100e3, 1e6, 10e6)

# starting point of the filter fit: R2, C1, C2, R3, C3 of cells/pf_lf.spice
FILTER_GUESS = (68e3, 11e-12, 0.4e-12, 25e3, 0.4e-12)

DECKS = ["pll_model_vco", "cp", "pll_model_lf"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


# ============================================================================
# Runs
# ============================================================================

def assemble(name):
    """Header and netlist from signoff, then the deck with $ROOT resolved."""
    with open(os.path.join(ROOT, "benches", name + ".sp")) as handle:
        title, body = handle.read().split("\n", 1)
    deck = "\n".join([title,
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      body.replace("$ROOT", os.path.abspath(ROOT))])
    path = name + ".run.sp"
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def simulate(name):
    """Run one deck and return the figures it printed.

    ngspice can exit 0 after an aborted analysis, so its log is read too.
    """
    deck = assemble(name)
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


def pump_curve():
    sweep = measure.read_wrdata("cp_sweep.txt", ["i_up", "i_dn"])
    return pll.Pump(sweep["time"], sweep["i_up"], sweep["i_dn"])


def fitted_filter():
    """R2, C1, C2, R3 and C3 fitted to the pump-node and VCO-node impedances,
    so the corner's rppd and cap_cmim reach the model."""
    sweep = measure.read_wrdata("model_lf.txt", ["cp_re", "cp_im", "tune_re", "tune_im"])
    frequency = sweep["time"]
    measured = np.concatenate([sweep["cp_re"] + 1j * sweep["cp_im"],
                               sweep["tune_re"] + 1j * sweep["tune_im"]])

    def modelled(log_values):
        loop_filter = pll.Filter(*np.exp(log_values))
        s = 2j * math.pi * frequency
        tune = loop_filter.impedance(frequency)
        return np.concatenate([tune * (1 + s * loop_filter.r3 * loop_filter.c3), tune])

    def residual(log_values):
        error = (modelled(log_values) - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.log(FILTER_GUESS), x_scale=1.0, xtol=1e-12, ftol=1e-12)
    worst = float(np.max(np.abs(modelled(result.x) - measured) / np.abs(measured)))
    if worst > FIT_LIMIT:
        raise MeasureError(f"the filter fit misses the AC run by {100 * worst:.2f} %")
    return pll.Filter(*np.exp(result.x)), worst


# ============================================================================
# Main
# ============================================================================

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    os.chdir(folder)
    n = N_DEFAULT
    supply = float(os.environ["SIGNOFF_VDD"])
    figures = {}
    for name in DECKS:
        figures.update(simulate(name))

    tuning = tuning_curve(figures)
    pump = pump_curve()
    loop_filter, fit_error = fitted_filter()

    f_lock = n * F_REF
    v_lock = tuning.voltage(f_lock)
    kvco = tuning.kvco(v_lock)
    icp = pump.nominal(v_lock)
    fc = pll.crossover(icp, kvco, n, loop_filter)
    pm = pll.phase_margin(icp, kvco, n, loop_filter)

    v_start = printed(figures, "preset_v")
    record = pll.acquire(tuning, pump, loop_filter, n, F_REF, v_start, ACQUIRE_S,
                         first_ref=FIRST_REF_S, supply=supply)
    locked_at, phase, ppm = pll.lock_time(record.ref_edges, record.div_edges, n, F_REF,
                                          LOCK_PHASE_S, LOCK_PPM)

    # phase noise: Leeson for the tank, the pump's sources for the in-band part
    q_coil = printed(figures, "coil_q")
    tank_ohm = q_coil * 2 * math.pi * f_lock * printed(figures, "coil_l_nh") * 1e-9
    tank_power = printed(figures, "tank_amp_v") ** 2 / (2 * tank_ohm)
    on_fraction = printed(figures, "reset_ps") * 1e-12 * F_REF
    density = pll.pump_noise(icp, PUMP_OVERDRIVE, on_fraction)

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
