import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db

from devices import Canvas, pad_diodes, rails

# DEVICE SIZES
# The values of lo_pads.spice, the same diodes as on rf_in
ESD_UP = (34.0, 72.0, 2)       # pd2nw pad to vdd, area um2, perimeter um, strips
ESD_DOWN = (34.0, 72.0, 2)     # pw2nd vss to pad

# FLOORPLAN
RAIL = 2.0                     # vss along the south edge, vdd along the north, met1 and met2
EDGE = 1.0                     # pad bus to the cell's side, where its pin is
PAD_GAP = 2.0                  # between the two pads' diodes, nwells 1.64 apart
RAIL_GAP = 1.0                 # diode rings to the rails


def draw(layout):
    cell = layout.create_cell("lo_pads")
    canvas = Canvas(layout, cell)
    diodes, ports = pad_diodes(layout, "lo_pad_diodes", ESD_UP, ESD_DOWN)
    box = diodes.bbox()
    left, bottom = box.left / 1000, box.bottom / 1000
    width, height = box.width() / 1000, box.height() / 1000
    east = 2 * EDGE + 2 * width + PAD_GAP
    top = 2 * (RAIL + RAIL_GAP) + height
    rail_ports = rails(canvas, east, top, RAIL)

    # lo_p on the west, lo_n on the east, each with its pin on the pad bus
    pins = {"vss": rail_ports["vss"], "vdd": rail_ports["vdd"]}
    y = RAIL + RAIL_GAP - bottom
    for name, x in (("lo_p", EDGE - left), ("lo_n", EDGE + width + PAD_GAP - left)):
        cell.insert(db.CellInstArray(diodes.cell_index(), db.Trans(round(x * 1000), round(y * 1000))))
        _, (x0, _, x1, y1) = ports["vss"]
        canvas.box("met1", x + x0, 0, x + x1, y + y1)
        _, (x0, y0, x1, _) = ports["vdd"]
        canvas.box("met1", x + x0, y + y0, x + x1, top)
        _, (x0, y0, x1, y1) = ports["pad"]
        edge = 0 if name == "lo_p" else east
        canvas.box("met3", min(edge, x + x0), y + y0, max(edge, x + x1), y + y1)
        pin_x = 0 if name == "lo_p" else east - 1.0
        pins[name] = ("met3", (pin_x, y + y0, pin_x + 1.0, y + y1))
    for name, (metal, pin_box) in pins.items():
        canvas.pin(metal, name, *pin_box)
    return cell


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lo_pads.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
