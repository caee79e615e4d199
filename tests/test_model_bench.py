import math

import numpy as np
import pytest

from promixcal import model_bench
from promixcal.measure import MeasureError
from promixcal.model import IF_HZ, LO_HZ, RF_HZ, ModelError, commutation_factor
from promixcal.spice import SpiceError

EXTRACTED = """.subckt core sec_p sec_n ct lo_p lo_n if_p if_n vdd vss
X1 mix_p xquad_gate_p sec_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 mix_n xquad_gate_n sec_p vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 xquad_vlo xquad_gate_p vss sky130_fd_pr__res_high_po w=1 l=30
.ends core
"""

SCHEMATIC = """.subckt core sec_p sec_n ct lo_p lo_n if_p if_n vdd vss
Xquad sec_p sec_n lo_p lo_n mix_p mix_n ib_lo vdd vss quad
Xifamp mix_p mix_n if_p if_n ib_if vdd vss ifamp
.ends core
"""


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


def test_extracted_core_names_its_gates_flat(tmp_path):
    nodes = model_bench.inner_nodes(netlist(tmp_path, EXTRACTED))
    assert nodes["gate_p"] == "xcore.xquad_gate_p"
    assert nodes["mix_n"] == "xcore.mix_n"


def test_schematic_core_names_its_gates_in_the_quad(tmp_path):
    assert model_bench.inner_nodes(netlist(tmp_path, SCHEMATIC))["vlo"] == "xcore.xquad.vlo"


@pytest.mark.parametrize("text", [EXTRACTED.replace("xquad_gate_n", "g2"), EXTRACTED.replace("core", "cor"), ""])
def test_core_without_its_inner_nodes_fails(tmp_path, text):
    with pytest.raises(ModelError):
        model_bench.inner_nodes(netlist(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ModelError):
        model_bench.inner_nodes(str(tmp_path / "none.spice"))


def test_bench_without_signoff_settings_exits_non_zero(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["--folder", str(tmp_path)]) != 0


# QUAD RUNS

NODES = model_bench.SCHEMATIC
MIX_P = f"v({NODES['mix_p']})"
LOAD = 1362.0
IF_GAIN = 1.57
GATE = 0.94
SHARE = 0.8                    # primary current per drive current
TRANSFER = 0.075               # secondary current per primary current


class Recorded:
    """A session whose transients are drawn from the quad's switching function."""

    def __init__(self, switching=np.sign, garble=None):
        self.switching = switching
        self.garble = garble or {}
        self.parameters = {}
        self.vectors = {}

    def command(self, text):
        if text.startswith("tran"):
            self.vectors = self.records(**self.parameters)
        elif text == "destroy all":
            self.vectors = {}

    def alter(self, **parameters):
        self.parameters = parameters

    def records(self, drive, lo, inject):
        time = np.arange(int(model_bench.QUAD_RUN * LO_HZ * 200)) / (LO_HZ * 200)
        lo_phase = 2 * math.pi * LO_HZ * time
        primary = SHARE * drive * np.cos(2 * math.pi * RF_HZ * time + 0.3)
        secondary = TRANSFER * primary
        mix = LOAD * (self.switching(np.cos(lo_phase)) * secondary + inject * np.sin(2 * math.pi * IF_HZ * time))
        mix = mix + 0.02 + 1e-3 * np.cos(2 * lo_phase)
        gate = GATE * np.cos(lo_phase)
        vectors = {"time": time, "v(if_p)": IF_GAIN * mix / 2, "v(if_n)": -IF_GAIN * mix / 2,
                   f"v({NODES['mix_p']})": 0.9 + mix / 2, f"v({NODES['mix_n']})": 0.9 - mix / 2,
                   f"v({NODES['gate_p']})": 0.6 + gate / 2, f"v({NODES['gate_n']})": 0.6 - gate / 2,
                   "i(vprimary)": primary + 1e-3 * SHARE * drive * np.cos(lo_phase)}
        for name, change in self.garble.items():
            if change is None:
                del vectors[name]
            else:
                vectors[name] = change(vectors[name])
        return vectors

    def vector(self, name):
        if name not in self.vectors:
            raise SpiceError(f"no vector {name}")
        return self.vectors[name]


def quad_factor(session, drive=200e-6):
    quad = model_bench.Quad(session, NODES)
    running = quad.injected()
    mix, primary = quad.driven(drive)
    return running, commutation_factor(mix, running["load_ohm"], TRANSFER * abs(primary))


def test_quad_run_reads_the_loads_if_gain_and_gate_swing():
    running, factor = quad_factor(Recorded())
    assert running["load_ohm"] == pytest.approx(LOAD, rel=1e-3)
    assert running["if_gain"] == pytest.approx(IF_GAIN, rel=1e-3)
    assert running["lo_gate_v"] == pytest.approx(GATE, rel=1e-3)
    assert factor == pytest.approx(2 / math.pi, rel=2e-3)


def test_quad_switching_one_way_is_caught():
    # half the commutation factor puts the model 6 dB below a square-wave quad
    _, square = quad_factor(Recorded())
    _, one_way = quad_factor(Recorded(lambda lo: (lo > 0).astype(float)))
    assert square / one_way == pytest.approx(2, rel=5e-3)
    assert 20 * math.log10(square / one_way) > 1


def test_drive_other_than_the_deck_ran_moves_the_factor():
    session = Recorded()
    quad = model_bench.Quad(session, NODES)
    running = quad.injected()
    mix, primary = quad.driven(200e-6)
    assert commutation_factor(mix, running["load_ohm"], 2 * TRANSFER * abs(primary)) == pytest.approx(
        1 / math.pi, rel=2e-3)


def test_primary_current_is_read_beside_the_lo():
    # the primary's own share of the drive, with the LO's feedthrough 5 MHz away left out
    _, primary = model_bench.Quad(Recorded(), NODES).driven(200e-6)
    assert abs(primary) == pytest.approx(SHARE * 200e-6, rel=2e-3)


def test_drive_that_reaches_no_primary_fails():
    silent = {"i(vprimary)": np.zeros_like}
    with pytest.raises(MeasureError):
        model_bench.Quad(Recorded(garble=silent), NODES).driven(200e-6)


@pytest.mark.parametrize("garble", [{"v(if_n)": None}, {"time": lambda time: time[:3]},
                                    {MIX_P: lambda mix: np.append(mix[:-1], math.nan)}])
def test_missing_or_garbled_quad_record_fails(garble):
    with pytest.raises((SpiceError, ModelError)):
        quad_factor(Recorded(garble=garble))


def test_quad_without_if_across_the_loads_fails():
    flat = {MIX_P: np.ones_like, f"v({NODES['mix_n']})": np.ones_like}
    with pytest.raises(MeasureError):
        model_bench.Quad(Recorded(garble=flat), NODES).injected()


def test_quad_deck_drives_the_primary_beside_a_silent_lna():
    text = open(f"{model_bench.ROOT}/benches/model_quad.spice").read().lower()
    assert "irf vdd lna_out dc 0 sin(0 {drive} 2.45e9)" in text
    assert "xxfmr primary vdd sec_p ct sec_n transformer" in text
    assert "xrf rf_board rf_source amplitude=0" in text
    assert "xlna rf_in lna_out source ib_lna" in text
