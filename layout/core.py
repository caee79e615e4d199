import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db

import comparator
import ifamp
import quad
import tail
import trimdac
from devices import Canvas, mim

# FLOORPLAN
# Signal flows west to east: secondary into the quad, mix nets to the IF
# amplifier with the DAC under them, the comparator on the east edge. A
# channel along the south edge carries vss and the lines to the pins there.
CHANNEL = 8.0                          # south channel height
TAIL_AT = (8.0, CHANNEL)               # west corridor left free for ib_lo
DAC_AT = (72.0, CHANNEL)               # mirrored, so its mix ports face the quad
QUAD_AT = (0.0, 88.0)
IFAMP_AT = (92.0, 107.0)
COMPARATOR_AT = (222.0, 53.3)
WIDTH = 272.0                          # east corridor for the LO shunts' vss
HEIGHT = 197.0                         # north strip for the LO shunts

KICK = 30.0                            # kickback capacitors, 1.8 pF each
KICK_P_AT = (170.0, 140.0)
KICK_N_AT = (170.0, 92.0)
KICK_N_RISER = 185.0
KICK_GROUND = 88.0
PIN_P = 168.0                          # IF pins rise on met4 beside the capacitors
PIN_N = 210.0
VSS_RISER = 159.0                      # the IF amplifier's vss riser on met4

SHUNT = 10.0                           # LO input shunts, 0.2 pF each
SHUNT_Y = 183.0                        # capm bottom, north of the supply rail
SHUNT_TAP = 181.0                      # LO lines step from met3 to met4 here
SHUNT_VSS_Y = 188.0                    # met3 from the bottom plates to the corridor
SHUNT_VSS_X = 269.0                    # met3 corridor down to the vss rail

VSS_RAIL = (4.0, 7.0)                  # met2 in the south channel
VDD_RAIL = (178.0, 180.0)              # met2 along the north edge
LINE = 0.5                             # signal line width on met2 to met4


def place(top, block, x, y, mirror=False):
    """An instance of a block's cell and its ports in core coordinates."""
    cell, ports = block
    width = cell.bbox().width()
    if mirror:
        trans = db.Trans(db.Trans.M90, round(x * 1000) + width, round(y * 1000))
    else:
        trans = db.Trans(round(x * 1000), round(y * 1000))
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    placed = {}
    for name, (metal, (x0, y0, x1, y1)) in ports.items():
        box = db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)).transformed(trans)
        placed[name] = (metal, (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
    return placed


def centre(port):
    _, (x0, y0, x1, y1) = port
    return (x0 + x1) / 2, (y0 + y1) / 2


class Wiring:
    """Straight lines between points, and via stacks where layers meet."""

    def __init__(self, canvas):
        self.canvas = canvas

    def line(self, metal, start, end, width=LINE):
        (x0, y0), (x1, y1) = start, end
        half = width / 2
        self.canvas.box(metal, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def path(self, metal, points, width=LINE):
        for start, end in zip(points, points[1:]):
            self.line(metal, start, end, width)

    def via(self, lower, upper, point, size=LINE):
        x, y = point
        self.canvas.via(lower, upper, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, metal, name, point, edge, size=LINE):
        """A port on the core's boundary, reached by a line from point."""
        x, y = point
        ends = {"south": (x, 0.0), "north": (x, HEIGHT), "west": (0.0, y), "east": (WIDTH, y)}
        end = ends[edge]
        self.line(metal, point, end)
        half = size / 2
        if edge in ("south", "north"):
            box = (x - half, end[1], x + half, end[1] + (1.0 if edge == "south" else -1.0))
        else:
            box = (end[0], y - half, end[0] + (1.0 if edge == "west" else -1.0), y + half)
        self.canvas.pin(metal, name, *box)


def tabs(canvas, x0, x1, y0, y1, rail, width=2.0, pitch=8.0):
    """met1 tabs from a block's rail to a met2 rail of the core, with via1 in the rail."""
    count = max(1, int((x1 - x0 - width) / pitch) + 1)
    start = (x0 + x1) / 2 - ((count - 1) * pitch + width) / 2
    for index in range(count):
        left = start + index * pitch
        canvas.box("met1", left, y0, left + width, y1)
        canvas.via("met1", "met2", left, rail[0], left + width, rail[1])


def draw(layout):
    top = layout.create_cell("core")
    canvas = Canvas(layout, top)
    wiring = Wiring(canvas)

    # BLOCKS
    tail_ports = place(top, tail.draw(layout), *TAIL_AT)
    dac = place(top, trimdac.draw(layout), *DAC_AT, mirror=True)
    quad_ports = place(top, quad.draw(layout), *QUAD_AT)
    amplifier = place(top, ifamp.draw(layout), *IFAMP_AT)
    decision = place(top, comparator.draw(layout), *COMPARATOR_AT)

    # SECONDARY AND LO
    for name in ("sec_p", "sec_n"):
        wiring.pin("met3", name, centre(quad_ports[name]), "west")
    # Each LO line climbs on met3 across the supply rail, steps to met4 and
    # runs through the top plate of its shunt to the pin, so the shunt sits
    # on the pin. The bottom plates are joined on met3 and taken to the vss
    # rail down the east corridor.
    shunts = []
    for name in ("lo_p", "lo_n"):
        x, y = centre(quad_ports[name])
        wiring.line("met3", (x, y), (x, SHUNT_TAP))
        wiring.via("met3", "met4", (x, SHUNT_TAP))
        shunt = mim(canvas, x - SHUNT / 2, SHUNT_Y, SHUNT, SHUNT)
        wiring.line("met4", (x, SHUNT_TAP), (x, SHUNT_Y + 1.0), width=0.8)
        wiring.pin("met4", name, (x, SHUNT_Y + SHUNT - 1.0), "north", size=0.8)
        shunts.append(shunt)
    wiring.line("met3", (shunts[0]["box"][2] - 0.5, SHUNT_VSS_Y), (SHUNT_VSS_X, SHUNT_VSS_Y), width=1.0)
    wiring.line("met3", (SHUNT_VSS_X, SHUNT_VSS_Y), (SHUNT_VSS_X, sum(VSS_RAIL) / 2), width=1.0)
    wiring.via("met2", "met3", (SHUNT_VSS_X, sum(VSS_RAIL) / 2), size=1.0)
    ct_x, ct_y = centre(tail_ports["ct"])
    wiring.line("met3", (ct_x, ct_y), (ct_x, 56.0))
    wiring.via("met3", "met4", (ct_x, 56.0))
    wiring.pin("met4", "ct", (ct_x, 56.0), "west")

    # MIX NETS
    # mix_p climbs from the DAC on met4, so the mix_n stub from the quad can
    # cross it on met3.
    quad_p, quad_n = centre(quad_ports["mix_p"]), centre(quad_ports["mix_n"])
    dac_p, dac_n = centre(dac["mix_p"]), centre(dac["mix_n"])
    amp_p, amp_n = centre(amplifier["mix_p"]), centre(amplifier["mix_n"])
    wiring.line("met3", (quad_p[0], quad_p[1]), (amp_p[0], quad_p[1]))
    wiring.line("met3", (amp_p[0], quad_p[1]), amp_p)
    wiring.via("met2", "met3", amp_p)
    wiring.via("met3", "met4", dac_p)
    wiring.line("met4", dac_p, (dac_p[0], quad_p[1]))
    wiring.via("met3", "met4", (dac_p[0], quad_p[1]))
    wiring.line("met2", dac_n, (dac_n[0], quad_n[1]))
    wiring.line("met3", quad_n, (dac_n[0], quad_n[1]))
    wiring.via("met2", "met3", (dac_n[0], quad_n[1]))
    wiring.line("met2", (dac_n[0], amp_n[1]), amp_n)

    # IF OUTPUTS
    out_p, out_n = centre(amplifier["if_p"]), centre(amplifier["if_n"])
    in_p, in_n = centre(decision["inp"]), centre(decision["inn"])
    turn = 206.0
    wiring.via("met2", "met3", out_p)
    wiring.path("met3", [out_p, (in_p[0], out_p[1]), in_p])
    wiring.via("met2", "met3", in_p)
    wiring.via("met2", "met3", out_n)
    wiring.path("met3", [out_n, (PIN_N, out_n[1])])
    wiring.path("met3", [(turn, out_n[1]), (turn, in_n[1]), in_n])
    wiring.via("met2", "met3", in_n)
    for name, point, x in (("if_p", out_p, PIN_P), ("if_n", out_n, PIN_N)):
        wiring.via("met3", "met4", (x, point[1]))
        wiring.pin("met4", name, (x, point[1]), "north")

    # KICKBACK CAPACITORS
    # Bottom plates on vss, joined on met4 to the IF amplifier's vss riser.
    kick_p = mim(canvas, *KICK_P_AT, KICK, KICK)
    kick_n = mim(canvas, *KICK_N_AT, KICK, KICK)
    top_p, top_n = kick_p["top"], kick_n["top"]
    wiring.line("met4", (PIN_P, (top_p[1] + top_p[3]) / 2), (top_p[0] + 0.5, (top_p[1] + top_p[3]) / 2))
    wiring.line("met4", (KICK_N_RISER, top_n[3] - 0.5), (KICK_N_RISER, out_n[1]))
    wiring.via("met3", "met4", (KICK_N_RISER, out_n[1]))
    bottom_x = (kick_n["bottom"][0] + kick_n["bottom"][2]) / 2
    wiring.line("met4", (bottom_x, kick_n["bottom"][1]), (bottom_x, kick_p["bottom"][3]), width=0.48)
    wiring.line("met4", (bottom_x, kick_n["bottom"][1]), (bottom_x, KICK_GROUND), width=0.48)
    wiring.line("met4", (VSS_RISER, KICK_GROUND), (bottom_x, KICK_GROUND), width=0.48)

    # SOUTH PINS
    # Bias currents, trim bits and the comparator's lines leave on met3. The
    # IF amplifier's bias crosses the DAC on met4, which the DAC does not use.
    for name in ("trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "trim6", "cmp_en"):
        point = centre(dac[name])
        wiring.via("met2", "met3", point)
        wiring.pin("met3", name, point, "south")
    wiring.pin("met3", "ib_dac", centre(dac["ib_dac"]), "south")
    wiring.pin("met3", "ib_tail", centre(tail_ports["ib_tail"]), "south")
    for name in ("clk", "cmp"):
        wiring.pin("met3", name, centre(decision[name]), "south")

    enable = centre(decision["cmp_en"])
    dac_enable = centre(dac["cmp_en"])
    wiring.line("met3", enable, (enable[0], 2.8))
    wiring.via("met3", "met4", (enable[0], 2.8))
    wiring.line("met4", (enable[0], 2.8), (dac_enable[0], 2.8))
    wiring.via("met3", "met4", (dac_enable[0], 2.8))

    bias_if = centre(amplifier["ib_if"])
    wiring.line("met3", bias_if, (bias_if[0], bias_if[1] - 1.5))
    wiring.via("met3", "met4", (bias_if[0], bias_if[1] - 1.5))
    wiring.line("met4", (bias_if[0], bias_if[1] - 1.5), (bias_if[0], 2.0))
    wiring.via("met3", "met4", (bias_if[0], 2.0))
    wiring.pin("met3", "ib_if", (bias_if[0], 2.0), "south")

    # ib_lo runs down the west corridor, clear of the tail
    bias_lo = centre(quad_ports["ib_lo"])
    wiring.path("met3", [bias_lo, (bias_lo[0], 60.0), (4.0, 60.0), (4.0, 1.0)])
    wiring.pin("met3", "ib_lo", (4.0, 1.0), "south")

    # GROUND
    # Blocks join the rails through met1 tabs no wider than 2 um, because a
    # wider sheet of met1 would need 0.28 um to every wire of the block.
    canvas.box("met2", 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    for ports in (tail_ports, dac):
        _, (x0, y0, x1, y1) = ports["vss"]
        tabs(canvas, x0, x1, VSS_RAIL[0], y1, VSS_RAIL)
    _, (x0, y0, x1, y1) = quad_ports["vss"]
    canvas.box("met1", 66.0, 85.0, 68.0, y1)
    canvas.via("met1", "met2", 66.0, 85.0, 68.0, 87.0)
    canvas.box("met2", 66.0, VSS_RAIL[0], 68.0, 87.0)
    _, (x0, y0, x1, y1) = decision["vss"]
    canvas.box("met2", 230.0, VSS_RAIL[0], 232.0, y1)
    _, (x0, y0, x1, y1) = amplifier["vss"]
    canvas.via("met2", "met4", VSS_RISER - 1.0, y0, VSS_RISER + 1.0, y1)
    canvas.box("met4", VSS_RISER - 1.0, sum(VSS_RAIL) / 2, VSS_RISER + 1.0, y1)
    canvas.via("met2", "met4", VSS_RISER - 1.0, VSS_RAIL[0], VSS_RISER + 1.0, VSS_RAIL[1])
    canvas.box("met2", 240.0, 0.0, 244.0, VSS_RAIL[1])
    canvas.pin("met2", "vss", 240.0, 0.0, 244.0, 1.0)

    # SUPPLY
    canvas.box("met2", 0.0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    _, (x0, y0, x1, y1) = quad_ports["vdd"]
    tabs(canvas, x0, x1, y0, VDD_RAIL[1], VDD_RAIL)
    for ports, x in ((amplifier, 94.0), (decision, 250.0)):
        _, (x0, y0, x1, y1) = ports["vdd"]
        canvas.box("met2", x, y0, x + 2.0, VDD_RAIL[1])
    _, (x0, y0, x1, y1) = dac["vdd"]
    canvas.via("met1", "met2", x1 - 1.0, y0, x1, y1)
    canvas.box("met2", x1 - 1.0, y0, x1, VDD_RAIL[1])
    # the tail uses no vdd, but its rail is tied to the DAC's rather than left floating
    _, (x0, y0, x1, y1) = tail_ports["vdd"]
    _, (dac_x0, dac_y0, dac_x1, dac_y1) = dac["vdd"]
    canvas.box("met1", x1 - 4.0, y0, x1 - 3.4, dac_y1)
    canvas.box("met1", x1 - 4.0, dac_y0, dac_x0 + 0.5, dac_y1)
    canvas.box("met2", 100.0, VDD_RAIL[1], 104.0, HEIGHT)
    canvas.pin("met2", "vdd", 100.0, HEIGHT - 1.0, 104.0, HEIGHT)
    return top


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
