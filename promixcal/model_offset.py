"""Offset after trim of one mismatch die: its figures from ngspice, then the model's search.

One ngspice session holds one netlist, so every step below sees the same
mismatch draw. The search asks for the output at each code that it tries.
"""
import argparse
import os
import sys

import numpy as np

from promixcal.measure import TRIM_CODES, MeasureError, Transfer, code_bits, print_figures, window_mean
from promixcal.model import ModelError, running as with_lo, search
from promixcal.spice import Session, SpiceError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LO_AMPLITUDE = 0.503
LO_HZ = 2.445e9
LO_RUN = 100e-9
LO_PROBE_RUN = 60e-9           # the second LO run, for the DAC's slope with the LO running
LO_WINDOW = 49 / LO_HZ
# COMPARATOR RAMPS
# A current into the mix nodes moves the IF output, so the IF amplifier drives
# the comparator. A rising pass finds the threshold to half a coarse step, then
# a fine pass each way resolves it and its hysteresis. A pass that does not
# bracket the threshold is run once more, twice as wide.
COARSE = (3e-3, 12)            # span each side, clock periods: 0.5 mV a decision
FINE = (0.6e-3, 12)            # 0.1 mV a decision each way
PROBE = 2e-6                   # mix-node current for the IF output's slope
INPUT_CHECK = 0.1              # mV, IF output against the ramp, mean over a pass
CLOCK = 50e-9
# The trapezoidal rule turns a fast growing mode over when a step is longer than
# twice its time constant. At 5 ns the latch's regeneration was at times resolved
# the wrong way for inputs up to 0.5 mV, so the ramps hold the step to 0.5 ns.
RAMP_STEP = 0.5e-9
NOISE_BAND = (1e4, 1e9)


def deck(folder):
    """The run's deck: signoff's header and cells, the levels above them, the bench."""
    lines = ["* model_offset: one die",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT}/benches/fixtures.spice",
             f".include {ROOT}/circuits/core.spice",
             f".include {ROOT}/circuits/frontend.spice",
             f".include {ROOT}/benches/model_offset.spice",
             ".end"]
    path = os.path.join(folder, "model_offset.cir")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


class Die:
    def __init__(self, session):
        self.session = session
        self.bits = None
        self.enable = None
        self.levels = {}

    def set(self, code=None, enable=None, **others):
        changes = dict(others)
        if code is not None:
            bits = code_bits(code)
            if bits != self.bits:
                changes.update({f"b{bit}": value for bit, value in enumerate(bits)})
                self.bits = bits
        if enable is not None and enable != self.enable:
            changes["enable"] = enable
            self.enable = enable
        if changes:
            self.session.alter(**changes)

    def op(self, code, enable=0):
        """Differential IF output in mV at a code, LO off and IF free, once a code."""
        if (code, enable) not in self.levels:
            self.set(code, enable)
            self.session.command("op")
            self.levels[(code, enable)] = (self.session.value("if_p") - self.session.value("if_n")) * 1e3
        return self.levels[(code, enable)]


def lo_level(session, run):
    """Differential IF output in mV with the LO running, over its last 49 periods."""
    session.command(f"tran 20p {run:g} 0 20p")
    time = session.vector("time")
    output = session.vector("v(if_p)") - session.vector("v(if_n)")
    return window_mean(time, output, run - LO_WINDOW, run) * 1e3


class RampMissed(MeasureError):
    """A comparator ramp that did not bracket the threshold."""


def ramp_level(time, centre, span, cycles):
    """IF output of the triangle ramp at each time: centre - span up to centre + span and back."""
    rise = cycles * CLOCK
    position = np.clip(np.asarray(time, dtype=float), 0.0, 2 * rise)
    share = np.where(position <= rise, position / rise, 2 - position / rise)
    return centre - span + 2 * span * share


def first_flips(inputs, answers, cycles, both=True):
    """Inputs at the first answer of the other sign on the way up, and on the way down.

    inputs and answers hold one decision a clock edge. The way up must start
    low, end high and flip once; the way down, when asked for, the reverse.
    """
    inputs = np.asarray(inputs, dtype=float)
    answers = np.asarray(answers, dtype=bool)
    ways = 2 if both else 1
    if len(inputs) != ways * cycles or len(answers) != ways * cycles:
        raise MeasureError(f"{len(answers)} decisions for {ways} ramps of {cycles} clock periods")
    up = answers[:cycles]
    rises = np.nonzero(up[1:] & ~up[:-1])[0]
    if len(rises) != 1 or up[0] or not up[-1]:
        raise RampMissed(f"no single flip on the way up: inputs {np.round(inputs, 3).tolist()} "
                         f"answers {answers.astype(int).tolist()}")
    rising = inputs[rises[0] + 1]
    if not both:
        return rising, None
    down = answers[cycles:]
    falls = np.nonzero(~down[1:] & down[:-1])[0]
    if len(falls) != 1 or not down[0] or down[-1]:
        raise RampMissed(f"no single flip on the way down: inputs {np.round(inputs, 3).tolist()} "
                         f"answers {answers.astype(int).tolist()}")
    return rising, inputs[cycles + falls[0] + 1]


def comparator_pass(session, supply, centre, span, cycles, both):
    """Thresholds of one ramp in mV at the IF output, from the ramp's own level at each clock edge.

    The IF output is read at every edge too, and its mean over the pass must
    follow the ramp, or the level and slope that set the ramp were wrong.
    """
    run = (2 if both else 1) * cycles * CLOCK
    session.command(f"tran 0.2n {run:g} 0 {RAMP_STEP:g}")
    time = session.vector("time")
    output = (session.vector("v(if_p)") - session.vector("v(if_n)")) * 1e3
    decided = session.vector("v(cmp)") > supply / 2
    edges = np.arange((2 if both else 1) * cycles) * CLOCK + 0.5e-9
    inputs = ramp_level(edges, centre, span, cycles) * 1e3
    error = np.mean(np.interp(edges - 1e-9, time, output) - inputs)
    if abs(error) > INPUT_CHECK:
        raise MeasureError(f"IF output {error:.3f} mV off the comparator ramp on average")
    answers = np.interp(edges + 0.6 * CLOCK, time, decided.astype(float)) > 0.5
    return first_flips(inputs, answers, cycles, both)


def comparator_offset(die, session, supply, code):
    """Comparator threshold and hysteresis in mV at the IF output, as the IF amplifier drives it.

    The trim sits at code with the half-step cell on, so the ramps need little
    current. The IF output at no current and its slope come from two
    operating points.
    """
    level = die.op(code, enable=1) * 1e-3
    die.set(code, enable=1, probe=PROBE)
    session.command("op")
    ohms = ((session.value("if_p") - session.value("if_n")) - level) / PROBE
    die.set(probe=0, drive=1, level=level, ohms=ohms, period=CLOCK)

    def attempt(centre, span, cycles, both):
        for widen in (1, 2):
            die.set(centre=centre, span=widen * span, cycles=widen * cycles)
            try:
                return comparator_pass(session, supply, centre, widen * span, widen * cycles, both)
            except RampMissed:
                if widen == 2:
                    raise

    span, cycles = COARSE
    rising, _ = attempt(0.0, span, cycles, both=False)
    centre = rising * 1e-3 - span / cycles
    span, cycles = FINE
    rising, falling = attempt(centre, span, cycles, both=True)
    die.set(drive=0)
    return (rising + falling) / 2, rising - falling


def noise_mv(session):
    """RMS noise of the differential IF output over NOISE_BAND, from .noise at the operating point.

    An estimate: the comparator is in reset at DC and its own noise is not in it.
    """
    low, high = NOISE_BAND
    session.command(f"noise v(if_p,if_n) v.xrf.vrf dec 20 {low:g} {high:g}")
    return session.value("onoise_total") * 1e3


def measure(session, seed, supply):
    die = Die(session)
    figures = {}

    # BIT WEIGHTS, LO OFF
    levels = {code: die.op(code) for code in TRIM_CODES}
    dac = Transfer(levels)
    base = levels[0]
    figures["step_op_mv"] = dac.largest_step
    figures["superposition_steps"] = dac.superposition_steps
    half_step = die.op(0, enable=1) - base

    # LO RUNNING
    # The commutating quad loads the mix nodes less than the static one, so the
    # DAC's slope with the LO running is scaled from a second code, on the side
    # that the search will take.
    die.set(0, enable=0, lo=LO_AMPLITUDE)
    running = lo_level(session, LO_RUN)
    probe = 32 if running + (levels[-1] - base) / 2 > 0 else -32
    static = die.op(probe)
    die.set(probe)
    scale = (lo_level(session, LO_PROBE_RUN) - running) / (static - base)
    figures["lo_shift_mv"] = running - base
    figures["lo_scale"] = scale

    output = with_lo(die.op, running, scale)
    zero = (output(0) + output(-1)) / 2
    figures["step_mv"] = scale * dac.largest_step
    figures["offset_pre_mv"] = zero
    figures["range_pos_mv"] = abs(output(63) - zero)
    figures["range_neg_mv"] = abs(output(-64) - zero)
    needed = figures["range_pos_mv"] if zero > 0 else figures["range_neg_mv"]
    figures["range_margin_mv"] = needed - abs(zero)

    # COMPARATOR, IF AMPLIFIER DRIVING
    nearest = min(range(-64, 64), key=lambda code: abs(dac.predicted(code) + half_step))
    die.set(lo=0)
    offset, hysteresis = comparator_offset(die, session, supply, nearest)
    figures["comparator_offset_mv"] = offset
    figures["comparator_hysteresis_mv"] = hysteresis

    # NOISE AT THE DECISION, ESTIMATE
    die.set(0, enable=0)
    figures["noise_mv"] = noise_mv(session)

    # SEARCH
    result = search(output, scale * half_step, figures["comparator_offset_mv"], figures["noise_mv"], seed)
    figures["offset_mv"] = result.offset_mv
    figures["code"] = result.code
    # The transient of cal_die carries no device noise, so its code is compared
    # with the search's code without the noise draw.
    figures["code_noiseless"] = search(output, scale * half_step, figures["comparator_offset_mv"], 0.0, seed).code
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset after trim of one mismatch die")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        session = Session()
        session.command(f"source {deck(arguments.folder)}")
        figures = measure(session, seed, supply)
    except (KeyError, ValueError, SpiceError, MeasureError, ModelError) as error:
        print(f"model_offset: {error}", file=sys.stderr)
        return 1
    return print_figures("model_offset", figures)


if __name__ == "__main__":
    sys.exit(main())
