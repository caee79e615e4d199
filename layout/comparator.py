import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import COLUMN, TRACK, Canvas, Routing, grid, tap, write_alone
from ifamp import transistor, short_dummy, extend_down, PITCH

GAP = 0.5                      # diffusion to diffusion in a row of small devices
RING = 0.6
WIDTH = 42.19                  # cell width, which fixes the mirror line
CENTRE = WIDTH / 2
PAIR_Y = 56.1                  # puts inn and inp on the west edge where the core wires them


class Mirror(Canvas):
    """Draws every shape a second time, mirrored about x = CENTRE.

    Whatever is drawn left of the line for side a appears right of it for
    side b, so the two halves of the StrongARM carry the same parasitics.
    """

    def box(self, name, x0, y0, x1, y1):
        drawn = super().box(name, x0, y0, x1, y1)
        left, right = sorted((x0, x1))
        if grid(2 * CENTRE - right) != grid(left):
            super().box(name, 2 * CENTRE - right, y0, 2 * CENTRE - left, y1)
        return drawn


def device(name, w, l, strips, gate, nf=None):
    nf = len(strips) - 1 if nf is None else nf
    return {"name": name, "w": w, "l": l, "nf": nf, "strips": strips, "gate": gate}


def row_length(devices):
    return sum(2 * 0.31 + d["nf"] * d["l"] + (d["nf"] - 1) * 0.33 for d in devices) + GAP * (len(devices) - 1)


def device_row(canvas, router, x, base, devices, kind):
    """Small devices side by side with their own S/D and gate channels.

    An n row has its S/D channel below, gate bars on top and its gate channel
    above; a p row is the mirror image. Strips on the rail (vss or vdd) run
    straight to the tap beyond the S/D channel. Returns the top of the row and
    the bottom of its diffusion.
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
    return top, y


# INPUT PAIR

PAIR_W = 20
PAIR_L = 0.5
UNIT = 2 * 0.31 + 2 * PAIR_L + 0.33
STEP = UNIT - 0.29             # units share their source strips
PAIR_WIDTH = 2 * (UNIT + 0.6) + 20 * STEP + 0.29
# Side a on one half is side b at the mirrored place on the other, so a column
# drawn in mirrored pairs passes over matching strips. Centroids differ by 0.2 units.
ORDER = ["a", "b", "b", "a", "a", "b", "b", "a", "a", "b"] * 2
# Turned through 180 degrees about the pair's centre, the tracks map side a
# onto side b, as do the gate bars (a on top to inp, b below to inn).
PAIR_TRACKS = {"tail": (2.5, 17.5), "xb": (7.5,), "xa": (12.5,)}


def strip_x(k):
    """Centre of the k-th shared source strip of the pair, counted from the west."""
    return CENTRE - PAIR_WIDTH / 2 + UNIT + 0.6 + 0.145 + k * STEP


def pair_row(canvas, router, x, y, tap_top):
    """Twenty two-finger units on one diffusion with shared sources, and a
    dummy on its own diffusion at each end."""
    for net, offsets in PAIR_TRACKS.items():
        for offset in offsets:
            router.track(net, y + offset)
    router.track("inp", y + PAIR_W + 0.32)
    router.track("inn", y - 0.32)
    first = x + UNIT + 0.6
    right = first + len(ORDER) * STEP + 0.29 + 0.6 + UNIT
    canvas.box("nsdm", x - 0.125, y - 0.125, right + 0.125, y + PAIR_W + 0.125)
    for k in (0, 1):
        dx = x if k == 0 else first + len(ORDER) * STEP + 0.29 + 0.6
        dummy = transistor(canvas, dx, y, PAIR_W, PAIR_L, 2, "n", "top")
        short_dummy(canvas, dummy, PAIR_W)
        for sx in dummy["strips"]:
            extend_down(canvas, sx, y, tap_top)
    for i, kind in enumerate(ORDER):
        ux = first + i * STEP
        placed = transistor(canvas, ux, y, PAIR_W, PAIR_L, 2, "n", "top" if kind == "a" else "bottom")
        source_left, drain, source_right = placed["strips"]
        router.drop(drain, y + PAIR_TRACKS["x" + kind][0])
        sources = [source_left, source_right] if i == len(ORDER) - 1 else [source_left]
        for sx in sources:
            for offset in PAIR_TRACKS["tail"]:
                router.drop(sx, y + offset)
        bar = placed["bars"][0]
        router.drop((bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
    return right


# COLUMNS
# Left edges, west half. Those that cross the pair sit over source strips,
# clk_int on the centre line; the latch's own columns sit east of its devices.
VDD_X = strip_x(2) - COLUMN / 2
SET_X = strip_x(4) - COLUMN / 2
TAIL_X = strip_x(6) - COLUMN / 2
XA_X = strip_x(8) - COLUMN / 2
CLK_X = CENTRE - COLUMN / 2
OWN_X = CENTRE - 2.6           # outa on the west half
CROSS_X = CENTRE - 1.6         # gates of MNA and MPA, which are outb
BUFFER_X = TAIL_X              # outa_b, above the tail column's end
LATCH_GAP = 3.6                # centre line to the latch devices


def mirrored(x):
    """Left edge of the column that mirrors a column with left edge x."""
    return 2 * CENTRE - x - COLUMN


def draw(layout):
    cell = layout.create_cell("comparator")
    canvas = Canvas(layout, cell)
    mirror = Mirror(layout, cell)
    right_edge = WIDTH
    inner_right = right_edge - RING

    # CLOCK GATE, TAIL AND SR LATCH
    logic = Routing(canvas)
    logic_n = [
        device("MEN1", 1, 0.15, ["vss", "cmp_en_b"], "cmp_en"),
        device("MEN2", 1, 0.15, ["vss", "cmp_en_t"], "cmp_en_b"),
        device("MGN2", 2, 0.15, ["vss", "gate_mid"], "cmp_en_t"),
        device("MGN1", 2, 0.15, ["gate_mid", "clk_b"], "clk"),
        device("MCN", 4, 0.15, ["vss", "clk_int"], "clk_b"),
        device("MT", 0.5, 0.15, ["vss", "tail"], "clk_int"),
        device("MSN2", 1, 0.15, ["vss", "set_mid"], "cmp_n"),
        device("MSN1", 1, 0.15, ["set_mid", "cmp"], "set_n"),
        device("MRN1", 1, 0.15, ["reset_mid", "cmp_n"], "reset_n"),
        device("MRN2", 1, 0.15, ["vss", "reset_mid"], "cmp"),
    ]
    logic_p = [
        device("MEP1", 2, 0.15, ["vdd", "cmp_en_b"], "cmp_en"),
        device("MEP2", 2, 0.15, ["vdd", "cmp_en_t"], "cmp_en_b"),
        device("MGP1", 2, 0.15, ["vdd", "clk_b"], "clk"),
        device("MGP2", 2, 0.15, ["vdd", "clk_b"], "cmp_en_t"),
        device("MCP", 4, 0.15, ["vdd", "clk_int", "vdd"], "clk_b"),
        device("MSP1", 1, 0.15, ["vdd", "cmp"], "set_n"),
        device("MSP2", 1, 0.15, ["vdd", "cmp"], "cmp_n"),
        device("MRP1", 1, 0.15, ["vdd", "cmp_n"], "reset_n"),
        device("MRP2", 1, 0.15, ["vdd", "cmp_n"], "cmp"),
    ]
    logic_x = 8.0
    top, _ = device_row(canvas, logic, logic_x, RING, logic_n, "n")
    top, _ = device_row(canvas, logic, logic_x, top, logic_p, "p")

    # INPUT PAIR
    strip_low = PAIR_Y - 1.6
    if top + 0.4 > strip_low:
        raise ValueError(f"logic rows reach {top:.2f}, above the pair's tap at {strip_low:.2f}")
    tap(canvas, RING, strip_low, inner_right, strip_low + 0.4)
    pair = Routing(canvas)
    pair_row(canvas, pair, CENTRE - PAIR_WIDTH / 2, PAIR_Y, strip_low + 0.4)
    strip_low = PAIR_Y + PAIR_W + 1.0
    tap(canvas, RING, strip_low, inner_right, strip_low + 0.4)

    # LATCH AND OUTPUT BUFFERS
    # One half is drawn for side a and mirrored for side b. The buffers sit
    # beside the latch, so outa and outb stay inside the latch rows and only
    # the buffered set_n and reset_n run down to the SR latch.
    latch = Routing(mirror)
    latch_n = [
        device("MBAN2", 1, 0.15, ["vss", "set_n"], "outa_b"),
        device("MBAN1", 2, 0.15, ["vss", "outa_b"], "outa"),
        device("MNA", 10, 0.5, ["xa", "outa", "xa"], "outb"),
    ]
    latch_p = [
        device("MBAP2", 2, 0.15, ["vdd", "set_n"], "outa_b"),
        device("MBAP1", 0.42, 0.15, ["vdd", "outa_b"], "outa"),
        device("MRXA", 2, 0.15, ["vdd", "xa"], "clk_int"),
        device("MRA", 2, 0.15, ["vdd", "outa"], "clk_int"),
        device("MPA", 10, 0.5, ["vdd", "outa", "vdd"], "outb"),
    ]
    latch_base = strip_low + 0.4
    top, _ = device_row(mirror, latch, CENTRE - LATCH_GAP - row_length(latch_n), latch_base, latch_n, "n")
    top, p_diffusion = device_row(mirror, latch, CENTRE - LATCH_GAP - row_length(latch_p), top, latch_p, "p")
    latch.reach("clk_int", CENTRE)
    latch.reach("vdd", CENTRE)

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
    rail_y = height - TRACK / 2
    canvas.box("met2", 0, rail_y - TRACK / 2, right_edge, height)
    latch_vdd = latch.ys("vdd")[-1]
    for x in (CENTRE - LATCH_GAP - row_length(latch_p), CENTRE - 1.0):
        mirror.box("met2", x, latch_vdd, x + COLUMN, rail_y)

    # CROSS-COUPLING
    # The gate column of each half joins the other half's own column on met4.
    # The two met4 lines cannot both be mirror images, so they run one pitch
    # apart over the centre of the p row, where nothing lies beneath but the columns.
    links = (p_diffusion + 4.6, p_diffusion + 5.4)
    cross_high = links[1] + TRACK / 2
    own_low = min(latch.ys("outa")) - TRACK / 2
    latch.column("outa", OWN_X, own_low, cross_high)
    latch.column("outb", CROSS_X, None, cross_high)
    for start, end, y in ((CROSS_X, mirrored(OWN_X), links[0]), (mirrored(CROSS_X), OWN_X, links[1])):
        for x in (start, end):
            canvas.via("met3", "met4", x + 0.05, y - 0.2, x + COLUMN - 0.05, y + 0.2)
        canvas.box("met4", min(start, end), y - TRACK / 2, max(start, end) + COLUMN, y + TRACK / 2)

    # LONG COLUMNS
    # Each column that crosses the pair has its mirror image, clk_int excepted,
    # which runs on the centre line.
    top_set = max(latch.ys("set_n")) + TRACK / 2
    top_clock = max(latch.ys("clk_int")) + TRACK / 2
    top_xa = max(latch.ys("xa")) + TRACK / 2
    tail_top = PAIR_Y + max(PAIR_TRACKS["tail"]) + TRACK / 2
    latch.column("set_n", SET_X)
    latch.column("xa", XA_X)
    latch.column("outa_b", BUFFER_X)
    latch.column("clk_int", CLK_X)
    logic.column("set_n", SET_X, None, top_set)
    logic.column("reset_n", mirrored(SET_X), None, top_set)
    logic.column("clk_int", CLK_X, None, top_clock)
    for x in (TAIL_X, mirrored(TAIL_X)):
        logic.column("tail", x, None, tail_top)
        pair.column("tail", x)
    for x in (VDD_X, mirrored(VDD_X)):
        logic.column("vdd", x, None, height)
        canvas.via("met2", "met3", x + COLUMN / 2, rail_y, x + COLUMN / 2, rail_y)
    # the xa column runs down past its own track to the xb track, as the xb column must
    xb_low = PAIR_Y + PAIR_TRACKS["xb"][0] - TRACK / 2
    pair.column("xa", XA_X, xb_low, top_xa)
    pair.column("xb", mirrored(XA_X), xb_low, top_xa)

    # PORTS AND LOGIC COLUMNS
    ports = {
        "inp": pair.port("inp", "west", 0, right_edge),
        "inn": pair.port("inn", "west", 0, right_edge),
        "vss": ("met2", (0, 0, right_edge, RING)),
        "vdd": ("met2", (0, rail_y - TRACK / 2, right_edge, height)),
    }
    south = ["clk", "cmp_en", "cmp"]
    placed = {"set_n", "reset_n", "clk_int", "tail", "vdd"}
    local = [net for net, count in logic.nets().items() if count > 1 and net not in south and net not in placed]
    x = RING + 0.6
    for net in south + sorted(local):
        logic.column(net, x, 0 if net in south else None)
        if net in south:
            ports[net] = ("met3", (x, 0, x + COLUMN, 1.0))
        x += PITCH
    if x > VDD_X:
        raise ValueError("logic columns run into the vdd column")
    for router in (logic, pair, latch):
        router.finish(0, right_edge)
    return cell, ports


if __name__ == "__main__":
    write_alone(draw, "comparator")
