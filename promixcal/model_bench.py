"""The receive chain's model at one corner: stage figures from block runs, then the chain on transistors to compare.

Every deck runs in one ngspice session. The quad deck holds the transformer
and core, its primary driven by an RF current beside the silent LNA, the
block deck the frontend's blocks with current probes, and the chain deck is
conv's chain. With --gain only the stage runs
that the small-signal gain and noise need are made.
"""
import argparse
import ctypes
import json
import math
import os
import re
import sys

import numpy as np

from promixcal.measure import MeasureError, gain_db, print_figures, tone_amplitude
from promixcal.model import (BOLTZMANN, IF_HZ, IMAGE_HZ, LO_HZ, REFERENCE_K, RF_HZ, SOURCE_OHM, Chain, ModelError,
                             Uncompressed, commutation_factor, compression_curve, input_p1db, matched_input,
                             noise_figure_db, phasor)
from promixcal.spice import Session, SpiceError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
QUIET_DBM = -50.0
LOUD_DBM = -30.0
# The RF levels stop at -25 dBm, because past it the pad swings the lower pad
# diode into forward bias, where ngspice-45's diode stops the transient.
CURVE_DBM = range(-50, -24)
RF_LEVELS_DBM = (-50, -40, -35, -30, -28, -26, -25)
LO_AMPLITUDE = 0.503

# QUAD RUNS
QUAD_RUN = 70e-9
QUAD_WINDOW = (20e-9, 70e-9)
INJECT = 20e-6

# HELD RUNS
HELD_RUN = 12e-9
HELD_PERIODS = 12
SPAN = 1.5e-3                  # triangle of IF current into the mix nodes
SWEEP = 200e-9                 # each way, slow against the IF path's few ns
SETTLE = 20e-9
SWEEP_STEP = 0.2e-9

# CHAIN, AS IN CONV
CHAIN_RUN = 400e-9
CHAIN_START = 200e-9
CHAIN_PERIODS = 1

EXTRACTED = {"mix_p": "xcore.mix_p", "mix_n": "xcore.mix_n", "gate_p": "xcore.xquad_gate_p",
             "gate_n": "xcore.xquad_gate_n", "vlo": "xcore.xquad_vlo"}
SCHEMATIC = {"mix_p": "xcore.mix_p", "mix_n": "xcore.mix_n", "gate_p": "xcore.xquad.gate_p",
             "gate_n": "xcore.xquad.gate_n", "vlo": "xcore.xquad.vlo"}


def inner_nodes(netlist):
    """Names of the core's mix nodes, quad gates and gate bias, extracted or schematic."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"{netlist}: {error.strerror}") from None
    core = re.search(r"^\.subckt\s+core\s(.*?)^\.ends", text, re.S | re.M | re.I)
    if not core:
        raise ModelError(f"{netlist}: no core")
    nets = set(re.findall(r"[\w.]+", core.group(1).lower()))
    if {"mix_p", "mix_n", "xquad_gate_p", "xquad_gate_n", "xquad_vlo"} <= nets:
        return EXTRACTED
    if {"mix_p", "mix_n"} <= nets and re.search(r"^xquad\s", core.group(1), re.M | re.I):
        return SCHEMATIC
    raise ModelError(f"{netlist}: the core has no mix nodes or quad gates by name")


def deck(folder, name, body, extra=()):
    lines = [f"* model: {name}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT}/benches/fixtures.spice"]
    lines += [f".include {ROOT}/{path}" for path in body]
    lines += list(extra) + [".end"]
    path = os.path.join(folder, f"{name}.cir")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def injection(nodes):
    """IF current into the mix nodes of the quad deck."""
    return ["* MIX-NODE CURRENT",
            f"Iinject {nodes['mix_p']} {nodes['mix_n']} dc 0 sin(0 {{inject}} {IF_HZ:g})"]


def probes(nodes):
    """Gate hold and mix-node sweep of the block deck.

    The hold drives each gate from vlo plus or minus half of hold through a
    choke, which is open at RF, so the gate keeps its own RF surroundings.
    """
    lines = ["* GATE HOLD"]
    for side, sign in (("p", ""), ("n", "-")):
        lines += [f"Ehold_{side} hold_{side}_mid vss {nodes['vlo']} vss 1",
                  f"Vhold_{side} hold_{side} hold_{side}_mid {{{sign}hold/2}}",
                  f"Rhold_{side} hold_{side} hold_{side}_choke {{1m+1e12*(1-holding)}}",
                  f"Lhold_{side} hold_{side}_choke {nodes[f'gate_{side}']} 1u"]
    lines += ["* MIX-NODE CURRENT",
              f"Isweep {nodes['mix_p']} {nodes['mix_n']} pwl(0 {{span}} {{settle}} {{span}} "
              "{settle+sweep} {-span} {settle+2*sweep} {span})"]
    return lines


def complex_vector(session, name):
    info = session.lib.ngGet_Vec_Info(name.encode())
    if not info or not info.contents.complex or info.contents.length < 1:
        raise SpiceError(f"no complex vector {name}")
    data = ctypes.cast(info.contents.complex, ctypes.POINTER(ctypes.c_double))
    values = np.array([complex(data[2 * k], data[2 * k + 1]) for k in range(info.contents.length)])
    if not np.all(np.isfinite(values)):
        raise SpiceError(f"{name} is not finite")
    return values


class Quad:
    """The transformer and core with the LO running, the primary driven by an RF current."""

    def __init__(self, session, nodes):
        self.session = session
        self.nodes = nodes
        session.command(f"save v({nodes['mix_p']}) v({nodes['mix_n']}) v({nodes['gate_p']}) v({nodes['gate_n']}) "
                        "v(if_p) v(if_n) i(vprimary)")

    def run(self, drive, inject):
        """Mix and IF phasors at the IF, the gates' LO phasor and the primary's RF current."""
        self.session.alter(drive=drive, lo=LO_AMPLITUDE, inject=inject)
        self.session.command(f"tran 10p {QUAD_RUN:g} 0 10p")
        time = self.session.vector("time")
        start, stop = QUAD_WINDOW
        mix, gate = (self.difference(self.nodes[f"{name}_p"], self.nodes[f"{name}_n"]) for name in ("mix", "gate"))
        output = self.difference("if_p", "if_n")
        primary = self.session.vector("i(vprimary)")
        self.session.command("destroy all")
        return (phasor(time, mix, IF_HZ, start, stop, (0.0, -IF_HZ)),
                phasor(time, output, IF_HZ, start, stop, (0.0, -IF_HZ)),
                phasor(time, gate, LO_HZ, start, stop),
                phasor(time, primary, RF_HZ, start, stop, (LO_HZ,)))

    def difference(self, first, second):
        return self.session.vector(f"v({first})") - self.session.vector(f"v({second})")

    def injected(self):
        """Loads and IF gain from the IF current alone, and the LO on the gates."""
        mix, output, gate, _ = self.run(0, INJECT)
        if abs(mix) == 0:
            raise MeasureError("the IF current put nothing across the loads")
        return {"load_ohm": abs(mix) / INJECT, "if_gain": abs(output / mix), "lo_gate_v": abs(gate)}

    def driven(self, primary_amps):
        """IF across the loads and the primary's current, from an RF current into the primary alone."""
        mix, _, _, primary = self.run(primary_amps, 0)
        if abs(primary) == 0:
            raise MeasureError("the RF drive put no current into the primary")
        return mix, primary


class Blocks:
    def __init__(self, session, nodes):
        self.session = session
        self.nodes = nodes
        self.mix = f"v({nodes['mix_p']}) v({nodes['mix_n']})"
        session.command(f"save i(vprimary) i(vsecondary_p) i(vsecondary_n) {self.mix} v(if_p) v(if_n)")

    def set(self, **parameters):
        defaults = dict(rf=0, lo=0, hold=0, holding=0, span=0)
        defaults.update(parameters)
        self.session.alter(**defaults)

    def difference(self, first, second):
        return self.session.vector(f"v({first})") - self.session.vector(f"v({second})")

    def secondary(self):
        return (self.session.vector("i(vsecondary_p)") - self.session.vector("i(vsecondary_n)")) / 2

    def noise(self, output, frequency):
        """Input and output noise density of one .noise point, V^2/Hz."""
        self.session.command("destroy all")
        self.session.command(f"noise {output} v.xrf.vrf lin 1 {frequency:g} {frequency:g}")
        self.session.command("setplot noise1")
        densities = [self.session.vector(name) for name in ("inoise_spectrum", "onoise_spectrum")]
        if any(len(density) != 1 or not np.isfinite(density[0]) for density in densities):
            raise SpiceError(f"noise at {frequency:g} Hz garbled")
        self.session.command("destroy all")
        return densities[0][0] ** 2, densities[1][0] ** 2

    def held(self, hold):
        """.ac and .noise with the quad held in one LO state."""
        self.set(hold=hold, holding=1)
        figures = {}
        for name, frequency in (("signal", RF_HZ), ("image", IMAGE_HZ)):
            self.session.command(f"ac lin 1 {frequency:g} {frequency:g}")
            primary = complex_vector(self.session, "i(vprimary)")[0]
            secondary = (complex_vector(self.session, "i(vsecondary_p)")[0]
                         - complex_vector(self.session, "i(vsecondary_n)")[0]) / 2
            # Vrf carries ac 1, so the matched input sees 0.5 V
            figures[f"{name}_gm"] = abs(primary) / 0.5
            figures[f"{name}_transfer"] = abs(secondary / primary)
            figures[f"{name}_noise"] = self.noise(f"v({self.nodes['mix_p']},{self.nodes['mix_n']})", frequency)[0]
        figures["if_noise"] = self.noise("v(if_p,if_n)", IF_HZ)[1]
        return figures

    def if_curve(self, hold):
        """IF output against the mix voltage, from a slow triangle of current, both ways averaged."""
        self.set(hold=hold, holding=1, span=SPAN)
        self.session.command(f"tran {SWEEP_STEP:g} {SETTLE + 2 * SWEEP:g} 0 {SWEEP_STEP:g}")
        time = self.session.vector("time")
        mix = self.difference(self.nodes["mix_p"], self.nodes["mix_n"])
        output = self.difference("if_p", "if_n")
        self.session.command("destroy all")
        branches = []
        for begin, end in ((SETTLE, SETTLE + SWEEP), (SETTLE + SWEEP, SETTLE + 2 * SWEEP)):
            inside = (time >= begin) & (time <= end)
            order = np.argsort(mix[inside])
            branches.append((mix[inside][order], output[inside][order]))
        reach = 0.95 * min(min(-x[0], x[-1]) for x, _ in branches)
        if reach <= 0:
            raise MeasureError("the triangle did not swing the mix nodes both ways")
        grid = np.linspace(-reach, reach, 81)
        curve = sum(np.interp(grid, x, y) for x, y in branches) / 2
        if curve[-1] < curve[0]:
            curve = -curve
        return list(zip(grid.tolist(), (curve - np.interp(0.0, grid, curve)).tolist()))

    def rf_levels(self, hold):
        """Quad current per volt on the matched input at each RF level, quad held, in dB against the first."""
        levels = []
        for power in RF_LEVELS_DBM:
            volts = matched_input(power)
            self.set(hold=hold, holding=1, rf=2 * volts)
            self.session.command(f"tran 10p {HELD_RUN:g} 0 10p")
            time = self.session.vector("time")
            amplitude = tone_amplitude(time, self.secondary(), RF_HZ, HELD_RUN - HELD_PERIODS / RF_HZ, HELD_PERIODS)
            self.session.command("destroy all")
            levels.append((power, 20 * math.log10(amplitude / volts)))
        return [(power, level - levels[0][1]) for power, level in levels]


def chain_gain_db(session, power):
    """Conversion gain of conv's chain at one input power."""
    open_circuit = 2 * matched_input(power)
    session.alter(rf_oc=open_circuit)
    session.command(f"tran 10p {CHAIN_RUN:g} 0 10p")
    time = session.vector("time")
    output = session.vector("v(if_p)") - session.vector("v(if_n)")
    session.command("destroy all")
    return gain_db(tone_amplitude(time, output, IF_HZ, CHAIN_START, CHAIN_PERIODS), open_circuit)


def stage_figures(session, folder, nodes, compression):
    """The model's chain at this corner from its block runs, with its compression curves when asked."""
    # CORE ALONE, LO RUNNING
    quad_deck = deck(folder, "model_quad", ["benches/model_quad.spice"], injection(nodes))
    session.command(f"source {quad_deck}")
    running = Quad(session, nodes).injected()
    hold = running["lo_gate_v"]

    session.command(f"source {deck(folder, 'model_blocks', ['benches/model_blocks.spice'], probes(nodes))}")
    blocks = Blocks(session, nodes)

    # QUAD HELD IN EACH LO STATE
    states = [blocks.held(sign * hold) for sign in (1, -1)]
    held = {name: sum(state[name] for state in states) / 2 for name in states[0]}

    # COMPRESSION, QUAD HELD
    curves = {}
    if compression:
        curves = dict(if_curve=tuple(blocks.if_curve(hold)), rf_levels=tuple(blocks.rf_levels(hold)))

    # QUAD DRIVEN AT -50 DBM
    # The circuit is loaded again, because the drive's size comes from the held .ac.
    # The secondary current that the commutation stands on is the held transfer's
    # share of the primary current that the drive sets up.
    session.command(f"source {quad_deck}")
    mix, primary = Quad(session, nodes).driven(held["signal_gm"] * matched_input(QUIET_DBM))
    secondary = held["signal_transfer"] * abs(primary)

    # MODEL
    chain = Chain(transconductance=held["signal_gm"], transfer=held["signal_transfer"],
                  commutation=commutation_factor(mix, running["load_ohm"], secondary),
                  load_ohm=running["load_ohm"], if_gain=running["if_gain"], **curves)
    gain = chain.gain_db(QUIET_DBM)
    image_ratio = (held["image_gm"] * held["image_transfer"]) / (held["signal_gm"] * held["signal_transfer"])
    noise_figure = noise_figure_db(10 ** (gain / 20), image_ratio * 10 ** (gain / 20),
                                   held["signal_noise"], held["image_noise"], held["if_noise"])
    source = 4 * BOLTZMANN * REFERENCE_K * SOURCE_OHM
    figures = {
        "cg_db": gain,
        "lna_gm_ms": chain.transconductance * 1e3,
        "transformer_transfer": chain.transfer,
        "commutation": chain.commutation,
        "load_ohm": chain.load_ohm,
        "if_gain": chain.if_gain,
        "lo_gate_v": hold,
        "quad_drive_ua": secondary * 1e6,
        "primary_drive_ua": abs(primary) * 1e6,
        "rf_nf_db": 10 * math.log10(1 + held["signal_noise"] / source),
        "if_noise_nv": math.sqrt(held["if_noise"]) * 1e9,
        "nf_db": noise_figure,
    }
    return chain, figures


def measure(session, folder, compare=True):
    """The model's figures, and with compare its compression and the chain on transistors beside it."""
    nodes = inner_nodes(os.environ["SIGNOFF_NETLIST"])
    chain, figures = stage_figures(session, folder, nodes, compression=compare)
    if not compare:
        return figures

    curve = compression_curve(chain, CURVE_DBM)

    # A gain that holds within 1 dB up to the highest RF level is printed at that
    # level, the bound that the stretch row can judge.
    try:
        p1db = input_p1db(chain, QUIET_DBM)
    except Uncompressed as error:
        p1db = max(RF_LEVELS_DBM)
        print(f"model: {error}, so ip1db_dbm is printed as {p1db} dBm, a lower bound", file=sys.stderr)

    # CHAIN ON TRANSISTORS
    session.command(f"source {deck(folder, 'model_chain', ['circuits/frontend.spice', 'benches/model_chain.spice'])}")
    session.command("save v(if_p) v(if_n)")
    measured = chain_gain_db(session, QUIET_DBM)

    figures.update({
        "chain_cg_db": measured,
        "cg_error_db": abs(figures["cg_db"] - measured),
        "cg_loud_db": chain.gain_db(LOUD_DBM),
        "ip1db_dbm": p1db,
    })
    stages = ("lna_gm_ms", "transformer_transfer", "commutation", "load_ohm", "if_gain", "lo_gate_v",
              "quad_drive_ua", "primary_drive_ua")
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""),
              "stages": {name: figures[name] for name in stages},
              "rf_levels": chain.rf_levels,
              "curve": curve,
              "chain": [[QUIET_DBM, measured]],
              "ip1db_dbm": p1db,
              "nf_db": figures["nf_db"]}
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="the receive chain's model against the chain on transistors")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--gain", action="store_true",
                        help="only the stage runs and the model's small-signal gain and noise, no chain run")
    arguments = parser.parse_args(argv)
    bench = "model_gain" if arguments.gain else "model"
    try:
        session = Session()
        figures = measure(session, arguments.folder, compare=not arguments.gain)
    except (KeyError, OSError, SpiceError, MeasureError, ModelError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    return print_figures(bench, figures)


if __name__ == "__main__":
    sys.exit(main())
