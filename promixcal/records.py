"""Tables of the longer records: gain over the band, the chain's compression, 100 mismatch dies, the clock
stopped after done, the whole circuit at each corner and the search after supply ramps of every speed."""
import glob
import math
import os
import re
import statistics

from promixcal import crossings
from promixcal.measure import MeasureError
from promixcal.runs import figures, print_table, run_date

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
OFFSET_LIMIT_MV = 6.0


def swept(spec, bench, parameter):
    """{(corner, value): figures} of a bench run with --at parameter=..."""
    found = {}
    pattern = re.compile(rf"^(.+)_{parameter}_([-+0-9.eE]+)$")
    for folder in sorted(glob.glob(os.path.join(spec, bench, "*"))):
        match = pattern.match(os.path.basename(folder))
        if not match or not os.path.isdir(folder):
            continue
        found[(match.group(1), float(match.group(2)))] = figures(folder)
    if not found:
        raise MeasureError(f"no {bench} runs swept over {parameter} under {spec}")
    return found


def figure(values, name, where):
    if name not in values:
        raise MeasureError(f"{where}: no {name}")
    return values[name]


# COMPRESSION

def available_dbm(open_circuit_peak):
    """Power that a 50 ohm source of this open-circuit peak gives a matched load."""
    if open_circuit_peak <= 0:
        raise MeasureError(f"source amplitude {open_circuit_peak} is not positive")
    return 10 * math.log10((open_circuit_peak / 2) ** 2 / (2 * 50) / 1e-3)


def input_p1db(levels_dbm, gains_db):
    """Input power at which the gain has fallen 1 dB below that of the lowest level.

    Linear between the points on either side, None when the highest level
    has not reached it.
    """
    if len(levels_dbm) != len(gains_db) or len(levels_dbm) < 2:
        raise MeasureError("a compression curve needs two or more levels, each with its gain")
    points = sorted(zip(levels_dbm, gains_db))
    reference = points[0][1]
    for (low, low_gain), (high, high_gain) in zip(points, points[1:]):
        if reference - high_gain >= 1:
            drop_low, drop_high = reference - low_gain, reference - high_gain
            return low + (high - low) * (1 - drop_low) / (drop_high - drop_low)
    return None


def compression_points(spec):
    runs = swept(spec, "conv", "rf_oc")
    points = sorted((available_dbm(level), figure(values, "gain_db", f"conv at {level}"))
                    for (corner, level), values in runs.items() if corner == "tt")
    if not points:
        raise MeasureError("no compression run at tt")
    return points


def model_p1db(root):
    return figure(figures(os.path.join(root, "model", "spec", "model", "tt")), "ip1db_dbm", "model at tt")


# MISMATCH

DIE_FIGURES = ("offset_pre_mv", "offset_mv", "comparator_offset_mv", "range_margin_mv", "step_mv", "code")


def last_line(folder):
    try:
        with open(os.path.join(folder, "command.log")) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError:
        return "no log"
    return lines[-1] if lines else "empty log"


def dies(spec):
    """Figures of each die that gave all of them, and the last log line of each that did not."""
    found, failed = {}, {}
    for folder in glob.glob(os.path.join(spec, "model_offset", "tt_sample_*")):
        number = int(re.search(r"_sample_(\d+)$", folder).group(1))
        values = figures(folder)
        if all(name in values for name in DIE_FIGURES):
            found[number] = values
        else:
            failed[number] = last_line(folder)
    if not found:
        raise MeasureError(f"no model_offset sample with its figures under {spec}")
    return found, failed


def mismatch_summary(found):
    offsets = {number: values["offset_mv"] for number, values in found.items()}
    worst = max(offsets, key=offsets.get)
    comparator = [values["comparator_offset_mv"] for values in found.values()]
    return {
        "dies": len(found),
        "worst_offset_mv": offsets[worst],
        "worst_die": worst,
        "mean_offset_mv": statistics.fmean(offsets.values()),
        "over_limit": sum(1 for value in offsets.values() if value > OFFSET_LIMIT_MV),
        "pre_low_mv": min(values["offset_pre_mv"] for values in found.values()),
        "pre_high_mv": max(values["offset_pre_mv"] for values in found.values()),
        "pre_sigma_mv": statistics.pstdev(values["offset_pre_mv"] for values in found.values()),
        "comparator_sigma_mv": statistics.pstdev(comparator) if len(comparator) > 1 else float("nan"),
        "least_margin_mv": min(values["range_margin_mv"] for values in found.values()),
        "step_low_mv": min(values["step_mv"] for values in found.values()),
        "step_high_mv": max(values["step_mv"] for values in found.values()),
    }


# CLOCK STOPPED AFTER DONE

CLOCK_FIGURES = ("code", "offset_mv", "clock_low_after_done_ns")


def clock_stop_rows(spec):
    """(corner, running, stopped) at each corner run, tt among them, each the figures of one clock_stop run."""
    runs = swept(spec, "clock_stop", "stopped")
    strays = sorted({corner for corner, _ in runs} - set(CORNERS))
    if strays:
        raise MeasureError(f"clock_stop run at corners that the table does not know: {strays}")
    corners = [corner for corner in CORNERS if any(run == corner for run, _ in runs)]
    if "tt" not in corners:
        raise MeasureError("clock_stop was not run at tt")
    rows = []
    for corner in corners:
        pair = []
        for stopped in (0.0, 1.0):
            where = f"clock_stop at {corner} with stopped={stopped:g}"
            if (corner, stopped) not in runs:
                raise MeasureError(f"{where}: not run")
            pair.append({name: figure(runs[(corner, stopped)], name, where) for name in CLOCK_FIGURES})
        rows.append((corner, *pair))
    return rows


# WHOLE CIRCUIT

WHOLE_FIGURES = ("gain_db", "offset_mv", "done_after_ramp_us")


def whole_rows(spec):
    """(corner, figures) of the whole-circuit run at each corner."""
    rows = []
    for corner in CORNERS:
        folder = os.path.join(spec, "whole_corners", corner)
        if not os.path.isdir(folder):
            raise MeasureError(f"whole_corners was not run at {corner}")
        values = figures(folder)
        rows.append((corner, {name: figure(values, name, f"whole_corners at {corner}") for name in WHOLE_FIGURES}))
    return rows


# SUPPLY RAMPS

RAMP_FIGURES = ("offset_mv", "done_us")


def ramp_rows(specs):
    """The ramps run, and (corner, {ramp: figures}) for every locked corner and crossing, each of one startup run."""
    runs = {}
    for spec in specs:
        runs.update(swept(spec, "startup", "ramp"))
    corners = list(CORNERS) + crossings.CORNERS
    strays = sorted({corner for corner, _ in runs} - set(corners))
    if strays:
        raise MeasureError(f"startup run at corners that the table does not know: {strays}")
    ramps = sorted({ramp for _, ramp in runs})
    rows = []
    for corner in corners:
        cells = {}
        for ramp in ramps:
            where = f"startup at {corner} with a {ramp:g} s ramp"
            if (corner, ramp) not in runs:
                raise MeasureError(f"{where}: not run")
            cells[ramp] = {name: figure(runs[(corner, ramp)], name, where) for name in RAMP_FIGURES}
        rows.append((corner, cells))
    return ramps, rows


def ramp_label(seconds):
    for unit, scale in (("us", 1e-6), ("ns", 1e-9)):
        if seconds >= scale:
            return f"{seconds / scale:g} {unit}"
    raise MeasureError(f"ramp of {seconds:g} s is shorter than 1 ns")


# TABLE

def table(root):
    lines = ["# Longer records", "",
             "Generated by promixcal/records.py (`make records`) from the run folders under build/records.", ""]

    band_spec = os.path.join(root, "band", "spec")
    band = swept(band_spec, "conv", "rf_hz")
    frequencies = sorted({frequency for _, frequency in band})
    lines += [f"Gain over the band: `make band`, run {run_date(band_spec)}, extracted LNA and core, -50 dBm,",
              "LO 5 MHz below RF, trim at code 0. Conversion gain in dB.", "",
              "| corner | " + " | ".join(f"{frequency / 1e9:.3f} GHz" for frequency in frequencies) + " |",
              "|---|" + "---|" * len(frequencies)]
    for corner in CORNERS:
        cells = [f"{figure(band[(corner, frequency)], 'gain_db', f'conv {corner} {frequency}'):.2f}"
                 if (corner, frequency) in band else "not run" for frequency in frequencies]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines.append("")

    lines += ["S11 and the noise figure over 2.40 to 2.50 GHz: lna_sp and lna_noise in the same target.", "",
              "| worst in band | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for bench, name, label in (("lna_sp", "s11_db", "S11 (dB)"), ("lna_noise", "nf_db", "noise figure (dB)")):
        cells = []
        for corner in CORNERS:
            folder = os.path.join(root, bench, "spec", bench, corner)
            cells.append(f"{figure(figures(folder), name, f'{bench} {corner}'):.2f}"
                         if os.path.isdir(folder) else "not run")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("")

    compression_spec = os.path.join(root, "compression", "spec")
    points = compression_points(compression_spec)
    p1db = input_p1db([level for level, _ in points], [gain for _, gain in points])
    lines += [f"Compression of the chain at tt: `make compression`, run {run_date(compression_spec)},",
              "extracted LNA and core, trim at code 0.", "",
              "| input (dBm) | " + " | ".join(f"{level:.1f}" for level, _ in points) + " |",
              "|---|" + "---|" * len(points),
              "| gain (dB) | " + " | ".join(f"{gain:.2f}" for _, gain in points) + " |", "",
              (f"The gain falls 1 dB below its -50 dBm value at {p1db:.1f} dBm (linear between points)."
               if p1db is not None else
               f"The gain has not fallen 1 dB by {points[-1][0]:.1f} dBm, the highest level run."),
              f"The model bench at tt in the same target puts the model's own point at {model_p1db(root):.1f} dBm.",
              ""]

    mismatch_spec = os.path.join(root, "mismatch", "spec")
    found, failed = dies(mismatch_spec)
    summary = mismatch_summary(found)
    lines += [f"Offset after trim over {summary['dies'] + len(failed)} mismatch dies: `make mismatch-100`,",
              f"run {run_date(mismatch_spec)}, model_offset at tt, extracted LNA and core.", "",
              "| figure | value |", "|---|---|",
              f"| offset after trim, worst (mV) | {summary['worst_offset_mv']:.2f} (die {summary['worst_die']}) |",
              f"| offset after trim, mean (mV) | {summary['mean_offset_mv']:.2f} |",
              f"| dies over the specification's 6 mV | {summary['over_limit']} |",
              f"| offset before trim (mV) | {summary['pre_low_mv']:.1f} to {summary['pre_high_mv']:.1f}, "
              f"sigma {summary['pre_sigma_mv']:.1f} |",
              f"| comparator offset, sigma (mV) | {summary['comparator_sigma_mv']:.2f} |",
              f"| trim step with the LO running (mV) | {summary['step_low_mv']:.2f} to {summary['step_high_mv']:.2f} |",
              f"| range left beyond the offset before trim, least (mV) | {summary['least_margin_mv']:.1f} |",
              f"| dies that gave no figure | {len(failed)} |", ""]
    lines += [f"- die {number}: {reason}" for number, reason in sorted(failed.items())]
    if failed:
        lines.append("")

    clock_spec = os.path.join(root, "clock_stop", "spec")
    lines += [f"Calibration with the clock stopped after done: `make clock-stop`, run {run_date(clock_spec)},",
              "clock_stop, extracted LNA and core, the planted offset of cal. The clock makes its last",
              "pulse after done and then stays low. Every figure is read over the last 100 ns of the run,",
              "which ends 1.1 us after en. The same deck with the clock running on gives the other columns.", "",
              "| corner | code, clock running | code, clock stopped | offset, clock running (mV) "
              "| offset, clock stopped (mV) | clock low from done plus (ns) |",
              "|---|---|---|---|---|---|"]
    for corner, running, stopped in clock_stop_rows(clock_spec):
        lines.append(f"| {corner} | {running['code']:.0f} | {stopped['code']:.0f} | {running['offset_mv']:.2f} "
                     f"| {stopped['offset_mv']:.2f} | {stopped['clock_low_after_done_ns']:.1f} |")
    lines.append("")

    whole_spec = os.path.join(root, "whole", "spec")
    lines += [f"The whole circuit at each corner: `make whole-corners`, run {run_date(whole_spec)}, extracted LNA and core.",
              "A 1 us supply ramp with en high, the search, then the -50 dBm tone.", "",
              "| corner | conversion gain (dB) | offset before the tone (mV) | ramp end to done (us) |",
              "|---|---|---|---|"]
    for corner, values in whole_rows(whole_spec):
        lines.append(f"| {corner} | {values['gain_db']:.2f} | {values['offset_mv']:.2f} "
                     f"| {values['done_after_ramp_us']:.3f} |")
    lines.append("")

    ramp_specs = [os.path.join(root, "ramps", "spec"), os.path.join(root, "ramps_crossed", "spec")]
    ramps, rows = ramp_rows(ramp_specs)
    lines += [f"The search after supply ramps of every speed: `make ramps`, run {run_date(ramp_specs[0])}, startup at",
              "every locked corner and crossing, extracted LNA and core, LO off, en high from the start and",
              "-45 uA planted between the quad's load nodes. Each cell is the offset after trim at full supply",
              "in mV, then the time from the end of the ramp to done in us (negative: done before the ramp",
              "ends).", "",
              "| corner | " + " | ".join(ramp_label(ramp) for ramp in ramps) + " |",
              "|---|" + "---|" * len(ramps)]
    for corner, cells in rows:
        lines.append(f"| {corner} | " + " | ".join(f"{cells[ramp]['offset_mv']:.2f} ({cells[ramp]['done_us']:.2f})"
                                                   for ramp in ramps) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    return print_table("records", "Tables of the longer records (make band, compression, transfer, mismatch-100, "
                       "clock-stop, whole-corners, ramps).",
                       "build/records", table, argv)


if __name__ == "__main__":
    raise SystemExit(main())
