import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db

from devices import HEAD, LICON, SD_END, SD_INNER, Canvas, mos, pad_diodes, res_high_po, ring, tap
from quad import hline, stack, vline

# DEVICE SIZES
# The values of the LNA's schematic. A retune of lna.spice is an edit of these
# numbers and nothing else: every place below is computed from them.
ESD_UP = (34.0, 72.0, 2)       # pd2nw rf_in to vdd, area um2, perimeter um, strips
ESD_DOWN = (34.0, 72.0, 2)     # pw2nd vss to rf_in
CIN = (50.0, 50.0)             # MIM w, l in um
CEX = (6.0, 6.0)
CTUNE = (41.5, 41.5)
CCASCODE = (30.0, 30.0)
CMIRROR = (20.0, 20.0)
CFILTER = (20.0, 20.0)
RBIAS = (1.0, 60.0)            # res_high_po w, l in um
RFILTER = (1.0, 30.0)
RCASCODE = (1.0, 15.0)
RPRIMARY = (5.73, 1.19)
RREPLICA = (5.73, 0.51, 4)     # w, l, strips in parallel
RDAMP = (5.73, 0.51, 24)
FINGER_W = 5.0                 # M1, M2 and the replica
GATE_L = 0.15
AMP_FINGERS = 30               # of M1, and as many of M2
REPLICA_FINGERS = 2            # half at each end of M1's row
DECAP = (10.0, 2.0, 316)       # nfet w, l, fingers; gate on vdd
DAMP = (10.0, 4.0, 158)        # gate on damp, behind RDAMP
DECAP_ROWS = 6

# FLOORPLAN
RAIL = 2.0                     # vss along the south edge, vdd along the north, met1 and met2
IB_Y = 3.2                     # ib_lna on met2 above the vss rail
CAP_GAP = 4.0                  # between MIMs of different nets, room for a via stack
COLUMN_GAP = 3.0
RF_WIDTH = 2.0                 # rf_in, source and lna_out lines
GATE_WIDTH = 1.0
REPLICA_GAP = 0.6              # replica diffusion to M1's
RING_GAP = 0.3                 # gate bar or diffusion to the tap ring
BAR_OFFSET = 0.57              # gate bar centre past the diffusion
REPLICA_LINE = 3.3             # replica_source on met3 across the row, between the source and drain straps
SPINE_OFFSET = 1.2             # ib_lna spines outside the ring
TO_CAPS = 2.6                  # ring to the MIMs above it, clear of capm.11 at the via stacks
RES_GAP = 1.3                  # between poly resistor strips, rpm 0.84 apart, and from a strip to a spine

# Buses over the cascode row, from its diffusion's lower edge
SOURCE_BUS = (0.2, 1.4)
MID_BUS = (1.9, 3.1)
DRAIN_BUS = (3.6, 4.8)


def snap(value):
    return round(value * 200) / 200


def plate(canvas, x, y, w, l):
    """cap_mim_m3_1 with capm's lower-left corner at (x, y), its bottom plate reached on met3."""
    canvas.box("capm", x, y, x + w, y + l)
    canvas.box("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    top = canvas.box("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    canvas.cuts("via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.2)
    return {"top": top, "plate": (x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)}


def strip(canvas, cx, y, w):
    """Contacts of one source or drain strip, li from end to end, met1 over the diffusion."""
    count = int(math.floor((w - 0.15 - LICON) / 0.34 + 1e-6)) + 1
    low = y + (w - (count - 1) * 0.34 - LICON) / 2
    for i in range(count):
        canvas.box("licon", cx - 0.085, low + i * 0.34, cx + 0.085, low + i * 0.34 + LICON)
    canvas.box("li", cx - 0.085, y + 0.06, cx + 0.085, y + w - 0.06)
    canvas.cuts("mcon", cx - 0.085, y + 0.1, cx + 0.085, y + w - 0.1, 0.17, 0.19)
    canvas.box("met1", cx - 0.115, y, cx + 0.115, y + w)


def bar(canvas, x0, x1, yc):
    """A poly gate bar from x0 to x1 centred on yc, contacted up to met1. Returns the met1 box."""
    canvas.box("poly", x0, yc - 0.19, x1, yc + 0.19)
    count = int(math.floor((x1 - x0 - 0.16 - LICON) / 0.34 + 1e-6)) + 1
    first = snap((x0 + x1) / 2 - ((count - 1) * 0.34 + LICON) / 2)
    last = first + (count - 1) * 0.34 + LICON
    for i in range(count):
        canvas.box("licon", first + i * 0.34, yc - 0.085, first + i * 0.34 + LICON, yc + 0.085)
    canvas.box("npc", first - 0.1, yc - 0.185, last + 0.1, yc + 0.185)
    canvas.box("li", first - 0.08, yc - 0.085, last + 0.08, yc + 0.085)
    cuts = int(math.floor((last - first - 0.17) / 0.36 + 1e-6)) + 1
    start = snap((first + last) / 2 - ((cuts - 1) * 0.36 + 0.17) / 2)
    for i in range(cuts):
        canvas.box("mcon", start + i * 0.36, yc - 0.085, start + i * 0.36 + 0.17, yc + 0.085)
    end = start + (cuts - 1) * 0.36 + 0.17
    return canvas.box("met1", start - 0.06, yc - 0.13, end + 0.06, yc + 0.13)


# CASCODE ROW

def cascode_row(canvas, x, y):
    """M1 and M2 on one diffusion, in the order source, M1, mid, M2, drain, M2, mid, M1, source.

    M1's fingers reach a gate bar below the diffusion and M2's a bar above
    it. The mid strips are contacted and strapped on met2, so the stack is
    the one mid net of the schematic. One replica finger stands on its own
    diffusion at each end. Returns the strips of each net, the bars and the
    replicas.
    """
    gates = 2 * AMP_FINGERS
    length = 2 * SD_END + gates * GATE_L + (gates - 1) * SD_INNER
    canvas.box("diff", x, y, x + length, y + FINGER_W)
    starts = [x + SD_END + i * (GATE_L + SD_INNER) for i in range(gates)]
    centres = [x + 0.145] + [g + GATE_L + SD_INNER / 2 for g in starts[:-1]] + [x + length - 0.145]
    nets = {0: "source", 1: "mid", 2: "drain", 3: "mid"}
    strips = {"source": [], "mid": [], "drain": []}
    for index, cx in enumerate(centres):
        strip(canvas, cx, y, FINGER_W)
        strips[nets[index % 4]].append(cx)

    # gate fingers: M1 where the finger has a source on one side
    low_bar, high_bar = y - BAR_OFFSET, y + FINGER_W + BAR_OFFSET
    for index, gx in enumerate(starts):
        if index % 4 in (0, 3):
            canvas.box("poly", gx, low_bar - 0.19, gx + GATE_L, y + FINGER_W + 0.13)
        else:
            canvas.box("poly", gx, y - 0.13, gx + GATE_L, high_bar + 0.19)
    bars = {"gate": bar(canvas, starts[0], starts[-1] + GATE_L, low_bar),
            "cascode": bar(canvas, starts[0], starts[-1] + GATE_L, high_bar)}

    # buses
    for net, (low, high) in (("source", SOURCE_BUS), ("mid", MID_BUS), ("drain", DRAIN_BUS)):
        for cx in strips[net]:
            canvas.via("met1", "met2", cx - 0.16, y + low, cx + 0.16, y + high)
        canvas.box("met2", strips[net][0] - 0.16, y + low, strips[net][-1] + 0.16, y + high)

    # replicas, drain outward and tied to their own gate bar
    replicas = []
    half = REPLICA_FINGERS // 2
    width = 2 * SD_END + half * GATE_L + (half - 1) * SD_INNER
    for side in (-1, 1):
        left = x - REPLICA_GAP - width if side < 0 else x + length + REPLICA_GAP
        canvas.box("diff", left, y, left + width, y + FINGER_W)
        gx = [left + SD_END + i * (GATE_L + SD_INNER) for i in range(half)]
        cxs = [left + 0.145] + [g + GATE_L + SD_INNER / 2 for g in gx[:-1]] + [left + width - 0.145]
        for cx in cxs:
            strip(canvas, cx, y, FINGER_W)
        for g in gx:
            canvas.box("poly", g, low_bar - 0.19, g + GATE_L, y + FINGER_W + 0.13)
        centre = (gx[0] + gx[-1] + GATE_L) / 2
        gate = bar(canvas, min(gx[0], centre - 0.165), max(gx[-1] + GATE_L, centre + 0.165), low_bar)
        # strips alternate drain and source from the outer end
        ordered = cxs if side < 0 else cxs[::-1]
        drains, sources = ordered[0::2], ordered[1::2]
        for cx in drains:
            canvas.box("met1", cx - 0.115, gate[1], cx + 0.115, y + 0.01)
            canvas.box("met1", min(cx - 0.115, gate[0]), gate[1], max(cx + 0.115, gate[2]), gate[3])
        for cx in sources:
            stack(canvas, "met1", "met3", cx, y + REPLICA_LINE)
        replicas.append({"drains": drains, "sources": sources, "box": (left, y, left + width, y + FINGER_W)})
    canvas.box("nsdm", x - REPLICA_GAP - width - 0.125, y - 0.125,
               x + length + REPLICA_GAP + width + 0.125, y + FINGER_W + 0.125)
    return {"strips": strips, "bars": bars, "replicas": replicas, "length": length}


# DECOUPLING

def finger_rows(fingers, l):
    """Fingers in each of DECAP_ROWS rows, and the length of the longest row."""
    per_row = math.ceil(fingers / DECAP_ROWS)
    counts = [min(per_row, fingers - row * per_row) for row in range(DECAP_ROWS)]
    return counts, 2 * SD_END + per_row * l + (per_row - 1) * SD_INNER


def decoupling(canvas, x, y):
    """Rows of nfet fingers with every strip on vss and a p tap under each row.

    Each row holds a decap device, gates on the vdd spine at the west, and a
    damp device, gates on the damp spine at the east, with the vss spine
    between them. RDAMP stands in one row above, from the damp bus to the
    north rail. Returns the spines on met2, the resistors' top heads and the
    top and east edges of the block.
    """
    w, decap_l, decap_fingers = DECAP
    damp_w, damp_l, damp_fingers = DAMP
    decap_counts, decap_length = finger_rows(decap_fingers, decap_l)
    damp_counts, damp_length = finger_rows(damp_fingers, damp_l)
    pitch = w + 0.485 + 0.3 + 0.34 + 0.35
    vdd_x = x - 2.0
    vss_x = x + decap_length + 1.0
    damp_x = vss_x + 2.0
    spine_x = damp_x + damp_length + 1.0
    tap_right = damp_x + damp_length + 0.5
    for row in range(DECAP_ROWS + 1):
        tap_y = y + row * pitch
        tap(canvas, x - 0.5, tap_y, tap_right, tap_y + 0.34)
        canvas.via("met1", "met2", vss_x, tap_y, vss_x + 1.0, tap_y + 0.34)
    for row in range(DECAP_ROWS):
        row_y = y + row * pitch + 0.34 + 0.35
        middle = row_y + w / 2
        decap = mos(canvas, x, row_y, w, decap_l, decap_counts[row], "n", gate="top")
        damp = mos(canvas, damp_x, row_y, damp_w, damp_l, damp_counts[row], "n", gate="top")
        strips = decap["strips"] + damp["strips"]
        for cx in strips:
            canvas.via("met1", "met2", cx - 0.16, middle - 0.5, cx + 0.16, middle + 0.5)
        canvas.box("met2", strips[0] - 0.16, middle - 0.5, strips[-1] + 0.16, middle + 0.5)
        gate = decap["bars"][0]
        canvas.box("met1", vdd_x, gate[1], gate[2], gate[3])
        canvas.via("met1", "met2", vdd_x, gate[1], vdd_x + 1.0, gate[3])
        gate = damp["bars"][0]
        canvas.box("met1", gate[0], gate[1], spine_x + 1.0, gate[3])
        canvas.via("met1", "met2", spine_x, gate[1], spine_x + 1.0, gate[3])
    taps_top = y + DECAP_ROWS * pitch + 0.34

    # damping resistor, its strips right-aligned to the damp spine
    res_w, res_l, count = RDAMP
    res_y = taps_top + 1.0
    heads = []
    right = spine_x - 1.0
    for index in range(count):
        strip_x = right - (count - index) * (res_w + RES_GAP) + RES_GAP
        heads.append(res_high_po(canvas, strip_x, res_y, res_w, res_l))
    low, high = heads[0]["bottom"], heads[-1]["bottom"]
    bus = (low[1] + 0.3, low[3] - 0.3)
    for head in heads:
        canvas.via("met1", "met2", head["bottom"][0] + 0.3, bus[0], head["bottom"][2] - 0.3, bus[1])
    canvas.box("met2", low[0] + 0.3, bus[0], spine_x + 1.0, bus[1])
    canvas.box("met2", spine_x, y + 0.34 + 0.35, spine_x + 1.0, bus[1])
    return {"vdd": (vdd_x, vdd_x + 1.0), "vss": (vss_x, vss_x + 1.0), "taps_top": taps_top,
            "top": heads[0]["box"][3], "heads": [head["top"] for head in heads], "east": spine_x + 1.0}


# PLACEMENT

def draw(layout):
    top_cell = layout.create_cell("lna")
    canvas = Canvas(layout, top_cell)
    pins = []

    # PAD DIODES, CIN AND THE BIAS CAPACITORS
    diodes, diode_ports = pad_diodes(layout, "lna_pad_diodes", ESD_UP, ESD_DOWN)
    diode_box = diodes.bbox()
    diode_width = diode_box.width() / 1000
    diode_height = diode_box.height() / 1000
    cin_x = snap(1.0 + diode_width + COLUMN_GAP + 0.2)
    bias_y = RAIL + 2.5
    cmirror = plate(canvas, cin_x, bias_y, *CMIRROR)
    cfilter_x = snap(cin_x + CMIRROR[0] + CAP_GAP)
    cfilter = plate(canvas, cfilter_x, bias_y, *CFILTER)
    cin_y = snap(bias_y + max(CMIRROR[1], CFILTER[1]) + CAP_GAP)
    cin = plate(canvas, cin_x, cin_y, *CIN)
    west_right = max(cin["plate"][2], cfilter["plate"][2])

    # RESISTOR COLUMN
    pitch = max(RBIAS[0], RFILTER[0], RCASCODE[0]) + 2.0
    rbias_x = snap(west_right + COLUMN_GAP + 1.0)
    rfilter_x = snap(rbias_x + pitch)
    rcascode_x = snap(rfilter_x + pitch)
    res_y = bias_y
    rbias = res_high_po(canvas, rbias_x, res_y, RBIAS[0], RBIAS[1])
    rfilter = res_high_po(canvas, rfilter_x, res_y, RFILTER[0], RFILTER[1])

    # AMPLIFIER COLUMN
    # From the south: Cex, the source collector, the gate line, the row and its ring, Ccascode and Ctune.
    gates = 2 * AMP_FINGERS
    row_length = 2 * SD_END + gates * GATE_L + (gates - 1) * SD_INNER
    half = REPLICA_FINGERS // 2
    replica_width = 2 * SD_END + half * GATE_L + (half - 1) * SD_INNER
    row_span = row_length + 2 * (REPLICA_GAP + replica_width)
    caps_width = CCASCODE[0] + CTUNE[0] + CAP_GAP + 0.4
    res_w, res_l, res_count = RREPLICA
    replica_side = (res_count // 2) * (res_w + RES_GAP) + SPINE_OFFSET + 0.25 + RES_GAP
    amp_x = snap(rcascode_x + RCASCODE[0] + COLUMN_GAP + 2.0)
    amp_width = max(row_span + 2.0 + 2 * replica_side + 2.0, caps_width, CEX[0] + 10.0)
    centre = snap(amp_x + amp_width / 2)

    cex_y = IB_Y + 1.8
    cex = plate(canvas, snap(centre - CEX[0] / 2), cex_y, *CEX)
    collector = (cex["plate"][3] + 1.4, cex["plate"][3] + 2.4)
    gate_y = snap(collector[1] + 0.3 + GATE_WIDTH / 2 + 0.2)
    ring_bottom = snap(gate_y + GATE_WIDTH / 2 + 0.5)
    row_y = snap(ring_bottom + 0.34 + RING_GAP + BAR_OFFSET + 0.19)
    ring_top = snap(row_y + FINGER_W + BAR_OFFSET + 0.19 + RING_GAP + 0.34)
    row_x = snap(centre - row_length / 2)
    row = cascode_row(canvas, row_x, row_y)
    ring_left = snap(row_x - REPLICA_GAP - replica_width - 1.0)
    ring_right = snap(row_x + row_length + REPLICA_GAP + replica_width + 1.0)
    ring(canvas, ring_left, ring_bottom, ring_right, ring_top)

    # REPLICA RESISTOR
    # Half the strips on each side of the ring, beyond the ib_lna spines. The
    # lower heads join the ring on met1, the upper ones the replica's sources
    # on a met3 line across the row.
    line_y = row_y + REPLICA_LINE
    strip_y = snap(line_y - 2 * HEAD - res_l + 0.6)
    replica_heads = []
    for side, edge in ((-1, ring_left - SPINE_OFFSET - 0.25 - RES_GAP), (1, ring_right + SPINE_OFFSET + 0.25 + RES_GAP)):
        for index in range(res_count // 2):
            offset = index * (res_w + RES_GAP)
            strip_x = snap(edge - offset - res_w if side < 0 else edge + offset)
            strip = res_high_po(canvas, strip_x, strip_y, res_w, res_l)
            low, high = strip["bottom"], strip["top"]
            link = (low[1] + 0.3, low[3] - 0.3)
            if side < 0:
                canvas.box("met1", low[0], link[0], ring_left + 0.34, link[1])
            else:
                canvas.box("met1", ring_right - 0.34, link[0], low[2], link[1])
            head_x = snap((high[0] + high[2]) / 2)
            stack(canvas, "met1", "met3", head_x, line_y)
            replica_heads.append(head_x)
    hline(canvas, "met3", min(replica_heads) - 0.3, max(replica_heads) + 0.3, line_y, 0.5)

    caps_y = snap(ring_top + TO_CAPS)
    ccascode_x = snap(centre - caps_width / 2 + 0.2)
    ccascode = plate(canvas, ccascode_x, caps_y, *CCASCODE)
    ctune_x = snap(ccascode_x + CCASCODE[0] + CAP_GAP + 0.4)
    ctune = plate(canvas, ctune_x, caps_y, *CTUNE)
    rcascode = res_high_po(canvas, rcascode_x, max(caps_y, rfilter["box"][3] + 1.0), RCASCODE[0], RCASCODE[1])
    amp_right = max(amp_x + amp_width, ctune["plate"][2])

    # PRIMARY RESISTOR
    # Above Ctune, west of the lna_out line: the upper head reaches the vdd
    # rail on met1, the lower one the line on met4.
    out_x = snap(ctune_x + CTUNE[0] / 2)
    primary_x = snap(out_x - RF_WIDTH / 2 - RES_GAP - RPRIMARY[0])
    primary = res_high_po(canvas, primary_x, snap(ctune["plate"][3] + RES_GAP), *RPRIMARY)

    # DECOUPLING
    decap_x = snap(amp_right + COLUMN_GAP + 3.0)
    decap = decoupling(canvas, decap_x, RAIL + 1.0)

    # SIZE
    height = snap(max(cin["plate"][3], primary["box"][3], ccascode["plate"][3], rbias["box"][3],
                      rcascode["box"][3], decap["top"], RAIL + 2.0 + diode_height) + 2.0 + RAIL)
    width = snap(decap["east"] + 1.5)
    for metal in ("met1", "met2"):
        canvas.box(metal, 0, 0, width, RAIL)
        canvas.box(metal, 0, height - RAIL, width, height)
    canvas.cuts("via1", 0.2, 0.2, width - 0.2, RAIL - 0.2, 0.15, 0.17)
    canvas.cuts("via1", 0.2, height - RAIL + 0.2, width - 0.2, height - 0.2, 0.15, 0.17)

    # PAD DIODES AT THE WEST EDGE
    _, (_, bus_low, _, bus_high) = diode_ports["pad"]
    rf_y = snap(cin_y + CIN[1] / 2)
    diode_x, diode_y = 1.0, snap(rf_y - (bus_low + bus_high) / 2)
    top_cell.insert(db.CellInstArray(diodes.cell_index(), db.Trans(round(diode_x * 1000), round(diode_y * 1000))))
    _, (x0, y0, x1, y1) = diode_ports["vss"]
    canvas.box("met1", diode_x + x0, 0, diode_x + x1, diode_y + y1)
    _, (x0, y0, x1, y1) = diode_ports["vdd"]
    canvas.box("met1", diode_x + x0, diode_y + y0, diode_x + x1, height)

    # RF_IN ON MET3 TO CIN'S BOTTOM PLATE
    hline(canvas, "met3", 0, cin["plate"][0] + 0.5, rf_y, RF_WIDTH)
    pins.append(("met3", "rf_in", (0, rf_y - RF_WIDTH / 2, 1.0, rf_y + RF_WIDTH / 2)))

    # GATE LINE ON MET4 UNDER THE RING
    gate_bar = row["bars"]["gate"]
    bar_y = (gate_bar[1] + gate_bar[3]) / 2
    for cx in row["strips"]["drain"]:
        stack(canvas, "met1", "met4", cx, bar_y)
        vline(canvas, "met4", cx, gate_y, bar_y + 0.2, 0.55)
    turn = snap(west_right + 1.2)
    hline(canvas, "met4", turn - GATE_WIDTH / 2, row["strips"]["drain"][-1] + 0.3, gate_y, GATE_WIDTH)
    vline(canvas, "met4", turn, gate_y - GATE_WIDTH / 2, cin_y + 3.0, GATE_WIDTH)
    hline(canvas, "met4", cin["top"][2] - 1.0, turn, cin_y + 2.5, GATE_WIDTH)
    cex_top = cex["top"]
    vline(canvas, "met4", centre, cex_top[3] - 1.0, gate_y, GATE_WIDTH)
    head = rbias["top"]
    head_x = (head[0] + head[2]) / 2
    stack(canvas, "met1", "met4", head_x, head[3] - 0.4)
    vline(canvas, "met4", head_x, gate_y - GATE_WIDTH / 2, head[3] - 0.2, 0.6)

    # SOURCE STRAPS, COLLECTOR AND PIN
    for cx in row["strips"]["source"]:
        stack(canvas, "met2", "met3", cx, row_y + sum(SOURCE_BUS) / 2)
        vline(canvas, "met3", cx, collector[0], row_y + sum(SOURCE_BUS) / 2 + 0.2, 0.4)
    strips = row["strips"]["source"]
    canvas.box("met3", strips[0] - 0.2, collector[0], strips[-1] + 0.2, collector[1])
    # Cex's plate hangs from the collector by a narrow neck: a plate wider than
    # 3 um that touched the collector would put the straps' feet inside its
    # 0.4 um halo (met3.3c).
    canvas.box("met3", centre - 0.5, cex["plate"][3] - 0.1, centre + 0.5, collector[0] + 0.1)
    canvas.box("met3", centre - RF_WIDTH / 2, 0, centre + RF_WIDTH / 2, cex["plate"][1] + 0.5)
    pins.append(("met3", "source", (centre - RF_WIDTH / 2, 0, centre + RF_WIDTH / 2, 1.0)))

    # DRAIN STRAPS INTO CTUNE
    drain_y = snap(ring_top + 0.5)
    for cx in row["strips"]["drain"]:
        stack(canvas, "met2", "met3", cx, row_y + sum(DRAIN_BUS) / 2)
        vline(canvas, "met3", cx, row_y + sum(DRAIN_BUS) / 2 - 0.2, drain_y + 0.3, 0.4)
    strips = row["strips"]["drain"]
    hline(canvas, "met3", strips[0] - 0.2, strips[-1] + 0.2, drain_y, 0.6)
    tune_top = ctune["top"]
    for cx in strips:
        if cx > tune_top[0] + 0.5:
            stack(canvas, "met3", "met4", cx, drain_y)
            vline(canvas, "met4", cx, drain_y, tune_top[1] + 0.5, 0.55)
    vline(canvas, "met4", out_x, tune_top[3] - 0.5, height, RF_WIDTH)
    head = primary["bottom"]
    head_y = snap((head[1] + head[3]) / 2)
    stack(canvas, "met1", "met4", (head[0] + head[2]) / 2, head_y)
    hline(canvas, "met4", (head[0] + head[2]) / 2, out_x, head_y, 1.0)
    head = primary["top"]
    canvas.box("met1", head[0], head[1], head[2], height)
    pins.append(("met4", "lna_out", (out_x - RF_WIDTH / 2, height - 1.0, out_x + RF_WIDTH / 2, height)))
    # Ctune's bottom plate to vdd
    plate_box = ctune["plate"]
    canvas.box("met3", plate_box[2] - 3.0, plate_box[3], plate_box[2], height - 0.2)
    canvas.via("met2", "met3", plate_box[2] - 3.0, height - RAIL + 0.2, plate_box[2], height - 0.2)

    # CASCODE GATE
    cascode_bar = row["bars"]["cascode"]
    bar_y = (cascode_bar[1] + cascode_bar[3]) / 2
    cascode_top = ccascode["top"]
    for cx in row["strips"]["source"]:
        if cascode_top[0] + 0.5 < cx < cascode_top[2] - 0.5:
            stack(canvas, "met1", "met4", cx, bar_y)
            vline(canvas, "met4", cx, bar_y - 0.2, cascode_top[1] + 0.5, 0.55)
    head = rcascode["bottom"]
    head_x = (head[0] + head[2]) / 2
    head_y = snap((head[1] + head[3]) / 2)
    stack(canvas, "met1", "met4", head_x, head_y)
    hline(canvas, "met4", head_x, cascode_top[0] + 0.5, head_y, 0.6)
    head = rcascode["top"]
    canvas.box("met1", head[0], head[1], head[2], height)
    # Ccascode's bottom plate to the ring's corner
    plate_box = ccascode["plate"]
    arm = ring_left + 0.17
    canvas.box("met3", arm - 0.3, ring_top - 0.34, plate_box[0] + 0.5, ring_top)
    canvas.box("met3", arm - 0.3, ring_top - 0.34, arm + 0.3, plate_box[1] + 1.0)
    canvas.box("met3", arm - 0.3, plate_box[1] + 0.4, plate_box[0] + 0.5, plate_box[1] + 1.0)
    stack(canvas, "met1", "met3", arm, ring_top - 0.17)

    # VSS
    for x in (ring_left + 0.17, ring_right - 0.17):
        vline(canvas, "met1", x, 0, ring_bottom + 0.34, 0.34)
    for cap in (cmirror, cfilter):
        x0, y0, x1, y1 = cap["plate"]
        canvas.box("met3", x0, 0.2, x0 + 3.0, y0 + 0.5)
        canvas.via("met2", "met3", x0, 0.2, x0 + 3.0, RAIL - 0.2)
    # the decoupling's spines
    canvas.box("met2", decap["vss"][0], 0, decap["vss"][1], decap["taps_top"])
    canvas.box("met2", decap["vdd"][0], RAIL + 2.0, decap["vdd"][1], height)
    for head in decap["heads"]:
        canvas.box("met1", head[0], head[1], head[2], height)

    # IB_LNA
    spine = snap(ring_left - SPINE_OFFSET)
    left, right = row["replicas"]
    for replica, edge in ((left, spine), (right, ring_right + SPINE_OFFSET)):
        for cx in replica["drains"]:
            stack(canvas, "met1", "met2", cx, row_y + FINGER_W / 2)
            hline(canvas, "met2", min(cx, edge), max(cx, edge), row_y + FINGER_W / 2, 0.5)
    east = ring_right + SPINE_OFFSET
    vline(canvas, "met2", east, IB_Y - 0.25, row_y + FINGER_W / 2 + 0.25, 0.5)
    head = rfilter["top"]
    head_y = snap((head[1] + head[3]) / 2)
    vline(canvas, "met2", spine, IB_Y - 0.25, head_y + 0.25, 0.5)
    hline(canvas, "met2", (head[0] + head[2]) / 2, spine, head_y, 0.5)
    stack(canvas, "met1", "met2", (head[0] + head[2]) / 2, head_y)
    link = snap(cfilter_x - CAP_GAP / 2)
    hline(canvas, "met2", link - 0.25, east + 0.25, IB_Y, 0.5)
    vline(canvas, "met2", link, IB_Y, bias_y + CMIRROR[1] / 2 + 0.25, 0.5)
    stack(canvas, "met2", "met4", link, bias_y + CMIRROR[1] / 2)
    hline(canvas, "met4", cmirror["top"][2] - 0.5, link, bias_y + CMIRROR[1] / 2, 0.6)
    pin_x = snap((rfilter_x + rcascode_x) / 2 + 0.5)
    stack(canvas, "met2", "met3", pin_x, IB_Y)
    vline(canvas, "met3", pin_x, 0, IB_Y, 0.6)
    pins.append(("met3", "ib_lna", (pin_x - 0.3, 0, pin_x + 0.3, 1.0)))

    # MIRROR
    low, high = rbias["bottom"], rfilter["bottom"]
    canvas.box("met1", low[0], low[1], high[2], min(low[3], high[3]))
    head_x = (low[0] + low[2]) / 2
    mirror_y = snap((low[1] + low[3]) / 2)
    stack(canvas, "met1", "met4", head_x, mirror_y)
    hline(canvas, "met4", cfilter["top"][2] - 0.5, head_x, mirror_y, 0.6)

    # PINS
    # vdd beside lna_out for the primary, vss beside source for Ls
    pins.append(("met2", "vss", (centre + RF_WIDTH / 2 + 2.0, 0, centre + RF_WIDTH / 2 + 6.0, 1.0)))
    pins.append(("met2", "vdd", (out_x + RF_WIDTH / 2 + 2.0, height - 1.0, out_x + RF_WIDTH / 2 + 6.0, height)))
    for metal, name, box in pins:
        canvas.pin(metal, name, *box)
    return top_cell


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
