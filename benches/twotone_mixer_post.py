# ----------------------------------------------------------------------------
# twotone_mixer_post.py   Intercept of the running mixer alone
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from potash import measure, twotone  # noqa: E402

WINDOW_S = 200e-9


def read_tones(path):
    """f1, f2 and LO frequency as the deck wrote them."""
    return twotone.read_numbers(path, 3)


def figures(record, f1, f2, f_lo):
    """IIP3 as a differential peak amplitude at the gates.

    Each tone's input level is its amplitude at the gates in dBV, so the
    intercept comes out in dBV of gate amplitude.
    """
    time, gates = twotone.last_span(record["time"], record["vgates"], WINDOW_S)
    _, mixer_out = twotone.last_span(record["time"], record["vif"], WINDOW_S)
    gate1, gate2 = (twotone.level_db(twotone.bin_amplitude(time, gates, f)) for f in (f1, f2))
    result = twotone.two_tone(time, mixer_out, f1, f2, gate1, gate2, f_lo=f_lo)

    def millivolts(level):
        return 1e3 * 10 ** (level / 20)

    return {
        "mixer_iip3_mv":      millivolts(result.worst_dbm),
        "mixer_iip3_low_mv":  millivolts(result.low_dbm),
        "mixer_iip3_high_mv": millivolts(result.high_dbm),
        "gate1_mv":           millivolts(gate1),
        "gate2_mv":           millivolts(gate2),
    }


def read_run(folder):
    f1, f2, f_lo = read_tones(os.path.join(folder, "twotone_tones.txt"))
    record = measure.read_wrdata(os.path.join(folder, "twotone_mixer.txt"), ["vout", "vif", "vgates"])
    return figures(record, f1, f2, f_lo)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return twotone.print_figures("twotone_mixer", lambda: read_run(folder))


if __name__ == "__main__":
    sys.exit(main())
