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
# comparator ramps: a coarse pass finds the threshold, a fine one resolves it
COARSE = (4e-3, 8)             # span each side, clock periods each way: 1 mV a decision
FINE = (1.0e-3, 20)            # 0.1 mV a decision, twice the coarse pass's half step each side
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
        self.commons = {}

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
            self.commons[(code, enable)] = (self.session.value("if_p") + self.session.value("if_n")) / 2
        return self.levels[(code, enable)]


def lo_level(session, run):
    """Differential IF output in mV with the LO running, over its last 49 periods."""
    session.command(f"tran 20p {run:g} 0 20p")
    time = session.vector("time")
    output = session.vector("v(if_p)") - session.vector("v(if_n)")
    return window_mean(time, output, run - LO_WINDOW, run) * 1e3


def comparator_thresholds(session, supply, cycles):
    """Input at the first flip of each ramp direction, in mV."""
    session.command(f"tran 0.2n {2 * cycles * CLOCK:g} 0 {RAMP_STEP:g}")
    time = session.vector("time")
    output = session.vector("v(if_p)") - session.vector("v(if_n)")
    decided = session.vector("v(cmp)") > supply / 2
    edges = np.arange(2 * cycles) * CLOCK + 0.5e-9
    inputs = np.interp(edges, time, output) * 1e3
    answers = np.interp(edges + 0.6 * CLOCK, time, decided.astype(float)) > 0.5
    up, down = answers[:cycles], answers[cycles:]
    rises = np.nonzero(up[1:] & ~up[:-1])[0]
    falls = np.nonzero(~down[1:] & down[:-1])[0]
    if len(rises) != 1 or len(falls) != 1 or up[0] or not up[-1] or not down[0] or down[-1]:
        raise MeasureError(f"comparator did not flip exactly once each way within the ramp: inputs {np.round(inputs, 3).tolist()} answers {answers.astype(int).tolist()}")
    return inputs[rises[0] + 1], inputs[cycles + falls[0] + 1]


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
    common = die.commons[(0, 0)]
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

    # COMPARATOR ALONE, IF FORCED
    centre = 0.0
    for span, cycles in (COARSE, FINE):
        die.set(0, enable=1, lo=0, force=2, vcm=common, centre=centre * 1e-3, span=span, cycles=cycles, period=CLOCK)
        rising, falling = comparator_thresholds(session, supply, cycles)
        centre = (rising + falling) / 2
    figures["comparator_offset_mv"] = centre
    figures["comparator_hysteresis_mv"] = rising - falling

    # NOISE AT THE DECISION, ESTIMATE
    die.set(0, enable=0, force=1e9)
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
