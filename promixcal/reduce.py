"""Merge the parallel copies in Magic's flat extraction back into single instances.

Magic writes one device for every finger and every copy. Transistors of the
same model and size on the same nets become one instance with m and mult both
set to their count, so the kit still draws the spread of that many separate
units. Diodes of one model from the same anode to the same cathode become one
diode with their areas and perimeters summed, which the kit's diode scales
exactly. Resistors and MIM capacitors stay one a line, because the kit's
width-named resistors pass mult but drop m. Every parasitic capacitor, and any
resistor that Magic adds to hold a floating net, is kept as it is.
"""
import argparse
import sys


class ReduceError(Exception):
    """A netlist line that can't be read."""


# terminals of each kit device, in order
TERMINALS = {"fet": 4, "res": 3, "cap": 2, "diode": 2}


def kind(model):
    if "fet" in model:
        return "fet"
    if "__diode" in model:
        return "diode"
    if "__res" in model:
        return "res"
    if "__cap" in model:
        return "cap"
    return None


def number(text):
    """A SPICE number, with its scale suffix."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
              "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    lowered = text.lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if lowered.endswith(suffix):
            try:
                return float(lowered[:-len(suffix)]) * scales[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise ReduceError(f"{text!r} is no number") from None


def logical_lines(text):
    """Lines with their '+' continuations joined, each with its first line number."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise ReduceError(f"line {number_}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number_, line))
    return lines


def parse_device(line_number, fields):
    """An X line of a kit device: name, nets, model and parameters."""
    for position, field in enumerate(fields[1:], start=1):
        if "=" in field:
            break
    else:
        position = len(fields)
    nodes = fields[1:position]
    if len(nodes) < 2:
        raise ReduceError(f"line {line_number}: device {fields[0]} has no model")
    model = nodes[-1]
    nets = nodes[:-1]
    category = kind(model)
    if category is None:
        raise ReduceError(f"line {line_number}: unknown model {model}")
    if len(nets) != TERMINALS[category]:
        raise ReduceError(f"line {line_number}: {model} wants {TERMINALS[category]} nets, has {len(nets)}")
    parameters = {}
    for field in fields[position:]:
        name, equals, value = field.partition("=")
        if not equals or not name or not value:
            raise ReduceError(f"line {line_number}: {field!r} is no parameter")
        try:
            parameters[name.lower()] = number(value)
        except ReduceError as error:
            raise ReduceError(f"line {line_number}: {error}") from None
    if category == "fet" and not {"w", "l"} <= parameters.keys():
        raise ReduceError(f"line {line_number}: {model} without w and l")
    if category == "diode" and not {"area", "perim"} <= parameters.keys():
        raise ReduceError(f"line {line_number}: {model} without area and perim")
    return {"name": fields[0], "model": model, "nets": nets, "parameters": parameters,
            "kind": category, "line": line_number}


def group_key(device):
    """Transistors in parallel: same model, gate, body and size, drain and source either way round."""
    drain, gate, source, body = device["nets"]
    size = tuple(round(device["parameters"][name], 6) for name in ("w", "l"))
    return (device["model"], frozenset((drain, source)), gate, body, size)


def merge_diodes(devices):
    """One diode for a group in parallel, with the summed area and perimeter."""
    first = devices[0]
    if len(devices) == 1:
        return first
    parameters = {name: sum(device["parameters"][name] for device in devices) for name in ("area", "perim")}
    return {"name": first["name"], "model": first["model"], "nets": list(first["nets"]), "parameters": parameters}


def merge(devices):
    """One transistor for a group in parallel, its junctions averaged in the first one's orientation."""
    first = devices[0]
    if len(devices) == 1:
        return first
    nets = list(first["nets"])
    count = sum(device["parameters"].get("m", 1) for device in devices)
    parameters = {name: first["parameters"][name] for name in ("w", "l")}
    areas = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for device in devices:
        junction = dict(device["parameters"])
        if device["nets"][0] != nets[0]:
            junction["ad"], junction["as"] = junction.get("as", 0), junction.get("ad", 0)
            junction["pd"], junction["ps"] = junction.get("ps", 0), junction.get("pd", 0)
        share = device["parameters"].get("m", 1)
        for name in areas:
            areas[name] += junction.get(name, 0) * share
    for name, total in areas.items():
        parameters[name] = total / count
    parameters["m"] = count
    parameters["mult"] = count
    return {"name": first["name"], "model": first["model"], "nets": nets, "parameters": parameters}


def format_value(value):
    if float(value).is_integer() and abs(value) < 1e9:
        return str(int(value))
    return f"{value:.6g}"


def format_device(device):
    text = " ".join(f"{name}={format_value(value)}" for name, value in device["parameters"].items())
    return f"{device['name']} {' '.join(device['nets'])} {device['model']} {text}"


def reduce_netlist(text):
    """The reduced netlist, and the device counts before and after."""
    header = []
    subckt = None
    ends = None
    groups = {}
    order = []
    others = []
    for line_number, line in logical_lines(text):
        if not line or line.startswith("*"):
            if subckt is None:
                header.append(line)
            continue
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if subckt is not None:
                raise ReduceError(f"line {line_number}: a second .subckt")
            if len(fields) < 3:
                raise ReduceError(f"line {line_number}: .subckt without ports")
            subckt = line
        elif keyword == ".ends":
            if subckt is None:
                raise ReduceError(f"line {line_number}: .ends before .subckt")
            ends = line
        elif subckt is None or ends is not None:
            raise ReduceError(f"line {line_number}: {fields[0]} outside the subcircuit")
        elif keyword.startswith("x"):
            device = parse_device(line_number, fields)
            if device["kind"] == "fet":
                key = group_key(device)
            elif device["kind"] == "diode":
                key = (device["model"], tuple(device["nets"]))
            else:
                key = device["name"]
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(device)
        elif keyword.startswith(("c", "r")):
            if len(fields) != 4:
                raise ReduceError(f"line {line_number}: {fields[0]} needs two nets and a value")
            try:
                number(fields[3])
            except ReduceError as error:
                raise ReduceError(f"line {line_number}: {error}") from None
            others.append(line)
        else:
            raise ReduceError(f"line {line_number}: unexpected element {fields[0]}")
    if subckt is None or ends is None:
        raise ReduceError("no complete .subckt ... .ends")
    before = sum(len(devices) for devices in groups.values())
    merged = [format_device(merge_diodes(groups[key]) if groups[key][0]["kind"] == "diode" else merge(groups[key]))
              for key in order]
    lines = header + [subckt] + merged + others + [ends]
    return "\n".join(lines) + "\n", before, len(merged)


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel devices of Magic's flat extraction")
    parser.add_argument("extracted")
    parser.add_argument("reduced")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.extracted) as handle:
            text = handle.read()
        reduced, before, after = reduce_netlist(text)
    except (OSError, ReduceError) as error:
        print(f"reduce: {arguments.extracted}: {error}", file=sys.stderr)
        return 1
    with open(arguments.reduced, "w") as handle:
        handle.write(f"* reduced by promixcal.reduce from {before} extracted devices to {after}\n")
        handle.write(reduced)
    print(f"reduce: {before} devices into {after}, every capacitor kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
