# ----------------------------------------------------------------------------
# plot_receive.py   Wake-up plot from a receive run folder
# ----------------------------------------------------------------------------
"""Plot the wake-up of one receive run.

Usage: python3 tools/plot_receive.py RUN_FOLDER OUTPUT.png "caption" [VDD]
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from potash import measure  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import receive_post  # noqa: E402


def main():
    folder, output, caption = sys.argv[1], sys.argv[2], sys.argv[3]
    vdd = float(sys.argv[4]) if len(sys.argv) > 4 else 1.2
    columns = measure.read_wrdata(os.path.join(folder, "receive.txt"), receive_post.WAKE_COLUMNS)
    reference = measure.read_wrdata(os.path.join(folder, "receive_ref.txt"),
                                    receive_post.REFERENCE_COLUMNS)
    finals = receive_post.figures(columns, reference, vdd)
    time = columns["time"]
    grid, _ = measure.resample(time, time, receive_post.STEP_S)

    def smooth(name):
        values = measure.moving_mean(grid, measure.resample(time, columns[name],
                                                            receive_post.STEP_S)[1],
                                     receive_post.SMOOTH_S)
        return values[0] * 1e9, values[1]

    # finals of the settled reference run, dashed
    figure, axes = plt.subplots(4, 1, figsize=(6.4, 6.4), sharex=True)
    t, lna = smooth("i_lna")
    axes[0].plot(t, lna * 1e3, label="wake")
    axes[0].axhline(finals["final_lna"] * 1e3, ls="--", color="C1", label="settled reference")
    axes[0].set_ylabel("LNA mA")
    axes[0].legend(fontsize=7, loc="lower right")
    t, mixer = smooth("i_mx")
    axes[1].plot(t, mixer * 1e3)
    axes[1].axhline(finals["final_mx"] * 1e3, ls="--", color="C1")
    axes[1].set_ylabel("mixer mA")
    axes[2].plot(time * 1e9, (columns["ifp"] + columns["ifn"]) / 2)
    axes[2].axhline(finals["final_cm"], ls="--", color="C1")
    axes[2].set_ylabel("output CM V")
    axes[3].plot(time * 1e9, columns["pd"], label="PD")
    axes[3].plot(time * 1e9, columns["rdy"], label="RDY")
    axes[3].set_ylabel("V")
    axes[3].set_xlabel("time (ns)")
    axes[3].legend(fontsize=7, loc="center right")
    figure.suptitle(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main()
