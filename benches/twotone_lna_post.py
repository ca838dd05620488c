# ----------------------------------------------------------------------------
# twotone_lna_post.py   Intercept of the LNA at the mixer gates
# ----------------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from potash import measure, twotone  # noqa: E402
from potash.measure import MeasureError  # noqa: E402

WINDOW_S    = 200e-9
SOURCE_OHMS = 50.0


def figures(gates, emf, f1, f2):
    """IIP3 from RFIN to the gates, referred to the available power of a tone.

    Products that stand less than twotone.FIFTH_ORDER_DB over the fifth-order
    ones are taken to be the run's floor, and the reading fails.
    """
    time, value = twotone.last_span(gates["time"], gates["vgates"], WINDOW_S)
    margin = twotone.fifth_order_margin(time, value, f1, f2)
    if margin < twotone.FIFTH_ORDER_DB:
        raise MeasureError(f"the products stand only {margin:.1f} dB over the fifth order")
    tone_dbm = twotone.available_dbm(emf, SOURCE_OHMS)
    result = twotone.two_tone(time, value, f1, f2, tone_dbm)
    return {
        "lna_iip3_dbm":      result.worst_dbm,
        "lna_iip3_low_dbm":  result.low_dbm,
        "lna_iip3_high_dbm": result.high_dbm,
        "lna_gain_db":       result.fundamental1_db - 20 * math.log10(emf),
        "tone_dbm":          tone_dbm,
        "fund1_dbv":         result.fundamental1_db,
        "fund2_dbv":         result.fundamental2_db,
        "im3_low_dbv":       result.product_low_db,
        "im3_high_dbv":      result.product_high_db,
        "im5_margin_db":     margin,
    }


def read_run(folder):
    emf, f1, f2, _ = twotone.read_numbers(os.path.join(folder, "twotone_tones.txt"), 4)
    gates = measure.read_wrdata(os.path.join(folder, "twotone_lna.txt"), ["vgates"])
    return figures(gates, emf, f1, f2)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return twotone.print_figures("twotone_lna", lambda: read_run(folder))


if __name__ == "__main__":
    sys.exit(main())
