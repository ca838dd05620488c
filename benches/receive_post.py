# ----------------------------------------------------------------------------
# receive_post.py   Wake-up, gain and power figures of the receive bench
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from potash import measure  # noqa: E402

# ============================================================================
# Bench constants
# ============================================================================
LO_HZ          = 2.44e9
IF_HZ          = 10e6
PORT_PEAK_V    = 1e-3       # -50 dBm available into 50 ohm
STEP_S         = 1 / LO_HZ / 40
SMOOTH_S       = 10 / LO_HZ
FINAL_SPAN_S   = 100e-9
CURRENT_BAND   = 0.03
CM_BAND_V      = 0.020
FINAL_RELATIVE = 0.01
FINAL_ABSOLUTE = 0.002
GAIN_PERIODS   = 1
POWER_SPAN_S   = 100e-9

WAKE_COLUMNS = ["i_lna", "i_mx", "i_lo", "i_bb", "i_a", "ifp", "ifn", "rdy", "pd"]
REFERENCE_COLUMNS = ["r_lna", "r_mx", "r_ifp", "r_ifn"]
SUPPLIES = ["i_lna", "i_mx", "i_lo", "i_bb", "i_a"]


def figures(wake, reference, vdd):
    """Figures of a wake-up record against the record of the settled copy.

    The gain and the power are left out when the record does not hold a whole
    IF period after both RDY and the settled point.
    """
    time = wake["time"]
    grid, _ = measure.resample(time, time, STEP_S)
    reference_time = reference["time"]
    reference_grid, _ = measure.resample(reference_time, reference_time, STEP_S)

    def uniform(name):
        return np.interp(grid, time, wake[name])

    def settled_copy(name):
        return np.interp(reference_grid, reference_time, reference[name])

    def smooth(on, values):
        return measure.moving_mean(on, values, SMOOTH_S)

    # events
    half = vdd / 2
    pd_fall = measure.crossing(grid, uniform("pd"), half, rising=False)
    if pd_fall is None:
        raise measure.MeasureError("PD never falls")
    rdy_rise = measure.crossing(grid, uniform("rdy"), half, rising=True, after=pd_fall)

    # quantities, wake-up record and settled copy
    tracked = {
        "lna": (uniform("i_lna"), settled_copy("r_lna"), "relative"),
        "mx": (uniform("i_mx"), settled_copy("r_mx"), "relative"),
        "cm": ((uniform("ifp") + uniform("ifn")) / 2,
               (settled_copy("r_ifp") + settled_copy("r_ifn")) / 2, "absolute"),
    }

    result = {}
    settled = []
    for name, (waking_values, settled_values, kind) in tracked.items():
        smooth_time, wake_mean = smooth(grid, waking_values)
        reference_smooth_time, reference_mean = smooth(reference_grid, settled_values)
        if kind == "relative":
            final = measure.final_value(reference_smooth_time, reference_mean, FINAL_SPAN_S,
                                        relative=FINAL_RELATIVE)
        else:
            final = measure.final_value(reference_smooth_time, reference_mean, FINAL_SPAN_S,
                                        absolute=FINAL_ABSOLUTE)
        if final is None:
            raise measure.MeasureError(f"reference {name} still drifts at the end")
        band = CURRENT_BAND * abs(final) if kind == "relative" else CM_BAND_V
        moment = measure.settle_time(smooth_time, wake_mean, final, band)
        if moment is None:
            raise measure.MeasureError(f"{name} is outside its band at the end")
        settled.append(max(moment, pd_fall))
        result[f"final_{name}"] = final
        result[f"settle_{name}_ns"] = (max(moment, pd_fall) - pd_fall) * 1e9

    settle = measure.worst(settled, higher_is_worse=True)
    result["settle_ns"] = (settle - pd_fall) * 1e9
    if rdy_rise is not None:
        result["rdy_ns"] = (rdy_rise - pd_fall) * 1e9
        result["rdy_margin_ns"] = (rdy_rise - settle) * 1e9

    # follower current while clamped, from PD falling to RDY
    stop = rdy_rise if rdy_rise is not None else grid[-1]
    baseband_time, baseband = smooth(grid, uniform("i_bb"))
    waking = (baseband_time >= pd_fall) & (baseband_time <= stop)
    result["bb_peak_ma"] = float(np.max(baseband[waking])) * 1e3

    # gain and power once awake
    # The run stops soon after RDY, so a late RDY or settled point leaves these
    # two figures out rather than reading them on a circuit that still wakes.
    end = grid[-1]
    window_start = end - GAIN_PERIODS / IF_HZ
    if rdy_rise is None or window_start < max(settle, rdy_rise):
        return result

    # conversion gain over the last IF period
    differential = uniform("ifp") - uniform("ifn")
    amplitude = measure.tone_amplitude(grid, differential, IF_HZ, GAIN_PERIODS)
    result["cg_db"] = 20 * math.log10(amplitude / PORT_PEAK_V)

    # active power over the last span
    current = sum(measure.mean_between(grid, uniform(name), end - POWER_SPAN_S, end + 1)
                  for name in SUPPLIES)
    result["power_mw"] = current * vdd * 1e3
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    wake = measure.read_wrdata(os.path.join(folder, "receive.txt"), WAKE_COLUMNS)
    reference = measure.read_wrdata(os.path.join(folder, "receive_ref.txt"), REFERENCE_COLUMNS)
    result = figures(wake, reference, vdd)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if "rdy_ns" not in result:
        print("RDY never rose", file=sys.stderr)
        return 1
    if "cg_db" not in result:
        print("the record ends less than one IF period after wake-up", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
