# ----------------------------------------------------------------------------
# twotone_post.py   Intercept figures of the two-tone bench
# ----------------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from potash import measure, twotone  # noqa: E402

WINDOW_S    = 200e-9
SOURCE_OHMS = 50.0


def read_tones(path):
    """Tone EMF, f1, f2 and LO frequency as the deck wrote them."""
    return twotone.read_numbers(path, 4)


def figures(record, emf, f1, f2, f_lo):
    time, value = twotone.last_span(record["time"], record["vout"], WINDOW_S)
    tone_dbm = twotone.available_dbm(emf, SOURCE_OHMS)
    result = twotone.two_tone(time, value, f1, f2, tone_dbm, f_lo=f_lo)

    # gain to the matched port voltage, as the receive bench gives it
    port_db = 20 * math.log10(emf / 2)
    return {
        "iip3_dbm":      result.worst_dbm,
        "iip3_low_dbm":  result.low_dbm,
        "iip3_high_dbm": result.high_dbm,
        "tone_dbm":      tone_dbm,
        "fund1_dbv":     result.fundamental1_db,
        "fund2_dbv":     result.fundamental2_db,
        "im3_low_dbv":   result.product_low_db,
        "im3_high_dbv":  result.product_high_db,
        "cg1_db":        result.fundamental1_db - port_db,
        "cg2_db":        result.fundamental2_db - port_db,
    }


def lna_figures(gates, emf, f1, f2):
    """The LNA alone, from the tones and products at the mixer gates."""
    time, value = twotone.last_span(gates["time"], gates["vgates"], WINDOW_S)
    tone_dbm = twotone.available_dbm(emf, SOURCE_OHMS)
    result = twotone.two_tone(time, value, f1, f2, tone_dbm)
    return {
        "lna_iip3_dbm": result.worst_dbm,
        "lna_gain_db":  result.fundamental1_db - 20 * math.log10(emf),
    }


def read_run(folder):
    emf, f1, f2, f_lo = read_tones(os.path.join(folder, "twotone_tones.txt"))
    record = measure.read_wrdata(os.path.join(folder, "twotone.txt"), ["vout"])
    gates = measure.read_wrdata(os.path.join(folder, "twotone_gates.txt"), ["vgates"])
    result = figures(record, emf, f1, f2, f_lo)
    result.update(lna_figures(gates, emf, f1, f2))
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return twotone.print_figures("twotone", lambda: read_run(folder))


if __name__ == "__main__":
    sys.exit(main())
