import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from promixcal.measure import MeasureError, column, crossing, load, window_averages

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def smoothed(time, value, step=2e-9):
    """2 ns averages, which take out the LO ripple and keep the files small."""
    grid = np.arange(time[0], time[-1] - step, step)
    return grid + step / 2, window_averages(time, value, grid, step)


# CALIBRATION

def calibration(spec, target):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), sharex=True)
    for column_index, bench in enumerate(("cal", "cal_neg")):
        for corner in CORNERS:
            settings, table, time, output = load(os.path.join(spec, bench, corner), "cal")
            enable = crossing(time, column(table, "v(en)"), settings["vdd"] / 2)
            x, y = smoothed(time, output)
            for row in (0, 1):
                axes[row][column_index].plot((x - enable) * 1e6, y * 1e3, label=corner, linewidth=1)
        axes[0][column_index].set_title(f"{bench}: planted offset {'negative' if bench == 'cal' else 'positive'}")
        axes[1][column_index].set_ylim(-8, 8)
        axes[1][column_index].axhspan(-6, 6, color="0.9", zorder=0)
        axes[1][column_index].set_xlabel("time from en (us)")
    for row, label in ((0, "IF offset (mV)"), (1, "IF offset, zoomed (mV)")):
        axes[row][0].set_ylabel(label)
    axes[0][0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


# TRIM

def trim(spec, target):
    figure, axis = plt.subplots(figsize=(8, 3.5))
    for corner in CORNERS:
        _, _, time, output = load(os.path.join(spec, "trim", corner), "trim")
        x, y = smoothed(time, output)
        axis.plot(x * 1e6, y * 1e3, label=corner, linewidth=1)
    axis.set_xlabel("time (us); codes 0, 1, 2, 4, 8, 16, 32, 63, -1, -64 in 100 ns slots from 0.3 us")
    axis.set_ylabel("IF output (mV)")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the calibration and trim runs of a sign-off run.")
    parser.add_argument("--spec", default="build/signoff/promixcal/spec")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    os.makedirs(arguments.out, exist_ok=True)
    try:
        calibration(arguments.spec, os.path.join(arguments.out, "calibration.png"))
        trim(arguments.spec, os.path.join(arguments.out, "trim.png"))
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
