#!/usr/bin/env python3
# int1 layout: hand floorplan of integrator 1 from the kit's PCells, coordinates in um
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "Text": (63, 0),
    "Metal3.pin": (30, 2), "Metal4.pin": (50, 2), "TopMetal1.pin": (126, 2),
}
LEVELS = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

WIDTH, HEIGHT = 336.0, 153.0

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("int1")


def rect(level, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[level])).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, x, y, mirror=False):
    trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


_stacks = {}


def via(x, y, bottom, upper):
    """Stacked vias from bottom to upper; inner pads grown to the minimum metal area."""
    low, high = sorted((bottom, upper), key=LEVELS.index)
    if low == high:
        return
    key = (low, high)
    if key not in _stacks:
        _stacks[key] = pcell("via_stack", {"b_layer": low, "t_layer": high,
                                           "vn_columns": 1, "vn_rows": 1})
    place(_stacks[key], x, y)
    for level in LEVELS[LEVELS.index(low) + 1:LEVELS.index(high)]:
        if level not in ("TopMetal1", "Metal5"):
            rect(level, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def up(pin, level="Metal3"):
    via(pin[0], pin[1], pin[2], level)


def vline(x, y1, y2, level="Metal3", width=0.3):
    rect(level, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def hline(y, x1, x2, level="Metal4", width=0.3):
    rect(level, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def drop(pin, y, level="Metal4"):
    """Pin up to Metal3, then a vertical to y, where it meets a Metal4 line."""
    up(pin)
    vline(pin[0], pin[1], y)
    via(pin[0], y, "Metal3", level)


def label(net, x, y, level):
    half = 0.1 if level != "TopMetal1.pin" else 0.8
    rect(level, x - half, y - half, x + half, y + half)
    top.shapes(layout.layer(*LAYERS[level])).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))


# transistors, one finger each

_devices = {}


def mos(model, w, l, x, y, mirror=False):
    """One single-finger device with its active area's lower left at (x, y). Gate bar on top
    (below when mirrored), strap on the left diffusion at the bottom (top when mirrored),
    Metal2 on the right diffusion at mid height. Returns the pins gate, strap, middle."""
    key = (model, w, l)
    if key not in _devices:
        cell = layout.create_cell(f"{model}_w{w:g}_l{l:g}".replace(".", "p"))
        device = pcell(model, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"})
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
        active = l + 0.68

        def add(level, x1, y1, x2, y2):
            cell.shapes(layout.layer(*LAYERS[level])).insert(pya.DBox(x1, y1, x2, y2))

        # gate bar and its contact past the active area
        add("GatPoly", 0.34, w + 0.1, active + 1.0, w + 0.48)
        contact = pcell("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1",
                                      "vn_columns": 2, "vn_rows": 1})
        cell.insert(pya.DCellInstArray(contact.cell_index(), pya.DTrans(pya.DVector(active + 0.68, w + 0.33))))

        # strap under the left diffusion
        add("Metal1", 0.07, -0.65, 0.23, 0.0)
        add("Metal1", -0.6, -0.65, 0.23, -0.35)

        # right diffusion onto Metal2
        right = active - 0.15
        stack = pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2",
                                    "vn_columns": 1, "vn_rows": 2 if w >= 0.8 else 1})
        cell.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(pya.DVector(right, w / 2))))
        add("Metal1", right - 0.145, w / 2 - 0.21, right + 0.145, w / 2 + 0.21)
        add("Metal2", right - 0.21, w / 2 - 0.21, right + 0.21, w / 2 + 0.21)
        _devices[key] = cell
    active = l + 0.68
    if mirror:
        place(_devices[key], x, y + w, mirror=True)
        return ((x + active + 0.68, y - 0.33, "Metal1"), (x - 0.45, y + w + 0.5, "Metal1"),
                (x + active - 0.15, y + w / 2, "Metal2"))
    place(_devices[key], x, y)
    return ((x + active + 0.68, y + w + 0.33, "Metal1"), (x - 0.45, y - 0.5, "Metal1"),
            (x + active - 0.15, y + w / 2, "Metal2"))


def dummy(model, w, l, x, y):
    """A device with gate and both diffusions shorted on Metal1, tied to its rail below."""
    mos(model, w, l, x, y)
    rect("Metal1", x - 0.6, y - 0.65, x + l + 1.68, y + w + 0.48)


def ptap(x, y):
    place(pcell("ptap1", {"w": "0.78u", "l": "0.78u"}), x, y)


def ntap(x, y):
    place(pcell("ntap1", {"w": "1u", "l": "1u"}), x, y)


# capacitors

def mim(x, y, side):
    place(pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}), x, y)


def rhigh_chain(x, y, length, segments):
    """rhigh in equal segments at 2 um pitch, heads joined alternately at the ends."""
    piece = length / segments
    device = pcell("rhigh", {"w": "0.5u", "l": f"{piece:g}u"})
    for index in range(segments):
        place(device, x + 2.0 * index, y)
    for index in range(segments - 1):
        head = y - 0.28 if index % 2 else y + piece + 0.28
        rect("Metal1", x + 2.0 * index + 0.02, head - 0.13, x + 2.0 * (index + 1) + 0.48, head + 0.13)
    last = x + 2.0 * (segments - 1) + 0.25
    return (x + 0.25, y - 0.28, "Metal1"), (last, y + piece + 0.28 if segments % 2 else y - 0.28, "Metal1")


# supply rails along the bottom edge
rect("Metal4", 0.0, 0.4, WIDTH, 1.6)
rect("Metal4", 0.0, 2.4, WIDTH, 3.6)
label("VSSA", 0.5, 1.0, "Metal4.pin")
label("VDDA", 0.5, 3.0, "Metal4.pin")
VSS_RAIL, VDD_RAIL = 1.0, 3.0


# Cref, Coff and Cped array: 15 units on a common centroid inside a ring of 20 dummies
ARRAY_X, ARRAY_Y, PITCH, UNIT = 18.0, 86.0, 12.6, 9.95
PATTERN = ["ROROR", "ORPRO", "ROROR"]
LINE_OFFSET = {"REFBOT": 1.5, "OFFBOT": 4.0, "PEDBOT": 6.5, "VSSA": 9.0}
LINE_X = {"REFBOT": 12.0, "OFFBOT": 13.0, "PEDBOT": 14.0, "VSSA": 15.0}
NETS = {"R": "REFBOT", "O": "OFFBOT", "P": "PEDBOT"}
line_ys = {net: [] for net in LINE_X}

for row in range(5):
    y = ARRAY_Y + PITCH * row
    active_row = 0 < row < 4
    lines = ["VSSA"] if not active_row else ["REFBOT", "OFFBOT", "VSSA"]
    if row == 2:
        lines = ["REFBOT", "OFFBOT", "PEDBOT", "VSSA"]
    for net in lines:
        line_y = y + (LINE_OFFSET[net] if active_row else UNIT / 2)
        hline(line_y, LINE_X[net], ARRAY_X + PITCH * 6 + UNIT - 0.5, width=0.4)
        via(LINE_X[net], line_y, "Metal3", "Metal4")
        line_ys[net].append(line_y)

    for column in range(7):
        x = ARRAY_X + PITCH * column
        mim(x, y, UNIT)
        active = active_row and 0 < column < 6
        net = NETS[PATTERN[row - 1][column - 1]] if active else "VSSA"

        # every unit drops its bottom plate onto its own line at the same spot under the plate
        line_y = y + (LINE_OFFSET[net] if active_row else UNIT / 2)
        via(x + UNIT / 2, line_y, "Metal4", "Metal5")

        # a dummy's top plate goes to its bottom plate on the outer side
        if not active:
            dx = -1 if column == 0 else 1 if column == 6 else 0
            dy = -1 if row == 0 else 1 if row == 4 else 0
            cx, cy = x + UNIT / 2, y + UNIT / 2
            ex = cx + dx * (UNIT / 2 + 1.8)
            ey = cy + (0 if dx else dy * (UNIT / 2 + 1.8))
            rect("Metal5", min(cx, ex) - 0.9, min(cy, ey) - 0.9, max(cx, ex) + 0.9, max(cy, ey) + 0.9)
            rect("TopMetal1", min(cx, ex) - 0.82, min(cy, ey) - 0.82, max(cx, ex) + 0.82, max(cy, ey) + 0.82)
            via(ex, ey, "Metal5", "TopMetal1")

# top plates joined along each active row, and the rows at column 5
for row in (1, 2, 3):
    y = ARRAY_Y + PITCH * row + UNIT / 2
    rect("TopMetal1", ARRAY_X + PITCH + 5.0, y - 0.82, ARRAY_X + PITCH * 5 + 5.0, y + 0.82)
TOP_X = ARRAY_X + PITCH * 5 + UNIT / 2
rect("TopMetal1", TOP_X - 0.82, ARRAY_Y + PITCH + 5.0, TOP_X + 0.82, ARRAY_Y + PITCH * 3 + 5.0)

# TOP leaves between rows 2 and 3 on Metal4, under the dummy column
TOP_Y = ARRAY_Y + PITCH * 2 + UNIT + (PITCH - UNIT) / 2
via(TOP_X, TOP_Y, "Metal4", "TopMetal1")
for net, x in LINE_X.items():
    vline(x, min(line_ys[net]), max(line_ys[net]))
vline(LINE_X["VSSA"], VSS_RAIL, min(line_ys["VSSA"]))
via(LINE_X["VSSA"], VSS_RAIL, "Metal3", "Metal4")


# bottom-plate drivers at the left edge, inputs from the edge
DRIVERS = [("REFDN", "REFBOT", 1.0, 2.0, 92.0), ("STEP", "OFFBOT", 1.0, 2.0, 108.0),
           ("STEPB", "PEDBOT", 0.3, 0.5, 124.0)]
for gate_net, plate, wn, wp, y in DRIVERS:
    n_gate, n_source, n_drain = mos("nmos", wn, 0.13, 2.0, y)
    p_gate, p_source, p_drain = mos("pmos", wp, 0.13, 6.0, y)

    # inputs
    for pin in (n_gate, p_gate):
        drop(pin, y + 4.0)
    hline(y + 4.0, 0.0, p_gate[0])
    label(gate_net, 0.5, y + 4.0, "Metal4.pin")

    # outputs to the plate line
    for pin in (n_drain, p_drain):
        drop(pin, y - 1.5)
    hline(y - 1.5, n_drain[0], LINE_X[plate])
    via(LINE_X[plate], y - 1.5, "Metal3", "Metal4")
    vline(LINE_X[plate], y - 1.5, min(line_ys[plate]))

    # rails and body ties
    up(n_source)
    up(p_source)
    ptap(0.0, y - 0.9)
    rect("Metal1", 0.14, -0.65 + y, 1.5, -0.35 + y)
    ntap(9.0, y)
    rect("NWell", 5.4, y - 1.0, 10.5, y + wp + 1.0)
    up((9.5, y + 0.5, "Metal1"), "Metal4")
    hline(y + 0.5, p_source[0], 9.5)
    via(p_source[0], y + 0.5, "Metal3", "Metal4")
vline(1.55, VSS_RAIL, DRIVERS[-1][4] - 0.5)
via(1.55, VSS_RAIL, "Metal3", "Metal4")
vline(5.55, VDD_RAIL, DRIVERS[-1][4] + 0.5)
via(5.55, VDD_RAIL, "Metal3", "Metal4")
hline(140.0, 0.0, 3.0)
label("REFDNB", 0.5, 140.0, "Metal4.pin")


# Chold, CPB and CPA below the array
mim(18.0, 6.0, 52.9)
rect("Metal5", 20.0, 0.5, 22.0, 6.0)
via(21.0, VSS_RAIL, "Metal4", "Metal5")
mim(74.0, 6.0, 31.6)
mim(74.0, 42.0, 31.6)

# INN on TopMetal1 from Chold over CPB to its riser
INN_X, INP_X = 108.5, 107.3
rect("TopMetal1", 70.0, 21.18, 75.0, 22.82)
rect("TopMetal1", 104.5, 21.18, INN_X + 0.82, 22.82)
via(INN_X, 22.0, "Metal3", "TopMetal1")
vline(INN_X, 22.0, 152.0)

# INP on TopMetal1 from CPA to its riser, which ends at the top edge as the port
rect("TopMetal1", 104.5, 57.18, INP_X + 0.82, 58.82)
via(INP_X, 58.0, "Metal3", "TopMetal1")
vline(INP_X, 58.0, HEIGHT)
label("INP", INP_X, HEIGHT - 0.5, "Metal3.pin")

# GPA and GPB on Metal5 from the CPA and CPB bottom plates, over grounded Metal4 where they
# cross the clock lanes
GPA_Y, GPB_Y = 44.0, 36.0
rect("Metal5", 105.0, GPA_Y - 0.3, 133.3, GPA_Y + 0.3)
rect("Metal5", 105.0, GPB_Y - 0.3, 131.8, GPB_Y + 0.3)
rect("Metal4", 110.0, GPA_Y - 1.2, 131.0, GPA_Y + 1.2)
rect("Metal4", 110.0, GPB_Y - 1.2, 131.0, GPB_Y + 1.2)


# switch column: clock lanes rise from the bottom edge straight to the gates
SWITCH_X = {"P1B": 111.0, "P1": 114.5, "P2": 118.0, "P2B": 121.5, "RST": 125.0, "RSTB": 128.5}
LANE = {net: x + 1.49 for net, x in SWITCH_X.items()}
for net, x in LANE.items():
    vline(x, 0.0, 115.67)
    label(net, x, 0.5, "Metal3.pin")

# top-plate switches and the summing-node reset, gates below
gates = []
gate, vtop_p, top_p = mos("pmos", 12, 0.13, SWITCH_X["P1B"], 116.0, mirror=True)
gates.append(gate)
gate, vtop_n, top_n = mos("nmos", 6, 0.13, SWITCH_X["P1"], 116.0, mirror=True)
gates.append(gate)
gate, sum_n, top_in = mos("nmos", 2, 0.13, SWITCH_X["P2"], 116.0, mirror=True)
gates.append(gate)
gate, sum_p, top_ip = mos("pmos", 4, 0.13, SWITCH_X["P2B"], 116.0, mirror=True)
gates.append(gate)
gate, sum_rn, vcm_rn = mos("nmos", 1, 0.13, SWITCH_X["RST"], 116.0, mirror=True)
gates.append(gate)
gate, sum_rp, vcm_rp = mos("pmos", 2, 0.13, SWITCH_X["RSTB"], 116.0, mirror=True)
gates.append(gate)

# TOP from the array to the four drains
hline(TOP_Y, TOP_X, top_ip[0])
for pin in (top_p, top_n, top_in, top_ip):
    drop(pin, TOP_Y)
via(105.9, TOP_Y, "Metal3", "Metal4")
vline(105.9, TOP_Y, HEIGHT)
label("TOP", 105.9, HEIGHT - 0.5, "Metal3.pin")

# VTOP
for pin in (vtop_p, vtop_n):
    drop(pin, 133.0)
hline(133.0, vtop_p[0], vtop_n[0])
vline(vtop_p[0], 133.0, HEIGHT)
label("VTOP", vtop_p[0], HEIGHT - 0.5, "Metal3.pin")

# SUM on TopMetal1 to the Cint1 top plates
SUM_Y = 146.82
for pin in (sum_n, sum_p, sum_rn, sum_rp):
    up(pin)
    vline(pin[0], pin[1], SUM_Y)
    via(pin[0], SUM_Y, "Metal3", "TopMetal1")
rect("TopMetal1", 111.0, SUM_Y - 0.82, 182.0, SUM_Y + 0.82)
rect("TopMetal1", 111.0, SUM_Y - 0.82, 112.64, HEIGHT)
label("SUM", 111.82, HEIGHT - 0.82, "TopMetal1.pin")

# VCM: the reset switch on the summing node, the INN switches and the port
VCM_X = 109.5
for pin in (vcm_rn, vcm_rp):
    up(pin)
    vline(pin[0], pin[1], 131.0)
    via(pin[0], 131.0, "Metal3", "Metal4")
hline(131.0, VCM_X, vcm_rp[0])
via(VCM_X, 131.0, "Metal3", "Metal4")
vline(VCM_X, 0.0, 131.0)
label("VCM", VCM_X, 0.5, "Metal3.pin")

# INN switches under the top-plate switches, on the same lanes
gate, vcm_hp, inn_hp = mos("pmos", 4, 0.13, SWITCH_X["P1B"], 100.0)
gates.append(gate)
gate, vcm_hn, inn_hn = mos("nmos", 2, 0.13, SWITCH_X["P1"], 100.0)
gates.append(gate)
gate, vcm_rhn, inn_rhn = mos("nmos", 1, 0.13, SWITCH_X["RST"], 100.0)
gates.append(gate)
gate, vcm_rhp, inn_rhp = mos("pmos", 2, 0.13, SWITCH_X["RSTB"], 100.0)
gates.append(gate)
for pin in (vcm_hp, vcm_hn, vcm_rhn, vcm_rhp):
    up(pin, "Metal4")
hline(99.5, VCM_X, vcm_rhp[0])
via(VCM_X, 99.5, "Metal3", "Metal4")
for pin in (inn_hp, inn_hn, inn_rhn, inn_rhp):
    drop(pin, 106.0)
hline(106.0, INN_X, inn_rhp[0])
via(INN_X, 106.0, "Metal3", "Metal4")

# output reset, and the refresh of the PMOS gates
gate, outn_r, outp_rn = mos("nmos", 1, 0.13, SWITCH_X["RST"], 70.0)
gates.append(gate)
gate, outn_rp, outp_rp = mos("pmos", 2, 0.13, SWITCH_X["RSTB"], 70.0)
gates.append(gate)
gate, vgate_an, gpa_n = mos("nmos", 2, 0.13, SWITCH_X["RST"], 50.0)
gates.append(gate)
gate, vgate_ap, gpa_p = mos("pmos", 2, 0.13, SWITCH_X["RSTB"], 50.0)
gates.append(gate)
gate, vgate_bn, gpb_n = mos("nmos", 2, 0.13, SWITCH_X["RST"], 30.0)
gates.append(gate)
gate, vgate_bp, gpb_p = mos("pmos", 2, 0.13, SWITCH_X["RSTB"], 30.0)
gates.append(gate)
for gate in gates:
    up(gate)
OUTN_Y, OUTP_Y, OUTP_X = 63.0, 61.5, 106.6
for pin in (outn_r, outn_rp):
    drop(pin, OUTN_Y)
for pin in (outp_rn, outp_rp):
    drop(pin, OUTP_Y)
for pin, line in ((gpa_n, GPA_Y), (gpa_p, GPA_Y), (gpb_n, GPB_Y), (gpb_p, GPB_Y)):
    up(pin, "Metal5")
    vline(pin[0], pin[1], line, "Metal5")
VGATE_X = 123.8
for pin, line in ((vgate_an, 48.0), (vgate_ap, 48.0), (vgate_bn, 28.0), (vgate_bp, 28.0)):
    drop(pin, line)
for line in (48.0, 28.0):
    hline(line, VGATE_X, vgate_ap[0])
    via(VGATE_X, line, "Metal3", "Metal4")
vline(VGATE_X, 7.5, 48.0)
via(VGATE_X, 7.5, "Metal3", "Metal4")

# switch column wells and taps
rect("NWell", 110.0, 99.0, 113.3, 129.2)
rect("NWell", 120.9, 107.5, 122.9, 121.0)
rect("NWell", 127.9, 29.0, 131.9, 119.0)
for x, y in ((111.2, 108.0), (121.2, 108.0)):
    ntap(x, y)
    up((x + 0.5, y + 0.5, "Metal1"), "Metal4")
hline(108.5, 111.7, 131.1)
VDD_C = 131.1
via(VDD_C, 108.5, "Metal3", "Metal4")
for y in (40.0, 75.0, 110.0):
    ntap(130.6, y)
    up((131.1, y + 0.5, "Metal1"))
vline(VDD_C, VDD_RAIL, 110.5)
via(VDD_C, VDD_RAIL, "Metal3", "Metal4")
VSS_C = 113.3
for x in (115.0, 118.3, 125.3):
    ptap(x, 110.2)
    up((x + 0.39, 110.59, "Metal1"), "Metal4")
hline(110.59, VSS_C, 125.69)
via(VSS_C, 110.59, "Metal3", "Metal4")
vline(VSS_C, VSS_RAIL, 110.59)
via(VSS_C, VSS_RAIL, "Metal3", "Metal4")
for y in (GPA_Y, GPB_Y):
    via(VSS_C, y, "Metal3", "Metal4")
ptap(125.1, 39.6)
up((125.49, 39.99, "Metal1"), "Metal4")
rect("Metal4", 124.9, 37.0, 126.1, 43.0)
ptap(123.4, 72.5)
up((123.79, 72.89, "Metal1"), "Metal4")
hline(72.89, VSS_C, 123.79)
via(VSS_C, 72.89, "Metal3", "Metal4")


# OTA1 core: NMOS input pair with dummies, NMOS cascodes, PMOS cascodes, PMOS input pair
CORE_X = 134.0
INP_Y, INN_Y = 150.5, 152.0

# NMOS input pair D A B B A D, sources on one Metal1 strap
inputs = []
for index, letter in enumerate("DABBAD"):
    x = CORE_X + 6.9 * index
    if letter == "D":
        dummy("nmos", 36, 4, x, 108.0)
        rect("Metal1", x - 0.6, 105.95, x + 0.4, 108.0)
    else:
        inputs.append((letter, x, mos("nmos", 36, 4, x, 108.0)))
rect("Metal1", CORE_X + 6.9 - 0.6, 107.35, CORE_X + 6.9 * 4 + 0.23, 107.65)
for letter, x, (gate, source, drain) in inputs:
    drop(gate, INP_Y if letter == "A" else INN_Y)
    drop(drain, 104.5 if letter == "A" else 103.0)
hline(INP_Y, INP_X, inputs[-1][2][0][0])
via(INP_X, INP_Y, "Metal3", "Metal4")
hline(INN_Y, INN_X, inputs[2][2][0][0])
via(INN_X, INN_Y, "Metal3", "Metal4")

# substrate ties of the input pair
rect("Metal1", 133.4, 105.95, 179.3, 106.45)
for x in (135.0, 143.5, 150.9, 158.0, 165.0, 171.0):
    ptap(x, 105.81)

# NMOS cascodes A B B A
cascodes = []
for index, letter in enumerate("ABBA"):
    x = 135.0 + 4.8 * index
    cascodes.append((letter, x, mos("nmos", 30, 2, x, 68.0)))
for letter, x, (gate, source, drain) in cascodes:
    drop(gate, 100.0)
    drop(source, 104.5 if letter == "A" else 103.0)
    up(drain)
    vline(drain[0], 48.0, drain[1])
    via(drain[0], OUTN_Y if letter == "A" else OUTP_Y, "Metal3", "Metal4")
hline(104.5, 134.55, inputs[-1][2][2][0])
hline(103.0, 139.35, inputs[2][2][2][0])
hline(OUTN_Y, outn_r[0], 181.0)
hline(OUTP_Y, OUTP_X, 175.4)
rect("Metal1", 133.4, 65.95, 160.0, 66.45)
rect("Metal1", 133.4, 101.3, 165.0, 101.8)
rect("Metal1", 133.4, 65.95, 133.9, 106.45)
for x in (136.6, 141.6, 146.4, 151.2, 157.9):
    ptap(x, 65.81)
for x in (136.0, 141.5, 146.5, 151.5, 156.5):
    ptap(x, 101.16)

# tail device
mnt_gate, mnt_source, mnt_drain = mos("nmos", 24, 1, 156.0, 72.0)
up(mnt_drain)
vline(mnt_drain[0], mnt_drain[1], 107.5)
via(mnt_drain[0], 107.5, "Metal1", "Metal3")

# PMOS cascodes A B B A, drains straight up to the NMOS cascode drains
for index, letter in enumerate("ABBA"):
    x = 135.0 + 4.8 * index
    gate, source, drain = mos("pmos", 16, 2, x, 40.0)
    drop(gate, 58.0)
    drop(source, 37.5 if letter == "A" else 38.8)
    up(drain)
hline(58.0, 133.9, 152.76)
via(133.9, 58.0, "Metal3", "Metal4")

# PMOS input pair D A B B A D and the starving device
for index, letter in enumerate("DABBAD"):
    x = 132.9 + 4.8 * index
    if letter == "D":
        dummy("pmos", 16, 2, x, 16.0)
        rect("Metal1", x - 0.6, 10.6, x + 0.4, 16.0)
        continue
    gate, source, drain = mos("pmos", 16, 2, x, 16.0)
    drop(gate, 34.5 if letter == "A" else 36.0)
    drop(drain, 37.5 if letter == "A" else 38.8)
    drop(source, 13.5)
hline(37.5, 134.55, 154.63)
hline(38.8, 139.35, 149.83)
hline(34.5, 133.0, 155.46)
hline(36.0, 131.5, 150.66)
via(133.0, 34.5, "Metal4", "Metal5")
rect("Metal5", 132.7, 34.2, 133.3, 44.3)
via(131.5, 36.0, "Metal4", "Metal5")

mpt_gate, mpt_source, mpt_drain = mos("pmos", 20, 1, 162.0, 16.0)
drop(mpt_drain, 13.5)
hline(13.5, 137.25, mpt_drain[0])
rect("Metal1", 161.4, 10.6, 161.9, 15.65)

# core wells and ties
rect("NWell", 131.9, 9.9, 171.9, 60.4)
rect("Metal1", 132.3, 10.6, 171.0, 11.4)
rect("Metal1", 132.3, 58.9, 164.0, 59.6)
rect("Metal1", 132.3, 10.6, 132.8, 59.6)
for x in (133.0, 139.0, 145.0, 151.0, 157.0, 163.0):
    ntap(x, 10.5)
for x in (134.0, 140.0, 146.0, 152.0, 158.0, 163.0):
    ntap(x, 58.75)
via(160.0, 11.0, "Metal1", "Metal3")
vline(160.0, VDD_RAIL, 11.0)
via(160.0, VDD_RAIL, "Metal3", "Metal4")
VSS_D = 179.0
via(VSS_D, 106.2, "Metal1", "Metal3")
vline(VSS_D, VSS_RAIL, 106.2)
via(VSS_D, VSS_RAIL, "Metal3", "Metal4")


# CMFB pair, GN and CR devices beside the core
mca = mos("nmos", 1.2, 2, 169.0, 66.0)
mcb = mos("nmos", 1.2, 2, 169.0, 70.0)
mra = mos("nmos", 0.3, 3, 169.0, 74.0)
mrb = mos("nmos", 0.3, 3, 169.0, 77.0)
msn4 = mos("nmos", 0.3, 0.13, 169.0, 80.0)
msn3 = mos("nmos", 1, 0.13, 169.0, 83.0)
mnd = mos("nmos", 3, 1, 161.0, 74.0)

# their sources on one spine to the tie strap
for device in (mca, mcb, mra, mrb, msn4, msn3):
    up(device[1])
vline(168.55, 65.5, 106.2)
via(168.55, 106.2, "Metal1", "Metal3")

# CF
up(mca[2])
up(mcb[2])
vline(171.53, mca[2][1], 72.5)
via(171.53, 72.5, "Metal3", "Metal4")
drop(mnt_source, 72.5)
hline(72.5, mnt_source[0], 171.53)

# CMN, CMP, VCN and the outputs leave at the bottom edge
up(mca[0])
vline(mca[0][0], 0.0, mca[0][1])
label("CMN", mca[0][0], 0.5, "Metal3.pin")
up(mcb[0], "Metal4")
hline(mcb[0][1], mcb[0][0], 174.4)
via(174.4, mcb[0][1], "Metal3", "Metal4")
vline(174.4, 0.0, mcb[0][1])
label("CMP", 174.4, 0.5, "Metal3.pin")
for device in (mra, mrb):
    up(device[0])
vline(173.36, 0.0, 100.0)
via(173.36, 100.0, "Metal3", "Metal4")
hline(100.0, 138.36, 173.36)
label("VCN", 173.36, 0.5, "Metal3.pin")
via(175.4, OUTP_Y, "Metal3", "Metal4")
vline(175.4, 0.0, OUTP_Y)
label("OUTP", 175.4, 0.5, "Metal3.pin")
via(176.6, OUTN_Y, "Metal3", "Metal4")
vline(176.6, 0.0, OUTN_Y)
label("OUTN", 176.6, 0.5, "Metal3.pin")

# CR
for device in (mra, mrb):
    up(device[2])
vline(172.53, mra[2][1], 78.5)
via(172.53, 78.5, "Metal3", "Metal4")
drop(msn4[2], 78.5)
drop(mnd[2], 78.5)
hline(78.5, mnd[2][0], 172.53)

# GN
drop(msn3[2], 86.0)
drop(mnt_gate, 86.0)
drop(mnd[0], 86.0)
drop(mnd[1], 86.0)
hline(86.0, mnt_gate[0], msn3[2][0])
GN_X = 166.0
via(GN_X, 86.0, "Metal3", "Metal4")
vline(GN_X, 28.5, 86.0)
via(GN_X, 28.5, "Metal3", "Metal4")

# ONB
up(msn4[0])
up(msn3[0])
vline(170.49, 0.0, msn3[0][1])
label("ONB", 170.49, 0.5, "Metal3.pin")

# substrate ties of the side devices
for y in (68.3, 88.0):
    ptap(164.0, y)
    up((164.39, y + 0.39, "Metal1"))
vline(164.39, 68.69, 101.55)
via(164.39, 101.55, "Metal1", "Metal3")


# starving-gate drivers and the GN copy, in the core's well
msp2 = mos("nmos", 1, 0.13, 167.0, 5.5)
msp1 = mos("pmos", 1, 0.13, 167.0, 14.0)
msp3 = mos("pmos", 1, 0.13, 167.0, 19.0)
mpcopy = mos("pmos", 2.5, 1, 167.0, 24.0)

# VBP
up(msp2[1])
up(msp1[1])
vline(166.55, 0.0, msp1[1][1])
label("VBP", 166.55, 0.5, "Metal3.pin")

# ON
up(msp2[0])
vline(168.49, 0.0, 8.2)
via(168.49, 8.2, "Metal3", "Metal4")
hline(8.2, 168.49, 169.9)
via(169.9, 8.2, "Metal3", "Metal4")
vline(169.9, 8.2, msp3[0][1])
via(169.9, msp3[0][1], "Metal3", "Metal4")
up(msp3[0], "Metal4")
hline(msp3[0][1], msp3[0][0], 169.9)
label("ON", 168.49, 0.5, "Metal3.pin")

# ONB to its PMOS driver
up(msp1[0], "Metal4")
hline(msp1[0][1], msp1[0][0], 170.49)
via(170.49, msp1[0][1], "Metal3", "Metal4")

# GP
up(msp2[2])
up(msp1[2])
vline(167.66, msp2[2][1], 17.0)
via(167.66, 17.0, "Metal3", "Metal4")
drop(msp3[1], 17.0)
drop(mpcopy[0], 17.0)
drop(mpt_gate, 17.0)
hline(17.0, mpt_gate[0], mpcopy[0][0])

# GN from the copy
drop(mpcopy[2], 28.5)
hline(28.5, GN_X, mpcopy[2][0])

# VDDA of the copy and the driver, down to the well ties
rect("Metal1", 165.65, 11.0, 165.95, 23.65)
rect("Metal1", 165.65, 23.35, 166.5, 23.65)
rect("Metal2", 165.65, 19.35, msp3[2][0], 19.65)
via(165.8, 19.5, "Metal1", "Metal2")
ntap(164.9, 30.0)
ptap(171.0, 5.8)
up((171.39, 6.19, "Metal1"))
vline(171.39, VSS_RAIL, 6.19)
via(171.39, VSS_RAIL, "Metal3", "Metal4")


# Cint1: four units, top plates on SUM, bottom plates on OUTN
CINT_X, CINT_Y, CINT_SIDE, CINT_PITCH = 180.0, 31.0, 57.7, 60.6
for column in range(2):
    for row in range(2):
        mim(CINT_X + CINT_PITCH * column, CINT_Y + CINT_PITCH * row, CINT_SIDE)
rect("Metal5", CINT_X + CINT_SIDE, CINT_Y, CINT_X + CINT_PITCH, CINT_Y + CINT_PITCH + CINT_SIDE)
rect("Metal5", CINT_X, CINT_Y + CINT_SIDE, CINT_X + CINT_PITCH + CINT_SIDE, CINT_Y + CINT_PITCH)
rect("TopMetal1", CINT_X + 28.0, CINT_Y + 20.0, CINT_X + CINT_PITCH + 30.0, CINT_Y + 22.0)
rect("TopMetal1", CINT_X + 28.0, CINT_Y + 20.0, CINT_X + 30.0, CINT_Y + CINT_PITCH + 22.0)
rect("TopMetal1", CINT_X + CINT_PITCH + 28.0, CINT_Y + 20.0, CINT_X + CINT_PITCH + 30.0,
     CINT_Y + CINT_PITCH + 22.0)
via(181.0, OUTN_Y, "Metal4", "Metal5")



# CDUM on the positive output, beside Chold
mim(18.0, 63.0, 18.2)
rect("TopMetal1", 30.0, 78.18, 39.32, 79.82)
via(38.5, 79.0, "Metal4", "TopMetal1")
hline(79.0, 38.5, OUTP_X)
via(OUTP_X, 79.0, "Metal3", "Metal4")
vline(OUTP_X, OUTP_Y, 79.0)
via(OUTP_X, OUTP_Y, "Metal3", "Metal4")
rect("Metal5", 14.5, 69.5, 18.0, 70.5)
via(15.0, 70.0, "Metal3", "Metal5")


# PMOS gate and cascode levels below Cint1
r1_low, r1_high = rhigh_chain(182.0, 5.0, 220.0, 10)
r3_low, r3_high = rhigh_chain(222.0, 5.0, 27.5, 2)
r4_low, r4_high = rhigh_chain(226.0, 5.0, 82.0, 4)
r2_low, r2_high = rhigh_chain(234.0, 5.0, 190.0, 10)
mim(255.0, 6.0, 12.0)
mim(271.5, 6.0, 18.0)
mkc = mos("nmos", 0.3, 1.5, 300.0, 6.0)
mdc = mos("pmos", 2.5, 2, 300.0, 18.0)

# R1 from VDDA; TAP from R1 to R2 on Metal4
up(r1_low, "Metal4")
rect("Metal4", r1_low[0] - 0.15, VDD_RAIL, r1_low[0] + 0.15, r1_low[1])
via(r1_high[0], r1_high[1], "Metal1", "Metal4")
via(r2_low[0], r2_low[1], "Metal1", "Metal4")
hline(r1_high[1], r1_high[0], r2_low[0])

# capacitor bottom plates on VDDA
for x in (256.0, 273.0):
    rect("Metal5", x, VDD_RAIL - 0.5, x + 1.0, 6.0)
    via(x + 0.5, VDD_RAIL, "Metal4", "Metal5")

# long lines to the refresh switches and to the cascode gates
hline(7.5, VGATE_X, 269.0)
hline(9.0, 133.9, 291.5)
via(133.9, 9.0, "Metal3", "Metal4")
vline(133.9, 9.0, 58.0)

# VGATE on to the wake devices
rect("TopMetal1", 264.0, 11.18, 269.82, 12.82)
via(269.0, 12.0, "Metal3", "TopMetal1")
vline(269.0, 7.5, 12.0)
via(269.0, 7.5, "Metal3", "Metal4")
hline(12.0, 269.0, 296.0)

# VCASP
rect("TopMetal1", 286.0, 13.18, 292.32, 14.82)
via(291.5, 14.0, "Metal3", "TopMetal1")
vline(291.5, 9.0, 14.0)
via(291.5, 9.0, "Metal3", "Metal4")
hline(14.0, 291.5, mdc[0][0])
drop(mkc[2], 14.0)
up(mdc[2], "Metal4")
up(mdc[0], "Metal4")
hline(22.0, mdc[2][0], mdc[0][0])
rect("Metal4", mdc[2][0] - 0.15, mdc[2][1], mdc[2][0] + 0.15, 22.15)
rect("Metal4", mdc[0][0] - 0.15, mdc[0][1], mdc[0][0] + 0.15, 22.15)
via(mdc[0][0], mdc[0][1], "Metal3", "Metal4")
vline(mdc[0][0], 14.0, mdc[0][1])
via(mdc[0][0], 14.0, "Metal3", "Metal4")

# VBN
up(mkc[0], "Metal4")
hline(8.2, mkc[0][0], 304.5)
rect("Metal4", mkc[0][0] - 0.15, 6.63, mkc[0][0] + 0.15, 8.35)
via(304.5, 8.2, "Metal3", "Metal4")
vline(304.5, 0.0, 8.2)
label("VBN", 304.5, 0.5, "Metal3.pin")

# FOOT
up(r2_high)
vline(r2_high[0], r2_high[1], 16.0)
via(r2_high[0], 16.0, "Metal3", "Metal4")
hline(16.0, r2_high[0], mdc[1][0])
drop(mdc[1], 16.0)

# VSSA under the sink, VDDA to the well
rect("Metal1", 297.4, 5.35, 300.4, 5.65)
ptap(297.4, 5.2)
via(297.8, 5.5, "Metal1", "Metal3")
vline(297.8, VSS_RAIL, 5.5)
via(297.8, VSS_RAIL, "Metal3", "Metal4")
rect("NWell", 298.0, 16.8, 307.4, 22.6)
ntap(305.5, 18.0)
via(306.0, 18.5, "Metal1", "Metal3")
vline(306.0, VDD_RAIL, 18.5)
via(306.0, VDD_RAIL, "Metal3", "Metal4")


# wake branches and power-down levels, right of Cint1: NMOS row, a channel of Metal4 tracks, and
# the PMOS row mirrored above it so that every pin reaches its track on one straight Metal3 piece
TRACKS = ["RST", "GSW", "GSINK", "CSW", "CSINK", "VBN", "ON", "ONB", "VGATE", "VCASP",
          "RSTB", "HEADON", "PCMID", "HEAD", "TAPG", "FOOTW", "VDDA"]
TRACK_Y = {net: 24.0 + 0.8 * index for index, net in enumerate(TRACKS)}
pins = {net: [] for net in TRACKS}

WAKE_N, WAKE_P = 12.0, 39.0
for model, w, l, x, gate_net, strap_net, middle_net in (
        ("nmos", 1, 0.13, 310.0, "RST", "GSW", "VGATE"),
        ("nmos", 1, 0.13, 313.0, "ON", "GSW", "GSINK"),
        ("nmos", 1, 0.13, 316.0, "ONB", "VSSA", "GSW"),
        ("nmos", 1, 0.13, 319.0, "RST", "CSW", "VCASP"),
        ("nmos", 1, 0.13, 322.0, "ON", "CSW", "CSINK"),
        ("nmos", 2.4, 1.5, 325.0, "VBN", "VSSA", "GSINK"),
        ("nmos", 1.5, 1.5, 329.3, "VBN", "VSSA", "CSINK"),
        ("pmos", 0.5, 0.13, 310.0, "RSTB", "VDDA", "PCMID"),
        ("pmos", 0.5, 0.13, 313.0, "ON", "PCMID", "VCASP"),
        ("pmos", 8, 0.3, 315.83, "ONB", "VDDA", "HEADON"),
        ("pmos", 8, 0.13, 319.3, "RSTB", "HEADON", "HEAD"),
        ("pmos", 20, 2, 322.5, "VGATE", "TAPG", "VGATE"),
        ("pmos", 12.5, 2, 328.0, "VCASP", "FOOTW", "VCASP")):
    device = mos(model, w, l, x, WAKE_N if model == "nmos" else WAKE_P, mirror=model == "pmos")
    for pin, net in zip(device, (gate_net, strap_net, middle_net)):
        if net == "VSSA":
            up(pin)
            vline(pin[0], VSS_RAIL, pin[1])
            via(pin[0], VSS_RAIL, "Metal3", "Metal4")
            ptap(pin[0] - 0.39, 9.6)
            up((pin[0], 9.99, "Metal1"))
        else:
            pins[net].append(pin)

# lines that enter the channel from the left
pins["RST"].append((LANE["RST"], TRACK_Y["RST"], "Metal3"))
pins["ONB"].append((170.49, TRACK_Y["ONB"], "Metal3"))
hline(8.2, 169.9, 177.8)
via(177.8, 8.2, "Metal3", "Metal4")
vline(177.8, 8.2, TRACK_Y["ON"])
pins["ON"].append((177.8, TRACK_Y["ON"], "Metal3"))

# RSTB and the resistor ends stay below Cint1 up to the channel, then rise to their tracks
for net, line, rise, starts in (("RSTB", 24.8, 299.0, [(LANE["RSTB"], 24.8, "Metal3")]),
                                ("HEAD", 25.6, 300.0, [r3_low, r4_low]),
                                ("TAPG", 26.4, 301.0, [r3_high]),
                                ("FOOTW", 27.2, 302.0, [r4_high])):
    for pin in starts:
        drop(pin, line)
    hline(line, min(pin[0] for pin in starts), rise)
    via(rise, line, "Metal3", "Metal4")
    vline(rise, line, TRACK_Y[net])
    pins[net].append((rise, TRACK_Y[net], "Metal3"))

via(296.0, 12.0, "Metal3", "Metal4")
vline(296.0, 12.0, TRACK_Y["VGATE"])
pins["VGATE"].append((296.0, TRACK_Y["VGATE"], "Metal3"))
via(297.5, 14.0, "Metal3", "Metal4")
vline(297.5, 14.0, TRACK_Y["VCASP"])
pins["VCASP"].append((297.5, TRACK_Y["VCASP"], "Metal3"))
vline(304.5, 8.2, TRACK_Y["VBN"])
pins["VBN"].append((304.5, TRACK_Y["VBN"], "Metal3"))
vline(306.0, 18.5, TRACK_Y["VDDA"])
pins["VDDA"].append((306.0, TRACK_Y["VDDA"], "Metal3"))

# PMOS well and its tie
rect("NWell", 309.0, 38.0, 333.5, 60.6)
ntap(329.0, 53.5)
pins["VDDA"].append((329.5, 54.0, "Metal1"))

for net, net_pins in pins.items():
    for pin in net_pins:
        drop(pin, TRACK_Y[net])
    hline(TRACK_Y[net], min(pin[0] for pin in net_pins), max(pin[0] for pin in net_pins))

print(f"int1: {WIDTH:.1f} x {HEIGHT:.1f} um")
layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/int1.gds")
