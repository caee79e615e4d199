import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Canvas, METALS, mim, mos, rails, res_high_po, ring, tap, write_alone  # noqa: E402

# FLOORPLAN
CENTRE = 27.8                  # symmetry axis of the quad, C_LO and gate resistors
EAST = 86.2
TOP = 88.2
RAIL = 1.2

ROW_Y = 41.74                  # switch diffusion bottom
FINGER = 5.0
HALF_LENGTH = 1.25             # two fingers of 0.15
HALF_GAP = 0.7                 # keeps nsdm of neighbours 0.45 apart
HALVES = ["dummy", "a", "b", "c", "d", "d", "c", "b", "a", "dummy"]
SWITCHES = {                   # drain, gate, source
    "a": ("mix_p", "gate_p", "sec_p"),
    "b": ("mix_n", "gate_n", "sec_p"),
    "c": ("mix_p", "gate_n", "sec_n"),
    "d": ("mix_n", "gate_p", "sec_n"),
}
BUSES = {"sec_p": 4.3, "sec_n": 3.1, "mix_p": 1.9, "mix_n": 0.7}   # over the diffusion
BUS = 0.6
GATE_BUSES = {"gate_p": 49.2, "gate_n": 50.4}
RISER = 7.8                    # gate bus to C_LO plate, either side of the axis

CLO = 22.0
CLO_Y = 52.4
RGATE_Y = 51.5
RGATE_GAP = 1.6

CF = 22.3
CF_X = 58.6
CF_Y = {"mix_p": 46.0, "mix_n": 15.5}         # by top plate
SHIELD_X = 56.4
LOAD_W = 2.85
LOAD_L = 11.02
LOAD_PITCH = 4.1
LOADS = ["dummy", "mix_p", "mix_n", "mix_n", "mix_p", "dummy"]
SPINES = {"mix_n": (83.6, 84.6), "mix_p": (85.2, 86.2)}
COLLECTORS = {"mix_n": 0.55, "mix_p": 1.55}   # over the bottom heads of R_L

BIAS_Y = 1.8
HEADROOM_L = 33.37
CVLO = 30.0
CVLO_X = 14.0
CVLO_Y = 5.8


def hline(canvas, metal, x0, x1, y, width):
    return canvas.box(metal, x0, y - width / 2, x1, y + width / 2)


def vline(canvas, metal, x, y0, y1, width):
    return canvas.box(metal, x - width / 2, y0, x + width / 2, y1)


def stack(canvas, lower, upper, x, y):
    x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
    canvas.via(lower, upper, x, y, x, y)
    # Single cuts leave met3 and met4 pads under their minimum area.
    for metal in ("met3", "met4"):
        if METALS.index(lower) <= METALS.index(metal) <= METALS.index(upper):
            canvas.box(metal, x - 0.275, y - 0.275, x + 0.275, y + 0.275)


def mim_left(canvas, x, y, w, l):
    """cap_mim_m3_1 as in devices.mim, mirrored so the bottom plate strip is on the left."""
    canvas.box("capm", x, y, x + w, y + l)
    canvas.box("met3", x - 1.66, y - 0.2, x + w + 0.2, y + l + 0.2)
    top = canvas.box("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    canvas.cuts("via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.2)
    canvas.cuts("via3", x - 1.5, y + 0.1, x - 1.3, y + l - 0.1, 0.2, 0.2)
    bottom = canvas.box("met4", x - 1.64, y - 0.14, x - 1.16, y + l + 0.14)
    return {"top": top, "bottom": bottom, "box": (x - 1.66, y - 0.2, x + w + 0.2, y + l + 0.2)}


def draw(layout):
    cell = layout.create_cell("quad")
    canvas = Canvas(layout, cell)
    ports = {}

    # RAILS
    ports.update(rails(canvas, EAST, TOP, RAIL))
    tap(canvas, 0.5, 0.3, 13.0, 0.9)

    # SWITCH ROW
    length = len(HALVES) * HALF_LENGTH + (len(HALVES) - 1) * HALF_GAP
    row_x = CENTRE - length / 2
    ring_box = (row_x - 1.24, ROW_Y - 1.24, row_x + length + 1.24, ROW_Y + FINGER + 1.4)
    ring(canvas, *ring_box)
    gate_stubs = []
    for index, kind in enumerate(HALVES):
        x = row_x + index * (HALF_LENGTH + HALF_GAP)
        device = mos(canvas, x, ROW_Y, FINGER, 0.15, 2, "n", gate="top")
        bar = device["bars"][0]
        if kind == "dummy":
            # Dummy strips and gate go straight to the ring, so the device is shorted to vss.
            for strip in device["strips"]:
                canvas.box("met1", strip - 0.115, ring_box[1] + 0.1, strip + 0.115, ROW_Y + 0.1)
            canvas.box("met1", bar[0], bar[1], bar[2], ring_box[3] - 0.1)
            continue
        drain, gate, source = SWITCHES[kind]
        for position, strip in enumerate(device["strips"]):
            net = drain if position % 2 else source
            stack(canvas, "met1", "met2", strip, ROW_Y + BUSES[net])
        centre = (bar[0] + bar[2]) / 2
        stack(canvas, "met1", "met3", centre, (bar[1] + bar[3]) / 2)
        gate_stubs.append((centre, (bar[1] + bar[3]) / 2, gate))

    for net, offset in BUSES.items():
        if net.startswith("sec"):
            hline(canvas, "met2", row_x - 2.6, row_x + length, ROW_Y + offset, BUS)
        else:
            hline(canvas, "met2", row_x, ring_box[2] + 1.4, ROW_Y + offset, BUS)

    # SECONDARY TO THE WEST EDGE
    for net in ("sec_p", "sec_n"):
        y = ROW_Y + BUSES[net]
        stack(canvas, "met2", "met3", row_x - 2.3, y)
        hline(canvas, "met3", 0, row_x - 2.1, y, BUS)
        ports[net] = ("met3", (0, y - BUS / 2, 1.0, y + BUS / 2))

    # GATE BUSES
    for net, y in GATE_BUSES.items():
        hline(canvas, "met2", CENTRE - RISER - 0.3, CENTRE + RISER + 0.3, y, BUS)
    for x, y, net in gate_stubs:
        vline(canvas, "met3", x, y - 0.2, GATE_BUSES[net] + 0.2, 0.4)
        stack(canvas, "met2", "met3", x, GATE_BUSES[net])

    # C_LO
    clo_p = mim(canvas, CENTRE - RGATE_GAP / 2 - 1.0 - 1.4 - 1.64 - CLO, CLO_Y, CLO, CLO)
    clo_n = mim_left(canvas, CENTRE + RGATE_GAP / 2 + 1.0 + 1.4 + 1.64, CLO_Y, CLO, CLO)
    for net, sign in (("gate_p", -1), ("gate_n", 1)):
        x = CENTRE + sign * RISER
        vline(canvas, "met3", x, GATE_BUSES[net] - 0.2, CLO_Y, 0.6)
        stack(canvas, "met2", "met3", x, GATE_BUSES[net])
    for net, plate in (("lo_p", clo_p), ("lo_n", clo_n)):
        x = (plate["top"][0] + plate["top"][2]) / 2
        vline(canvas, "met4", x, plate["top"][3] - 0.5, TOP, 0.8)
        stack(canvas, "met3", "met4", x, TOP - 0.4)
        canvas.box("met3", x - 0.4, TOP - 0.8, x + 0.4, TOP)
        ports[net] = ("met3", (x - 0.4, TOP - 0.8, x + 0.4, TOP))

    # GATE RESISTORS
    rgate_p = res_high_po(canvas, CENTRE - RGATE_GAP / 2 - 1.0, RGATE_Y, 1.0, 30.0)
    rgate_n = res_high_po(canvas, CENTRE + RGATE_GAP / 2, RGATE_Y, 1.0, 30.0)
    for net, head in (("gate_p", rgate_p["bottom"]), ("gate_n", rgate_n["bottom"])):
        x = (head[0] + head[2]) / 2
        vline(canvas, "met1", x, GATE_BUSES[net] - 0.3, head[1] + 0.5, 0.6)
        stack(canvas, "met1", "met2", x, GATE_BUSES[net])
    top_p, top_n = rgate_p["top"], rgate_n["top"]
    canvas.box("met1", top_p[0], top_p[3] - 0.6, top_n[2], top_p[3])
    stack(canvas, "met1", "met4", CENTRE, top_p[3] - 0.3)

    # VLO, REPLICA AND HEADROOM
    vline(canvas, "met4", CENTRE, CVLO_Y + CVLO - 1.0, top_p[3] - 0.1, 0.6)
    cvlo = mim(canvas, CVLO_X, CVLO_Y, CVLO, CVLO)
    vline(canvas, "met3", CVLO_X + 2.0, 0.2, CVLO_Y, 1.0)
    stack(canvas, "met2", "met3", CVLO_X + 2.0, 0.6)
    vline(canvas, "met3", ring_box[0] + 1.2, CVLO_Y + CVLO, ring_box[1] + 0.34, 1.0)
    stack(canvas, "met1", "met3", ring_box[0] + 1.2, ring_box[1] + 0.17)

    rvlo = res_high_po(canvas, 11.5, BIAS_Y, 1.0, 30.0)
    head = rvlo["top"]
    stack(canvas, "met1", "met4", (head[0] + head[2]) / 2, (head[1] + head[3]) / 2)
    hline(canvas, "met4", (head[0] + head[2]) / 2, cvlo["top"][0] + 0.5, (head[1] + head[3]) / 2, 0.6)

    headroom = [res_high_po(canvas, x, BIAS_Y, 1.0, HEADROOM_L) for x in (7.8, 5.5, 3.2, 0.9)]
    for first, second, end in ((0, 1, "top"), (1, 2, "bottom"), (2, 3, "top")):
        a, b = headroom[first][end], headroom[second][end]
        canvas.box("met1", b[0], a[1], a[2], a[3])
    last = headroom[3]["bottom"]
    canvas.box("met1", last[0], 0.5, last[2], last[3])

    replica = mos(canvas, 9.8, BIAS_Y + 0.6, 0.8, 0.15, 1, "n", gate="top")
    source, drain = replica["strips"]
    bar = replica["bars"][0]
    canvas.box("met1", drain - 0.115, BIAS_Y + 1.0, drain + 0.115, bar[3])
    canvas.box("met1", bar[0], bar[1], drain + 0.115, bar[3])
    first = headroom[0]["bottom"]
    canvas.box("met1", first[0], BIAS_Y + 0.6, source + 0.115, BIAS_Y + 0.9)
    ib_head = rvlo["bottom"]
    canvas.box("met1", drain - 0.115, BIAS_Y + 0.6, ib_head[2], BIAS_Y + 0.9)
    ib_x = (ib_head[0] + ib_head[2]) / 2
    stack(canvas, "met1", "met3", ib_x, ib_head[3] - 0.4)
    vline(canvas, "met3", ib_x, 0, ib_head[3] - 0.2, 0.6)
    ports["ib_lo"] = ("met3", (ib_x - 0.3, 0, ib_x + 0.3, 0.6))

    # LOADS
    # R_L sits under the vdd rail, clear of both C_F plates, so mix_p and mix_n see the same
    # capacitance to vdd.
    load_y = TOP - RAIL - 1.0 - LOAD_L - 4.16
    for index, net in enumerate(LOADS):
        x = CF_X + index * LOAD_PITCH
        strip = res_high_po(canvas, x, load_y, LOAD_W, LOAD_L)
        bottom, top = strip["bottom"], strip["top"]
        centre = (top[0] + top[2]) / 2
        vline(canvas, "met1", centre, top[1], TOP - 0.1, 1.2)
        if net == "dummy":
            canvas.box("met1", bottom[0], bottom[1], bottom[2], top[3])
        else:
            stack(canvas, "met1", "met3", centre, load_y + COLLECTORS[net])
    for net, offset in COLLECTORS.items():
        hline(canvas, "met3", CF_X + LOAD_PITCH, SPINES[net][1], load_y + offset, BUS)

    # MIX LINES AND SPINES
    for net in ("mix_p", "mix_n"):
        y = ROW_Y + BUSES[net]
        stack(canvas, "met2", "met3", ring_box[2] + 1.1, y)
        hline(canvas, "met3", ring_box[2] + 0.9, EAST, y, BUS)
        x0, x1 = SPINES[net]
        canvas.box("met2", x0, CF_Y["mix_n"] - 1.5, x1, load_y + 2.0)
        for level in (y, load_y + COLLECTORS[net]):
            stack(canvas, "met2", "met3", (x0 + x1) / 2, level)
        ports[net] = ("met3", (EAST - 1.0, y - BUS / 2, EAST, y + BUS / 2))

    # LO FILTER
    # Top plate out of the north side, bottom plate from its strip on the east side.
    for top_net, bottom_net in (("mix_p", "mix_n"), ("mix_n", "mix_p")):
        y = CF_Y[top_net]
        cap = mim(canvas, CF_X, y, CF, CF)
        plate = cap["top"]
        lead = CF_X + CF / 2
        vline(canvas, "met4", lead, plate[3] - 0.5, y + CF + 1.0, 0.8)
        spine = (SPINES[top_net][0] + SPINES[top_net][1]) / 2
        canvas.box("met4", lead - 0.4, y + CF + 0.5, spine + 0.4, y + CF + 1.0)
        stack(canvas, "met2", "met4", spine, y + CF + 0.75)
        strip = cap["bottom"]
        spine = (SPINES[bottom_net][0] + SPINES[bottom_net][1]) / 2
        hline(canvas, "met4", strip[0], spine + 0.4, y + CF / 2, 0.8)
        stack(canvas, "met2", "met4", spine, y + CF / 2)

    # SHIELDS
    # A vss wall between C_LO_n and the east column keeps gate_n and lo_n off the C_F plates.
    # A vss line above the secondary lines shields them from C_LO_p, and one on met2 over the
    # ring shields the sec_p bus from the gate_p bus, which would otherwise couple 0.2 fF more
    # than gate_n.
    vline(canvas, "met3", SHIELD_X, ROW_Y + 3.3, TOP - RAIL - 1.0, 0.6)
    vline(canvas, "met4", SHIELD_X, 0.4, TOP - RAIL - 1.0, 0.6)
    stack(canvas, "met2", "met4", SHIELD_X, 0.6)
    stack(canvas, "met3", "met4", SHIELD_X, ROW_Y + 3.6)
    stack(canvas, "met1", "met3", ring_box[0] + 0.17, ring_box[3] - 0.17)
    hline(canvas, "met3", 0.5, ring_box[0] + 0.3, ring_box[3] - 0.17, BUS)
    hline(canvas, "met2", ring_box[0], ring_box[2], ring_box[3] - 0.17, 0.5)
    for x in (ring_box[0] + 0.17, CENTRE, ring_box[2] - 0.17):
        stack(canvas, "met1", "met2", x, ring_box[3] - 0.17)

    return cell, ports


if __name__ == "__main__":
    write_alone(draw, "quad")
