import math

import numpy as np
import pytest

from promixcal.model import (IF_HZ, IMAGE_HZ, LO_HZ, RF_HZ, Chain, ModelError, Uncompressed, commutation_factor,
                             describing, input_p1db, matched_input, noise_figure_db, phasor, rf_compression, running,
                             search, superposed)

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


# RECEIVE CHAIN

def quad_records(switching, stop=60e-9, points=200):
    """Secondary current and load voltage of a quad whose switching function is given, 1 kohm loads."""
    time = np.arange(int(stop * LO_HZ * points)) / (LO_HZ * points)
    secondary = 1e-4 * np.cos(2 * math.pi * RF_HZ * time + 0.3)
    return time, secondary, 1e3 * switching(np.cos(2 * math.pi * LO_HZ * time)) * secondary


def factor(time, secondary, mix):
    window = (10e-9, 60e-9)
    return commutation_factor(phasor(time, mix, IF_HZ, *window, (0.0, -IF_HZ)), 1e3,
                              phasor(time, secondary, RF_HZ, *window, (IMAGE_HZ,)))


def test_square_wave_quad_commutes_at_two_over_pi():
    assert factor(*quad_records(np.sign)) == pytest.approx(2 / math.pi, rel=2e-3)


def test_quad_switching_one_way_commutes_at_half_of_that():
    assert factor(*quad_records(lambda lo: (lo > 0).astype(float))) == pytest.approx(1 / math.pi, rel=2e-3)


def test_phasor_tells_signal_from_image():
    time = np.linspace(0, 60e-9, 60001)
    value = 1.0 * np.cos(2 * math.pi * RF_HZ * time) + 0.3 * np.sin(2 * math.pi * IMAGE_HZ * time)
    assert abs(phasor(time, value, RF_HZ, 10e-9, 60e-9, (IMAGE_HZ,))) == pytest.approx(1.0, rel=1e-3)
    assert abs(phasor(time, value, IMAGE_HZ, 10e-9, 60e-9, (RF_HZ,))) == pytest.approx(0.3, rel=1e-3)


def test_phasor_window_outside_the_record_fails():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(ModelError):
        phasor(time, np.zeros_like(time), IF_HZ, 10e-9, 30e-9)


def test_minus_fifty_dbm_puts_one_millivolt_on_a_matched_input():
    assert matched_input(-50) == pytest.approx(1e-3)
    assert matched_input(-30) == pytest.approx(10e-3)


FLAT = ((-50, 0.0), (-30, 0.0), (0, 0.0))
LINEAR = ((-2.0, -2.0), (0.0, 0.0), (2.0, 2.0))
HAND = dict(transconductance=0.2, transfer=0.075, commutation=2 / math.pi, load_ohm=1200, if_gain=1.6)


def chain(rf_levels=FLAT, if_curve=LINEAR, **changes):
    return Chain(**dict(HAND, **changes), rf_levels=rf_levels, if_curve=if_curve)


def test_gain_is_the_product_of_the_stages():
    # 0.2 S x 0.075 x 2/pi x 1200 ohm x 1.6 = 18.33, 25.27 dB
    assert chain().gain_db(-50) == pytest.approx(25.265, abs=0.01)


def test_small_signal_chain_gives_the_product_of_the_stages():
    small = Chain(**HAND)
    assert small.gain_db(-50) == pytest.approx(25.265, abs=0.01)
    assert small.gain_db(-50) == pytest.approx(chain().gain_db(-50), abs=1e-3)
    # no compression without its curves, however loud
    assert small.gain_db(0) == pytest.approx(small.gain_db(-50), abs=1e-9)


def test_small_signal_chain_has_no_compression_point():
    with pytest.raises(ModelError):
        input_p1db(Chain(**HAND))


@pytest.mark.parametrize("curves", [dict(rf_levels=FLAT), dict(if_curve=LINEAR)])
def test_chain_with_one_curve_fails(curves):
    with pytest.raises(ModelError):
        Chain(**HAND, **curves)


@pytest.mark.parametrize("stage", sorted(HAND))
def test_a_doubled_stage_moves_the_gain_by_six_db(stage):
    assert chain(**{stage: 2 * HAND[stage]}).gain_db(-50) - chain().gain_db(-50) == pytest.approx(6.02, abs=0.01)


def cubic(beta, reach=1.0):
    inputs = np.linspace(-reach, reach, 401)
    return tuple(zip(inputs, inputs - beta * inputs ** 3))


def test_describing_function_of_a_cubic():
    # x - b x^3 driven by a sin gives a - 3/4 b a^3 at the fundamental
    assert describing(cubic(0.5), 0.5) == pytest.approx(1 - 0.75 * 0.5 * 0.25, abs=1e-3)
    assert describing(cubic(0.5), 1e-4) == pytest.approx(1.0, abs=1e-6)


def test_p1db_of_a_cubic_if_amplifier():
    # 1 - 3/8 a^2 = -1 dB at the mix nodes, a mix gain of 0.2 x 0.075 x 2/pi x 1200 before it
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) / 0.375)
    volts = amplitude / (0.2 * 0.075 * 2 / math.pi * 1200)
    expected = 10 * math.log10(volts ** 2 / (2 * 50) / 1e-3)
    assert input_p1db(chain(if_curve=cubic(0.5))) == pytest.approx(expected, abs=0.05)


def test_p1db_where_the_rf_stages_lose_one_db():
    levels = ((-50, 0.0), (-30, -0.2), (-20, -1.0), (-10, -4.0))
    assert input_p1db(chain(rf_levels=levels)) == pytest.approx(-20, abs=0.01)
    later = ((-50, 0.0), (-30, -0.2), (-20, -0.6), (-10, -1.4))
    assert input_p1db(chain(rf_levels=later)) == pytest.approx(-15, abs=0.01)


def test_gain_that_never_falls_one_db_fails():
    with pytest.raises(ModelError):
        input_p1db(chain())


@pytest.mark.parametrize("changes", [dict(transconductance=math.nan), dict(transfer=None),
                                     dict(commutation="two over pi"), dict(load_ohm=0), dict(if_gain=-1.6)])
def test_garbled_stage_figure_fails(changes):
    with pytest.raises(ModelError):
        chain(**changes)


@pytest.mark.parametrize("curves", [dict(rf_levels=((-50, 0.0),)), dict(rf_levels=()),
                                    dict(if_curve=((-1, -1), (0, "x"), (1, 1))),
                                    dict(if_curve=((1, 1), (0, 0), (-1, -1))),
                                    dict(rf_levels=((-50, 0.0), (-30, math.inf), (-10, 0.0)))])
def test_missing_or_garbled_curve_fails(curves):
    with pytest.raises(ModelError):
        chain(**curves)


def test_power_outside_the_rf_levels_fails():
    with pytest.raises(ModelError):
        rf_compression(-60, FLAT)
    with pytest.raises(ModelError):
        chain().gain_db(5)


def test_mix_swing_beyond_the_if_curve_fails():
    with pytest.raises(ModelError):
        describing(LINEAR, 2.5)


# NOISE

SOURCE = 4 * 1.380649e-23 * 290 * 50


def test_noiseless_chain_with_equal_image_gain_reads_three_db():
    assert noise_figure_db(18.0, 18.0, 0.0, 0.0, 0.0) == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_noiseless_chain_without_image_reads_zero_db():
    assert noise_figure_db(18.0, 0.0, 0.0, 0.0, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_if_noise_equal_to_the_sources_doubles_the_noise():
    assert noise_figure_db(18.0, 0.0, 0.0, 0.0, (18.0 / 2) ** 2 * SOURCE) == pytest.approx(10 * math.log10(2))


def test_rf_noise_counts_in_its_own_band():
    assert noise_figure_db(18.0, 0.0, SOURCE, 5 * SOURCE, 0.0) == pytest.approx(10 * math.log10(2))
    assert noise_figure_db(18.0, 18.0, 0.0, SOURCE, 0.0) == pytest.approx(10 * math.log10(3))


@pytest.mark.parametrize("arguments", [(0.0, 0.0, 0.0, 0.0, 0.0), (18.0, 18.0, -1e-18, 0.0, 0.0),
                                       (18.0, 18.0, 0.0, math.nan, 0.0), (18.0, None, 0.0, 0.0, 0.0)])
def test_garbled_noise_figure_inputs_fail(arguments):
    with pytest.raises(ModelError):
        noise_figure_db(*arguments)


def test_gain_that_never_compresses_is_told_apart():
    flat = Chain(transconductance=0.2, transfer=0.07, commutation=0.6, load_ohm=1200, if_gain=1.6,
                 rf_levels=((-50, 0.0), (-30, 0.0), (-10, -0.2)),
                 if_curve=tuple((x, x) for x in (-2.0, -1.0, 0.0, 1.0, 2.0)))
    with pytest.raises(Uncompressed):
        input_p1db(flat)
