import argparse
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from promixcal.measure import MeasureError, Transfer, column, crossing, load, read_table, trim_levels, window_averages
from promixcal.records import CORNERS, compression_points, dies, figure as named, swept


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


# TRIM TRANSFER

def trim(root, target):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    codes = np.arange(-64, 64)
    for corner in CORNERS:
        levels = trim_levels(os.path.join(root, "trim", "spec", "trim", corner))
        dac = Transfer(levels)
        axis.plot(codes, [dac.predicted(code) * 1e3 for code in codes], label=corner, linewidth=1)
        measured = sorted(levels)
        axis.plot(measured, [levels[code] * 1e3 for code in measured], "k.", markersize=3)
    axis.set_xlabel("trim code")
    axis.set_ylabel("IF output (mV)")
    axis.set_title("trim transfer, LO running: lines from the bit weights, dots measured", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


# BAND

def band(root, target):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2))
    runs = swept(os.path.join(root, "band", "spec"), "conv", "rf_hz")
    for corner in CORNERS:
        points = sorted((frequency, named(values, "gain_db", f"conv {corner} {frequency:g}"))
                        for (name, frequency), values in runs.items() if name == corner)
        if not points:
            raise MeasureError(f"no band run at {corner}")
        axes[0].plot([f / 1e9 for f, _ in points], [g for _, g in points], "o-", label=corner, markersize=3)
        for axis, bench, name in ((axes[1], "lna_noise", "nf"), (axes[2], "lna_sp", "s11_mag")):
            table = read_table(os.path.join(root, bench, "spec", bench, corner, f"{bench}.dat"))
            axis.plot(column(table, "frequency") / 1e9, column(table, name), label=corner, linewidth=1)
    axes[0].axhline(14, color="0.5", linestyle="--", linewidth=1)
    axes[1].axhline(5, color="0.5", linestyle="--", linewidth=1)
    axes[2].axhline(-8, color="0.5", linestyle="--", linewidth=1)
    for axis, label in zip(axes, ("conversion gain, -50 dBm (dB)", "LNA noise figure (dB)", "S11 (dB)")):
        axis.set_xlabel("RF (GHz)")
        axis.set_ylabel(label)
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


# COMPRESSION

def compression(root, target):
    path = os.path.join(root, "model", "spec", "model", "tt", "model.json")
    try:
        with open(path) as handle:
            record = json.load(handle)
        curve = np.array(record["curve"], dtype=float)
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if curve.ndim != 2 or curve.shape[1] != 2 or len(curve) < 2:
        raise MeasureError(f"{path}: no compression curve")
    points = compression_points(os.path.join(root, "compression", "spec"))
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(curve[:, 0], curve[:, 1], label="model", linewidth=1.5)
    axis.plot([level for level, _ in points], [gain for _, gain in points], "ko", markersize=4,
              label="chain on transistors")
    axis.axvline(-30, color="0.5", linestyle="--", linewidth=1)
    axis.set_xlabel("RF input (dBm)")
    axis.set_ylabel("conversion gain at tt (dB)")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


# OFFSETS OVER THE DIES

def offsets(root, target):
    found, _ = dies(os.path.join(root, "mismatch", "spec"))
    numbers = sorted(found)
    figure, axes = plt.subplots(2, 1, figsize=(8, 4.5), sharex=True)
    axes[0].bar(numbers, [found[n]["offset_pre_mv"] for n in numbers], color="0.4")
    axes[0].set_ylabel("before trim (mV)")
    axes[1].bar(numbers, [found[n]["offset_mv"] for n in numbers], color="C0")
    axes[1].axhline(6, color="0.5", linestyle="--", linewidth=1)
    axes[1].set_ylabel("after trim (mV)")
    axes[1].set_xlabel("mismatch seed (model_offset at tt)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


# STABILITY

def stability(spec, target):
    table = read_table(os.path.join(spec, "lna_stability", "tt", "lna_stability.dat"))
    frequency = column(table, "frequency") / 1e9
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.semilogx(frequency, column(table, "mu"), label="mu", linewidth=1)
    axis.semilogx(frequency, column(table, "k"), label="K", linewidth=1)
    axis.axhline(1, color="0.5", linestyle="--", linewidth=1)
    axis.set_yscale("log")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("stability factor")
    axis.set_title("LNA with its package at tt, board side of Lg to the secondary", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


PLOTS = ("calibration", "trim", "band", "compression", "offsets", "stability")
SIGNOFF_PLOTS = ("calibration", "stability")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's curves, from a sign-off run and the longer records.")
    parser.add_argument("plots", nargs="*", help=f"the plots to make, of {', '.join(PLOTS)}; all when none is named")
    parser.add_argument("--spec", default="build/signoff/promixcal/spec", help="a sign-off run's spec folder")
    parser.add_argument("--records", default="build/records")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")
    os.makedirs(arguments.out, exist_ok=True)
    try:
        for name in arguments.plots or PLOTS:
            source = arguments.spec if name in SIGNOFF_PLOTS else arguments.records
            globals()[name](source, os.path.join(arguments.out, f"{name}.png"))
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
