"""Behavioural model of promixcal: the receive chain's gain, compression and noise, and the offset search on one die."""
import math
import random
from dataclasses import dataclass

import numpy as np

from promixcal.measure import MeasureError, code_bits

BITS = 7
ZERO = 1 << (BITS - 1)             # offset-binary code of trim 0


class ModelError(Exception):
    """An input that the model can't use."""


class Uncompressed(ModelError):
    """The gain falls less than 1 dB over every level that the model holds."""


def finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: {value!r} is no number") from None
    if number != number or number in (float("inf"), float("-inf")):
        raise ModelError(f"{name}: {value!r} is not finite")
    return number


# DAC

def superposed(offset_pre_mv, weights_mv):
    """Output at each trim code from the offset before trim and the seven bit weights.

    weights_mv[k] is the change of v(if_p) - v(if_n) when bit k alone is set,
    bit 6 standing for -64. The offset before trim lies midway between codes
    -1 and 0, where the DAC's differential current is zero, so

        v(code) = offset_pre - sum(w) / 2 + sum over set bits of w_k
    """
    if len(weights_mv) != BITS:
        raise ModelError(f"{len(weights_mv)} bit weights, not {BITS}")
    weights = [finite(f"weight {bit}", weight) for bit, weight in enumerate(weights_mv)]
    offset = finite("offset before trim", offset_pre_mv)
    base = offset - sum(weights) / 2

    def output(code):
        try:
            bits = code_bits(code)
        except MeasureError as error:
            raise ModelError(str(error)) from None
        return base + sum(weight for weight, bit in zip(weights, bits) if bit)
    return output


def running(static_mv, running_zero_mv, scale):
    """Output with the LO running, from the static (LO off) output at each code.

    The commutating quad loads the mix nodes differently from the static one,
    so the DAC's slope changes by a factor k, and LO self-mixing moves the
    output at code 0:

        v_LO(code) = v_LO(0) + k (v_op(code) - v_op(0))
    """
    factor = finite("LO slope factor", scale)
    zero = finite("output with the LO running at code 0", running_zero_mv)
    base = finite("static output at code 0", static_mv(0))

    def output(code):
        return zero + factor * (finite(f"static output at code {code}", static_mv(code)) - base)
    return output


# SEARCH

@dataclass
class Search:
    code: int                      # trim kept, two's complement
    offset_mv: float               # output at that code, half-step cell off
    trials: list                   # (code tried, comparator input in mV, decision)


def search(output_mv, half_step_mv, comparator_offset_mv, noise_mv, seed):
    """The search of rtl/sar.sv on one die.

    output_mv(code) gives v(if_p) - v(if_n) at a trim code with the half-step
    cell off. While the search runs the half-step cell adds half_step_mv, so
    each decision lies half a step from the code under trial. The comparator
    answers 1 (keep the bit) when its input plus a noise draw lies above its
    offset. Trials go from bit 6 down, each starting with its bit set.
    """
    half = finite("half step", half_step_mv)
    threshold = finite("comparator offset", comparator_offset_mv)
    sigma = finite("noise", noise_mv)
    if sigma < 0:
        raise ModelError("noise sigma below zero")
    draws = random.Random(seed)

    code = ZERO
    trials = []
    for bit in reversed(range(BITS)):
        code |= 1 << bit
        trial = code - ZERO
        level = finite(f"output at code {trial}", output_mv(trial)) + half
        keep = level + draws.gauss(0.0, sigma) > threshold
        trials.append((trial, level, keep))
        if not keep:
            code &= ~(1 << bit)

    kept = code - ZERO
    return Search(kept, abs(finite(f"output at code {kept}", output_mv(kept))), trials)


# RECEIVE CHAIN

RF_HZ = 2.45e9
LO_HZ = 2.445e9
IF_HZ = RF_HZ - LO_HZ
IMAGE_HZ = LO_HZ - IF_HZ
SOURCE_OHM = 50.0
BOLTZMANN = 1.380649e-23
REFERENCE_K = 290.0


def matched_input(power_dbm):
    """Peak RF voltage on a matched input, half the source's open-circuit amplitude."""
    watts = 1e-3 * 10 ** (finite("input power", power_dbm) / 10)
    return math.sqrt(2 * SOURCE_OHM * watts)


def phasor(time, value, frequency, start, stop, neighbours=(), points=200):
    """Complex peak amplitude of the tone at frequency in a record, from start to stop.

    The record is shifted down by frequency and averaged over one LO period,
    which removes every product near a multiple of the LO. Tones that are
    still close after the shift (neighbours, in Hz; -frequency for the other
    half of a real tone) are fitted with it by least squares, so the window
    need not hold whole periods of their beat.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2 or not np.all(np.isfinite(value)):
        raise ModelError("record garbled")
    period = 1 / LO_HZ
    slack = 1e-3 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack or stop - start < 4 * period:
        raise ModelError(f"window {start:g} to {stop:g} s outside the record {time[0]:g} to {time[-1]:g} s")
    step = period / points
    grid = start + step * np.arange(int((stop - start) / step))
    shifted = np.interp(grid, time, value) * np.exp(-2j * math.pi * frequency * grid)
    total = np.concatenate(([0], np.cumsum(shifted)))
    smooth = (total[points:] - total[:-points]) / points
    centre = grid[:len(smooth)] + (period - step) / 2
    offsets = [0.0] + [finite("neighbour", other) - frequency for other in neighbours]
    basis = np.exp(2j * math.pi * np.outer(centre, offsets))
    return 2 * np.linalg.lstsq(basis, smooth, rcond=None)[0][0]


# STAGES

def lna(input_volts, transconductance):
    """RF current into the transformer's primary, i_p = g_lna v_in, at a matched input."""
    return transconductance * input_volts


def transformer(primary_amps, transfer):
    """RF current into the quad's sources, i_s = T i_p, the quad held in one LO state."""
    return transfer * primary_amps


def commutation(secondary_amps, factor):
    """IF current at the mix nodes, i_IF = c i_s.

    Square-wave switching multiplies i_s by +-1, whose fundamental is 4/pi,
    and half of that lands at the IF, so c = 2/pi.
    """
    return factor * secondary_amps


def commutation_factor(if_volts, load_ohm, secondary_amps):
    """c from the IF voltage across the quad's loads and the current that it stands on."""
    load = finite("load", load_ohm)
    current = abs(complex(secondary_amps))
    if load <= 0 or current == 0:
        raise ModelError("commutation factor needs a load and a secondary current")
    return abs(complex(if_volts)) / load / current


def loads(if_amps, load_ohm):
    """IF voltage across mix_p and mix_n, v_mix = Z_L i_IF."""
    return load_ohm * if_amps


def if_amplifier(mix_volts, gain, curve):
    """IF output into its load, v_IF = A_IF D(v_mix) v_mix.

    D is the static curve's gain for a sine of that amplitude against its
    slope at zero (its describing function), so the pair's compression rides
    on the gain that the IF's own loads set.
    """
    return gain * describing(curve, mix_volts) * mix_volts


# COMPRESSION

def checked_curve(name, points):
    """(x, y) pairs as two arrays, x rising, at least three points."""
    try:
        data = np.array([[float(x), float(y)] for x, y in points])
    except (TypeError, ValueError):
        raise ModelError(f"{name}: garbled") from None
    if len(data) < 3 or not np.all(np.isfinite(data)):
        raise ModelError(f"{name}: {len(data)} points or a value not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{name}: x does not rise")
    return data[:, 0], data[:, 1]


def rf_compression(power_dbm, levels):
    """Gain of the RF stages at an input power against the lowest level measured.

    levels holds (dBm, dB) from transients of the LNA, transformer and held
    quad, and the gain between them is interpolated in dB.
    """
    powers, changes = checked_curve("RF compression", levels)
    power = finite("input power", power_dbm)
    if not powers[0] <= power <= powers[-1]:
        raise ModelError(f"{power:g} dBm outside the RF levels {powers[0]:g} to {powers[-1]:g} dBm")
    return 10 ** ((np.interp(power, powers, changes) - changes[0]) / 20)


def describing(curve, amplitude, points=720):
    """Fundamental of a static curve driven by a sine, over its slope at zero."""
    inputs, outputs = checked_curve("IF curve", curve)
    size = abs(finite("amplitude", amplitude))
    reach = min(-inputs[0], inputs[-1])
    if reach <= 0 or size > reach:
        raise ModelError(f"amplitude {size:g} outside the IF curve's reach {reach:g}")
    phase = 2 * math.pi * np.arange(points) / points

    def fundamental(peak):
        return 2 * np.mean(np.interp(peak * np.sin(phase), inputs, outputs) * np.sin(phase)) / peak

    small = 1e-6 * reach
    slope = fundamental(small)
    if slope <= 0:
        raise ModelError("IF curve does not rise through zero")
    return fundamental(max(size, small)) / slope


# CHAIN

@dataclass
class Chain:
    transconductance: float        # S, primary current per volt on the matched input
    transfer: float                # quad current per primary current, quad held
    commutation: float             # IF current per quad current, LO running
    load_ohm: float                # mix_p to mix_n at the IF, LO running
    if_gain: float                 # if_p - if_n over mix_p - mix_n at the IF
    rf_levels: tuple = None        # (dBm, dB), RF stages with the quad held; None for small signal
    if_curve: tuple = None         # (mix volts, IF volts), static; None for small signal

    def __post_init__(self):
        for name in ("transconductance", "transfer", "commutation", "load_ohm", "if_gain"):
            value = finite(name, getattr(self, name))
            if value <= 0:
                raise ModelError(f"{name}: {value:g} is not above zero")
            setattr(self, name, value)
        if (self.rf_levels is None) != (self.if_curve is None):
            raise ModelError("a chain has both compression curves or neither")
        if self.rf_levels is not None:
            checked_curve("RF compression", self.rf_levels)
            checked_curve("IF curve", self.if_curve)

    @property
    def small_signal(self):
        return self.rf_levels is None

    def stages(self, power_dbm):
        """Signal after each stage at an input power: v_in, i_p, i_s, i_IF, v_mix, v_IF."""
        volts = matched_input(power_dbm)
        primary = lna(volts, self.transconductance)
        if not self.small_signal:
            primary *= rf_compression(power_dbm, self.rf_levels)
        secondary = transformer(primary, self.transfer)
        current = commutation(secondary, self.commutation)
        mix = loads(current, self.load_ohm)
        if self.small_signal:
            return volts, primary, secondary, current, mix, self.if_gain * mix
        return volts, primary, secondary, current, mix, if_amplifier(mix, self.if_gain, self.if_curve)

    def gain_db(self, power_dbm):
        """Conversion gain, IF amplitude over the matched input's."""
        stages = self.stages(power_dbm)
        return 20 * math.log10(stages[-1] / stages[0])


def compression_curve(chain, powers):
    return [(power, chain.gain_db(power)) for power in powers]


def input_p1db(chain, start=-50.0, step=0.25):
    """Input power at which the gain has fallen 1 dB below its value at start."""
    if chain.small_signal:
        raise ModelError("a small-signal chain has no compression point")
    top = max(power for power, _ in chain.rf_levels)
    reference = chain.gain_db(start)
    before, drop_before = start, 0.0
    power = start
    while power < top:
        power = min(power + step, top)
        drop = reference - chain.gain_db(power)
        if drop >= 1:
            return before + (power - before) * (1 - drop_before) / (drop - drop_before)
        before, drop_before = power, drop
    raise Uncompressed(f"gain falls less than 1 dB up to {top:g} dBm")


# NOISE

def noise_figure_db(gain, image_gain, signal_noise, image_noise, if_noise):
    """Single-sideband noise figure at the IF output, an estimate.

    ngspice has no periodic noise analysis and its devices are silent in a
    transient, so the clocked mixer's noise comes from .noise with the quad
    held in each LO state in turn, averaged over the two states:
    signal_noise and image_noise are the RF stages' noise at the signal and
    image frequencies, referred to the source's open-circuit voltage, and
    if_noise is the noise at the IF output of the held quad, its loads, the
    trim DAC and the IF amplifier, all in V^2/Hz. Both sidebands reach the IF,
    the signal with gain and the image with image_gain (IF volts per volt on
    the matched input), and the source's noise in the image band counts as
    added noise. Held, the on switches pass their low-frequency noise to the
    IF all the time, where commutating ones pass it about half the time, while
    the noise that they add as they change over and the bands around the LO's
    harmonics are not in it, so the figure is an estimate of either sign.
    """
    values = [finite(name, value) for name, value in (("gain", gain), ("image gain", image_gain),
              ("signal noise", signal_noise), ("image noise", image_noise), ("IF noise", if_noise))]
    if values[0] <= 0 or min(values[1:]) < 0:
        raise ModelError("noise figure needs a gain above zero and no negative noise")
    source = 4 * BOLTZMANN * REFERENCE_K * SOURCE_OHM
    signal = (values[0] / 2) ** 2
    image = (values[1] / 2) ** 2
    total = signal * (source + values[2]) + image * (source + values[3]) + values[4]
    return 10 * math.log10(total / (signal * source))
