import os

import pytest

from promixcal.measure import MeasureError
from promixcal import crossings
from promixcal.records import (CORNERS, available_dbm, clock_stop_rows, dies, input_p1db, mismatch_summary, ramp_label,
                               ramp_rows, swept, whole_rows)


def write(folder, text, name="command.log"):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


def die(offset_mv, pre_mv=-10.0, comparator_mv=0.2):
    return (f"offset_pre_mv = {pre_mv}\noffset_mv = {offset_mv}\ncomparator_offset_mv = {comparator_mv}\n"
            "range_margin_mv = 100\nstep_mv = 2.0\ncode = 5\n")


# AVAILABLE POWER

def test_minus_50_dbm_is_2_mv_open_circuit():
    assert available_dbm(2e-3) == pytest.approx(-50.0, abs=1e-9)


def test_twice_the_amplitude_is_6_db_more():
    assert available_dbm(4e-3) - available_dbm(2e-3) == pytest.approx(6.0206, abs=1e-3)


def test_no_amplitude_fails():
    with pytest.raises(MeasureError):
        available_dbm(0)


# COMPRESSION POINT

def test_one_db_point_between_levels():
    assert input_p1db([-50, -40, -30, -20], [25.0, 24.9, 24.5, 23.0]) == pytest.approx(-26.667, abs=1e-3)


def test_levels_in_any_order():
    assert input_p1db([-20, -30, -50, -40], [23.0, 24.5, 25.0, 24.9]) == pytest.approx(-26.667, abs=1e-3)


def test_curve_that_never_drops_1_db():
    assert input_p1db([-50, -30], [25.0, 24.2]) is None


def test_curve_with_one_point_fails():
    with pytest.raises(MeasureError):
        input_p1db([-50], [25.0])


# SWEPT RUNS

def test_swept_folders_by_corner_and_value(tmp_path):
    write(tmp_path / "conv" / "ss_hot_rf_hz_2400000000.0", "gain_db = 26.1\n", "post.log")
    write(tmp_path / "conv" / "tt_rf_hz_2450000000.0", "gain_db = 25.3\n", "post.log")
    runs = swept(str(tmp_path), "conv", "rf_hz")
    assert runs[("ss_hot", 2.4e9)]["gain_db"] == 26.1
    assert runs[("tt", 2.45e9)]["gain_db"] == 25.3


def test_no_swept_runs_fails(tmp_path):
    os.makedirs(tmp_path / "conv" / "tt")
    with pytest.raises(MeasureError):
        swept(str(tmp_path), "conv", "rf_hz")


# MISMATCH DIES

def test_worst_die_in_either_order(tmp_path):
    for order, (first, second) in enumerate(((1.0, 4.5), (4.5, 1.0))):
        root = tmp_path / str(order)
        write(root / "model_offset" / "tt_sample_1", die(first))
        write(root / "model_offset" / "tt_sample_2", die(second))
        summary = mismatch_summary(dies(str(root))[0])
        assert summary["worst_offset_mv"] == 4.5
        assert summary["worst_die"] == (2 if order == 0 else 1)


def test_dies_over_the_limit_are_counted(tmp_path):
    write(tmp_path / "model_offset" / "tt_sample_1", die(6.5))
    write(tmp_path / "model_offset" / "tt_sample_2", die(0.5))
    assert mismatch_summary(dies(str(tmp_path))[0])["over_limit"] == 1


def test_die_without_its_offset_is_listed_as_failed(tmp_path):
    write(tmp_path / "model_offset" / "tt_sample_1", die(1.0).replace("offset_mv = 1.0\n", "") + "model_offset: no flip\n")
    write(tmp_path / "model_offset" / "tt_sample_2", die(2.0))
    found, failed = dies(str(tmp_path))
    assert list(found) == [2]
    assert failed == {1: "model_offset: no flip"}


def test_garbled_offset_is_listed_as_failed(tmp_path):
    write(tmp_path / "model_offset" / "tt_sample_1", die(1.0).replace("offset_mv = 1.0", "offset_mv = one"))
    write(tmp_path / "model_offset" / "tt_sample_2", die(2.0))
    assert 1 in dies(str(tmp_path))[1]


def test_no_die_with_its_figures_fails(tmp_path):
    write(tmp_path / "model_offset" / "tt_sample_1", "model_offset: no flip\n")
    with pytest.raises(MeasureError):
        dies(str(tmp_path))


# CLOCK STOPPED AFTER DONE

def clock_run(code, offset_mv, low_ns=75.2):
    return f"code = {code}\noffset_mv = {offset_mv}\nclock_low_after_done_ns = {low_ns}\n"


def write_clock_runs(root, skip=None, corners=CORNERS):
    for number, corner in enumerate(corners):
        for stopped in (0, 1):
            if (corner, stopped) != skip:
                write(root / "clock_stop" / f"{corner}_stopped_{stopped}.0",
                      clock_run(-20 - number, 0.3 + 0.1 * stopped), "post.log")


def test_clock_stop_rows_pair_the_runs_of_each_corner(tmp_path):
    write_clock_runs(tmp_path)
    rows = clock_stop_rows(str(tmp_path))
    assert [corner for corner, _, _ in rows] == list(CORNERS)
    corner, running, stopped = rows[2]
    assert running["code"] == stopped["code"] == -22
    assert running["offset_mv"] == pytest.approx(0.3)
    assert stopped["offset_mv"] == pytest.approx(0.4)


def test_clock_stop_at_tt_alone(tmp_path):
    write_clock_runs(tmp_path, corners=("tt",))
    rows = clock_stop_rows(str(tmp_path))
    assert [corner for corner, _, _ in rows] == ["tt"]
    assert rows[0][2]["clock_low_after_done_ns"] == pytest.approx(75.2)


def test_clock_stop_without_tt_fails(tmp_path):
    write_clock_runs(tmp_path, corners=("ss_hot", "ff_cold"))
    with pytest.raises(MeasureError):
        clock_stop_rows(str(tmp_path))


def test_clock_stop_at_an_unknown_corner_fails(tmp_path):
    write_clock_runs(tmp_path, corners=("tt", "fs_hot_low"))
    with pytest.raises(MeasureError):
        clock_stop_rows(str(tmp_path))


def test_clock_stop_without_its_stopped_run_fails(tmp_path):
    write_clock_runs(tmp_path, skip=("ss_cold", 1))
    with pytest.raises(MeasureError):
        clock_stop_rows(str(tmp_path))


def test_clock_stop_with_a_garbled_code_fails(tmp_path):
    write_clock_runs(tmp_path)
    write(tmp_path / "clock_stop" / "tt_stopped_1.0", clock_run("minus twenty", 0.4), "post.log")
    with pytest.raises(MeasureError):
        clock_stop_rows(str(tmp_path))


# WHOLE CIRCUIT AT EACH CORNER

def write_whole_runs(root, skip=None):
    for number, corner in enumerate(CORNERS):
        if corner != skip:
            write(root / "whole_corners" / corner,
                  f"gain_db = {25 + number}\noffset_mv = 0.5\ndone_us = 3.0\ndone_after_ramp_us = {2 + 0.1 * number}\n",
                  "post.log")


def test_whole_rows_in_corner_order(tmp_path):
    write_whole_runs(tmp_path)
    rows = whole_rows(str(tmp_path))
    assert [corner for corner, _ in rows] == list(CORNERS)
    assert rows[3][1]["gain_db"] == 28
    assert rows[3][1]["done_after_ramp_us"] == pytest.approx(2.3)


def test_whole_missing_a_corner_fails(tmp_path):
    write_whole_runs(tmp_path, skip="ss_cold")
    with pytest.raises(MeasureError):
        whole_rows(str(tmp_path))


def test_whole_run_without_its_gain_fails(tmp_path):
    write_whole_runs(tmp_path)
    write(tmp_path / "whole_corners" / "tt", "whole: calibration done at 3.300 us, after the tone started\n", "post.log")
    with pytest.raises(MeasureError):
        whole_rows(str(tmp_path))


# SUPPLY RAMPS

def ramp_runs(root, skip=None, extra=None):
    for spec, corners in (("ramps", CORNERS), ("ramps_crossed", crossings.CORNERS)):
        for number, corner in enumerate(corners):
            for ramp in ("1e-08", "0.0001"):
                if (corner, ramp) != skip:
                    write(root / spec / "spec" / "startup" / f"{corner}_ramp_{ramp}",
                          f"offset_mv = {0.5 + number / 10}\ndone_us = {3.1 if ramp == '1e-08' else -7.4}\n",
                          "run.log")
    if extra:
        write(root / "ramps" / "spec" / "startup" / f"{extra}_ramp_1e-08", "offset_mv = 1\ndone_us = 3\n", "run.log")
    return [str(root / "ramps" / "spec"), str(root / "ramps_crossed" / "spec")]


def test_ramp_rows_every_corner_in_order(tmp_path):
    ramps, rows = ramp_rows(ramp_runs(tmp_path))
    assert ramps == [1e-8, 1e-4]
    assert [corner for corner, _ in rows] == list(CORNERS) + crossings.CORNERS
    assert rows[1][1][1e-8]["offset_mv"] == pytest.approx(0.6)
    assert rows[4][1][1e-4]["done_us"] == pytest.approx(-7.4)


def test_ramp_missing_at_a_crossing_fails(tmp_path):
    with pytest.raises(MeasureError):
        ramp_rows(ramp_runs(tmp_path, skip=("sf_cold_high", "0.0001")))


def test_ramp_at_an_unknown_corner_fails(tmp_path):
    with pytest.raises(MeasureError):
        ramp_rows(ramp_runs(tmp_path, extra="nokit_hot"))


def test_ramp_labels():
    assert [ramp_label(ramp) for ramp in (1e-8, 1e-7, 1e-6, 1e-4)] == ["10 ns", "100 ns", "1 us", "100 us"]
