import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db

from devices import Canvas, tap
from ifamp import Router, transistor, short_dummy, extend_down, PITCH, TRACK, COLUMN

GAP = 0.5                      # diffusion to diffusion in a row of small devices
RING = 0.6


def device(name, w, l, strips, gate, nf=None):
    nf = len(strips) - 1 if nf is None else nf
    return {"name": name, "w": w, "l": l, "nf": nf, "strips": strips, "gate": gate}


def row_length(devices):
    return sum(2 * 0.31 + d["nf"] * d["l"] + (d["nf"] - 1) * 0.33 for d in devices) + GAP * (len(devices) - 1)


def device_row(canvas, router, x, base, devices, kind):
    """Small devices side by side with their own S/D and gate channels.

    An n row has its S/D channel below, gate bars on top and its gate channel
    above; a p row is the mirror image. Strips on the rail (vss or vdd) run
    straight to the tap beyond the S/D channel. Returns the top of the row and,
    for a p row, the n tap box.
    """
    rail = "vss" if kind == "n" else "vdd"
    channel = []
    gates = []
    for d in devices:
        for net in d["strips"]:
            if net != rail and net not in channel:
                channel.append(net)
        if d["gate"] not in gates:
            gates.append(d["gate"])
    tallest = max(d["w"] for d in devices)
    length = row_length(devices)

    if kind == "n":
        sd = {net: base + 0.6 + k * PITCH for k, net in enumerate(channel)}
        y = base + 0.6 + len(channel) * PITCH + 0.3
        gate_tracks = {net: y + tallest + 1.0 + k * PITCH for k, net in enumerate(gates)}
        top = y + tallest + 1.0 + len(gates) * PITCH + 0.1
        tap_edge = base
    else:
        gate_tracks = {net: base + 0.6 + k * PITCH for k, net in enumerate(gates)}
        y = base + 0.6 + len(gates) * PITCH + 0.85
        sd = {net: y + tallest + 0.6 + k * PITCH for k, net in enumerate(channel)}
        tap_low = y + tallest + 0.6 + len(channel) * PITCH
        tap_box = (x - 0.3, tap_low, x + length + 0.3, tap_low + 0.4)
        tap(canvas, *tap_box, kind="n")
        canvas.box("nwell", x - 0.6, y - 0.25, x + length + 0.6, tap_box[3] + 0.25)
        top = tap_box[3] + 0.25
        tap_edge = tap_low
        vdd_y = router.track("vdd", (tap_box[1] + tap_box[3]) / 2)
        for k in range(int(length / 4) + 1):
            router.drop(x + 4 * k + 0.3, vdd_y)
    for net, ty in list(sd.items()) + list(gate_tracks.items()):
        router.track(net, ty)

    implant = "nsdm" if kind == "n" else "psdm"
    canvas.box(implant, x - 0.125, y - 0.125, x + length + 0.125, y + tallest + 0.125)
    cursor = x
    for d in devices:
        placed = transistor(canvas, cursor, y, d["w"], d["l"], d["nf"], kind, "top" if kind == "n" else "bottom")
        top_of_strip = y + d["w"]
        for sx, net in zip(placed["strips"], d["strips"]):
            if kind == "n":
                target = tap_edge if net == rail else sd[net] - 0.2
                canvas.box("met1", sx - 0.115, target, sx + 0.115, y + 0.01)
            else:
                target = tap_edge if net == rail else sd[net] + 0.2
                canvas.box("met1", sx - 0.115, top_of_strip - 0.01, sx + 0.115, target)
            if net != rail:
                router.drop(sx, sd[net])
        bar = placed["bars"][0]
        bx = (bar[0] + bar[2]) / 2
        gy = gate_tracks[d["gate"]]
        if kind == "n":
            canvas.box("met1", bx - 0.115, bar[1], bx + 0.115, gy + 0.2)
        else:
            canvas.box("met1", bx - 0.115, gy - 0.2, bx + 0.115, bar[3])
        router.drop(bx, gy)
        cursor = placed["box"][2] + GAP
    return top


# INPUT PAIR

PAIR_W = 20
PAIR_L = 0.5
UNIT = 2 * 0.31 + 2 * PAIR_L + 0.33


def pair_row(canvas, router, x, y, tap_top):
    """Twenty two-finger units in ABBA order on one diffusion with shared
    sources, and a dummy on its own diffusion at each end."""
    order = ["a", "b", "b", "a"] * 5
    tracks = {"tail": y + 4.0, "xa": y + 10.0, "xb": y + 16.0}
    for net, ty in tracks.items():
        router.track(net, ty)
    router.track("inp", y + PAIR_W + 0.32)
    router.track("inn", y - 0.32)
    step = UNIT - 0.29
    dummy_step = UNIT + 0.6
    first = x + dummy_step
    right = first + len(order) * step + 0.29 + 0.6 + UNIT
    canvas.box("nsdm", x - 0.125, y - 0.125, right + 0.125, y + PAIR_W + 0.125)
    for k in (0, 1):
        dx = x if k == 0 else first + len(order) * step + 0.29 + 0.6
        dummy = transistor(canvas, dx, y, PAIR_W, PAIR_L, 2, "n", "top")
        short_dummy(canvas, dummy, PAIR_W)
        for sx in dummy["strips"]:
            extend_down(canvas, sx, y, tap_top)
    nets = {"a": ("xa", "inp"), "b": ("xb", "inn")}
    for i, kind in enumerate(order):
        ux = first + i * step
        placed = transistor(canvas, ux, y, PAIR_W, PAIR_L, 2, "n", "top" if kind == "a" else "bottom")
        drain, gate = nets[kind]
        source_left, middle, source_right = placed["strips"]
        router.drop(middle, tracks[drain])
        router.drop(source_left, tracks["tail"])
        if i == len(order) - 1:
            router.drop(source_right, tracks["tail"])
        bar = placed["bars"][0]
        router.drop((bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
    return right


def draw(layout):
    cell = layout.create_cell("comparator")
    canvas = Canvas(layout, cell)
    router = Router(canvas)

    x0 = 2.0

    # CLOCK GATE, TAIL, BUFFERS AND SR LATCH
    logic_n = [
        device("MEN1", 1, 0.15, ["vss", "cmp_en_b"], "cmp_en"),
        device("MEN2", 1, 0.15, ["vss", "cmp_en_t"], "cmp_en_b"),
        device("MGN2", 2, 0.15, ["vss", "gate_mid"], "cmp_en_t"),
        device("MGN1", 2, 0.15, ["gate_mid", "clk_b"], "clk"),
        device("MCN", 4, 0.15, ["vss", "clk_int"], "clk_b"),
        device("MT", 0.5, 0.15, ["vss", "tail"], "clk_int"),
        device("MBAN1", 2, 0.15, ["vss", "outa_b"], "outa"),
        device("MBAN2", 1, 0.15, ["vss", "set_n"], "outa_b"),
        device("MSN2", 1, 0.15, ["vss", "set_mid"], "cmp_n"),
        device("MSN1", 1, 0.15, ["set_mid", "cmp"], "set_n"),
        device("MRN1", 1, 0.15, ["reset_mid", "cmp_n"], "reset_n"),
        device("MRN2", 1, 0.15, ["vss", "reset_mid"], "cmp"),
        device("MBBN2", 1, 0.15, ["vss", "reset_n"], "outb_b"),
        device("MBBN1", 2, 0.15, ["vss", "outb_b"], "outb"),
    ]
    logic_p = [
        device("MEP1", 2, 0.15, ["vdd", "cmp_en_b"], "cmp_en"),
        device("MEP2", 2, 0.15, ["vdd", "cmp_en_t"], "cmp_en_b"),
        device("MGP1", 2, 0.15, ["vdd", "clk_b"], "clk"),
        device("MGP2", 2, 0.15, ["vdd", "clk_b"], "cmp_en_t"),
        device("MCP", 4, 0.15, ["vdd", "clk_int", "vdd"], "clk_b"),
        device("MBAP1", 0.42, 0.15, ["vdd", "outa_b"], "outa"),
        device("MBAP2", 2, 0.15, ["vdd", "set_n"], "outa_b"),
        device("MSP1", 1, 0.15, ["vdd", "cmp"], "set_n"),
        device("MSP2", 1, 0.15, ["vdd", "cmp"], "cmp_n"),
        device("MRP1", 1, 0.15, ["vdd", "cmp_n"], "reset_n"),
        device("MRP2", 1, 0.15, ["vdd", "cmp_n"], "cmp"),
        device("MBBP2", 2, 0.15, ["vdd", "reset_n"], "outb_b"),
        device("MBBP1", 0.42, 0.15, ["vdd", "outb_b"], "outb"),
    ]
    top = device_row(canvas, router, x0 + 6.0, RING, logic_n, "n")
    top = device_row(canvas, router, x0 + 6.0, top, logic_p, "p")
    pair_width = 2 * (UNIT + 0.6) + 20 * (UNIT - 0.29) + 0.29
    width = max(pair_width, row_length(logic_n) + 6.0, row_length(logic_p) + 6.0)
    right_edge = x0 + width + 1.0 + RING
    inner_right = right_edge - RING

    # INPUT PAIR
    strip_low = top + 0.4
    tap(canvas, RING, strip_low, inner_right, strip_low + 0.4)
    pair_y = strip_low + 0.4 + 1.2
    pair_row(canvas, router, x0 + (width - pair_width) / 2, pair_y, strip_low + 0.4)
    strip_low = pair_y + PAIR_W + 1.0
    tap(canvas, RING, strip_low, inner_right, strip_low + 0.4)

    # LATCH
    # Mirror images about the centre line, each side with its precharge devices outside.
    latch_n = [
        device("MNA", 10, 0.5, ["xa", "outa", "xa"], "outb"),
        device("MNB", 10, 0.5, ["xb", "outb", "xb"], "outa"),
    ]
    latch_p = [
        device("MRXA", 2, 0.15, ["vdd", "xa"], "clk_int"),
        device("MRA", 2, 0.15, ["vdd", "outa"], "clk_int"),
        device("MPA", 10, 0.5, ["vdd", "outa", "vdd"], "outb"),
        device("MPB", 10, 0.5, ["vdd", "outb", "vdd"], "outa"),
        device("MRB", 2, 0.15, ["outb", "vdd"], "clk_int"),
        device("MRXB", 2, 0.15, ["xb", "vdd"], "clk_int"),
    ]
    centre = x0 + width / 2
    top = device_row(canvas, router, centre - row_length(latch_n) / 2, strip_low + 0.4, latch_n, "n")
    top = device_row(canvas, router, centre - row_length(latch_p) / 2, top, latch_p, "p")

    # RING AND RAILS
    ring_top = top + 0.4
    height = ring_top + RING
    # the tap implant reaches 0.125 past the tap, so the ring sits that far inside the edge
    inset = 0.125
    tap(canvas, inset, inset, right_edge - inset, RING)
    tap(canvas, inset, ring_top, right_edge - inset, height - inset)
    tap(canvas, inset, RING, RING, ring_top)
    tap(canvas, inner_right, RING, right_edge - inset, ring_top)
    canvas.box("met2", 0, 0, right_edge, RING)
    for i in range(int(right_edge / 2)):
        canvas.via("met1", "met2", 1 + 2 * i, RING / 2, 1 + 2 * i, RING / 2)
    rail_y = router.track("vdd", height - TRACK / 2)
    router.edges["vdd"] = "both"

    # COLUMNS AND PORTS
    ports = {
        "inp": router.port("inp", "west", 0, right_edge),
        "inn": router.port("inn", "west", 0, right_edge),
        "vss": ("met2", (0, 0, right_edge, RING)),
    }
    south = ["clk", "cmp_en", "cmp"]
    multiple = [net for net, count in router.nets().items() if count > 1 and net not in south]
    columns = {}
    x = RING + 0.6
    for net in south + sorted(multiple):
        columns[net] = (x, 0 if net in south else None, None)
        x += PITCH
    for net in south:
        ports[net] = ("met3", (columns[net][0], 0, columns[net][0] + COLUMN, 1.0))
    router.finish(0, right_edge, columns)
    canvas.box("met2", 0, rail_y - TRACK / 2, right_edge, height)
    ports["vdd"] = ("met2", (0, rail_y - TRACK / 2, right_edge, height))
    return cell, ports


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = draw(layout)
    canvas = Canvas(layout, cell)
    for name, (metal, box) in ports.items():
        canvas.pin(metal, name, *box)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    layout.write(os.path.join(root, "build", "gds", "comparator.gds"))
