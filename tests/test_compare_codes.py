import pytest

from promixcal import compare_codes
from promixcal.measure import MeasureError


def sample(root, bench, number, text, log):
    folder = root / f"promixcal.sim.{bench}" / "spec" / bench / f"tt_sample_{number}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)


def die(root, number, kept, model, drawn=None):
    drawn = model if drawn is None else drawn
    sample(root, "cal_die", number, f"code = {kept}\n", "run.log")
    sample(root, "cal_die", number, "offset_mv = 0.8\n", "post.log")
    sample(root, "model_offset", number, f"offset_mv = 1.1\ncode = {drawn}\ncode_noiseless = {model}\n",
           "command.log")


def test_matches_and_misses_counted(tmp_path):
    die(tmp_path, 1, -3, -3)
    die(tmp_path, 2, 5, 4)
    text = compare_codes.table(str(tmp_path))
    assert "| 1 | -3 | -3 | -3 |" in text and "| 2 | 5 | 4 | 4 |" in text
    assert "1 of 2 samples keep the same code without the noise draw." in text


def test_match_judged_without_the_noise_draw(tmp_path):
    die(tmp_path, 1, 6, 6, drawn=7)
    die(tmp_path, 2, 6, 7, drawn=6)
    text = compare_codes.table(str(tmp_path))
    assert "| 1 | 6 | 6 | 7 |" in text and text.count("| yes |") == 1
    assert "| 2 | 6 | 7 | 6 |" in text and "| no |" in text


def test_missing_sample_fails(tmp_path):
    die(tmp_path, 1, 2, 2)
    sample(tmp_path, "cal_die", 2, "code = 7\n", "run.log")
    sample(tmp_path, "cal_die", 2, "offset_mv = 0.8\n", "post.log")
    with pytest.raises(MeasureError):
        compare_codes.table(str(tmp_path))


@pytest.mark.parametrize("text", ["offset_mv = 1.1\ncode_noiseless = 2\n", "offset_mv = 1.1\ncode = 2\n"])
def test_missing_code_fails(tmp_path, text):
    die(tmp_path, 1, 2, 2)
    sample(tmp_path, "model_offset", 1, text, "command.log")
    with pytest.raises(MeasureError):
        compare_codes.table(str(tmp_path))
