# ==============================================================================
# integrator1.py  first-integrator core layout
# ==============================================================================

import os
import pya

GRID = 0.005

# ------------------------------------------------------------------ layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
}
VIAS = {  # via: (lower, upper, size, space, lower enclosure, upper enclosure)
    "Via1":    ("Metal1", "Metal2", 0.19, 0.30, 0.06, 0.06),
    "Via2":    ("Metal2", "Metal3", 0.19, 0.30, 0.06, 0.06),
    "Via3":    ("Metal3", "Metal4", 0.19, 0.30, 0.06, 0.06),
    "Via4":    ("Metal4", "Metal5", 0.19, 0.30, 0.06, 0.06),
    "TopVia1": ("Metal5", "TopMetal1", 0.42, 0.50, 0.10, 0.42),
}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("integrator1")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(index[layer]).insert(pya.DBox(x1, y1, x2, y2))


def via_array(via, x1, y1, x2, y2):
    """Fill the overlap x1..x2, y1..y2 of two metals with vias and their enclosures."""
    lower, upper, size, space, lower_enclosure, upper_enclosure = VIAS[via]
    margin = max(lower_enclosure, upper_enclosure)
    columns = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
    rows = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
    x0 = (x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2
    y0 = (y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * (size + space), y0 + row * (size + space)
            box(via, x, y, x + size, y + size)
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    for metal, enclosure in ((lower, lower_enclosure), (upper, upper_enclosure)):
        box(metal, x0 - enclosure, y0 - enclosure, x0 + width + enclosure, y0 + height + enclosure)


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell


def label(layer, net, x1, y1, x2, y2):
    number = LAYERS[layer][0]
    pin, text = layout.layer(number, 2), layout.layer(number, 25)
    top.shapes(pin).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
    top.shapes(text).insert(pya.DText(net, snap((x1 + x2) / 2), snap((y1 + y2) / 2)))


# ------------------------------------------------------------------ net widths
WIDE = {"VDDA": 2.0, "VSS": 2.0, "SENSE": 2.0, "SUM": 2.0, "OUT1P": 1.5, "OUT1N": 1.0}
TRACK_WIDTH = 0.4
TRACK_SPACE = 0.5

# The mirror nodes set ota1's non-dominant poles, so their tracks keep a wide
# space to their neighbours: at 0.5 um the side coupling alone was about
# 200 fF on NA and NB and cost 10 degrees of hold margin.
MIRROR_NETS = {"NA", "NB", "PA", "PB"}
MIRROR_SPACE = 3.0
DROP_WIDTH = 0.28
WIDE_DROP = 0.44
BAR_WIDTH = 0.75
DEVICE_GAP = 1.6
TAP_GAP = 1.5


def track_width(net):
    return WIDE.get(net, TRACK_WIDTH)


def drop_width(net):
    return WIDE_DROP if net in WIDE else DROP_WIDTH


# ------------------------------------------------------------------ devices
# Each transistor is one PCell with its fingers joined here: sources by a
# Metal1 bar below, drains by a bar above the gate strap, and every strip
# dropped on Metal2 to the channel below its row.

drops = []    # (net, x, y from which a Metal2 drop leaves downwards, row)


def mos(kind, row, x, y, w, l, ng, drain, gate, source):
    cell = place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
    strips = sorted(shape.dbbox() for shape in cell.shapes(index["Metal1"]).each())
    gates = sorted(shape.dbbox() for shape in cell.shapes(index["GatPoly"]).each())
    height = w / ng
    width = max(strip.right for strip in strips) + 0.07

    # gate strap and contact
    strap_bottom, strap_top = y + height + 0.18, y + height + 0.58
    box("GatPoly", x - 0.67, strap_bottom, x + gates[-1].right, strap_top)
    box("Cont", x - 0.58, strap_bottom + 0.12, x - 0.42, strap_bottom + 0.28)
    box("Metal1", x - 0.65, strap_bottom, x - 0.35, strap_top)
    box("Via1", x - 0.595, strap_bottom + 0.105, x - 0.405, strap_bottom + 0.295)
    drops.append((gate, x - 0.5, strap_bottom + 0.35, row))

    # source and drain bars, two vias on every strip
    drain_bottom = strap_top + 0.25
    source_top = y - 0.3
    sources = [strip for number, strip in enumerate(strips) if number % 2 == 0]
    drains = [strip for number, strip in enumerate(strips) if number % 2 == 1]
    for strip in sources:
        box("Metal1", x + strip.left, source_top, x + strip.right, y + 0.1)
    for strip in drains:
        box("Metal1", x + strip.left, y + height - 0.1, x + strip.right, drain_bottom)
    box("Metal1", x + sources[0].left - 0.05, source_top - BAR_WIDTH, x + sources[-1].right + 0.05, source_top)
    box("Metal1", x + drains[0].left - 0.05, drain_bottom, x + drains[-1].right + 0.05, drain_bottom + BAR_WIDTH)
    for strip in dropped(sources, source):
        centre = x + (strip.left + strip.right) / 2
        for offset in (0.08, 0.49):
            box("Via1", centre - 0.095, source_top - offset - 0.19, centre + 0.095, source_top - offset)
        drops.append((source, centre, source_top - 0.03, row))
    for strip in dropped(drains, drain):
        centre = x + (strip.left + strip.right) / 2
        for offset in (0.08, 0.49):
            box("Via1", centre - 0.095, drain_bottom + offset, centre + 0.095, drain_bottom + offset + 0.19)
        drops.append((drain, centre, drain_bottom + 0.73, row))
    return x + width


def dropped(strips, net):
    """Strips that get their own drop. A mirror node carries only 100 uA, and
    its bar already joins the strips, so one drop in the middle serves it."""
    return [strips[len(strips) // 2]] if net in MIRROR_NETS else strips


def tap(kind, row, x, y, net):
    place(kind, {"w": "1u", "l": "1u"}, x, y)
    box("Via1", x + 0.405, y + 0.405, x + 0.595, y + 0.595)
    drops.append((net, x + 0.5, y + 0.65, row))
    return x + 1.0


# ------------------------------------------------------------------ placement of rows
# A row lists its devices left to right: ("tap", net) or
# (name, drain, gate, source, w, l, ng). Names repeat where a device is split.

PMOS_ROW = [
    ("tap", "VDDA"),
    ("XMB", "IBIAS1", "IBIAS1", "VDDA", 20, 1, 2),
    ("XMR", "RC", "IBIAS1", "VDDA", 31.2, 1, 3),
    ("XMRC", "VREF", "VCM", "RC", 10, 0.5, 1),
    ("tap", "VDDA"),
    ("XSC", "SENSE", "P1B", "VDDA", 80, 0.4, 8),
    ("XSDP", "SENSE", "P2B", "SUM", 100, 0.4, 10),
    ("tap", "VDDA"),
    ("XRIP", "SUM", "RESETB", "OUT1P", 80, 0.4, 8),
    ("XRNP", "OUT1N", "RESETB", "VCM", 20, 0.4, 2),
    ("XRCP", "CMSENSE", "RESETB", "VREF", 2, 0.4, 1),
    ("tap", "VDDA"),
    ("XP1", "TOPP", "P1B", "CMSENSE", 2, 0.4, 1),
    ("XP2", "TOPN", "P1B", "CMSENSE", 2, 0.4, 1),
    ("XP3", "BOTP", "P1B", "OUT1P", 2, 0.4, 1),
    ("XP4", "BOTN", "P1B", "OUT1N", 2, 0.4, 1),
    ("XP5", "TOPP", "P2B", "VREF", 2, 0.4, 1),
    ("XP6", "TOPN", "P2B", "VREF", 2, 0.4, 1),
    ("XP7", "BOTP", "P2B", "VCM", 2, 0.4, 1),
    ("XP8", "BOTN", "P2B", "VCM", 2, 0.4, 1),
    ("tap", "VDDA"),
    # tail in two halves, so that no finger is over 20 um from a tap (LU.a)
    ("XMT", "TAIL", "IBIAS1", "VDDA", 200, 1, 20),
    ("tap", "VDDA"),
    ("XMT", "TAIL", "IBIAS1", "VDDA", 200, 1, 20),
    ("tap", "VDDA"),
    # output sources next to the input pair, so that PA and PB stay short
    ("XM13", "PA", "PA", "VDDA", 20, 0.5, 2),
    ("XM15", "OUT1P", "PA", "VDDA", 80, 0.5, 8),
    ("tap", "VDDA"),
    ("XM16", "OUT1N", "PB", "VDDA", 80, 0.5, 8),
    ("XM14", "PB", "PB", "VDDA", 20, 0.5, 2),
    ("tap", "VDDA"),
]

# Input pair in its own well at TAIL, units in the order A B B A A B B A
# with a tap after every second unit
INPUT_A = ("XM1", "NA", "SUM", "TAIL", 100, 1, 10)
INPUT_B = ("XM2", "NB", "INP", "TAIL", 100, 1, 10)
PAIR_ROW = [("tap", "TAIL"), INPUT_A, INPUT_B, ("tap", "TAIL"), INPUT_B, INPUT_A, ("tap", "TAIL"),
            INPUT_A, INPUT_B, ("tap", "TAIL"), INPUT_B, INPUT_A, ("tap", "TAIL")]

# Loads as single fingers in the order A B C D D C B A twice, which puts XM3,
# XM4, XM5 and XM6 on one centroid. The output devices stand as halves in
# mirror order on both sides of the loads, so that each pair shares that
# centroid too and a gradient along the row moves OUT1P and OUT1N alike.
LOAD = {"A": ("XM3", "NA", "NA", "VSS", 5, 2, 1), "B": ("XM4", "NB", "NB", "VSS", 5, 2, 1),
        "C": ("XM5", "NA", "NB", "VSS", 3, 2, 1), "D": ("XM6", "NB", "NA", "VSS", 3, 2, 1)}
SINK_HALVES = [("XM9", "OUT1P", "CMGATE", "VSS", 20, 1, 4), ("XM10", "OUT1N", "CMGATE", "VSS", 20, 1, 4), ("tap", "VSS"),
               ("XM7", "OUT1P", "NB", "VSS", 10, 2, 2), ("XM8", "OUT1N", "NA", "VSS", 10, 2, 2),
               ("XM11", "PA", "NA", "VSS", 5, 2, 1), ("XM12", "PB", "NB", "VSS", 5, 2, 1), ("tap", "VSS")]

NMOS_ROW = [
    ("tap", "VSS"),
    ("XMRN", "VREF", "VREF", "VSS", 9.6, 1, 2),
    ("tap", "VSS"),
    ("XSDN", "SENSE", "P2", "SUM", 50, 0.45, 5),
    ("XRIN", "SUM", "RESET", "OUT1P", 40, 0.45, 4),
    ("tap", "VSS"),
    ("XRNN", "OUT1N", "RESET", "VCM", 10, 0.45, 1),
    ("XRCN", "CMSENSE", "RESET", "VREF", 1, 0.45, 1),
    ("XN1", "TOPP", "P1", "CMSENSE", 1, 0.45, 1),
    ("XN2", "TOPN", "P1", "CMSENSE", 1, 0.45, 1),
    ("XN3", "BOTP", "P1", "OUT1P", 1, 0.45, 1),
    ("XN4", "BOTN", "P1", "OUT1N", 1, 0.45, 1),
    ("tap", "VSS"),
    ("XN5", "TOPP", "P2", "VREF", 1, 0.45, 1),
    ("XN6", "TOPN", "P2", "VREF", 1, 0.45, 1),
    ("XN7", "BOTP", "P2", "VCM", 1, 0.45, 1),
    ("XN8", "BOTN", "P2", "VCM", 1, 0.45, 1),
    ("tap", "VSS"),
    # loads and output devices under the input pair, so that NA, NB, PA and PB
    # stay short: their wiring sets the mirror poles and the hold margin
    *SINK_HALVES,
    *[LOAD[unit] for unit in "ABCD"],
    ("tap", "VSS"),
    *[LOAD[unit] for unit in "DCBA"],
    ("tap", "VSS"),
    *[LOAD[unit] for unit in "ABCD"],
    ("tap", "VSS"),
    *[LOAD[unit] for unit in "DCBA"],
    *SINK_HALVES[::-1],
    ("tap", "VSS"),
]


def build_row(row, entries, kind, tap_kind, x, y):
    """Place one row from x; returns the right edge and the tallest finger."""
    start, tallest = x, 1.0
    for entry in entries:
        if entry[0] == "tap":
            x = tap(tap_kind, row, x + TAP_GAP - DEVICE_GAP, y, entry[1]) + TAP_GAP
            continue
        _, drain, gate, source, w, l, ng = entry
        x = mos(kind, row, x, y, w, l, ng, drain, gate, source) + DEVICE_GAP
        tallest = max(tallest, w / ng)
    return start, x - DEVICE_GAP, tallest


# ------------------------------------------------------------------ floorplan
UNIT = 25.79
PITCH = 30.5
COLUMNS, ROWS = 10, 7
ARRAY_WIDTH = COLUMNS * PITCH
ARRAY_HEIGHT = ROWS * PITCH
OFFSET = (PITCH - UNIT) / 2
EXIT_ROW = 4
VCM_ROW = 5


def row_nets(entries):
    nets = set()
    for entry in entries:
        nets.update(entry[1:2] if entry[0] == "tap" else entry[1:4])
    # mirror nets first after the wide ones, so that their drops stay short
    order = {"NA": "", "NB": " ", "PA": "  ", "PB": "   "}
    return sorted(nets, key=lambda net: (net not in WIDE, order.get(net, net)))


def track_space(net):
    return MIRROR_SPACE if net in MIRROR_NETS else TRACK_SPACE


def channel(bottom, nets):
    """Track centres from the top of a channel down; returns them and its top."""
    height = sum(track_width(net) + track_space(net) for net in nets)
    centres, y = {}, bottom + height
    for net in nets:
        centres[net] = y - track_space(net) / 2 - track_width(net) / 2
        y -= track_width(net) + track_space(net)
    return centres, bottom + height


def row_top(row_y, entries):
    tallest = max(entry[4] / entry[6] for entry in entries if entry[0] != "tap")
    return row_y, row_y + tallest + 0.58 + 0.25 + BAR_WIDTH


nmos_tracks, nmos_channel_top = channel(ARRAY_HEIGHT + 4.0, row_nets(NMOS_ROW))
nmos_y, nmos_top = row_top(nmos_channel_top + 1.7, NMOS_ROW)
pmos_tracks, pmos_channel_top = channel(nmos_top + 2.0, row_nets(PMOS_ROW + PAIR_ROW))
pmos_y, pmos_top = row_top(pmos_channel_top + 1.7, PMOS_ROW + PAIR_ROW)

nmos_left, nmos_right, nmos_tall = build_row("nmos", NMOS_ROW, "nmosHV", "ptap1", 2.0, nmos_y)
pmos_left, pmos_right, pmos_tall = build_row("pmos", PMOS_ROW, "pmosHV", "ntap1", 2.0, pmos_y)
pair_left, pair_right, pair_tall = build_row("pmos", PAIR_ROW, "pmosHV", "ntap1", pmos_right + 6.0, pmos_y)

# ------------------------------------------------------------------ wells and thick oxide
for left, right, tall in ((pmos_left, pmos_right, pmos_tall), (pair_left, pair_right, pair_tall)):
    box("NWell", left - 1.2, pmos_y - 0.62, right + 1.2, pmos_y + tall + 0.62)
box("ThickGateOx", pmos_left - 1.5, pmos_y - 0.8, pair_right + 1.5, pmos_top)
box("ThickGateOx", nmos_left - 1.5, nmos_y - 0.8, nmos_right + 1.5, nmos_top)

# ------------------------------------------------------------------ spines
CAP_NETS = ["OUT1P", "ZP", "SUM", "VCM", "VSS", "OUT1N", "CMSENSE", "TOPP", "BOTP", "TOPN", "BOTN"]
shared = sorted(set(nmos_tracks) & set(pmos_tracks) - set(CAP_NETS))
spine_x, x = {}, max(ARRAY_WIDTH, nmos_right, pair_right) + 3.0
for net in CAP_NETS + shared:
    width = 2.0 if net in WIDE else 1.0
    spine_x[net] = (x, x + width)
    x += width + 1.0
spine_right = x
spine_span = {net: [] for net in spine_x}

# ------------------------------------------------------------------ channels
for row, tracks in (("nmos", nmos_tracks), ("pmos", pmos_tracks)):
    for net, centre in tracks.items():
        half = track_width(net) / 2
        xs = [x for name, x, _, where in drops if name == net and where == row]
        left, right = min(xs) - 0.3, max(xs) + 0.3
        if net in spine_x:
            spine_left, right = spine_x[net]
            via_array("Via3", spine_left, centre - half, right, centre + half)
            spine_span[net].append(centre)
        box("Metal3", left, centre - half, right, centre + half)
for net, x, y, row in drops:
    centre = (nmos_tracks if row == "nmos" else pmos_tracks)[net]
    half = drop_width(net) / 2
    vias = (-0.205, 0.205) if track_width(net) >= 1.0 else (0.0,)
    box("Metal2", x - half, centre + min(vias) - 0.155, x + half, y)
    for offset in vias:
        box("Via2", x - 0.095, centre + offset - 0.095, x + 0.095, centre + offset + 0.095)

# ------------------------------------------------------------------ capacitor helpers


def to_spine(net, layer, x_from, y, width):
    """A Metal5 or TopMetal1 strap from x_from left or right to the net's spine."""
    left, right = spine_x[net]
    x_to = right if x_from < left else left
    box(layer, x_from, y - width / 2, x_to, y + width / 2)
    if layer == "TopMetal1":
        box("TopMetal1", left - 0.4, y - 1.0, right + 0.4, y + 1.0)
        via_array("TopVia1", left - 0.4, y - 1.0, right + 0.4, y + 1.0)
    via_array("Via4", left, y - 0.5, right, y + 0.5)
    spine_span[net].append(y)


def cap(x, y, w, l, top_net, bottom_net):
    """One MIM w wide and l high with its lower left corner at x, y; straps leave on its left."""
    place("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    to_spine(top_net, "TopMetal1", x + 1.0, y + l / 2 + 3.0, 1.7)
    to_spine(bottom_net, "Metal5", x, y + l / 2 - 3.0, 1.0)


# ------------------------------------------------------------------ CI1 array and dummies
def corner(column, row):
    return column * PITCH + OFFSET, row * PITCH + OFFSET


for column in range(COLUMNS):
    for row in range(ROWS):
        place("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, *corner(column, row))


def strap(first, second, width, layers):
    """Join two neighbouring units on the given layers across their gap."""
    (x1, y1), (x2, y2) = corner(*first), corner(*second)
    mid_x, mid_y = (x1 + x2) / 2 + UNIT / 2, (y1 + y2) / 2 + UNIT / 2
    across_x, across_y = (abs(x2 - x1) + 8.0) / 2, (abs(y2 - y1) + 8.0) / 2
    for layer in layers:
        if x1 != x2:
            box(layer, mid_x - across_x + UNIT / 2, mid_y - width / 2, mid_x + across_x - UNIT / 2, mid_y + width / 2)
        else:
            box(layer, mid_x - width / 2, mid_y - across_y + UNIT / 2, mid_x + width / 2, mid_y + across_y - UNIT / 2)
    return mid_x, mid_y


# CI1 plates
for column in range(1, COLUMNS - 1):
    for row in range(1, ROWS - 1):
        if column < COLUMNS - 2:
            strap((column, row), (column + 1, row), 4.0, ["Metal5", "TopMetal1"])
        if row < ROWS - 2:
            strap((column, row), (column, row + 1), 4.0, ["Metal5", "TopMetal1"])

# Dummy ring, opened once on the right where CI1 leaves the array
ring = ([(COLUMNS - 1, row) for row in range(EXIT_ROW + 1, ROWS)]
        + [(column, ROWS - 1) for column in range(COLUMNS - 2, -1, -1)]
        + [(0, row) for row in range(ROWS - 2, -1, -1)]
        + [(column, 0) for column in range(1, COLUMNS)]
        + [(COLUMNS - 1, row) for row in range(1, EXIT_ROW + 1)])
for first, second in zip(ring, ring[1:]):
    mid_x, mid_y = strap(first, second, 4.0, ["Metal5", "TopMetal1"])
    via_array("TopVia1", mid_x - 0.8, mid_y - 0.8, mid_x + 0.8, mid_y + 0.8)

exit_y = (EXIT_ROW + 1) * PITCH
exit_x = (COLUMNS - 2) * PITCH + PITCH / 2
to_spine("SUM", "TopMetal1", exit_x, exit_y, 1.7)
to_spine("OUT1P", "Metal5", exit_x, exit_y, 1.5)
to_spine("VCM", "Metal5", corner(COLUMNS - 1, VCM_ROW)[0] + UNIT, VCM_ROW * PITCH + PITCH / 2, 2.0)

# ------------------------------------------------------------------ output and CMFB capacitors
# Stacked down from the top at the right of the spines, CMFB pairs first to
# keep their floating nodes short. XCCP is drawn as two halves, because one
# MIM may not exceed 5625 um2 (MIM.g).
cap_x, cap_y = spine_right + 3.0, pmos_top
for w, l, top_net, bottom_net in ((12.85, 12.85, "TOPP", "BOTP"), (12.85, 12.85, "TOPN", "BOTN"),
                                  (18.2, 18.2, "CMSENSE", "OUT1P"), (18.2, 18.2, "CMSENSE", "OUT1N"),
                                  (70, 70, "OUT1N", "VSS"), (100, 50, "ZP", "VSS"), (100, 50, "ZP", "VSS")):
    cap_y -= l + 4.0
    cap(cap_x, cap_y, w, l, top_net, bottom_net)

# ------------------------------------------------------------------ zero resistor
# XRZ stands under the output capacitor, its ends widened on Metal1 and
# stacked up to Metal5 straps: OUT1P on the lower end, ZP on the upper.
RZ_W, RZ_L = 4.0, 2.8
rz_x, rz_y = cap_x + 2.0, cap_y - 12.0
place("rppd", {"w": f"{RZ_W}u", "l": f"{RZ_L}u", "b": 0}, rz_x, rz_y)
for net, pad_bottom, pad_top in (("OUT1P", rz_y - 2.0, rz_y - 0.13), ("ZP", rz_y + RZ_L + 0.13, rz_y + RZ_L + 2.0)):
    box("Metal1", rz_x + 0.02, pad_bottom, rz_x + RZ_W - 0.02, pad_top)
    for via in ("Via1", "Via2", "Via3", "Via4"):
        via_array(via, rz_x + 0.02, pad_bottom, rz_x + RZ_W - 0.02, pad_top)
    to_spine(net, "Metal5", rz_x + RZ_W - 0.5, (pad_bottom + pad_top) / 2, 1.5)

# ------------------------------------------------------------------ spine metal
for net, (left, right) in spine_x.items():
    ys = spine_span[net]
    box("Metal4", left, min(ys) - 1.0, right, max(ys) + 1.0)

# ------------------------------------------------------------------ port labels
PORTS = "SENSE SUM VCM OUT1P OUT1N IBIAS1 INP CMSENSE CMGATE P1 P1B P1D P1DB P2 P2B P2D P2DB RESET RESETB VDDA VSS".split()
spare_x = 2.0
for net in PORTS:
    if net in spine_x:
        left, right = spine_x[net]
        y = max(spine_span[net])
        label("Metal4", net, left, y - 0.5, right, y + 0.5)
    elif net in pmos_tracks or net in nmos_tracks:
        centre = pmos_tracks[net] if net in pmos_tracks else nmos_tracks[net]
        xs = [x for name, x, _, _ in drops if name == net]
        half = track_width(net) / 2
        label("Metal3", net, min(xs) - 0.3, centre - half, min(xs) + 0.7, centre + half)
    else:
        box("Metal3", spare_x, ARRAY_HEIGHT + 1.0, spare_x + 2.0, ARRAY_HEIGHT + 2.0)
        label("Metal3", net, spare_x, ARRAY_HEIGHT + 1.0, spare_x + 2.0, ARRAY_HEIGHT + 2.0)
        spare_x += 4.0

# ------------------------------------------------------------------ output
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/integrator1.gds")
bbox = top.dbbox()
print(f"integrator1: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")
