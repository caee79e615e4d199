import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A waveform or setting that can't give a figure."""


# READING

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if len(header) < 2 or len(rows) < 2:
        raise MeasureError(f"{path}: no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return {name: data[:, column] for column, name in enumerate(header)}


def read_settings(path):
    """Lines of 'name value' that a deck echoed."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    settings = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected 'name value'")
            try:
                settings[fields[0]] = float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: {fields[1]!r} is no number") from None
    return settings


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise MeasureError(f"no vector {name}")


# SIGNALS

def uniform(time, value, start, stop, count):
    """Linear resampling onto count points from start, not reaching stop."""
    slack = 1e-3 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the record {time[0]:g} to {time[-1]:g} s")
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time, value)


def tone_amplitude(time, value, frequency, start, periods=1, points_per_period=2000):
    """Peak amplitude of the component at frequency over whole periods from start."""
    stop = start + periods / frequency
    count = int(periods * points_per_period)
    grid, samples = uniform(time, value, start, stop, count)
    phasor = np.sum(samples * np.exp(-2j * math.pi * frequency * grid)) * 2 / count
    return abs(phasor)


def window_mean(time, value, start, stop):
    """Time average over a window, by the trapezoid rule on the simulator's points."""
    slack = 1e-3 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return np.trapezoid(values, points) / (stop - start)


def crossing(time, value, level, rising=True, after=None):
    """First time value crosses level in the given direction, after a time."""
    start = 0 if after is None else np.searchsorted(time, after)
    for index in range(max(start, 1), len(time)):
        before, now = value[index - 1], value[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            share = (level - before) / (now - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def window_averages(time, value, starts, window):
    """Averages over windows of one length starting at each of starts."""
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    return (np.interp(starts + window, time, cumulative) - np.interp(starts, time, cumulative)) / window


def settle_time(time, value, tolerance, window=2e-9, tail=100e-9, step=0.1e-9):
    """Time after which the window average stays within tolerance of the tail mean.

    Returns (settle time, tail mean). The settle time is the end of the last
    window whose average lies outside the band.
    """
    end = time[-1]
    if end - time[0] < tail + window:
        raise MeasureError("record shorter than the settling tail")
    final = window_mean(time, value, end - tail, end)
    starts = np.arange(time[0], end - window, step)
    averages = window_averages(time, value, starts, window)
    outside = np.nonzero(np.abs(averages - final) > tolerance)[0]
    if len(outside) == 0:
        return time[0], final
    return starts[outside[-1]] + window, final


# TRIM

TRIM_CODES = (0, -1, 1, 2, 4, 8, 16, 32, -64, 63)


def code_bits(code):
    """Bits of a signed 7-bit code, bit 0 first."""
    if not -64 <= code <= 63:
        raise MeasureError(f"trim code {code} outside -64 to 63")
    return [(code >> bit) & 1 for bit in range(7)]


class Transfer:
    """The DAC's output at every code, by superposition of its single-bit levels."""

    def __init__(self, levels):
        missing = [code for code in TRIM_CODES if code not in levels]
        if missing:
            raise MeasureError(f"no level for codes {missing}")
        self.base = levels[0]
        self.weights = [levels[1 << bit] - self.base for bit in range(6)] + [levels[-64] - self.base]
        self.mean_step = abs(self.predicted(63) - self.predicted(-64)) / 127
        self.largest_step = max(abs(self.predicted(code + 1) - self.predicted(code)) for code in range(-64, 63))
        self.superposition_steps = max(abs(self.predicted(code) - levels[code]) for code in (63, -1)) / self.mean_step

    def predicted(self, code):
        return self.base + sum(weight for weight, bit in zip(self.weights, code_bits(code)) if bit)


def trim_figures(levels, agreement=0.5):
    """Step, ranges and offset before trim from the output at each code of TRIM_CODES.

    The bit weights come from the single-bit codes. The extremes 63 and -1
    must agree with the sum of the weights within agreement steps, or the
    weights can't stand for the codes between.
    """
    dac = Transfer(levels)
    for code in (63, -1):
        error = abs(dac.predicted(code) - levels[code])
        if error > agreement * dac.mean_step:
            raise MeasureError(f"code {code}: bit weights predict {dac.predicted(code):.6g} V, "
                               f"measured {levels[code]:.6g} V")
    zero = (levels[0] + levels[-1]) / 2
    mean_step = dac.mean_step
    return {
        "step_mv": dac.largest_step * 1e3,
        "range_pos_mv": abs(levels[63] - zero) * 1e3,
        "range_neg_mv": abs(levels[-64] - zero) * 1e3,
        "offset_pre_mv": abs(zero) * 1e3,
        "mean_step_mv": mean_step * 1e3,
    }


# BENCHES

def load(folder, name):
    """Settings, columns, time and differential IF output of a bench's run."""
    settings = read_settings(os.path.join(folder, f"{name}.txt"))
    table = read_table(os.path.join(folder, f"{name}.dat"))
    output = column(table, "v(if_p)") - column(table, "v(if_n)")
    return settings, table, column(table, "time"), output


def gain_db(amplitude, open_circuit):
    """IF amplitude over the RF voltage that the source puts on a matched input."""
    return 20 * math.log10(amplitude / (open_circuit / 2))


def power_dbm(amplitude, ohms=50.0):
    """Power of a sine of peak amplitude across a resistance, in dBm."""
    if amplitude <= 0:
        raise MeasureError("no tone to take the power of")
    return 10 * math.log10(amplitude ** 2 / (2 * ohms) / 1e-3)


def conv(folder):
    """Gain of the tone that the conv deck wrote, and the LO that reaches the RF source.

    The RF source's 50 ohm sits between the board side of Lg and a source that
    carries no LO, so the LO tone there is the power that the antenna takes in.
    """
    settings, table, time, output = load(folder, "conv")
    start, periods = settings["start"], int(settings["periods"])
    amplitude = tone_amplitude(time, output, settings["if_hz"], start, periods)
    window = periods / settings["if_hz"]
    lo_periods = settings["lo_hz"] * window
    if abs(lo_periods - round(lo_periods)) > 1e-6:
        raise MeasureError(f"the IF window holds {lo_periods:.4f} LO periods, not a whole number")
    leak = tone_amplitude(time, column(table, "v(xrf.port)"), settings["lo_hz"], start, int(round(lo_periods)),
                          points_per_period=64)
    return [("gain_db", gain_db(amplitude, settings["rf_oc"])), ("lo_leakage_dbm", power_dbm(leak))]


def trim_levels(folder):
    """Output at each code of TRIM_CODES from a trim run."""
    settings, _, time, output = load(folder, "trim")
    levels = {}
    for code in TRIM_CODES:
        key = f"code{code}"
        if key not in settings:
            raise MeasureError(f"no window for code {code}")
        start = settings[key]
        levels[code] = window_mean(time, output, start, start + settings["average"])
    return levels


def trim(folder):
    return list(trim_figures(trim_levels(folder)).items())


def core_trim(folder):
    """Step and ranges from the output at each code, one operating point a code."""
    settings = read_settings(os.path.join(folder, "core_trim.txt"))
    levels = {}
    for code in TRIM_CODES:
        key = f"code{code}"
        if key not in settings:
            raise MeasureError(f"no level for code {code}")
        levels[code] = settings[key]
    return list(trim_figures(levels).items())


def supply_current(settings, table, time, start, stop):
    """Mean supply current and mean current into the planted pulls, in A.

    A deck that plants its offset with pulls (pulled 1) must give the current
    into each, and the supply current leaves them out.
    """
    if "pulled" not in settings:
        raise MeasureError("the deck does not say whether it planted pulls")
    supply = abs(window_mean(time, column(table, "i(vdd)"), start, stop))
    pulls = 0.0
    if settings["pulled"]:
        for name in ("i(vpull_p)", "i(vpull_n)"):
            current = window_mean(time, column(table, name), start, stop)
            if current < 0:
                raise MeasureError(f"{name} is {current:.4g} A, out of the pull")
            pulls += current
    return supply - pulls, pulls


def calibration(settings, table, time, output):
    """Enable and done crossings and the figures of cal."""
    supply = settings["vdd"]
    enable = crossing(time, column(table, "v(en)"), supply / 2)
    done = crossing(time, column(table, "v(done)"), supply / 2, after=enable)
    settled, final = settle_time(time, output, 1e-3)
    end = time[-1]
    current, pulls = supply_current(settings, table, time, end - 100e-9, end)
    return enable, done, [("settle_us", (max(settled, done) - enable) * 1e6),
                          ("offset_mv", abs(final) * 1e3),
                          ("idd_ma", current * 1e3),
                          ("pull_ma", pulls * 1e3)]


def cal(folder):
    return calibration(*load(folder, "cal"))[2]


def held_code(table, supply, at):
    """Trim code on the pins at a time, two's complement."""
    bits = [np.interp(at, column(table, "time"), column(table, f"v(xdut.trim{bit})")) > supply / 2
            for bit in range(7)]
    return sum(1 << bit for bit in range(6) if bits[bit]) - (64 if bits[6] else 0)


def clock_stop(folder):
    """cal's figures, the code kept, and where the clock stopped.

    clock_low_after_done_ns runs from done to the clock's last falling edge. A
    run that stopped its clock must have done risen before that edge and must
    leave the clock low from no later than 100 ns after done; a running clock
    must run to the end.
    """
    settings, table, time, output = load(folder, "clock_stop")
    supply = settings["vdd"]
    _, done, figures = calibration(settings, table, time, output)
    clock = column(table, "v(clk)")
    high = clock > supply / 2
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if len(falls) == 0:
        raise MeasureError("the clock never fell")
    index = falls[-1]
    share = (clock[index] - supply / 2) / (clock[index] - clock[index + 1])
    last_fall = time[index] + share * (time[index + 1] - time[index])
    low = last_fall - done
    if "stopped" not in settings:
        raise MeasureError("the deck does not say whether it stopped the clock")
    if settings["stopped"]:
        if not 0 < low <= 100e-9 or high[-1]:
            raise MeasureError(f"clock last fell {low * 1e9:.1f} ns after done, not within 100 ns")
    elif time[-1] - last_fall > 50e-9:
        raise MeasureError(f"the running clock stopped {(time[-1] - last_fall) * 1e9:.1f} ns before the end")
    return figures + [("code", held_code(table, supply, time[-1])),
                      ("code_at_done", held_code(table, supply, done + 25e-9)),
                      ("done_us", done * 1e6),
                      ("clock_low_after_done_ns", low * 1e9)]


def whole(folder):
    """Gain over the last IF periods, once the search that the ramp started has ended."""
    settings, table, time, output = load(folder, "whole")
    tone = settings["tone"]
    done = crossing(time, column(table, "v(done)"), settings["vdd"] / 2)
    if done > tone:
        raise MeasureError(f"calibration done at {done * 1e6:.3f} us, after the tone started")
    frequency = settings["if_hz"]
    periods = int(settings["periods"])
    amplitude = tone_amplitude(time, output, frequency, time[-1] - periods / frequency, periods)
    return [("gain_db", gain_db(amplitude, settings["rf_oc"])),
            ("offset_mv", abs(window_mean(time, output, tone - 100e-9, tone)) * 1e3),
            ("done_us", done * 1e6),
            ("done_after_ramp_us", (done - settings["ramp"]) * 1e6)]


def ramp_cal(folder):
    """Offset and code that a search started during the supply ramp leaves.

    The offset is the mean over the last 100 ns of the run, which must end at
    least 300 ns after done.
    """
    settings, table, time, output = load(folder, "ramp_cal")
    supply = settings["vdd"]
    done = crossing(time, column(table, "v(done)"), supply / 2)
    ready = crossing(time, column(table, "v(xdut.bias_ready)"), supply / 2)
    end = time[-1]
    if end - done < 300e-9:
        raise MeasureError(f"done at {done * 1e6:.3f} us, less than 300 ns before the end")
    return [("offset_mv", abs(window_mean(time, output, end - 100e-9, end)) * 1e3),
            ("code", held_code(table, supply, end)),
            ("ready_after_ramp_us", (ready - settings["ramp_end"]) * 1e6),
            ("done_after_ramp_us", (done - settings["ramp_end"]) * 1e6)]


BENCHES = {"conv": conv, "trim": trim, "core_trim": core_trim, "cal": cal, "clock_stop": clock_stop,
           "whole": whole, "ramp_cal": ramp_cal}


def print_figures(bench, figures):
    """Every figure as 'name = number', or exit status 1 at the first that is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{bench}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a bench's figures from its run folder.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        figures = BENCHES[arguments.bench](arguments.folder)
    except MeasureError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
