# ----------------------------------------------------------------------------
# gain_trim_post.py   Conversion gain of the gain-trim bench
# ----------------------------------------------------------------------------

import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, HERE)

from potash import measure  # noqa: E402
from receive_post import GAIN_PERIODS, IF_HZ, PORT_PEAK_V, STEP_S  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        record = measure.read_wrdata(os.path.join(folder, "gain_trim.txt"), ["ifp", "ifn"])
        grid, differential = measure.resample(record["time"], record["ifp"] - record["ifn"], STEP_S)
        amplitude = measure.tone_amplitude(grid, differential, IF_HZ, GAIN_PERIODS)
    except measure.MeasureError as error:
        print(f"gain_trim: {error}", file=sys.stderr)
        return 1
    print(f"cg_db = {20 * math.log10(amplitude / PORT_PEAK_V):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
