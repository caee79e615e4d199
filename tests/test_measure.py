import math
import os

import numpy as np
import pytest

from promixcal import measure
from promixcal.measure import MeasureError


def uneven_time(stop, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / np.sum(steps)


# TONE

def test_tone_amplitude_picks_the_if_tone_out_of_lo_feedthrough():
    time = uneven_time(400e-9, 40000)
    value = 0.3 + 12e-3 * np.sin(2 * math.pi * 5e6 * time + 0.4) + 50e-3 * np.sin(2 * math.pi * 2.445e9 * time)
    amplitude = measure.tone_amplitude(time, value, 5e6, 0.0, periods=2)
    assert amplitude == pytest.approx(12e-3, rel=0.01)


def test_tone_amplitude_of_a_doubled_tone_doubles():
    time = uneven_time(200e-9, 20000)
    single = measure.tone_amplitude(time, 1e-3 * np.cos(2 * math.pi * 5e6 * time), 5e6, 0.0)
    double = measure.tone_amplitude(time, 2e-3 * np.cos(2 * math.pi * 5e6 * time), 5e6, 0.0)
    assert double / single == pytest.approx(2, rel=0.01)


def test_tone_window_outside_the_record_fails():
    time = np.linspace(0, 100e-9, 1000)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, np.zeros_like(time), 5e6, 0.0)


# CROSSING AND SETTLING

def test_crossing_tells_rising_from_falling():
    time = np.linspace(0, 100e-9, 1001)
    value = np.where((time > 20e-9) & (time < 60e-9), 1.8, 0.0)
    assert measure.crossing(time, value, 0.9) == pytest.approx(20.05e-9, abs=0.1e-9)
    assert measure.crossing(time, value, 0.9, rising=False) == pytest.approx(60.05e-9, abs=0.1e-9)


def test_crossing_that_never_happens_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        measure.crossing(time, np.zeros_like(time), 0.9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(sign):
    # 50 mV decaying with 10 ns from 100 ns reaches 1 mV after 10 ns ln 50 = 39.1 ns
    time = np.linspace(0, 600e-9, 60001)
    value = 4e-3 + sign * 50e-3 * np.exp(-np.clip(time - 100e-9, 0, None) / 10e-9) * (time >= 100e-9)
    settled, final = measure.settle_time(time, value, 1e-3)
    assert final == pytest.approx(4e-3, abs=1e-5)
    assert settled == pytest.approx(100e-9 + 39.1e-9 + 1e-9, abs=1.5e-9)


def test_settle_time_sees_a_late_glitch():
    time = np.linspace(0, 600e-9, 60001)
    value = np.where((time > 400e-9) & (time < 410e-9), 5e-3, 0.0)
    settled, _ = measure.settle_time(time, value, 1e-3)
    # the 2 ns average still holds more than 1 mV of it until 411.6 ns
    assert settled == pytest.approx(411.6e-9, abs=0.2e-9)


def test_settle_time_needs_a_tail():
    time = np.linspace(0, 50e-9, 100)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.zeros_like(time), 1e-3)


# TRIM

def ideal_levels(step, offset, weights=None):
    weights = weights or [step * (1 << bit) for bit in range(6)] + [-64 * step]
    levels = {}
    for code in measure.TRIM_CODES:
        bits = measure.code_bits(code)
        levels[code] = offset - step / 2 - sum(w for w, b in zip(weights, bits) if b)
    return levels


def test_trim_figures_of_an_ideal_dac():
    figures = measure.trim_figures(ideal_levels(2.1e-3, 13e-3))
    assert figures["step_mv"] == pytest.approx(2.1, rel=1e-6)
    assert figures["range_pos_mv"] == pytest.approx(63.5 * 2.1, rel=1e-6)
    assert figures["range_neg_mv"] == pytest.approx(63.5 * 2.1, rel=1e-6)
    assert figures["offset_pre_mv"] == pytest.approx(13, rel=1e-6)


def test_trim_offset_is_a_magnitude():
    figures = measure.trim_figures(ideal_levels(2.1e-3, -13e-3))
    assert figures["offset_pre_mv"] == pytest.approx(13, rel=1e-6)


@pytest.mark.parametrize("heavy", [4, 5])
def test_trim_step_is_the_worst_carry(heavy):
    # one heavy bit makes the carry into it the largest step, whichever it is
    step = 2e-3
    weights = [step * (1 << bit) for bit in range(6)] + [-64 * step]
    weights[heavy] += 1.5e-3 if heavy == 4 else 2.5e-3
    figures = measure.trim_figures(ideal_levels(step, 0, weights), agreement=3)
    assert figures["step_mv"] == pytest.approx(2 + (1.5 if heavy == 4 else 2.5), rel=1e-6)


def test_trim_reversed_bit_gives_a_large_step():
    step = 2e-3
    weights = [step * (1 << bit) for bit in range(6)] + [-64 * step]
    weights[5] = -weights[5]
    figures = measure.trim_figures(ideal_levels(step, 0, weights), agreement=100)
    assert figures["step_mv"] > 60


def test_trim_extremes_that_disagree_with_the_weights_fail():
    levels = ideal_levels(2.1e-3, 0)
    levels[63] += 5e-3
    with pytest.raises(MeasureError):
        measure.trim_figures(levels)


def test_trim_missing_code_fails():
    levels = ideal_levels(2.1e-3, 0)
    del levels[-64]
    with pytest.raises(MeasureError):
        measure.trim_figures(levels)


def test_code_bits_are_twos_complement():
    assert measure.code_bits(-1) == [1] * 7
    assert measure.code_bits(-64) == [0] * 6 + [1]
    assert measure.code_bits(63) == [1] * 6 + [0]
    with pytest.raises(MeasureError):
        measure.code_bits(64)


# FILES

def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def conv_record(path, leak_dbm=-60.0, rf_tone=2e-3, lo_hz=2.445e9):
    """A conv run with a 22 dB IF tone and an LO tone of leak_dbm at the port beside the RF tone."""
    time = uneven_time(600e-9, 60000)
    amplitude = 10 ** (22 / 20) * 2e-3 / 2
    leak = math.sqrt(2 * 50 * 1e-3 * 10 ** (leak_dbm / 10))
    port = rf_tone * np.sin(2 * math.pi * (lo_hz + 5e6) * time) + leak * np.cos(2 * math.pi * lo_hz * time + 0.3)
    write_table(path / "conv.dat", ["time", "v(if_p)", "v(if_n)", "v(xrf.port)"],
                [time, 1.2 + amplitude / 2 * np.sin(2 * math.pi * 5e6 * time),
                 1.2 - amplitude / 2 * np.sin(2 * math.pi * 5e6 * time), port])
    (path / "conv.txt").write_text(f"rf_oc 0.002\nif_hz 5e6\nstart 200e-9\nperiods 2\nlo_hz {lo_hz:g}\n")


def test_conv_end_to_end(tmp_path):
    conv_record(tmp_path)
    values = dict(measure.conv(str(tmp_path)))
    assert values["gain_db"] == pytest.approx(22, abs=0.05)
    assert values["lo_leakage_dbm"] == pytest.approx(-60, abs=0.1)


def test_lo_leakage_tells_the_lo_from_the_rf_tone(tmp_path):
    # 3 dB more leakage reads 3 dB more, with an RF tone 20 dB above it 5 MHz away
    conv_record(tmp_path, leak_dbm=-57.0, rf_tone=20e-3)
    assert dict(measure.conv(str(tmp_path)))["lo_leakage_dbm"] == pytest.approx(-57, abs=0.1)


def test_lo_leakage_needs_whole_lo_periods(tmp_path):
    conv_record(tmp_path, lo_hz=2.4451e9)
    with pytest.raises(MeasureError):
        measure.conv(str(tmp_path))


def test_conv_without_the_port_fails(tmp_path):
    conv_record(tmp_path)
    text = (tmp_path / "conv.dat").read_text().splitlines()
    (tmp_path / "conv.dat").write_text("\n".join(" ".join(line.split()[:3]) for line in text) + "\n")
    with pytest.raises(MeasureError):
        measure.conv(str(tmp_path))


def write_cal(folder, supply_a=-7.5e-3, pulls_a=None):
    """A calibration run: done at 1.2 us, 3 mV left, and the pulls' currents when given."""
    time = np.linspace(0, 1.7e-6, 17001)
    enable, done = 313.7e-9, 1.2e-6
    output = 3e-3 + 40e-3 * np.exp(-np.clip(time - 1.0e-6, 0, None) / 5e-9)
    names = ["time", "v(if_p)", "v(if_n)", "v(en)", "v(done)", "i(vdd)"]
    columns = [time, 1.2 + output, np.full_like(time, 1.2), 1.8 * (time > enable),
               1.8 * (time > done), np.full_like(time, supply_a)]
    if pulls_a is not None:
        names += ["i(vpull_p)", "i(vpull_n)"]
        columns += [np.full_like(time, current) for current in pulls_a]
    write_table(folder / "cal.dat", names, columns)
    (folder / "cal.txt").write_text(f"vdd 1.8\npulled {0 if pulls_a is None else 1}\n")
    return enable, done


def test_cal_end_to_end(tmp_path):
    enable, done = write_cal(tmp_path)
    values = dict(measure.cal(str(tmp_path)))
    assert values["settle_us"] == pytest.approx((done - enable) * 1e6, abs=0.01)
    assert values["offset_mv"] == pytest.approx(3, abs=0.01)
    assert values["idd_ma"] == pytest.approx(7.5, abs=0.01)
    assert values["pull_ma"] == 0


@pytest.mark.parametrize("pulls_a", [(0.104e-3, 0.013e-3), (0.013e-3, 0.104e-3)])
def test_cal_supply_current_leaves_out_the_pulls(tmp_path, pulls_a):
    # 7.617 mA from the supply, 0.117 mA of it into the pulls
    write_cal(tmp_path, supply_a=-7.617e-3, pulls_a=pulls_a)
    values = dict(measure.cal(str(tmp_path)))
    assert values["idd_ma"] == pytest.approx(7.5, abs=1e-6)
    assert values["pull_ma"] == pytest.approx(0.117, abs=1e-6)


def test_cal_pull_current_of_the_wrong_sign_fails(tmp_path):
    write_cal(tmp_path, supply_a=-7.617e-3, pulls_a=(-0.104e-3, 0.013e-3))
    with pytest.raises(MeasureError):
        measure.cal(str(tmp_path))


def test_cal_with_pulls_but_no_pull_currents_fails(tmp_path):
    write_cal(tmp_path)
    (tmp_path / "cal.txt").write_text("vdd 1.8\npulled 1\n")
    with pytest.raises(MeasureError):
        measure.cal(str(tmp_path))


def test_cal_that_does_not_say_whether_it_pulled_fails(tmp_path):
    write_cal(tmp_path)
    (tmp_path / "cal.txt").write_text("vdd 1.8\n")
    with pytest.raises(MeasureError):
        measure.cal(str(tmp_path))


def test_garbled_table_fails(tmp_path):
    (tmp_path / "conv.dat").write_text("time v(if_p) v(if_n) v(xrf.port)\n0 1 1 0\n1e-9 1 nan-ish 0\n")
    (tmp_path / "conv.txt").write_text("rf_oc 0.002\nif_hz 5e6\nstart 200e-9\nperiods 2\nlo_hz 2.445e9\n")
    with pytest.raises(MeasureError):
        measure.conv(str(tmp_path))


def test_missing_files_fail(tmp_path):
    for bench in ("conv", "trim", "core_trim", "cal", "clock_stop", "whole", "ramp_cal"):
        with pytest.raises(MeasureError):
            measure.BENCHES[bench](str(tmp_path))


def test_command_line_exits_non_zero_on_a_missing_run(tmp_path, capsys):
    assert measure.main(["conv", "--folder", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def write_clock_stop(folder, stopped, last_fall, code=-25):
    """cal's run with the trim pins at code and the clock falling last at last_fall."""
    time = np.linspace(0, 1.4137e-6, 28275)
    enable, done = 113.7e-9, 1.0003e-6
    output = 0.4e-3 + 40e-3 * np.exp(-np.clip(time - 0.95e-6, 0, None) / 5e-9)
    phase = np.mod(time, 50e-9)
    clock = 1.8 * ((phase > 0.5e-9) & (phase < 25.5e-9) & (time < last_fall))
    bits = [(code >> bit) & 1 for bit in range(7)]
    names = ["time", "v(if_p)", "v(if_n)", "v(en)", "v(done)", "v(clk)", "i(vdd)", "i(vpull_p)", "i(vpull_n)"]
    columns = [time, 1.2 + output, np.full_like(time, 1.2), 1.8 * (time > enable), 1.8 * (time > done), clock,
               np.full_like(time, -7.617e-3), np.full_like(time, 0.104e-3), np.full_like(time, 0.013e-3)]
    names += [f"v(xdut.trim{bit})" for bit in range(7)]
    columns += [1.8 * bits[bit] * (time > 0.4e-6) for bit in range(7)]
    write_table(folder / "clock_stop.dat", names, columns)
    (folder / "clock_stop.txt").write_text(f"vdd 1.8\npulled 1\nstopped {stopped}\n")
    return done


@pytest.mark.parametrize("code", [-25, 19])
def test_clock_stop_reads_the_code_and_where_the_clock_stopped(tmp_path, code):
    done = write_clock_stop(tmp_path, 1, last_fall=1.076e-6, code=code)
    figures = dict(measure.clock_stop(str(tmp_path)))
    assert figures["code"] == code
    assert figures["code_at_done"] == code
    assert figures["offset_mv"] == pytest.approx(0.4, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(7.5, abs=1e-6)
    assert figures["done_us"] == pytest.approx(done * 1e6, abs=1e-3)
    assert figures["clock_low_after_done_ns"] == pytest.approx(75.2, abs=0.1)


@pytest.mark.parametrize("stopped, last_fall", [
    (1, 1.126e-6),      # stopped too late after done
    (1, 0.976e-6),      # stopped before done
    (0, 1.076e-6),      # a running clock that stopped
])
def test_clock_in_the_wrong_place_fails(tmp_path, stopped, last_fall):
    write_clock_stop(tmp_path, stopped, last_fall=last_fall)
    with pytest.raises(MeasureError):
        measure.clock_stop(str(tmp_path))


def test_running_clock_runs_to_the_end(tmp_path):
    write_clock_stop(tmp_path, 0, last_fall=2e-6)
    assert dict(measure.clock_stop(str(tmp_path)))["code"] == -25


def write_whole(folder, done):
    time = uneven_time(4.2e-6, 200000)
    amplitude = 10 ** (23 / 20) * 1e-3
    tone = 3.6e-6
    signal = 2e-3 + amplitude / 2 * np.sin(2 * math.pi * 5e6 * time) * (time > tone)
    write_table(folder / "whole.dat", ["time", "v(if_p)", "v(if_n)", "v(done)"],
                [time, 1.2 + signal, 1.2 - signal, 1.8 * (time > done)])
    (folder / "whole.txt").write_text(f"vdd 1.8\nramp 1e-6\ntone {tone}\nrf_oc 0.002\nif_hz 5e6\nperiods 2\n")


def test_whole_end_to_end(tmp_path):
    write_whole(tmp_path, done=3.0e-6)
    figures = dict(measure.whole(str(tmp_path)))
    assert figures["gain_db"] == pytest.approx(23, abs=0.05)
    assert figures["offset_mv"] == pytest.approx(4, abs=0.01)
    assert figures["done_us"] == pytest.approx(3.0, abs=0.001)
    assert figures["done_after_ramp_us"] == pytest.approx(2.0, abs=0.001)


def test_whole_fails_when_the_search_ends_after_the_tone(tmp_path):
    write_whole(tmp_path, done=3.7e-6)
    with pytest.raises(MeasureError):
        measure.whole(str(tmp_path))


def write_ramp_cal(folder, done, end=None, code=-46, offset=0.7e-3):
    """A search that a ramp ending at 110 ns started: bias_ready at 1.4 us, code held from done."""
    end = done + 300e-9 if end is None else end
    time = uneven_time(end, 40000)
    settle = offset + 80e-3 * np.exp(-np.clip(time - done, 0, None) / 10e-9) * (time < done + 50e-9)
    bits = [(code >> bit) & 1 for bit in range(7)]
    names = ["time", "v(if_p)", "v(if_n)", "v(done)", "v(xdut.bias_ready)", "v(xdut.xfront.ib_dac)"]
    names += [f"v(xdut.trim{bit})" for bit in range(7)]
    columns = [time, 1.2 - settle / 2, 1.2 + settle / 2, 1.62 * (time > done), 1.62 * (time > 1.51e-6),
               np.full_like(time, 0.93)]
    columns += [1.62 * bits[bit] * (time > done - 50e-9) for bit in range(7)]
    write_table(folder / "ramp_cal.dat", names, columns)
    (folder / "ramp_cal.txt").write_text("vdd 1.62\nramp_end 110e-9\n")


@pytest.mark.parametrize("code", [-46, 21])
def test_ramp_cal_end_to_end(tmp_path, code):
    write_ramp_cal(tmp_path, done=2.3e-6, code=code)
    figures = dict(measure.ramp_cal(str(tmp_path)))
    assert figures["offset_mv"] == pytest.approx(0.7, abs=0.01)
    assert figures["code"] == code
    assert figures["ready_after_ramp_us"] == pytest.approx(1.4, abs=1e-3)
    assert figures["done_after_ramp_us"] == pytest.approx(2.19, abs=1e-3)


def test_ramp_cal_that_ends_too_soon_after_done_fails(tmp_path):
    write_ramp_cal(tmp_path, done=2.3e-6, end=2.5e-6)
    with pytest.raises(MeasureError):
        measure.ramp_cal(str(tmp_path))


def test_ramp_cal_without_done_fails(tmp_path):
    write_ramp_cal(tmp_path, done=3e-6, end=2.9e-6)
    with pytest.raises(MeasureError):
        measure.ramp_cal(str(tmp_path))


def test_figures_print_as_name_and_number(capsys):
    assert measure.print_figures("conv", {"gain_db": 25.2589, "code": -9}) == 0
    assert capsys.readouterr().out == "gain_db = 25.2589\ncode = -9\n"


def test_figure_not_finite_prints_nothing_and_fails(capsys):
    assert measure.print_figures("conv", {"gain_db": 25.0, "offset_mv": float("nan")}) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "offset_mv" in printed.err
