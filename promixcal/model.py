"""Behavioural model of promixcal: the offset search on one die."""
import random
from dataclasses import dataclass

from promixcal.measure import MeasureError, code_bits

BITS = 7
ZERO = 1 << (BITS - 1)             # offset-binary code of trim 0


class ModelError(Exception):
    """An input that the model can't use."""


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
