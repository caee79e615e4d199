import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Canvas, mos, tap, write_alone  # noqa: E402

# UNIT ARRAY
UNIT_L = 12.0
UNIT_LENGTH = 2 * 0.31 + UNIT_L        # diffusion length of one unit
COLUMNS = 5                            # active columns, odd for a centre unit
ROWS = 27                              # active rows, odd for a centre unit
ROW_PITCH = 1.64                       # two rows share one gate bar at this pitch
TOP_PITCH = 1.9                        # top dummy row, whose bar faces the same way as the row below
TAP_WIDTH = 0.34
TAP_GAP = 0.5                          # tap strip to unit diffusion
BUS_PITCH = 0.5
BUS_WIDTH = 0.32
BUSES = ["ib_dac", "cellh", "cell0", "cell1", "cell2", "cell3", "cell4", "cell5", "cell6"]
CHANNEL = 0.5 + BUS_PITCH * (len(BUSES) - 1) + 0.16 + 0.3

# HORIZONTAL LINES
LINE_PITCH = 0.8
LINE_WIDTH = 0.4
COLLECTED = ["cellh", "cell0", "cell1", "cell2", "cell3", "cell4", "cell5", "cell6"]
P_BAND = ["trim0_t", "trim1_t", "trim2_t", "trim3_t", "trim4_t", "trim5_t", "trim6_b", "cmp_en_b"]
N_BAND = ["trim0_b", "trim1_b", "trim2_b", "trim3_b", "trim4_b", "trim5_b", "trim6_t", "cmp_en_t"]

# INVERTERS
INPUTS = ["trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "trim6", "cmp_en"]
BIT_PITCH = 2.6
SECOND_OFFSET = 1.1                    # second inverter of a bit, right of the first
Y_NFET = 1.0
Y_PFET = Y_NFET + 1.68
RAIL = 0.8


def assign():
    """Map every active (column, row) to its net: diode, half-step cell or cell k."""
    centre = (COLUMNS // 2, ROWS // 2)
    pitch_x = UNIT_LENGTH + CHANNEL + TAP_WIDTH + TAP_GAP

    def distance(position):
        dx = (position[0] - centre[0]) * pitch_x
        dy = (position[1] - centre[1]) * ROW_PITCH
        return (dx * dx + dy * dy, abs(dx), dy)

    def mirror(position):
        return (2 * centre[0] - position[0], 2 * centre[1] - position[1])

    pairs = []
    for column in range(COLUMNS):
        for row in range(ROWS):
            position = (column, row)
            if position != centre and position < mirror(position):
                pairs.append((position, mirror(position)))
    pairs.sort(key=lambda pair: distance(pair[0]))

    net = {centre: "ib_dac"}
    for first, second in pairs[:3]:
        net[first] = net[second] = "ib_dac"
    first, second = pairs[3]
    net[first], net[second] = "cell0", "cellh"
    first, second = pairs[4]
    net[first] = net[second] = "cell1"

    # spread cells 2 to 6 evenly over the remaining pairs, nearest first
    rest = pairs[5:]
    counts = {k: 2 ** (k - 1) for k in range(2, 7)}
    given = {k: 0 for k in counts}
    for step, (first, second) in enumerate(rest, start=1):
        share = {k: counts[k] * step / len(rest) - given[k] for k in counts}
        k = max(sorted(counts, reverse=True), key=lambda k: share[k])
        given[k] += 1
        net[first] = net[second] = "cell%d" % k
    return net


def via_stack(canvas, lower, upper, x, y):
    canvas.via(lower, upper, x, y, x, y)


def vertical(canvas, metal, x, y0, y1, width=BUS_WIDTH):
    canvas.box(metal, x - width / 2, y0, x + width / 2, y1)


def horizontal(canvas, metal, y, x0, x1, width=LINE_WIDTH):
    canvas.box(metal, x0, y - width / 2, x1, y + width / 2)


def draw_inverter(canvas, x):
    """One inverter with its diffusions starting at x. Returns its gate bar span and drain strip."""
    n = mos(canvas, x, Y_NFET, 0.5, 0.15, 1, "n", gate="top")
    p = mos(canvas, x, Y_PFET, 1.0, 0.15, 1, "p", gate="bottom")
    source, drain = n["strips"]

    # gate link between the bars
    bar_left = n["bars"][0][0]
    bar_right = n["bars"][0][2]
    canvas.box("met1", bar_left, n["bars"][0][1], bar_right, p["bars"][0][3])

    # output on met2 from the nfet drain to the pfet drain
    via_stack(canvas, "met1", "met2", drain, Y_NFET + 0.25)
    via_stack(canvas, "met1", "met2", drain, Y_PFET + 0.5)

    # sources to the rails
    canvas.box("met1", source - 0.115, RAIL - 0.1, source + 0.115, Y_NFET + 0.5)
    canvas.box("met1", source - 0.115, Y_PFET, source + 0.115, Y_PFET + 1.5)
    return {"bar": (bar_left, bar_right), "drain": drain}


def draw(layout):
    cell = layout.create_cell("trimdac")
    canvas = Canvas(layout, cell)
    ports = {}
    net = assign()
    gate_y = (Y_NFET + 0.5 + Y_PFET) / 2

    # INVERTERS
    first_inverter = 1.9
    outputs = {}
    for bit, name in enumerate(INPUTS):
        x1 = first_inverter + bit * BIT_PITCH
        x2 = x1 + SECOND_OFFSET
        one = draw_inverter(canvas, x1)
        two = draw_inverter(canvas, x2)

        # implants of the pair merged, and npc across each gate link
        canvas.box("nsdm", x1 - 0.125, Y_NFET - 0.125, x2 + 0.895, Y_NFET + 0.625)
        canvas.box("psdm", x1 - 0.125, Y_PFET - 0.125, x2 + 0.895, Y_PFET + 1.125)
        for x in (x1, x2):
            canvas.box("npc", x + 0.2, Y_NFET + 0.9, x + 0.57, Y_PFET - 0.4)

        # input from the south edge
        canvas.box("met1", x1 - 0.56, gate_y - 0.16, one["bar"][1], gate_y + 0.16)
        via_stack(canvas, "met1", "met2", x1 - 0.4, gate_y)
        vertical(canvas, "met2", x1 - 0.4, 0.0, gate_y)
        ports[name] = ("met2", canvas.box("met2", x1 - 0.65, 0.0, x1 - 0.15, 0.5))

        # first output to the second gate
        link = x1 + 0.9
        canvas.box("met1", link - 0.16, gate_y - 0.16, two["bar"][1], gate_y + 0.16)
        via_stack(canvas, "met1", "met2", link, gate_y)
        canvas.box("met2", one["drain"] - 0.16, gate_y - 0.16, link + 0.16, gate_y + 0.16)

        outputs[name + "_b"] = one["drain"]
        outputs[name + "_t"] = two["drain"]
    corridor = first_inverter + len(INPUTS) * BIT_PITCH

    # inverter supply: nwell, n tap, vdd rail
    pfet_left = first_inverter
    pfet_right = first_inverter + (len(INPUTS) - 1) * BIT_PITCH + SECOND_OFFSET + 0.77
    ntap_y = Y_PFET + 1.4
    tap(canvas, pfet_left, ntap_y, pfet_right, ntap_y + 0.34, kind="n")
    canvas.box("nwell", pfet_left - 0.4, Y_PFET - 0.28, pfet_right + 0.4, ntap_y + 0.34 + 0.28)
    inverter_rail = (Y_PFET + 1.3, Y_PFET + 2.1)
    canvas.box("met1", 0.0, inverter_rail[0], pfet_right + 0.4, inverter_rail[1])

    # ARRAY COLUMNS
    # Column 0 and the last column are dummies. Every active column has its bus channel on its right.
    taps = []
    units = []
    x = corridor + 0.6
    for column in range(COLUMNS + 2):
        taps.append(x)
        units.append(x + TAP_WIDTH + TAP_GAP)
        active = 0 < column <= COLUMNS
        x = units[-1] + UNIT_LENGTH + (CHANNEL if active else TAP_GAP)
    width = units[-1] + UNIT_LENGTH + 0.6

    row_y = [1.8 + ROW_PITCH * row for row in range(ROWS + 1)]
    row_y.append(row_y[-1] + TOP_PITCH)
    top_of_array = row_y[-1] + 1.5

    def bus_x(column, name):
        return units[column] + UNIT_LENGTH + 0.5 + BUS_PITCH * BUSES.index(name)

    # UNITS
    bus_span = {}
    for column in range(COLUMNS + 2):
        ux = units[column]
        for row, y in enumerate(row_y):
            upward = row % 2 == 1 or row == ROWS + 1
            device = mos(canvas, ux, y, 1.0, UNIT_L, 1, "n", gate="top" if upward else "bottom")
            bar = device["bars"][0]
            dummy = column in (0, COLUMNS + 1) or row in (0, ROWS + 1)
            if dummy:
                canvas.box("met1", ux - TAP_GAP, min(y, bar[1]), ux + UNIT_LENGTH, max(y + 1.0, bar[3]))
                continue
            canvas.box("met1", ux - TAP_GAP, y, ux + 0.26, y + 1.0)

            # drain to its bus
            name = net[(column - 1, row - 1)]
            bx = bus_x(column, name)
            canvas.box("met1", ux + UNIT_LENGTH - 0.26, y + 0.34, bx, y + 0.66)
            via_stack(canvas, "met1", "met2", bx, y + 0.5)
            bus_span.setdefault((column, name), []).append(y + 0.5)

            # shared gate bar to ib_dac, drawn once from the upward row
            if upward:
                gx = bus_x(column, "ib_dac")
                canvas.box("met1", bar[2] - 0.1, bar[1], gx, bar[3])
                via_stack(canvas, "met1", "met2", gx, (bar[1] + bar[3]) / 2)
                bus_span.setdefault((column, "ib_dac"), []).append((bar[1] + bar[3]) / 2)

    # substrate taps left of every column, and the south rail
    for tx in taps:
        tap(canvas, tx, 1.0, tx + TAP_WIDTH, top_of_array)
        canvas.box("psdm", tx - 0.125, 0.6, tx + TAP_WIDTH + 0.125, 1.0)
    tap(canvas, 0.3, 0.2, width - 0.3, 0.54)
    ports["vss"] = ("met1", canvas.box("met1", 0.0, 0.0, width, RAIL))

    # NORTH LINES
    collect_y = {name: top_of_array + 0.6 + LINE_PITCH * i for i, name in enumerate(COLLECTED)}
    p_band_y = {name: collect_y[COLLECTED[-1]] + 1.0 + LINE_PITCH * i for i, name in enumerate(P_BAND)}
    tap_row = p_band_y[P_BAND[-1]] + 0.7
    y_p = tap_row + TAP_WIDTH + 0.8
    n_band_y = {name: y_p + 1.6 + LINE_PITCH * i for i, name in enumerate(N_BAND)}
    y_n = n_band_y[N_BAND[-1]] + 0.9
    mix_n_y = y_n + 1.5
    mix_p_y = mix_n_y + LINE_PITCH
    height = mix_p_y + 0.6 + RAIL

    # tap row, tied down to the array taps
    tap(canvas, taps[0], tap_row, taps[-1] + TAP_WIDTH, tap_row + TAP_WIDTH)
    for tx in taps:
        canvas.box("met1", tx, top_of_array - 0.5, tx + TAP_WIDTH, tap_row + 0.1)
    for tx in taps:
        canvas.box("met1", tx, 0.0, tx + TAP_WIDTH, 1.2)

    # BUSES
    ib_line = 1.15
    ib_ends = []
    lines = {name: [] for name in COLLECTED}
    for (column, name), spots in bus_span.items():
        bx = bus_x(column, name)
        if name == "ib_dac":
            vertical(canvas, "met2", bx, ib_line - 0.185, max(spots) + 0.16)
            via_stack(canvas, "met2", "met3", bx, ib_line)
            ib_ends.append(bx)
        else:
            vertical(canvas, "met2", bx, min(spots) - 0.16, collect_y[name] + 0.185)
            via_stack(canvas, "met2", "met3", bx, collect_y[name])
            lines[name].append(bx)
    ib_port = bus_x(COLUMNS // 2 + 1, "ib_dac")
    horizontal(canvas, "met3", ib_line, min(ib_ends) - 0.185, max(ib_ends) + 0.185)
    ports["ib_dac"] = ("met3", canvas.box("met3", ib_port - 0.25, 0.0, ib_port + 0.25, ib_line))

    # STEERING SWITCHES
    # Source stubs stay out of the bus channels, where the buses rise to the collection lines.
    blocked = [(bus_x(c, BUSES[0]) - 0.5, bus_x(c, BUSES[-1]) + 0.5) for c in range(1, COLUMNS + 1)]
    slots = [("cellh", 1, "cmp_en_b", "cmp_en_t", "vdd")]
    slots += [("cell%d" % k, 2 ** k, P_BAND[k], N_BAND[k], "mix_p") for k in range(7)]
    cursor = units[1]
    mix_ends = {"mix_p": [], "mix_n": []}
    for name, fingers, p_gate, n_gate, p_drain in slots:
        stub = cursor + 0.3
        while any(low < stub < high for low, high in blocked):
            stub += 0.1
        dx = stub + 0.6
        length = 0.62 + fingers * 0.15 + (fingers - 1) * 0.33
        n_drain_x = dx + length + 0.6
        p_drain_x = n_drain_x + 0.5
        cursor = p_drain_x + 0.5

        for y_row, gate_net, band, drain_x, drain_net in (
                (y_p, p_gate, p_band_y, p_drain_x, p_drain),
                (y_n, n_gate, n_band_y, n_drain_x, "mix_n")):
            device = mos(canvas, dx, y_row, 1.0, 0.15, fingers, "n", gate="bottom")
            strips = device["strips"]
            for i, sx in enumerate(strips):
                via_stack(canvas, "met1", "met2", sx, y_row + (0.16 if i % 2 == 0 else 0.84))
            canvas.box("met2", stub - 0.16, y_row, strips[-1 if fingers % 2 == 0 else -2] + 0.16, y_row + 0.32)
            canvas.box("met2", strips[1] - 0.16, y_row + 0.68, drain_x + 0.16, y_row + 1.0)

            # gate from its band line
            # Widen the bar at both ends, because at 32 fingers the primitive leaves
            # the end mcon 0.04 um from its edge.
            bar = device["bars"][0]
            canvas.box("met1", bar[0] - 0.03, bar[1], bar[2] + 0.03, bar[3])
            gx = strips[len(strips) // 2] - 0.24
            gy = (bar[1] + bar[3]) / 2
            via_stack(canvas, "met1", "met2", gx, gy)
            via_stack(canvas, "met2", "met3", gx, band[gate_net])
            vertical(canvas, "met2", gx, band[gate_net], gy)
            horizontal(canvas, "met3", band[gate_net], outputs[gate_net] - 0.185, gx + 0.185)

            # drain up to its line
            if drain_net == "vdd":
                vertical(canvas, "met2", drain_x, y_row + 0.68, height - 0.4)
                via_stack(canvas, "met1", "met2", drain_x, height - 0.4)
            else:
                line_y = mix_p_y if drain_net == "mix_p" else mix_n_y
                vertical(canvas, "met2", drain_x, y_row + 0.68, line_y + 0.185)
                via_stack(canvas, "met2", "met3", drain_x, line_y)
                mix_ends[drain_net].append(drain_x)

        # source down to the collection line
        vertical(canvas, "met2", stub, collect_y[name] - 0.185, y_n + 0.32)
        via_stack(canvas, "met2", "met3", stub, collect_y[name])
        lines[name].append(stub)

    for name, ends in lines.items():
        horizontal(canvas, "met3", collect_y[name], min(ends) - 0.185, max(ends) + 0.185)

    # CONTROL LINES
    # inverter outputs run north in the corridor to their band line
    for name, ox in outputs.items():
        band_y = p_band_y.get(name, n_band_y.get(name))
        vertical(canvas, "met2", ox, Y_NFET + 0.1, band_y + 0.185)
        via_stack(canvas, "met2", "met3", ox, band_y)

    # MIX LINES AND NORTH RAIL
    # mix_n rises on met2 under the mix_p line, so both ports sit together at the east end
    east = max(mix_ends["mix_p"] + mix_ends["mix_n"])
    mix_n_port = east + 0.8
    mix_p_port = east + 1.8
    horizontal(canvas, "met3", mix_p_y, min(mix_ends["mix_p"]) - 0.185, mix_p_port + 0.25)
    horizontal(canvas, "met3", mix_n_y, min(mix_ends["mix_n"]) - 0.185, mix_n_port + 0.25)
    canvas.box("met3", mix_p_port - 0.25, mix_p_y, mix_p_port + 0.25, height)
    via_stack(canvas, "met2", "met3", mix_n_port, mix_n_y)
    canvas.box("met2", mix_n_port - 0.25, mix_n_y, mix_n_port + 0.25, height)
    ports["mix_p"] = ("met3", (mix_p_port - 0.25, height - 0.5, mix_p_port + 0.25, height))
    ports["mix_n"] = ("met2", (mix_n_port - 0.25, height - 0.5, mix_n_port + 0.25, height))
    ports["vdd"] = ("met1", canvas.box("met1", 0.0, height - RAIL, width, height))

    # inverter supply strap along the west edge
    canvas.box("met1", 0.2, inverter_rail[0], 1.0, height - RAIL)
    return cell, ports


if __name__ == "__main__":
    write_alone(draw, "trimdac")
