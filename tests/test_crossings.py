import pytest

from promixcal import crossings
from promixcal.measure import MeasureError


def run(root, bench, corner, text, log="run.log"):
    base = corner.split("_ramp")[0]
    folder = root / f"{bench}_{base}" / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)


def test_figure_read_from_post(tmp_path):
    run(tmp_path, "trim", "ss_hot_low", "trim: started\nstep_mv = 2.25\n", "post.log")
    assert crossings.value(str(tmp_path), "trim", "ss_hot_low", "step_mv") == 2.25


@pytest.mark.parametrize("first, second", [(0.4, 1.3), (1.3, 0.4)])
def test_worst_ramp_either_order(tmp_path, first, second):
    run(tmp_path, "startup", "ff_hot_low_ramp_1u", f"time_us = {first}\n")
    run(tmp_path, "startup", "ff_hot_low_ramp_100u", f"time_us = {second}\n")
    assert crossings.value(str(tmp_path), "startup", "ff_hot_low", "time_us") == 1.3


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        crossings.value(str(tmp_path), "conv", "fs_hot_low", "gain_db")


def test_garbled_figure_fails(tmp_path):
    run(tmp_path, "lna_sp", "sf_cold_high", "s11_db = minus twelve\n")
    with pytest.raises(MeasureError):
        crossings.value(str(tmp_path), "lna_sp", "sf_cold_high", "s11_db")


def test_measure_line_with_its_place(tmp_path):
    run(tmp_path, "lna_sp", "ss_cold_low", "s11_db              =  -1.541870e+01 at=  2.400000e+09\n")
    assert crossings.value(str(tmp_path), "lna_sp", "ss_cold_low", "s11_db") == -15.4187


def ramp_starts(root, corner, offsets):
    for start, offset in offsets:
        folder = root / "ramp_cal" / "spec" / "ramp_cal" / f"{corner}_plant_-45u_start_{start}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"offset_mv = {offset}\n")


@pytest.mark.parametrize("first, second", [(0.9, 6.6), (6.6, 0.9)])
def test_worst_ramp_start_from_the_shared_folder(tmp_path, first, second):
    ramp_starts(tmp_path, "ff_hot_low", (("100n", first), ("112.5n", 0.5), ("125n", second), ("137.5n", 0.5)))
    ramp_starts(tmp_path, "ff_hot_high", (("100n", 9.9),))
    assert crossings.value(str(tmp_path), "ramp_cal", "ff_hot_low", "offset_mv") == 6.6


def test_missing_ramp_start_fails(tmp_path):
    ramp_starts(tmp_path, "ff_hot_low", (("100n", 0.9), ("112.5n", 0.9), ("125n", 0.9)))
    with pytest.raises(MeasureError):
        crossings.value(str(tmp_path), "ramp_cal", "ff_hot_low", "offset_mv")


def test_missing_startup_ramp_fails(tmp_path):
    run(tmp_path, "startup", "ff_hot_low_ramp_1u", "time_us = 0.4\n")
    with pytest.raises(MeasureError):
        crossings.value(str(tmp_path), "startup", "ff_hot_low", "time_us")
