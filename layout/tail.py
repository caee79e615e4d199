import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Canvas, mos, rails, res_high_po, ring, write_alone  # noqa: E402
from quad import hline, mim_left, stack, vline  # noqa: E402

# FLOORPLAN
CENTRE = 38.3
EAST = 56.0
TOP = 43.5
RAIL = 1.2

ROW_Y = 2.6                    # first row pair
PAIR = 6.5
MIRROR_ROWS = [20, 20, 22, 20, 20]
MIDDLE = 2                     # pair holding the reference copies
UNIT_W = 2.0
UNIT_L = 0.5
PART_GAP = 0.7
HALF = 10.265                  # half the middle cascode row
CT_Y = 37.5
GATE_Y = 41.0

RSHIFT_X = 54.5
CAP = 20.0
CAP_X = 2.06
CAP_Y = 21.5


def draw(layout):
    cell = layout.create_cell("tail")
    canvas = Canvas(layout, cell)
    ports = {}

    # RAILS
    ports.update(rails(canvas, EAST, TOP, RAIL))

    # SPINES
    join = {-1: CENTRE - HALF - 0.8, 1: CENTRE + HALF + 0.8}
    gate = {-1: CENTRE - HALF - 2.0, 1: CENTRE + HALF + 2.0}      # mirror_gate, ib_tail
    ct = {-1: CENTRE - HALF - 3.2, 1: CENTRE + HALF + 3.2}
    ring_box = (CENTRE - HALF - 4.54, 1.0, CENTRE + HALF + 4.54, 36.5)
    ring(canvas, *ring_box)
    last = ROW_Y + (len(MIRROR_ROWS) - 1) * PAIR
    vline(canvas, "met3", join[-1], ROW_Y + 2.0, last + 4.5, 0.6)
    vline(canvas, "met1", gate[-1], ROW_Y + 0.2, 35.2, 0.6)
    vline(canvas, "met1", gate[1], ROW_Y - 0.2, last + 6.0, 0.6)
    for side in (-1, 1):
        vline(canvas, "met3", ct[side], ROW_Y + 4.5, CT_Y + 0.3, 0.6)

    # ROW PAIRS
    for pair, fingers in enumerate(MIRROR_ROWS):
        base = ROW_Y + pair * PAIR
        mirror_y = base + 0.6
        cascode_y = base + 3.4
        length = 0.62 + fingers * UNIT_L + (fingers - 1) * 0.33
        mirror = mos(canvas, CENTRE - length / 2, mirror_y, UNIT_W, UNIT_L, fingers, "n", gate="bottom")
        reference = pair == MIDDLE
        for position, strip in enumerate(mirror["strips"]):
            if position % 2 == 0:
                stack(canvas, "met1", "met2", strip, mirror_y + 0.5)
            elif not (reference and position == fingers // 2):
                stack(canvas, "met1", "met2", strip, mirror_y + 1.5)
        bar = mirror["bars"][0]
        canvas.box("met1", gate[-1], bar[1], bar[2], bar[3])

        if reference:
            part = 0.62 + (fingers - 2) // 2 * (UNIT_L + 0.33) - 0.33
            parts = [
                (CENTRE - 0.975 - PART_GAP - part, (fingers - 2) // 2, False),
                (CENTRE - 0.975, 2, True),
                (CENTRE + 0.975 + PART_GAP, (fingers - 2) // 2, False),
            ]
        else:
            parts = [(CENTRE - length / 2, fingers, False)]
        bars = []
        ct_ends = []
        for x, count, is_reference in parts:
            cascode = mos(canvas, x, cascode_y, UNIT_W, UNIT_L, count, "n", gate="top")
            bars.append(cascode["bars"][0])
            strips = cascode["strips"]
            if is_reference:
                # reference_mid crosses the gap between the rows on met1
                for strip in strips[::2]:
                    canvas.box("met1", strip - 0.115, mirror_y + 2.2, strip + 0.115, cascode_y + 0.1)
                middle = mirror["strips"][fingers // 2]
                canvas.box("met1", middle - 0.115, mirror_y + 1.9, middle + 0.115, mirror_y + 2.6)
                canvas.box("met1", strips[0] - 0.115, mirror_y + 2.2, strips[2] + 0.115, mirror_y + 2.6)
                stack(canvas, "met1", "met2", strips[1], cascode_y + 1.5)
                hline(canvas, "met2", strips[1] - 0.4, strips[1] + 0.4, cascode_y + 1.5, 0.5)
                stack(canvas, "met2", "met4", strips[1], cascode_y + 1.5)
                vline(canvas, "met4", strips[1], cascode_y + 1.5, GATE_Y + 0.3, 0.6)
                continue
            for position, strip in enumerate(strips):
                stack(canvas, "met1", "met2", strip, cascode_y + (1.5 if position % 2 else 0.5))
            ct_ends.append((strips[1] - 0.3, strips[-2] + 0.3))
        canvas.box("met1", bars[0][0], bars[0][1], gate[1], bars[0][3])

        # buses
        hline(canvas, "met2", ring_box[0], ring_box[2], mirror_y + 0.5, 0.5)
        for side in (-1, 1):
            stack(canvas, "met1", "met2", ring_box[0 if side < 0 else 2] - side * 0.17, mirror_y + 0.5)
        hline(canvas, "met2", join[-1], join[1], mirror_y + 1.5, 0.5)
        hline(canvas, "met2", join[-1], join[1], cascode_y + 0.5, 0.5)
        for side in (-1, 1):
            vline(canvas, "met2", join[side], mirror_y + 1.25, cascode_y + 0.75, 0.6)
        stack(canvas, "met2", "met3", join[-1], (mirror_y + cascode_y) / 2 + 1.0)
        if reference:
            hline(canvas, "met2", ct[-1], ct_ends[0][1], cascode_y + 1.5, 0.5)
            hline(canvas, "met2", ct_ends[1][0], ct[1], cascode_y + 1.5, 0.5)
        else:
            hline(canvas, "met2", ct[-1], ct[1], cascode_y + 1.5, 0.5)
        for side in (-1, 1):
            stack(canvas, "met2", "met3", ct[side], cascode_y + 1.5)

    # CT TO THE NORTH EDGE
    hline(canvas, "met3", ct[-1] - 0.3, ct[1] + 0.3, CT_Y, 0.6)
    port_x = CENTRE + 3.0
    vline(canvas, "met3", port_x, CT_Y, TOP, 0.8)
    ports["ct"] = ("met3", (port_x - 0.4, TOP - 0.8, port_x + 0.4, TOP))

    # LEVEL SHIFT AND GATE CAP
    rshift = res_high_po(canvas, RSHIFT_X, 1.8, 1.0, 36.0)
    head = rshift["top"]
    head_x = (head[0] + head[2]) / 2
    stack(canvas, "met1", "met4", head_x, GATE_Y)
    cap = mim_left(canvas, CAP_X, CAP_Y, CAP, CAP)
    hline(canvas, "met4", cap["top"][2] - 1.0, head_x + 0.3, GATE_Y, 0.6)
    stack(canvas, "met1", "met4", gate[-1], 34.9)
    vline(canvas, "met4", gate[-1], 34.9, GATE_Y, 0.6)
    vline(canvas, "met3", CAP_X + 3.0, 0.2, CAP_Y, 1.0)
    stack(canvas, "met2", "met3", CAP_X + 3.0, 0.6)

    stack(canvas, "met1", "met3", head_x, 2.6)
    stack(canvas, "met1", "met2", gate[1], 2.6)
    hline(canvas, "met2", gate[1], head_x, 2.6, 0.4)
    vline(canvas, "met3", head_x, 0, 2.6, 0.6)
    ports["ib_tail"] = ("met3", (head_x - 0.3, 0, head_x + 0.3, 0.6))

    return cell, ports


if __name__ == "__main__":
    write_alone(draw, "tail")
