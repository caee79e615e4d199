import os

import pytest

from promixcal.reduce import ReduceError, main, number, reduce_netlist

CASES = os.path.join(os.path.dirname(__file__), "cases", "reduce")


def reduced(name):
    with open(os.path.join(CASES, name)) as handle:
        return reduce_netlist(handle.read())


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            parameters = dict(field.split("=") for field in fields if "=" in field)
            nets = [field for field in fields[1:] if "=" not in field][:-1]
            found[fields[0]] = (nets, {name: float(value) for name, value in parameters.items()})
    return found


def capacitance(text):
    return sum(number(line.split()[3]) for line in text.splitlines() if line.startswith("C"))


# MERGING

def test_fingers_become_one_instance():
    text, before, after = reduced("fingers.spice")
    found = devices(text)
    assert (before, after) == (10, 6)
    nets, parameters = found["X0"]
    assert nets == ["d", "g", "s", "s"]
    assert parameters["m"] == 4 and parameters["mult"] == 4
    assert parameters["w"] == 1 and parameters["l"] == 0.15


def test_other_size_or_gate_stays_apart():
    found = devices(reduced("fingers.spice")[0])
    assert found["X4"][1]["w"] == 2 and "m" not in found["X4"][1]
    assert found["X5"][0][1] == "a"


def test_existing_multiplier_counts():
    found = devices(reduced("fingers.spice")[0])
    assert found["X8"][1]["m"] == 3 and found["X8"][1]["mult"] == 3


def test_parallel_resistors_stay_apart():
    found = devices(reduced("fingers.spice")[0])
    assert "m" not in found["X6"][1] and "m" not in found["X7"][1]


def test_junctions_follow_orientation():
    found = devices(reduced("orientation.spice")[0])
    parameters = found["X0"][1]
    assert parameters["ad"] == pytest.approx(1) and parameters["as"] == pytest.approx(2)
    assert parameters["pd"] == pytest.approx(10) and parameters["ps"] == pytest.approx(20)


def test_junctions_are_averaged_over_fingers():
    parameters = devices(reduced("fingers.spice")[0])["X0"][1]
    assert parameters["ad"] == pytest.approx((0.3 + 0.3 + 0.3 + 0.3) / 4)
    assert parameters["as"] == pytest.approx((0.6 + 0.3 + 0.3 + 0.6) / 4)


def test_every_capacitor_kept():
    with open(os.path.join(CASES, "fingers.spice")) as handle:
        original = handle.read()
    text = reduced("fingers.spice")[0]
    assert sum(line.startswith("C") for line in text.splitlines()) == 4
    assert capacitance(text) == pytest.approx(capacitance(original))
    assert capacitance(text) == pytest.approx(4.55e-15)


# BAD INPUT

@pytest.mark.parametrize("name", ["garbled.spice", "unended.spice", "badvalue.spice"])
def test_bad_netlist_fails(name):
    with pytest.raises(ReduceError):
        reduced(name)


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1


def test_command_writes_netlist(tmp_path):
    out = tmp_path / "out.spice"
    assert main([os.path.join(CASES, "orientation.spice"), str(out)]) == 0
    assert "m=2 mult=2" in out.read_text()


def test_floating_net_resistor_kept():
    text = reduced("floating.spice")[0]
    assert "Rfloat0 net_1_2_m1 0 1e15" in text


# CASCODE WITH PAD DIODES

def test_cascode_reduces_to_schematic_count():
    text, before, after = reduced("cascode.spice")
    found = devices(text)
    assert (before, after) == (16, 9)
    assert found["X0"][0] == ["mid", "gate", "source", "vss"]
    assert found["X0"][1]["m"] == 2 and found["X0"][1]["mult"] == 2
    assert found["X2"][0] == ["out", "cascode", "mid", "vss"] and found["X2"][1]["m"] == 2
    assert found["X4"][1]["m"] == 2


def test_decoupling_junctions_summed_from_one_finger():
    parameters = devices(reduced("cascode.spice")[0])["X6"][1]
    assert parameters["m"] == 3
    assert parameters["as"] == pytest.approx(9.9 / 3)
    assert parameters["ps"] == pytest.approx(61.98 / 3)


def test_parallel_diodes_summed():
    found = devices(reduced("cascode.spice")[0])
    assert found["X9"][0] == ["rf_in", "vdd"]
    assert found["X9"][1] == pytest.approx({"area": 20.006, "perim": 59.96})
    assert found["X11"][0] == ["vss", "rf_in"]
    assert found["X11"][1] == pytest.approx({"area": 20, "perim": 60})


def test_reversed_diode_stays_apart():
    found = devices(reduced("cascode.spice")[0])
    assert found["X13"][0] == ["vdd", "rf_in"]
    assert found["X13"][1] == pytest.approx({"area": 4, "perim": 12})


def test_diode_without_area_fails():
    with pytest.raises(ReduceError):
        reduce_netlist(".subckt pad a b\nX0 a b sky130_fd_pr__diode_pd2nw_05v5 perim=3\n.ends pad\n")


def test_cascode_capacitors_kept():
    assert capacitance(reduced("cascode.spice")[0]) == pytest.approx(0.21e-12 + 0.03e-12 + 0.03e-12 + 63e-15)
