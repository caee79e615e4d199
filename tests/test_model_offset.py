import numpy as np
import pytest

from promixcal.measure import MeasureError
from promixcal.model_offset import CLOCK, RampMissed, first_flips, ramp_level


def decisions(threshold, inputs, hysteresis=0.0):
    """A comparator with a threshold and a memory: the last answer moves its threshold."""
    answers, last = [], False
    for value in inputs:
        shift = -hysteresis / 2 if last else hysteresis / 2
        last = value > threshold + shift
        answers.append(last)
    return answers


# RAMP LEVEL

def test_ramp_runs_from_the_bottom_to_the_top_and_back():
    cycles = 10
    times = np.array([0.0, 5 * CLOCK, 10 * CLOCK, 15 * CLOCK, 20 * CLOCK])
    levels = ramp_level(times, 1e-3, 2e-3, cycles)
    assert levels == pytest.approx([-1e-3, 1e-3, 3e-3, 1e-3, -1e-3])


def test_ramp_step_is_twice_the_span_over_the_periods():
    levels = ramp_level(np.arange(12) * CLOCK, 0.0, 0.6e-3, 12)
    assert np.diff(levels) == pytest.approx(np.full(11, 0.1e-3))


# FLIPS

@pytest.mark.parametrize("threshold", [-0.23, 0.41])
def test_flips_find_a_known_threshold_both_ways(threshold):
    cycles = 12
    inputs = ramp_level(np.arange(2 * cycles) * CLOCK, 0.0, 0.6e-3, cycles) * 1e3
    rising, falling = first_flips(inputs, decisions(threshold, inputs), cycles)
    # the first input above the threshold on the way up, the first below on the way down
    assert threshold < rising <= threshold + 0.1 + 1e-9
    assert threshold - 0.1 - 1e-9 <= falling < threshold
    assert (rising + falling) / 2 == pytest.approx(threshold, abs=0.05 + 1e-9)


def test_flips_show_the_hysteresis():
    cycles = 20
    inputs = ramp_level(np.arange(2 * cycles) * CLOCK, 0.0, 1e-3, cycles) * 1e3
    rising, falling = first_flips(inputs, decisions(0.05, inputs, hysteresis=0.4), cycles)
    assert rising - falling == pytest.approx(0.4, abs=0.1 + 1e-9)
    assert (rising + falling) / 2 == pytest.approx(0.05, abs=0.05 + 1e-9)


def test_inverted_comparator_is_refused():
    cycles = 12
    inputs = ramp_level(np.arange(2 * cycles) * CLOCK, 0.0, 0.6e-3, cycles) * 1e3
    inverted = [not answer for answer in decisions(0.0, inputs)]
    with pytest.raises(RampMissed):
        first_flips(inputs, inverted, cycles)


def test_threshold_outside_the_ramp_is_a_miss():
    cycles = 12
    inputs = ramp_level(np.arange(2 * cycles) * CLOCK, 0.0, 0.6e-3, cycles) * 1e3
    with pytest.raises(RampMissed):
        first_flips(inputs, decisions(0.9, inputs), cycles)


def test_rising_pass_alone():
    cycles = 12
    inputs = ramp_level(np.arange(cycles) * CLOCK, 0.0, 3e-3, cycles) * 1e3
    rising, falling = first_flips(inputs, decisions(1.1, inputs), cycles, both=False)
    assert rising == pytest.approx(1.5)
    assert falling is None


def test_second_flip_on_the_way_is_refused():
    cycles = 12
    inputs = ramp_level(np.arange(2 * cycles) * CLOCK, 0.0, 0.6e-3, cycles) * 1e3
    answers = decisions(0.0, inputs)
    answers[9] = False
    with pytest.raises(RampMissed):
        first_flips(inputs, answers, cycles)


def test_decisions_short_of_the_ramp_fail():
    with pytest.raises(MeasureError):
        first_flips([0.0] * 10, [False] * 10, 12)
