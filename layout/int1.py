#!/usr/bin/env python3
# int1 layout: kit PCells in two rows either side of a horizontal routing channel
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# OTA1: name, model, w, l, ng, drain, gate, source (um)
OTA1 = [
    ("MPT", "pmos", 20, 1, 4, "SP", "GP", "VDDA"),
    ("MPIA", "pmos", 32, 2, 4, "SPA", "GPA", "SP"),
    ("MPCA", "pmos", 32, 2, 4, "OUTN", "VCASP", "SPA"),
    ("MNCA", "nmos", 60, 2, 8, "OUTN", "VCN", "SNA"),
    ("MNIA", "nmos", 72, 4, 8, "SNA", "INP", "SN"),
    ("MPIB", "pmos", 32, 2, 4, "SPB", "GPB", "SP"),
    ("MPCB", "pmos", 32, 2, 4, "OUTP", "VCASP", "SPB"),
    ("MNCB", "nmos", 60, 2, 8, "OUTP", "VCN", "SNB"),
    ("MNIB", "nmos", 72, 4, 8, "SNB", "INN", "SN"),
    ("MNT", "nmos", 24, 1, 4, "SN", "GN", "CF"),
    ("MCA", "nmos", 1.2, 2, 1, "CF", "CMN", "VSSA"),
    ("MCB", "nmos", 1.2, 2, 1, "CF", "CMP", "VSSA"),
    ("MDC", "pmos", 2.5, 2, 1, "VCASP", "VCASP", "FOOT"),
    ("MKC", "nmos", 0.3, 1.5, 1, "VCASP", "VBN", "VSSA"),
    ("MHO", "pmos", 8, 0.3, 1, "HEADON", "ONB", "VDDA"),
    ("MHR", "pmos", 8, 0.13, 1, "HEAD", "RSTB", "HEADON"),
    ("MDG", "pmos", 20, 2, 2, "VGATE", "VGATE", "TAPG"),
    ("MKR", "nmos", 1, 0.13, 1, "VGATE", "RST", "GSW"),
    ("MKN", "nmos", 1, 0.13, 1, "GSW", "ON", "GSINK"),
    ("MKG", "nmos", 2.4, 1.5, 8, "GSINK", "VBN", "VSSA"),
    ("MDCW", "pmos", 12.5, 2, 1, "VCASP", "VCASP", "FOOTW"),
    ("MKRC", "nmos", 1, 0.13, 1, "VCASP", "RST", "CSW"),
    ("MKNC", "nmos", 1, 0.13, 1, "CSW", "ON", "CSINK"),
    ("MKCW", "nmos", 1.5, 1.5, 5, "CSINK", "VBN", "VSSA"),
    ("MCG", "nmos", 1, 0.13, 1, "GSW", "ONB", "VSSA"),
    ("MPC1", "pmos", 0.5, 0.13, 1, "PCMID", "RSTB", "VDDA"),
    ("MPC2", "pmos", 0.5, 0.13, 1, "VCASP", "ON", "PCMID"),
    ("MRAN", "nmos", 2, 0.13, 1, "GPA", "RST", "VGATE"),
    ("MRAP", "pmos", 2, 0.13, 1, "GPA", "RSTB", "VGATE"),
    ("MRBN", "nmos", 2, 0.13, 1, "GPB", "RST", "VGATE"),
    ("MRBP", "pmos", 2, 0.13, 1, "GPB", "RSTB", "VGATE"),
    ("MSP1", "pmos", 1, 0.13, 1, "GP", "ONB", "VBP"),
    ("MSP2", "nmos", 1, 0.13, 1, "GP", "ON", "VBP"),
    ("MSP3", "pmos", 1, 0.13, 1, "GP", "ON", "VDDA"),
    ("MSN3", "nmos", 1, 0.13, 1, "GN", "ONB", "VSSA"),
    ("MSN4", "nmos", 0.3, 0.13, 1, "CR", "ONB", "VSSA"),
    ("MPC", "pmos", 2.5, 1, 1, "GN", "GP", "VDDA"),
    ("MND", "nmos", 3, 1, 1, "GN", "GN", "CR"),
    ("MRA", "nmos", 0.3, 3, 1, "CR", "VCN", "VSSA"),
    ("MRB", "nmos", 0.3, 3, 1, "CR", "VCN", "VSSA"),
]

# OTA1 resistors: name, first end, second end, l (um), segments in series
OTA1_RESISTORS = [
    ("R1", "VDDA", "TAP", 220, 10),
    ("R2", "TAP", "FOOT", 190, 10),
    ("R3", "HEAD", "TAPG", 27.5, 2),
    ("R4", "HEAD", "FOOTW", 82, 4),
]

# OTA1 capacitors: name, top plate, bottom plate, side (um)
OTA1_CAPS = [
    ("CPA", "INP", "GPA", 31.6),
    ("CPB", "INN", "GPB", 31.6),
    ("CGATE", "VGATE", "VDDA", 12),
    ("CCASP", "VCASP", "VDDA", 18),
]

# unit patterns of the matched pairs, D for a dummy finger
MATCHED = {
    "MPIA": ("MPIB", "DABBAD"),
    "MPCA": ("MPCB", "ABBA"),
    "MNIA": ("MNIB", "DABBAD"),
    "MNCA": ("MNCB", "ABBA"),
}

# switches and bottom-plate drivers
SWITCHES = [
    ("MRP", "pmos", 2, 0.13, 1, "REFBOT", "REFDN", "VDDA"),
    ("MRN", "nmos", 1, 0.13, 1, "REFBOT", "REFDN", "VSSA"),
    ("MOP", "pmos", 2, 0.13, 1, "OFFBOT", "STEP", "VDDA"),
    ("MON", "nmos", 1, 0.13, 1, "OFFBOT", "STEP", "VSSA"),
    ("MPP", "pmos", 0.5, 0.13, 1, "PEDBOT", "STEPB", "VDDA"),
    ("MPN", "nmos", 0.3, 0.13, 1, "PEDBOT", "STEPB", "VSSA"),
    ("MTVN", "nmos", 6, 0.13, 1, "TOP", "P1", "VTOP"),
    ("MTVP", "pmos", 12, 0.13, 1, "TOP", "P1B", "VTOP"),
    ("MTIN", "nmos", 2, 0.13, 1, "TOP", "P2", "SUM"),
    ("MTIP", "pmos", 4, 0.13, 1, "TOP", "P2B", "SUM"),
    ("MHN", "nmos", 2, 0.13, 1, "INN", "P1", "VCM"),
    ("MHP", "pmos", 4, 0.13, 1, "INN", "P1B", "VCM"),
    ("MRHN", "nmos", 1, 0.13, 1, "INN", "RST", "VCM"),
    ("MRHP", "pmos", 2, 0.13, 1, "INN", "RSTB", "VCM"),
    ("MRIN", "nmos", 1, 0.13, 1, "SUM", "RST", "VCM"),
    ("MRIP", "pmos", 2, 0.13, 1, "SUM", "RSTB", "VCM"),
    ("MRON", "nmos", 1, 0.13, 1, "OUTP", "RST", "OUTN"),
    ("MROP", "pmos", 2, 0.13, 1, "OUTP", "RSTB", "OUTN"),
]

# integrator capacitors; Cint is split because one MIM may not exceed 5625 um2 (MIM.g)
CAPS = [
    ("CHOLD", "INN", "VSSA", 52.9),
    ("CINT1", "SUM", "OUTN", 57.7),
    ("CINT2", "SUM", "OUTN", 57.7),
    ("CINT3", "SUM", "OUTN", 57.7),
    ("CINT4", "SUM", "OUTN", 57.7),
    ("CDUM", "OUTP", "VSSA", 18.2),
]

# Cref, Coff and Cped units around a common centroid, rows from the channel outwards
UNIT_ARRAY = [
    "ROROR",
    "ORPRO",
    "ROROR",
]
UNIT_NETS = {"R": "REFBOT", "O": "OFFBOT", "P": "PEDBOT"}
UNIT_SIDE = 9.95

PORTS = ("VDDA VSSA TOP VCM VTOP OUTP OUTN CMP CMN SUM INP VBP VBN VCN P1 P1B P2 P2B STEP STEPB "
         "REFDN REFDNB RST RSTB ON ONB").split()

# channel tracks from the ground rail upwards; unlisted nets go last
TRACK_ORDER = [
    "STEP", "STEPB", "REFDN", "REFDNB", "P1", "P1B", "P2", "P2B", "RST", "RSTB", "ON", "ONB",
    "REFBOT", "OFFBOT", "PEDBOT", "SHIELD",
    "VBN", "VBP", "VCN", "GN", "CR", "GP", "CMP", "CMN", "CF", "TAP", "FOOT", "VCM", "VTOP",
    "SHIELD", "TOP", "SHIELD", "SUM", "SHIELD", "INN", "SHIELD", "INP", "SHIELD",
    "GPA", "SHIELD", "GPB", "SHIELD", "OUTN", "SHIELD", "OUTP", "SHIELD",
    "VGATE", "VCASP", "SN", "SNA", "SNB", "SP", "SPA", "SPB",
]

# which side of the channel each item goes, in order from the left
TOP_ROW = ["array", "CPA", "CPB", "pmos", "CINT1", "CINT2"]
BOTTOM_ROW = ["CHOLD", "CDUM", "CGATE", "CCASP", "R1", "R2", "R3", "R4", "nmos", "CINT3", "CINT4"]

TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
RAIL_WIDTH = 2.0
RISER_WIDTH = 0.3
ROW_GAP = 2.0
ITEM_GAP = 1.5
TAP_EVERY = 15.0

LEVELS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

layout = pya.Layout()
layout.dbu = 0.001


def layer(name):
    number = {
        "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
        "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
        "NWell": (31, 0), "Metal4.pin": (50, 2),
    }[name]
    return layout.layer(*number)


def box(x1, y1, x2, y2):
    return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def um(value):
    return f"{value:g}u"


def pcell(name, params):
    return layout.create_cell(name, "SG13_dev", params)


def via(cell, x, y, bottom, top, columns=1, rows=1):
    stack = pcell("via_stack", {"b_layer": bottom, "t_layer": top,
                                "vn_columns": columns, "vn_rows": rows})
    cell.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(x, y)))

    # the stack's inner pads alone are under the minimum metal area
    if bottom in LEVELS:
        for level in LEVELS[LEVELS.index(bottom) + 1:LEVELS.index(top)]:
            if level != "TopMetal1":
                cell.shapes(layer(level)).insert(box(x - 0.21, y - 0.21, x + 0.21, y + 0.21))


def shapes_of(cell, name):
    return [it.shape().bbox().transformed(it.trans()).to_dtype(layout.dbu)
            for it in cell.begin_shapes_rec(layer(name))]


class Item:
    """A placed group: its own cell, its extent and its pins (x, y, layer, net)."""

    def __init__(self, name, kind):
        self.cell = layout.create_cell(name)
        self.kind = kind
        self.pins = []

    def bbox(self):
        return self.cell.dbbox()


# transistors

def transistor(name, model, w, l, ng, drain, gate, source):
    item = Item(name, model)
    cell = item.cell
    device = pcell(model, {"w": um(w), "l": um(l), "ng": str(ng)})
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))

    strips = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes_of(device, "Metal1")})
    polys = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes_of(device, "GatPoly")})
    centers = [(left + right) / 2 for left, right in strips]
    active_right = max(b.right for b in shapes_of(device, "Activ"))
    height = w / ng

    # gate bar above the fingers, one contact at its right end
    bar_end = active_right + 1.0
    cell.shapes(layer("GatPoly")).insert(box(polys[0][0], height + 0.1, bar_end, height + 0.48))
    via(cell, bar_end - 0.32, height + 0.33, "GatPoly", "Metal1", columns=2)
    item.pins.append((bar_end - 0.32, height + 0.33, "Metal1", gate))

    # sources joined below the active area
    evens = centers[0::2]
    for x in evens:
        cell.shapes(layer("Metal1")).insert(box(x - 0.08, 0.0, x + 0.08, -0.65))
    cell.shapes(layer("Metal1")).insert(box(evens[0] - 0.75, -0.65, evens[-1] + 0.08, -0.35))
    item.pins.append((evens[0] - 0.6, -0.5, "Metal1", source))

    # drains joined on Metal2 across the middle
    odds = centers[1::2]
    rows = 2 if height >= 0.8 else 1
    for x in odds:
        via(cell, x, height / 2, "Metal1", "Metal2", rows=rows)
        cell.shapes(layer("Metal1")).insert(box(x - 0.145, height / 2 - 0.21, x + 0.145, height / 2 + 0.21))
    cell.shapes(layer("Metal2")).insert(box(odds[0] - 0.21, height / 2 - 0.21, odds[-1] + 0.21, height / 2 + 0.21))
    item.pins.append((odds[0], height / 2, "Metal2", drain))
    return item


def matched_units(first, second, pattern, table):
    devices = {row[0]: row for row in table}
    a, b = devices[first], devices[second]
    units = pattern.count("A")
    model, w, l, ng = a[1], a[2], a[3], a[4]
    if ng % units or pattern.count("B") != units:
        raise SystemExit(f"{first}, {second}: pattern {pattern} does not split ng={ng} evenly")
    rail = "VDDA" if model == "pmos" else "VSSA"
    items = []
    for index, letter in enumerate(pattern):
        if letter == "D":
            items.append(transistor(f"{first}_D{index}", model, w / ng, l, 1, rail, rail, rail))
        else:
            device = a if letter == "A" else b
            items.append(transistor(f"{device[0]}_{index}", model, w / units, l, ng // units,
                                    *device[5:]))
    return items


def tap(name, model):
    item = Item(name, "pmos" if model == "ntap1" else "nmos")
    side = 1.0 if model == "ntap1" else 0.78
    device = pcell(model, {"w": um(side), "l": um(side)})
    item.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    item.pins.append((side / 2, side / 2, "Metal1", "VDDA" if model == "ntap1" else "VSSA"))
    return item


# resistors

def resistor(name, first, second, length, segments):
    item = Item(name, "res")
    piece = length / segments
    device = pcell("rhigh", {"w": "0.5u", "l": um(piece)})
    pitch = 2.0
    for index in range(segments):
        item.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(index * pitch, 0)))

    # heads alternate between the bottom and the top ends
    for index in range(segments - 1):
        y = -0.28 if index % 2 else piece + 0.28
        item.cell.shapes(layer("Metal1")).insert(
            box(index * pitch + 0.02, y - 0.13, (index + 1) * pitch + 0.48, y + 0.13))
    item.pins.append((0.25, -0.28, "Metal1", first))
    last = (segments - 1) * pitch + 0.25
    item.pins.append((last, piece + 0.28 if segments % 2 else -0.28, "Metal1", second))
    return item


# capacitors

def capacitor_unit(cell, x, y, side):
    unit = pcell("cmim", {"w": um(side), "l": um(side)})
    cell.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(x, y)))


def capacitor(name, top, bottom, side):
    """One MIM with both plates brought out below it on Metal5."""
    item = Item(name, "cap")
    cell = item.cell
    capacitor_unit(cell, 0, 0, side)

    # bottom plate tab
    cell.shapes(layer("Metal5")).insert(box(1.0, -0.6, 2.0, -2.2))
    item.pins.append((1.5, -1.8, "Metal5", bottom))

    # top plate over the MIM edge to its own Metal5 island
    x = side - 2.0
    cell.shapes(layer("TopMetal1")).insert(box(x - 0.82, 1.5, x + 0.82, -3.2))
    via(cell, x, -3.2, "Metal5", "TopMetal1")
    item.pins.append((x, -3.2, "Metal5", top))
    return item


def unit_array():
    """Cref, Coff and Cped units with a ring of dummies, lines in the column gaps."""
    item = Item("unit_array", "cap")
    cell = item.cell
    pitch_x, pitch_y, base = 18.0, 14.0, 4.0
    columns, rows = len(UNIT_ARRAY[0]) + 2, len(UNIT_ARRAY) + 2
    line_offset = {"REFBOT": 11.5, "OFFBOT": 12.5, "PEDBOT": 13.5, "TOP": 14.5}
    lines = {}
    for row in range(rows):
        for column in range(columns):
            x, y = column * pitch_x, base + row * pitch_y
            capacitor_unit(cell, x, y, UNIT_SIDE)
            active = 0 < row < rows - 1 and 0 < column < columns - 1
            if not active:
                # dummy: top plate shorted to its own bottom plate on the outer side
                dx = -1 if column == 0 else 1 if column == columns - 1 else 0
                dy = -1 if row == 0 else 1 if row == rows - 1 else 0
                px, py = x + UNIT_SIDE / 2, y + UNIT_SIDE / 2
                cx = px + dx * (UNIT_SIDE / 2 + 1.8)
                cy = py + (0 if dx else dy * (UNIT_SIDE / 2 + 1.8))
                cell.shapes(layer("Metal5")).insert(box(min(cx, px) - 0.9, min(cy, py) - 0.9,
                                                        max(cx, px) + 0.9, max(cy, py) + 0.9))
                cell.shapes(layer("TopMetal1")).insert(box(min(cx, px) - 0.82, min(cy, py) - 0.82,
                                                           max(cx, px) + 0.82, max(cy, py) + 0.82))
                via(cell, cx, cy, "Metal5", "TopMetal1")
                continue
            net = UNIT_NETS[UNIT_ARRAY[row - 1][column - 1]]
            line_x = x + line_offset[net]
            tab_y = y + UNIT_SIDE / 2 + 1.5
            cell.shapes(layer("Metal5")).insert(box(x + UNIT_SIDE, tab_y - 0.3, line_x + 0.3, tab_y + 0.3))
            via(cell, line_x, tab_y, "Metal4", "Metal5")
            lines.setdefault((line_x, net), []).append(tab_y)

        # top plates of the row joined on TopMetal1, down to the TOP line beside the last column
        if 0 < row < rows - 1:
            y = base + row * pitch_y + 2.5
            line_x = (columns - 2) * pitch_x + line_offset["TOP"]
            cell.shapes(layer("TopMetal1")).insert(box(pitch_x + 0.6, y - 0.82, line_x + 0.82, y + 0.82))
            via(cell, line_x, y, "Metal4", "TopMetal1")
            lines.setdefault((line_x, "TOP"), []).append(y)

    for (line_x, net), ys in sorted(lines.items()):
        cell.shapes(layer("Metal4")).insert(box(line_x - 0.2, 0.3, line_x + 0.2, max(ys) + 0.3))
        item.pins.append((line_x, 0.6, "Metal4", net))
    return item


# placement

def build_items():
    items = {}
    for row in OTA1_CAPS + CAPS:
        items[row[0]] = capacitor(*row)
    for row in OTA1_RESISTORS:
        items[row[0]] = resistor(*row)
    items["array"] = unit_array()

    # each transistor section: its matched groups first, then the single devices
    devices = OTA1 + SWITCHES
    models = {row[0]: row[1] for row in devices}
    paired = set(MATCHED) | {second for second, _ in MATCHED.values()}
    for model in ("pmos", "nmos"):
        groups = [matched_units(first, second, pattern, devices)
                  for first, (second, pattern) in MATCHED.items() if models[first] == model]
        singles = [transistor(*row) for row in devices if row[1] == model and row[0] not in paired]
        items[model] = (groups, singles)
    return items


def flatten(names, items):
    """Row order with substrate or well taps: between every two units of a matched group and at
    its ends, so that every unit has the same neighbours, and every TAP_EVERY um among the single
    devices. No part of an active area may lie over 20 um from a tap (LU.a, LU.b): a unit of the
    NMOS input pair is 17.8 um wide and 9 um tall, so it needs a tap on each side."""
    placed = []
    for name in names:
        if not isinstance(items[name], tuple):
            placed.append(items[name])
            continue
        groups, singles = items[name]
        model = "ntap1" if name == "pmos" else "ptap1"
        taps = iter(range(1000))
        placed.append(tap(f"{name}_tap{next(taps)}", model))
        for group in groups:
            for unit in group:
                placed += [unit, tap(f"{name}_tap{next(taps)}", model)]
        since = 0.0
        for index, item in enumerate(singles):
            placed.append(item)
            since += item.bbox().width() + ITEM_GAP
            if since > TAP_EVERY or index == len(singles) - 1:
                placed.append(tap(f"{name}_tap{next(taps)}", model))
                since = 0.0
    return placed


def place_row(top, items, base, upward):
    """Place items left to right; each pin gets (x, y, layer, net) in top coordinates."""
    x = 0.0
    pins = []
    wells = []
    for item in items:
        bbox = item.bbox()
        if upward:
            trans = pya.DTrans(x - bbox.left, base - bbox.bottom)
        else:
            trans = pya.DTrans(pya.DTrans.M0, pya.DVector(x - bbox.left, base + bbox.bottom))
        top.insert(pya.DCellInstArray(item.cell.cell_index(), trans))
        for px, py, level, net in item.pins:
            point = trans * pya.DPoint(px, py)
            pins.append((point.x, point.y, level, net, item.cell.name))
        placed = trans * bbox
        if item.kind == "pmos":
            wells.append(placed)
        x += bbox.width() + ITEM_GAP
    if wells:
        well = wells[0]
        for extent in wells[1:]:
            well += extent
        top.shapes(layer("NWell")).insert(well.enlarged(0.5, 0.5))
    return pins


def main(path):
    top = layout.create_cell("int1")
    items = build_items()
    top_items = flatten(TOP_ROW, items)
    bottom_items = flatten(BOTTOM_ROW, items)

    # channel tracks from the ground rail up, switched nets kept apart from the inputs by shields
    used = {net for item in top_items + bottom_items for *_, net in item.pins} | set(PORTS)
    order = [net for net in TRACK_ORDER if net in used or net == "SHIELD"]
    order += sorted(used - set(order) - {"VDDA", "VSSA"})
    track_y = {"VSSA": RAIL_WIDTH / 2}
    shields = []
    y = RAIL_WIDTH + TRACK_PITCH
    for net in order:
        if net == "SHIELD":
            shields.append(y)
        else:
            track_y[net] = y
        y += TRACK_PITCH
    track_y["VDDA"] = y - TRACK_PITCH + TRACK_WIDTH / 2 + 0.4 + RAIL_WIDTH / 2
    channel_top = track_y["VDDA"] + RAIL_WIDTH / 2

    top_pins = place_row(top, top_items, channel_top + ROW_GAP, True)
    bottom_pins = place_row(top, bottom_items, -ROW_GAP, False)

    # risers: Metal3 down from the upper row, Metal5 up from the lower row
    spans = {}
    risers = []
    for pins, riser in ((top_pins, "Metal3"), (bottom_pins, "Metal5")):
        for x, y, level, net, owner in pins:
            ty = track_y[net]
            if level != riser:
                low, high = sorted((level, riser), key=LEVELS.index)
                via(top, x, y, low, high)
            top.shapes(layer(riser)).insert(
                box(x - RISER_WIDTH / 2, y, x + RISER_WIDTH / 2, ty))
            low, high = sorted(("Metal4", riser), key=LEVELS.index)
            via(top, x, ty, low, high)
            spans.setdefault(net, []).append(x)
            risers.append((riser, x, min(y, ty), max(y, ty), net, owner))
    check_risers(risers)

    # tracks and port labels
    right = max(x for xs in spans.values() for x in xs) + 0.5
    for net, y in track_y.items():
        if net in ("VDDA", "VSSA"):
            left, end, width = -3.0, right, RAIL_WIDTH
        elif net in spans:
            left, end, width = min(spans[net]) - 0.5, max(spans[net]) + 0.5, TRACK_WIDTH
        else:
            left, end, width = -3.0, -1.0, TRACK_WIDTH
        top.shapes(layer("Metal4")).insert(box(left, y - width / 2, end, y + width / 2))
        if net in PORTS:
            pin = box(left, y - TRACK_WIDTH / 2, left + 1.0, y + TRACK_WIDTH / 2)
            top.shapes(layer("Metal4.pin")).insert(pin)
            top.shapes(layer("Metal4.pin")).insert(pya.DText(net, pya.DTrans(pin.center().x, y)))

    # shields tied to the ground rail at the left end
    for y in shields:
        top.shapes(layer("Metal4")).insert(box(-2.3, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2))
        via(top, -2.0, y, "Metal3", "Metal4")
    if shields:
        top.shapes(layer("Metal3")).insert(box(-2.15, track_y["VSSA"], -1.85, max(shields)))
        via(top, -2.0, track_y["VSSA"], "Metal3", "Metal4")

    layout.write(path)
    bbox = top.dbbox()
    print(f"int1: {bbox.width():.1f} x {bbox.height():.1f} um, {len(risers)} risers, {len(track_y)} tracks")


def check_risers(risers):
    """Risers on one layer must keep apart wherever their spans overlap."""
    clash = []
    for index, (level, x, y1, y2, net, owner) in enumerate(risers):
        for other in risers[index + 1:]:
            if other[0] != level or other[4] == net:
                continue
            if abs(other[1] - x) < RISER_WIDTH + 0.4 and other[2] < y2 + 0.5 and y1 < other[3] + 0.5:
                clash.append(f"{owner}:{net} at x={x:.2f} against {other[5]}:{other[4]} at x={other[1]:.2f}")
    if clash:
        raise SystemExit("riser clash:\n  " + "\n  ".join(clash))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/int1.gds")
