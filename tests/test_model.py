import math

import pytest

from promixcal.model import ModelError, running, search, superposed

STEP = 2.0
BINARY = [-STEP * (1 << bit) for bit in range(6)] + [64 * STEP]


def run(output, half=STEP / 2, comparator=0.0, noise=0.0, seed=1):
    return search(output, half, comparator, noise, seed)


# IDEAL DIE

def test_positive_offset_ends_at_hand_code():
    # v(code) = 37.3 - 1 - 2 code, nearest code 18 at +0.3 mV
    result = run(superposed(37.3, BINARY))
    assert result.code == 18
    assert result.offset_mv == pytest.approx(0.3)


def test_negative_offset_ends_at_hand_code():
    # v(code) = -50.9 - 1 - 2 code, nearest code -26 at +0.1 mV
    result = run(superposed(-50.9, BINARY))
    assert result.code == -26
    assert result.offset_mv == pytest.approx(0.1)


def test_seven_trials_from_bit_six():
    result = run(superposed(37.3, BINARY))
    assert [trial for trial, _, _ in result.trials] == [0, 32, 16, 24, 20, 18, 19]


def test_comparator_offset_moves_the_decision():
    # keep while v + 1 > 4, so the search stops at 16 with 4.3 mV left
    result = run(superposed(37.3, BINARY), comparator=4.0)
    assert result.code == 16
    assert result.offset_mv == pytest.approx(4.3)


def test_swapped_comparator_sign_is_caught():
    good = run(superposed(37.3, BINARY))
    swapped = run(lambda code: -superposed(37.3, BINARY)(code))
    assert good.offset_mv <= STEP / 2
    assert swapped.offset_mv > 6


# LO RUNNING

def test_running_output_scales_about_code_zero():
    static = superposed(10.0, BINARY)
    output = running(static, 3.0, 1.25)
    assert output(0) == pytest.approx(3.0)
    assert output(8) == pytest.approx(3.0 + 1.25 * (static(8) - static(0)))
    assert output(-64) - output(0) == pytest.approx(1.25 * 64 * STEP)


def test_running_output_moves_the_kept_code():
    # static v(code) = 9 - 2 code, with the LO 3 mV at code 0 and slope 1.25
    result = run(running(superposed(10.0, BINARY), 3.0, 1.25), half=1.25)
    assert result.code == 1
    assert result.offset_mv == pytest.approx(0.5)


def test_garbled_scale_fails():
    with pytest.raises(ModelError):
        running(superposed(10.0, BINARY), 3.0, "steep")


# UNEQUAL WEIGHTS

def test_heavy_bit_five():
    # v(31) = +3, v(32) = -5: the search keeps 31
    weights = [-2, -4, -8, -16, -32, -70, 128]
    result = run(superposed(63.0, weights))
    assert result.code == 31
    assert result.offset_mv == pytest.approx(3.0)


def test_light_bit_five():
    # v(31) = -2, v(32) = +2, v(33) = 0: the search keeps 33
    weights = [-2, -4, -8, -16, -32, -58, 128]
    result = run(superposed(64.0, weights))
    assert result.code == 33
    assert result.offset_mv == pytest.approx(0.0, abs=1e-9)


# NOISE

def test_noise_draw_follows_the_seed():
    output = superposed(37.2, BINARY)
    first = run(output, noise=1.0, seed=7)
    again = run(output, noise=1.0, seed=7)
    assert first.trials == again.trials
    codes = {run(output, noise=1.0, seed=seed).code for seed in range(20)}
    assert len(codes) > 1


# BAD INPUT

def test_missing_weight_fails():
    with pytest.raises(ModelError):
        superposed(10.0, BINARY[:6])


@pytest.mark.parametrize("value", ["abc", None, math.nan, math.inf])
def test_garbled_weight_fails(value):
    with pytest.raises(ModelError):
        superposed(10.0, BINARY[:6] + [value])


def test_garbled_output_fails():
    with pytest.raises(ModelError):
        run(lambda code: None)


def test_negative_noise_fails():
    with pytest.raises(ModelError):
        run(superposed(10.0, BINARY), noise=-1.0)
