"""Device and wiring primitives for the drawn blocks, on SKY130 layers, in um."""
import math
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "subcut": (81, 53), "diode": (81, 23),
}
PIN_DATATYPE = 16
METALS = ["li", "met1", "met2", "met3", "met4"]

# CUTS BETWEEN LAYERS
# size, space, enclosure by the lower and by the upper layer
CUTS = {
    ("li", "met1"): ("mcon", 0.17, 0.19, 0.0, 0.06),
    ("met1", "met2"): ("via1", 0.15, 0.17, 0.085, 0.085),
    ("met2", "met3"): ("via2", 0.2, 0.2, 0.085, 0.065),
    ("met3", "met4"): ("via3", 0.2, 0.2, 0.09, 0.065),
}
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}


def grid(value):
    return int(round(value * 1000 / 5)) * 5


class Canvas:
    """One cell of a layout, drawn in um on a 5 nm grid."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {}

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        key = (number, default if datatype is None else datatype)
        if key not in self.index:
            self.index[key] = self.layout.layer(*key)
        return self.index[key]

    def box(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layer(name)).insert(db.Box(grid(x0), grid(y0), grid(x1), grid(y1)))
        return (x0, y0, x1, y1)

    def cuts(self, name, x0, y0, x1, y1, size, space):
        """An array of square cuts centred in the box; at least one."""
        pitch = size + space
        across = max(1, int(math.floor((x1 - x0 - size) / pitch + 1e-6)) + 1)
        up = max(1, int(math.floor((y1 - y0 - size) / pitch + 1e-6)) + 1)
        left = (x0 + x1) / 2 - ((across - 1) * pitch + size) / 2
        bottom = (y0 + y1) / 2 - ((up - 1) * pitch + size) / 2
        for i in range(across):
            for j in range(up):
                x = left + i * pitch
                y = bottom + j * pitch
                self.box(name, x, y, x + size, y + size)

    def via(self, lower, upper, x0, y0, x1, y1):
        """Cuts from lower to upper metal over the box, every layer between covered."""
        low = METALS.index(lower)
        high = METALS.index(upper)
        for step in range(low, high):
            bottom, top = METALS[step], METALS[step + 1]
            cut, size, space, enclosure_low, enclosure_high = CUTS[(bottom, top)]
            enclosure = max(enclosure_low, enclosure_high)
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            half_x = max((x1 - x0) / 2, size / 2 + enclosure)
            half_y = max((y1 - y0) / 2, size / 2 + enclosure)
            self.box(bottom, cx - half_x, cy - half_y, cx + half_x, cy + half_y)
            self.box(top, cx - half_x, cy - half_y, cx + half_x, cy + half_y)
            self.cuts(cut, cx - half_x + enclosure, cy - half_y + enclosure,
                      cx + half_x - enclosure, cy + half_y - enclosure, size, space)

    def pin(self, metal, name, x0, y0, x1, y1):
        """A port: pin shape and its text on the metal's pin datatype, over drawn metal."""
        self.box(metal, x0, y0, x1, y1)
        layer = self.layer(metal, PIN_DATATYPE)
        self.cell.shapes(layer).insert(db.Box(grid(x0), grid(y0), grid(x1), grid(y1)))
        centre = db.Trans(grid((x0 + x1) / 2), grid((y0 + y1) / 2))
        self.cell.shapes(layer).insert(db.Text(name, centre))


# TRANSISTORS

SD_END = 0.31                  # diffusion past the outer gate
SD_INNER = 0.33                # diffusion between gates
LICON = 0.17


def mos(canvas, x, y, w, l, nf, kind="n", gate="top"):
    """A multi-finger MOS with its lower-left diffusion corner at (x, y).

    Source and drain alternate from the left, starting with a source.
    Returns the x centres of the source/drain strips (met1, from y to y + w)
    and the gate bar boxes on met1, above or below the diffusion.
    """
    length = 2 * SD_END + nf * l + (nf - 1) * SD_INNER
    canvas.box("diff", x, y, x + length, y + w)
    canvas.box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)

    gates = [x + SD_END + i * (l + SD_INNER) for i in range(nf)]
    strips = [x + 0.145] + [g + l + SD_INNER / 2 for g in gates[:-1]] + [x + length - 0.145]

    # source and drain contacts
    count = int(math.floor((w - 0.15 - LICON) / 0.34 + 1e-6)) + 1
    span = (count - 1) * 0.34 + LICON
    low = y + (w - span) / 2
    li_low, li_high = low - 0.08, low + span + 0.08
    if li_high - li_low < 0.36:
        middle = (li_low + li_high) / 2
        li_low, li_high = middle - 0.18, middle + 0.18
    for cx in strips:
        for i in range(count):
            canvas.box("licon", cx - 0.085, low + i * 0.34, cx + 0.085, low + i * 0.34 + LICON)
        canvas.box("li", cx - 0.085, li_low, cx + 0.085, li_high)
        canvas.cuts("mcon", cx - 0.085, max(y + 0.1, li_low), cx + 0.085, min(y + w - 0.1, li_high), 0.17, 0.19)
        canvas.box("met1", cx - 0.115, y, cx + 0.115, y + w)

    # gate fingers and bars
    sides = {"top": [1], "bottom": [-1], "both": [1, -1]}[gate]
    bottom = y - 0.13 if 1 in sides and -1 not in sides else y - 0.11
    top = y + w + 0.13 if -1 in sides and 1 not in sides else y + w + 0.11
    for g in gates:
        canvas.box("poly", g, bottom, g + l, top)
    bars = []
    left = min(gates[0], (gates[0] + gates[-1] + l) / 2 - 0.165)
    right = max(gates[-1] + l, (gates[0] + gates[-1] + l) / 2 + 0.165)
    for side in sides:
        edge = y + w if side > 0 else y
        # poly contacts 0.235 from the diffusion, which pdiff needs
        near, far = edge + side * 0.11, edge + side * 0.485
        canvas.box("poly", left, near, right, far)
        licon_near = edge + side * 0.235
        licon_far = edge + side * 0.405
        across = max(1, int(math.floor((right - left - 0.16 - LICON) / 0.34 + 1e-6)) + 1)
        first = (left + right) / 2 - ((across - 1) * 0.34 + LICON) / 2
        for i in range(across):
            canvas.box("licon", first + i * 0.34, licon_near, first + i * 0.34 + LICON, licon_far)
        last = first + (across - 1) * 0.34 + LICON
        canvas.box("npc", first - 0.1, licon_near - side * 0.1, last + 0.1, licon_far + side * 0.1)
        canvas.box("li", first - 0.08, licon_near, last + 0.08, licon_far)
        canvas.cuts("mcon", first, min(licon_near, licon_far), last, max(licon_near, licon_far), 0.17, 0.19)
        bars.append(canvas.box("met1", first - 0.11, edge + side * 0.205, last + 0.11, edge + side * 0.435))
    return {"strips": strips, "gates": gates, "bars": bars, "length": length,
            "box": (x, y, x + length, y + w)}


def tap(canvas, x0, y0, x1, y1, kind="p", inset=0.06):
    """A substrate (p) or well (n) tap with contacts up to met1. Short side at least 0.17.

    inset keeps the mcon array off the long ends, where a tap that butts on
    another one would bring their cuts closer than 0.19.
    """
    canvas.box("tap", x0, y0, x1, y1)
    canvas.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if x1 - x0 >= y1 - y0:
        canvas.cuts("licon", x0 + 0.12, y0, x1 - 0.12, y1, LICON, 0.17)
        canvas.cuts("mcon", x0 + inset, y0 + 0.06, x1 - inset, y1 - 0.06, 0.17, 0.19)
    else:
        canvas.cuts("licon", x0, y0 + 0.12, x1, y1 - 0.12, LICON, 0.17)
        canvas.cuts("mcon", x0 + 0.06, y0 + inset, x1 - 0.06, y1 - inset, 0.17, 0.19)
    canvas.box("li", x0, y0, x1, y1)
    canvas.box("met1", x0, y0, x1, y1)


def ring(canvas, x0, y0, x1, y1, width=0.34, kind="p"):
    """A closed tap ring whose outer edge is the box."""
    tap(canvas, x0, y0, x1, y0 + width, kind)
    tap(canvas, x0, y1 - width, x1, y1, kind)
    tap(canvas, x0, y0 + width, x0 + width, y1 - width, kind)
    tap(canvas, x1 - width, y0 + width, x1, y1 - width, kind)


# POLY RESISTOR

HEAD = 2.08                    # contact region at each end


def slots(w):
    return max(1, int((w + 0.1) / 0.71))


def res_high_po(canvas, x, y, w, body):
    """A vertical res_high_po strip, lower-left poly corner at (x, y).

    Returns the met1 boxes of the bottom and top heads. The body (l of the
    device) lies between them.
    """
    top = y + body + 2 * HEAD
    canvas.box("poly", x, y, x + w, top)
    canvas.box("polyres", x, y + HEAD, x + w, y + HEAD + body)
    canvas.box("rpm", x - 0.2, y - 0.2, x + w + 0.2, top + 0.2)
    canvas.box("psdm", x - 0.11, y - 0.11, x + w + 0.11, top + 0.11)
    canvas.box("npc", x - 0.095, y - 0.095, x + w + 0.095, top + 0.095)
    heads = []
    count = slots(w)
    for start, end in ((y + HEAD - 0.08, y), (y + HEAD + body + 0.08, top)):
        low, high = sorted((start, end))
        slot_low = y + 0.08 if end == y else y + HEAD + body
        for i in range(count):
            cx = x + w / 2 + (i - (count - 1) / 2) * 0.71
            canvas.box("licon", cx - 0.095, slot_low, cx + 0.095, slot_low + 2.0)
        canvas.box("li", x, low, x + w, high)
        margin = min(0.05, (w - 0.23) / 2)
        canvas.cuts("mcon", x + margin + 0.03, low + 0.06, x + w - margin - 0.03, high - 0.06, 0.17, 0.19)
        heads.append(canvas.box("met1", x + margin, low + 0.025, x + w - margin, high - 0.03))
    return {"bottom": heads[0], "top": heads[1], "box": (x, y, x + w, top)}


# MIM CAPACITOR

def mim(canvas, x, y, w, l):
    """A cap_mim_m3_1 of w by l with capm's lower-left corner at (x, y).

    The top plate is met4 over capm; the bottom plate is met3, brought up
    to a met4 strip on the right. Returns both met4 boxes.
    """
    canvas.box("capm", x, y, x + w, y + l)
    canvas.box("met3", x - 0.2, y - 0.2, x + w + 1.66, y + l + 0.2)
    top = canvas.box("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    canvas.cuts("via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.2)
    canvas.cuts("via3", x + w + 1.3, y + 0.1, x + w + 1.5, y + l - 0.1, 0.2, 0.2)
    bottom = canvas.box("met4", x + w + 1.16, y - 0.14, x + w + 1.64, y + l + 0.14)
    return {"top": top, "bottom": bottom, "box": (x - 0.2, y - 0.2, x + w + 1.66, y + l + 0.2)}


# PAD DIODES

DIODE_RING = 0.34              # tap ring width, also the tap between strips
DIODE_GAP = 0.3                # strip to tap
PAD_BUS = 2.0                  # met2 and met3 between the two diodes
PAD_GAP = 1.0                  # ring to pad bus


def diode_strips(area, perimeter, fingers):
    """Width and length of equal strips that give a diode its area and perimeter.

    Both are rounded to 10 nm, so every strip and ring has its centre on the
    5 nm grid and the contact arrays keep their spacing.
    """
    half = perimeter / (2 * fingers)
    discriminant = half ** 2 - 4 * area / fingers
    if discriminant < 0:
        raise ValueError(f"no {fingers} strips give {area} um2 with {perimeter} um of edge")
    width = round((half - math.sqrt(discriminant)) / 2, 2)
    if width < 0.29:
        raise ValueError(f"{fingers} strips of {area} um2 and {perimeter} um are {width} um wide, too narrow to contact")
    return width, round(area / fingers / width, 2)


def diode(canvas, x, y, width, length, fingers, kind, lead, reach):
    """Equal strips of one diode in a tap ring whose outer lower-left corner is (x, y).

    kind "pd2nw" gives p+ strips in an nwell whose n tap ring is the cathode,
    "pw2nd" n+ strips in the substrate whose p tap ring is the anode. A tap
    runs between neighbouring strips. Every strip is lifted to met2, which
    leaves over the ring on the lead side ("north" or "south") and ends reach
    um past it. Returns the ring box.
    """
    ring_kind, implant = ("n", "psdm") if kind == "pd2nw" else ("p", "nsdm")
    pitch = width + 2 * DIODE_GAP + DIODE_RING
    east = x + DIODE_RING + fingers * pitch
    north = y + 2 * (DIODE_RING + DIODE_GAP) + length
    # ring sides and the taps between strips butt on its long sides
    tap(canvas, x, y, east, y + DIODE_RING, ring_kind)
    tap(canvas, x, north - DIODE_RING, east, north, ring_kind)
    for side in (x, east - DIODE_RING):
        tap(canvas, side, y + DIODE_RING, side + DIODE_RING, north - DIODE_RING, ring_kind, inset=0.2)
    if kind == "pd2nw":
        canvas.box("nwell", x - 0.18, y - 0.18, east + 0.18, north + 0.18)
    bottom = y + DIODE_RING + DIODE_GAP
    for index in range(fingers):
        left = x + DIODE_RING + DIODE_GAP + index * pitch
        if index:
            tap(canvas, left - DIODE_GAP - DIODE_RING, y + DIODE_RING, left - DIODE_GAP, north - DIODE_RING, ring_kind,
                inset=0.2)
        right, top = left + width, bottom + length
        canvas.box("diff", left, bottom, right, top)
        canvas.box("diode", left, bottom, right, top)
        canvas.box(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
        canvas.cuts("licon", left + 0.06, bottom + 0.06, right - 0.06, top - 0.06, LICON, 0.17)
        canvas.box("li", left, bottom, right, top)
        canvas.cuts("mcon", left + 0.06, bottom + 0.06, right - 0.06, top - 0.06, 0.17, 0.19)
        canvas.via("met1", "met2", left, bottom, right, top)
        if lead == "north":
            canvas.box("met2", left, bottom, right, north + reach)
        else:
            canvas.box("met2", left, y - reach, right, top)
    return (x, y, east, north)


def pad_diodes(layout, name, up, down):
    """Both diodes of one pad in a cell of their own.

    up is the pd2nw diode from the pad to vdd and down the pw2nd diode from
    vss to the pad, each as (area, perimeter, strips). The pw2nd ring lies at
    the bottom, the pad bus above it and the pd2nw ring on top. Returns the
    cell and its ports: pad on met3, vss and vdd on the rings' outer met1,
    and the outer boxes of both rings.
    """
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    up_width, up_length = diode_strips(*up)
    down_width, down_length = diode_strips(*down)
    spans = {
        "up": DIODE_RING + up[2] * (up_width + 2 * DIODE_GAP + DIODE_RING),
        "down": DIODE_RING + down[2] * (down_width + 2 * DIODE_GAP + DIODE_RING),
    }
    width = max(spans.values())
    down_top = 2 * (DIODE_RING + DIODE_GAP) + down_length
    bus = (down_top + PAD_GAP, down_top + PAD_GAP + PAD_BUS)
    up_bottom = bus[1] + PAD_GAP + 0.18
    up_top = up_bottom + 2 * (DIODE_RING + DIODE_GAP) + up_length

    lower = diode(canvas, (width - spans["down"]) / 2, 0, down_width, down_length, down[2], "pw2nd",
                  "north", PAD_GAP + PAD_BUS)
    upper = diode(canvas, (width - spans["up"]) / 2, up_bottom, up_width, up_length, up[2], "pd2nw",
                  "south", PAD_GAP + 0.18 + PAD_BUS)
    canvas.box("met2", 0, bus[0], width, bus[1])
    canvas.via("met2", "met3", 0, bus[0], width, bus[1])
    ports = {
        "pad": ("met3", (0, bus[0], width, bus[1])),
        "vss": ("met1", (lower[0], 0, lower[2], DIODE_RING)),
        "vdd": ("met1", (upper[0], up_top - DIODE_RING, upper[2], up_top)),
        "down_ring": ("met1", lower),
        "up_ring": ("met1", upper),
    }
    return cell, ports


# ROUTING

TRACK = 0.5                    # met2 track height, also the port size
COLUMN = 0.5                   # met3 column width


class Routing:
    """Horizontal met2 tracks joined by vertical met3 columns.

    A net may have several columns. A track runs from its first to its last
    via or column, and on to the cell edge where its net is a port there.
    """

    def __init__(self, canvas):
        self.canvas = canvas
        self.tracks = {}
        self.columns = []
        self.edges = {}

    def track(self, net, y):
        self.tracks[round(y, 3)] = (net, [])
        return y

    def drop(self, x, y):
        self.canvas.via("met1", "met2", x, y, x, y)
        self.tracks[round(y, 3)][1].append(x)

    def reach(self, net, x):
        for name, xs in self.tracks.values():
            if name == net:
                xs.append(x)

    def column(self, net, x, low=None, high=None):
        self.columns.append((net, x, low, high))

    def ys(self, net):
        return sorted(y for y, (name, _) in self.tracks.items() if name == net)

    def nets(self):
        count = {}
        for net, _ in self.tracks.values():
            count[net] = count.get(net, 0) + 1
        return count

    def port(self, net, edge, left, right):
        self.edges[net] = edge
        y = self.ys(net)[0]
        x0 = left if edge == "west" else right - 1.0
        return ("met2", (x0, y - TRACK / 2, x0 + 1.0, y + TRACK / 2))

    def finish(self, left, right):
        for y, (net, xs) in self.tracks.items():
            xs = xs + [x + k * COLUMN for name, x, _, _ in self.columns if name == net for k in (0, 1)]
            edge = self.edges.get(net)
            x0 = left if edge in ("west", "both") or not xs else min(xs) - 0.4
            x1 = right if edge in ("east", "both") or not xs else max(xs) + 0.4
            self.canvas.box("met2", x0, y - TRACK / 2, x1, y + TRACK / 2)
        for net, x, low, high in self.columns:
            ys = self.ys(net)
            bottom = min([y - TRACK / 2 for y in ys] + ([low] if low is not None else []))
            top = max([y + TRACK / 2 for y in ys] + ([high] if high is not None else []))
            self.canvas.box("met3", x, bottom, x + COLUMN, top)
            for y in ys:
                self.canvas.via("met2", "met3", x + COLUMN / 2, y, x + COLUMN / 2, y)


# BLOCKS

def rails(canvas, east, top, rail):
    """vss along the south edge and vdd along the north, on met1 and met2 with via1 between."""
    for metal in ("met1", "met2"):
        canvas.box(metal, 0, 0, east, rail)
        canvas.box(metal, 0, top - rail, east, top)
    canvas.cuts("via1", 0.2, 0.2, east - 0.2, rail - 0.2, 0.15, 0.17)
    canvas.cuts("via1", 0.2, top - rail + 0.2, east - 0.2, top - 0.2, 0.15, 0.17)
    return {"vss": ("met1", (0, 0, east, rail)), "vdd": ("met1", (0, top - rail, east, top))}


def write_alone(draw, name):
    """A block on its own in build/gds/NAME.gds, with a pin on every port, for its own checks."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = draw(layout)
    canvas = Canvas(layout, cell)
    for port, (metal, box) in ports.items():
        canvas.pin(metal, port, *box)
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    layout.write(os.path.join(root, "build", "gds", f"{name}.gds"))
