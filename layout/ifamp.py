import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import COLUMN, HEAD, Canvas, Routing, mos, res_high_po, tap, write_alone

PITCH = 0.8                    # track pitch


def transistor(canvas, x, y, w, l, nf, kind="n", gate="top"):
    """mos() with li over the whole length of every strip.

    At some widths mos() places the end mcon of a strip past the li that covers
    the licon column (ct.4 at w 4), so li is drawn from end to end here.
    """
    device = mos(canvas, x, y, w, l, nf, kind, gate)
    for sx in device["strips"]:
        canvas.box("li", sx - 0.085, y + 0.06, sx + 0.085, y + w - 0.06)
    return device


def short_dummy(canvas, device, w):
    """Ties every strip of a dummy to its top gate bar on met1."""
    x0 = device["strips"][0] - 0.115
    x1 = device["strips"][-1] + 0.115
    y = device["box"][1]
    canvas.box("met1", x0, y + w, x1, device["bars"][0][3])


def extend_down(canvas, x, y, floor):
    canvas.box("met1", x - 0.115, floor, x + 0.115, y + 0.01)


# INPUT PAIR ROW

PAIR_W = 10
PAIR_L = 0.15
UNIT_PITCH = 1.7


def pair_row(canvas, router, x, y, tap_top):
    """32 two-finger units in ABBA order between two dummies, on their own diffusion."""
    order = ["dummy"] + ["a", "b", "b", "a"] * 8 + ["dummy"]
    tracks = {"src_p": y + 1.5, "src_n": y + 3.5, "if_n": y + 6.5, "if_p": y + 8.5}
    for net, ty in tracks.items():
        router.track(net, ty)
    router.track("mix_p", y + PAIR_W + 0.32)
    router.track("mix_n", y - 0.32)
    nets = {"a": ("src_p", "if_n", "mix_p"), "b": ("src_n", "if_p", "mix_n")}
    right = x + len(order) * UNIT_PITCH - (UNIT_PITCH - 1.25)
    canvas.box("nsdm", x - 0.125, y - 0.125, right + 0.125, y + PAIR_W + 0.125)
    for i, kind in enumerate(order):
        ux = x + i * UNIT_PITCH
        side = "bottom" if kind == "b" else "top"
        device = transistor(canvas, ux, y, PAIR_W, PAIR_L, 2, "n", side)
        if kind == "dummy":
            short_dummy(canvas, device, PAIR_W)
            for sx in device["strips"]:
                extend_down(canvas, sx, y, tap_top)
            continue
        source, drain, gate = nets[kind]
        for sx, net in zip(device["strips"], (source, drain, source)):
            router.drop(sx, tracks[net])
        bar = device["bars"][0]
        router.drop((bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
    return right


# TAIL MIRROR ROWS

TAIL_W = 4
TAIL_L = 0.5


def tail_row(canvas, router, x, y, tap_top, drains, reference=False):
    """One diffusion of 40 fingers, sources on vss, drains in the given order."""
    device = transistor(canvas, x, y, TAIL_W, TAIL_L, 40, "n", "top")
    tracks = {"src_p": y + 1.2, "src_n": y + 2.8}
    for net, ty in tracks.items():
        router.track(net, ty)
    bar = device["bars"][0]
    gate_y = router.track("ib_if", (bar[1] + bar[3]) / 2)
    for k, sx in enumerate(device["strips"]):
        if k % 2 == 0:
            extend_down(canvas, sx, y, tap_top)
        else:
            router.drop(sx, tracks[drains[k // 2]])
    for fraction in (0.1, 0.5, 0.9):
        router.drop(bar[0] + fraction * (bar[2] - bar[0]), gate_y)
    right = device["box"][2]
    if reference:
        # diode-connected reference copy on its own diffusion
        rx = right + 1.0
        diode = transistor(canvas, rx, y, TAIL_W, TAIL_L, 1, "n", "top")
        source, drain = diode["strips"]
        extend_down(canvas, source, y, tap_top)
        dbar = diode["bars"][0]
        canvas.box("met1", drain - 0.115, y + TAIL_W, drain + 0.115, dbar[3])
        canvas.box("met1", dbar[0], dbar[1], drain + 0.115, dbar[3])
        router.drop((dbar[0] + dbar[2]) / 2, gate_y)
        right = diode["box"][2]
    return right


# RESISTOR ROWS

RES_W = 5.73
RES_BODY = 6.68
RES_GAP = 0.6


def res_row(canvas, router, x, y, units, bottom_tracks, top_tracks, ring_left, ring_right):
    """Vertical strips side by side. units holds (bottom net, top net), None for a dummy."""
    length = RES_BODY + 2 * HEAD
    for net, ty in bottom_tracks.items():
        router.track(net, ty)
    for net, ty in top_tracks.items():
        router.track(net, ty)
    right = x + len(units) * (RES_W + RES_GAP) - RES_GAP
    canvas.box("rpm", x - 0.2, y - 0.2, right + 0.2, y + length + 0.2)
    canvas.box("psdm", x - 0.11, y - 0.11, right + 0.11, y + length + 0.11)
    canvas.box("npc", x - 0.095, y - 0.095, right + 0.095, y + length + 0.095)
    for i, nets in enumerate(units):
        rx = x + i * (RES_W + RES_GAP)
        strip = res_high_po(canvas, rx, y, RES_W, RES_BODY)
        cx = rx + RES_W / 2
        if nets is None:
            edge = ring_left if i == 0 else ring_right
            for head in (strip["bottom"], strip["top"]):
                canvas.box("met1", min(edge, head[0]), head[1], max(edge, head[2]), head[3])
            continue
        low, high = nets
        ty = bottom_tracks[low]
        canvas.box("met1", cx - 0.25, ty - 0.2, cx + 0.25, strip["bottom"][3])
        router.drop(cx, ty)
        ty = top_tracks[high]
        canvas.box("met1", cx - 0.25, strip["top"][1], cx + 0.25, ty + 0.2)
        router.drop(cx, ty)
    return right


def draw(layout):
    cell = layout.create_cell("ifamp")
    canvas = Canvas(layout, cell)
    router = Routing(canvas)

    ring = 0.6
    x0 = 9.0                   # room for the met3 columns on the west
    res_width = 10 * (RES_W + RES_GAP) - RES_GAP
    right_edge = x0 + res_width + 1.0 + ring
    inner_right = right_edge - ring

    # TAIL MIRROR
    pattern = ["src_p", "src_n", "src_n", "src_p"] * 5
    tail_width = 2 * 0.31 + 40 * TAIL_L + 39 * 0.33
    tail_x = x0 + (res_width - tail_width) / 2
    tail_row(canvas, router, tail_x, 1.5, ring, pattern)
    tap(canvas, ring, 6.6, inner_right, 7.0)
    tail_row(canvas, router, tail_x, 7.6, 7.0, pattern, reference=True)
    tap(canvas, ring, 12.7, inner_right, 13.1)

    # INPUT PAIR
    pair_width = 34 * UNIT_PITCH - (UNIT_PITCH - 1.25)
    pair_y = 14.2
    pair_row(canvas, router, x0 + (res_width - pair_width) / 2, pair_y, 13.1)
    tap(canvas, ring, 25.3, inner_right, 25.7)

    # DEGENERATION AND LOADS
    # R_S sits in the middle of the lower row, the three R_D levels interleave p and n
    lower = [None, ("if_p", "load_p2"), ("if_n", "load_n2"), ("src_mid", "src_p"), ("src_mid", "src_n"),
             ("src_mid", "src_n"), ("src_mid", "src_p"), ("if_n", "load_n2"), ("if_p", "load_p2"), None]
    res_row(canvas, router, x0, 28.8, lower,
            {"if_p": 26.4, "if_n": 27.2, "src_mid": 28.0},
            {"load_p2": 40.4, "load_n2": 41.2, "src_p": 42.0, "src_n": 42.8}, ring, inner_right)
    upper = [None, ("load_p1", "vdd"), ("load_n1", "vdd"), ("load_p1", "load_p2"), ("load_n1", "load_n2"),
             ("load_n1", "load_n2"), ("load_p1", "load_p2"), ("load_n1", "vdd"), ("load_p1", "vdd"), None]
    top_rail = 58.4
    res_row(canvas, router, x0, 45.2, upper,
            {"load_p1": 43.6, "load_n1": 44.4},
            {"load_p2": 56.8, "load_n2": 57.6, "vdd": top_rail}, ring, inner_right)

    # SUBSTRATE TIES
    top = top_rail + 0.4
    # the tap implant reaches 0.125 past the tap, so the ring sits that far inside the edge
    inset = 0.125
    tap(canvas, inset, inset, right_edge - inset, ring)
    tap(canvas, inset, ring, ring, 56.0)
    tap(canvas, inner_right, ring, right_edge - inset, 56.0)
    canvas.box("met2", 0, 0, right_edge, ring)
    for i in range(int(right_edge / 2)):
        canvas.via("met1", "met2", 1 + 2 * i, ring / 2, 1 + 2 * i, ring / 2)

    # COLUMNS AND PORTS
    ports = {
        "mix_p": router.port("mix_p", "west", 0, right_edge),
        "mix_n": router.port("mix_n", "west", 0, right_edge),
        "if_p": router.port("if_p", "east", 0, right_edge),
        "if_n": router.port("if_n", "east", 0, right_edge),
        "ib_if": ("met3", (8.2, 0, 8.2 + COLUMN, 1.0)),
        "vdd": ("met2", (0, top_rail - 0.4, right_edge, top)),
        "vss": ("met2", (0, 0, right_edge, ring)),
    }
    for k, net in enumerate(["src_p", "src_n", "if_p", "if_n", "load_p2", "load_n2"]):
        router.column(net, 1.2 + 1.0 * k)
    router.column("ib_if", 8.2, low=0)
    router.finish(0, right_edge)
    canvas.box("met2", 0, top_rail - 0.4, right_edge, top)

    return cell, ports


if __name__ == "__main__":
    write_alone(draw, "ifamp")
