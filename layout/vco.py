# The VCO core of circuit/vco.sp, drawn about the vertical axis x = 0: the tp side left, the tn side right.
# The coil stays outside the cell; tp and tn leave at the top edge on TopMetal1 and TopMetal2.
import os
import sys

import klayout.db as db

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path.insert(0, KLAYOUT_PYTHON)
sys.path.insert(0, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCell library

OUTPUT = "build/layout/vco.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "thickox": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("vco")


class Side:
    """Draws in one half of the cell, in distances from the axis: the p side is the n side's mirror image."""

    def __init__(self, sign):
        self.sign = sign

    def x(self, value):
        return self.sign * value

    def box(self, layer, x1, y1, x2, y2):
        xa, xb = sorted((self.x(x1), self.x(x2)))
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(xa, min(y1, y2), xb, max(y1, y2)))

    def place(self, cell, inner, bottom, width):
        """Places a PCell spanning width outwards from inner (its drawing starts at its origin)."""
        origin = self.x(inner) if self.sign > 0 else self.x(inner + width)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(float(origin), float(bottom))))


N_SIDE, P_SIDE = Side(1), Side(-1)
CENTRE = N_SIDE
SIDES = (P_SIDE, N_SIDE)


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def stack(side, x, y, bottom, upper, count=1):
    """Vias from metal bottom up to metal upper, count by count, with a landing pad on every metal between."""
    low, high = METALS.index(bottom), METALS.index(upper)
    for level in range(low, high + 1):
        metal = METALS[level]
        if metal in ("tm1", "tm2"):
            half = 0.82 + 0.42 * (count - 1)
        elif metal == "m5" and high >= 5:
            half = 0.31 + 0.42 * (count - 1)
        elif metal == "m1":
            half = 0.145 + 0.21 * (count - 1)
        else:
            half = 0.2 + 0.21 * (count - 1)
        side.box(metal, x - half, y - half, x + half, y + half)
        if level < high:
            via = VIAS[level]
            size, pitch = (0.21, 0.84) if via == "topvia1" else (0.45, 1.8) if via == "topvia2" else (0.095, 0.42)
            for i in range(count):
                for j in range(count):
                    cx = x + (i - (count - 1) / 2) * pitch
                    cy = y + (j - (count - 1) / 2) * pitch
                    side.box(via, cx - size, cy - size, cx + size, cy + size)


def label(side, metal, x, y, text, half=0.15):
    number = LAYERS[metal][0]
    pin = layout.layer(number, 2)
    xa = side.x(x)
    top.shapes(pin).insert(db.DBox(xa - half, y - half, xa + half, y + half))
    top.shapes(pin).insert(db.DText(text, db.DTrans(float(xa), float(y))))


# TRANSISTORS
# The kit's PCells draw the fingers; the script adds a poly gate strap with one contact a finger, and
# joins the source and drain stripes. Gate pitch is l + 0.38 um; the first stripe's centre is 0.15 um in.

class Device:
    def __init__(self, side, name, inner, bottom, fingers, finger, length, gate_up=True):
        self.side, self.fingers, self.finger, self.length = side, fingers, finger, length
        self.pitch = round(length + 0.38, 3)
        self.width = round(fingers * self.pitch + 0.3, 3)
        self.inner, self.bottom, self.top = inner, bottom, bottom + finger
        params = dict(w=f"{fingers * finger:.3f}u", l=f"{length}u", ng=fingers)
        side.place(pcell(name, **params), inner, bottom, self.width)
        # Distances from the axis grow outwards; stripe k lies at inner + 0.15 + k pitch on the n side.
        self.gate_up = gate_up
        first, last = self.gate(0), self.gate(fingers - 1)
        if gate_up:
            poly, self.strap_y = (self.top + 0.15, self.top + 0.5), self.top + 0.325
        else:
            poly, self.strap_y = (bottom - 0.5, bottom - 0.15), bottom - 0.325
        lo, hi = min(first, last) - length / 2, max(first, last) + length / 2
        side.box("poly", lo - 0.1, poly[0], hi + 0.1, poly[1])
        for finger_index in range(fingers):
            centre = self.gate(finger_index)
            side.box("cont", centre - 0.08, self.strap_y - 0.08, centre + 0.08, self.strap_y + 0.08)
        # 0.05 um of Metal1 beyond the end contacts (doc/notes/gate_strap_endcap.rst)
        self.strap = (min(first, last) - 0.13, max(first, last) + 0.13)
        side.box("m1", self.strap[0], self.strap_y - 0.11, self.strap[1], self.strap_y + 0.11)

    def strap_below(self):
        """A second gate strap below the fingers, with its own contacts, for long fingers."""
        first, last = self.gate(0), self.gate(self.fingers - 1)
        lo, hi = min(first, last) - self.length / 2, max(first, last) + self.length / 2
        self.low_strap_y = self.bottom - 0.325
        self.side.box("poly", lo - 0.1, self.bottom - 0.5, hi + 0.1, self.bottom - 0.15)
        for finger_index in range(self.fingers):
            centre = self.gate(finger_index)
            self.side.box("cont", centre - 0.08, self.low_strap_y - 0.08, centre + 0.08, self.low_strap_y + 0.08)
        self.side.box("m1", self.strap[0], self.low_strap_y - 0.11, self.strap[1], self.low_strap_y + 0.11)

    def stripe(self, k):
        return self.inner + 0.15 + k * self.pitch

    def gate(self, k):
        return self.inner + 0.34 + self.length / 2 + k * self.pitch

    def sources_to(self, y1, y2, stripes=None):
        """Runs the chosen stripes (the even ones by default) in Metal1 to a bar between y1 and y2."""
        stripes = range(0, self.fingers + 1, 2) if stripes is None else stripes
        for k in stripes:
            x = self.stripe(k)
            if y1 < self.bottom:
                self.side.box("m1", x - 0.08, y1, x + 0.08, self.bottom)
            else:
                self.side.box("m1", x - 0.08, self.top, x + 0.08, y2)
        self.side.box("m1", self.stripe(min(stripes)) - 0.08, y1, self.stripe(max(stripes)) + 0.08, y2)

    def drains_m2(self, stripes=None, bar=True):
        """Metal2 over the chosen stripes (the odd ones by default), each with a column of Via1, joined by
        one bar at mid-height. Returns the bar's height."""
        stripes = range(1, self.fingers + 1, 2) if stripes is None else stripes
        rows = int((self.finger - 0.59) / 0.5) + 1
        middle = self.bottom + self.finger / 2
        for k in stripes:
            x = self.stripe(k)
            self.side.box("m1", x - 0.105, self.bottom, x + 0.105, self.top)
            self.side.box("m2", x - 0.105, self.bottom + 0.1, x + 0.105, self.top - 0.1)
            for row in range(rows):
                y = middle + (row - (rows - 1) / 2) * 0.5
                self.side.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if bar and len(list(stripes)) > 1:
            self.side.box("m2", self.stripe(min(stripes)) - 0.105, middle - 0.2, self.stripe(max(stripes)) + 0.105,
                          middle + 0.2)
        return middle


def nwell(side, x1, y1, x2, y2, thick=False):
    side.box("nwell", x1, y1, x2, y2)
    if thick:
        side.box("thickox", x1, y1, x2, y2)


def ntap(side, x1, y1, x2, y2):
    """An n+ tap: active with contacts in Metal1, inside an n-well that the caller draws 0.24 um larger."""
    side.box("activ", x1, y1, x2, y2)
    side.box("m1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
    columns = int((abs(x2 - x1) - 0.3) / 0.36) + 1
    rows = int((abs(y2 - y1) - 0.3) / 0.36) + 1
    for i in range(columns):
        for j in range(rows):
            cx = min(x1, x2) + 0.15 + 0.08 + i * 0.36 + (abs(x2 - x1) - 0.3 - (columns - 1) * 0.36 - 0.16) / 2
            cy = min(y1, y2) + 0.15 + 0.08 + j * 0.36 + (abs(y2 - y1) - 0.3 - (rows - 1) * 0.36 - 0.16) / 2
            side.box("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def ptap(x1, y1, x2, y2):
    """A p+ substrate tap from the kit's PCell, centred on the axis or spanning x1 to x2."""
    CENTRE.place(pcell("ptap1", w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u"), x1, y1, x2 - x1)


# FLOORPLAN
# Distances from the axis. The tank lines run up both sides to the coil edge at the top; every tank
# capacitor's outer edge meets its line, and its bottom plate faces the axis, where its switch or
# varactor sits.
LINE = (19.5, 23.5)  # TopMetal1 and TopMetal2, 4 um: the tank's widest and least resistive path
LINE_X = 21.5
CAP_EDGE = 21.0  # outer edge of the tank capacitors, under the line
VSS_X = (41.4, 42.4)  # substrate ties and vss straps down both edges
VDD_X = 40.0  # vdd spines on Metal4 down both edges
RAIL = (0.0, 2.4)  # vdd along the bottom
EDGE_X = 43.0

# VDD RAIL
CENTRE.box("m1", -VDD_X - 0.5, RAIL[0], VDD_X + 0.5, RAIL[1])
CENTRE.box("m2", -VDD_X - 0.5, RAIL[0] + 0.2, VDD_X + 0.5, RAIL[1] - 0.2)
for x in range(-38, 39, 2):  # the vdd spines' own stacks land at the ends
    for y in (0.6, 1.2, 1.8):
        CENTRE.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
for side in SIDES:
    stack(side, VDD_X, 1.2, "m1", "m4", count=2)

# TAIL MIRROR
# Every finger of the mirror is 20 um, xmb's one finger as each of xmt's 25, so that the ratio is 25 by
# construction: with 10 um against 25 um fingers the tail ran low and the tuning lost its even gain
# (note "The drawn VCO core"). xmt is two mirrored halves of 12 fingers and a 25th finger on the axis
# beside xmb, so mirror and tail share one centroid; long fingers keep the extracted device count low.
WELL_TOP = 43.81
CENTRE.box("nwell", -12.0, 0.36, 12.0, WELL_TOP)
ntap(CENTRE, -11.0, 0.6, 11.0, 1.8)
TAIL_Y = 3.5
tails = [Device(side, "pmos", 3.0, TAIL_Y, 12, 20.0, 0.3) for side in SIDES]
for tail in tails:
    tail.sources_to(1.0, 2.4)
    tail_bar = tail.drains_m2()
mirror = Device(P_SIDE, "pmos", 0.4, TAIL_Y, 1, 20.0, 0.3)
middle = Device(N_SIDE, "pmos", 0.4, TAIL_Y, 1, 20.0, 0.3)  # the tail's 25th finger
for device in (mirror, middle):
    device.sources_to(1.0, 2.4, stripes=[1])  # the outer stripe is the source
P_SIDE.box("m1", mirror.stripe(0) - 0.08, mirror.top, mirror.stripe(0) + 0.08, mirror.strap_y)  # diode
middle.drains_m2(stripes=[0], bar=False)
N_SIDE.box("m2", middle.stripe(0) - 0.105, tail_bar - 0.2, tails[1].stripe(1), tail_bar + 0.2)
IB_Y = tails[0].strap_y
CENTRE.box("m1", -tails[0].strap[1], IB_Y - 0.11, 15.0, IB_Y + 0.11)

# The tail node climbs to the pairs' sources on Metal3 of 2 um a side: about 1.25 mA each.
TAIL_X = 6.5
SOURCE_BUS = (30.2, 31.2)
for side in SIDES:
    stack(side, TAIL_X, tail_bar, "m2", "m3", count=2)
    side.box("m3", TAIL_X - 1.0, tail_bar - 0.5, TAIL_X + 1.0, SOURCE_BUS[1])
    stack(side, TAIL_X, 30.7, "m1", "m3", count=2)

# TAIL AND BIAS CAPACITORS
# xct (tail to vss) on the p side and xcb (ib to vdd) on the n side: neither node carries the tank swing.
P_SIDE.place(pcell("cmim", w="25u", l="25u"), 13.5, TAIL_Y, 25.0)
P_SIDE.box("tm1", 11.0, 15.18, 14.5, 16.82)
stack(P_SIDE, 11.6, 16.0, "m3", "tm1")
P_SIDE.box("m3", TAIL_X, 15.5, 11.6, 16.5)
P_SIDE.box("m5", 38.0, 5.0, VSS_X[1], 7.0)
stack(P_SIDE, 41.9, 6.0, "m1", "m5")
N_SIDE.place(pcell("cmim", w="15u", l="15u"), 13.5, 5.5, 15.0)
N_SIDE.box("tm1", 14.0, 19.0, 15.64, IB_Y + 0.82)
stack(N_SIDE, 14.82, IB_Y, "m1", "tm1")
N_SIDE.box("m5", 20.5, 1.0, 21.5, 8.0)
stack(N_SIDE, 21.0, 1.2, "m1", "m5")

# CROSS-COUPLED PAIRS
# Eight units a pair in one row, A B B A B A A B: common centroid, and mirrored, since A (drain tp, gate tn)
# at x becomes B at -x. The PMOS row's gates and drains face the NMOS row's across the two tank tracks.
UNIT_PITCH = 3.0
UNITS = [0.84 + UNIT_PITCH * j for j in range(4)]
ORDER = {P_SIDE: "ABBA", N_SIDE: "BAAB"}  # from the axis outwards
TRACK = {"tp": (44.6, 46.2), "tn": (48.1, 49.7)}
NET = {"A": ("tp", "tn"), "B": ("tn", "tp")}  # drain, gate
PMOS_Y, NMOS_Y = 31.5, 50.0


def track_y(net):
    return sum(TRACK[net]) / 2


for side in SIDES:
    for inner, kind in zip(UNITS, ORDER[side]):
        drain, gate = NET[kind]
        for name, bottom, finger, up in (("pmos", PMOS_Y, 12.0, True), ("nmos", NMOS_Y, 6.0, False)):
            unit = Device(side, name, inner, bottom, 2, finger, 0.13, gate_up=up)
            drain_x = unit.stripe(1)
            unit.drains_m2(bar=False)
            if up:
                unit.sources_to(SOURCE_BUS[0], SOURCE_BUS[1])
                side.box("m2", drain_x - 0.105, unit.top - 0.1, drain_x + 0.105, track_y(drain) + 0.2)
            else:
                unit.sources_to(56.4, 57.6)
                side.box("m2", drain_x - 0.105, track_y(drain) - 0.2, drain_x + 0.105, unit.bottom + 0.1)
            side.box("m2", drain_x - 0.2, track_y(drain) - 0.5, drain_x + 0.2, track_y(drain) + 0.5)
            for offset in (-0.3, 0.3):  # two cuts: each drain carries its share of the tank current
                stack(side, drain_x, track_y(drain) + offset, "m2", "m3")
            # gate riser on Metal2 just inside the unit, two cuts at each end: the gates carry most of the
            # pairs' share of the tank current
            riser = inner - 0.45
            side.box("m1", riser - 0.15, unit.strap_y - 0.11, unit.strap[0] + 0.01, unit.strap_y + 0.11)
            side.box("m2", riser - 0.105, unit.strap_y - 0.105, riser + 0.57, unit.strap_y + 0.105)
            for x in (riser, riser + 0.42):
                side.box("via1", x - 0.095, unit.strap_y - 0.095, x + 0.095, unit.strap_y + 0.095)
            side.box("m2", riser - 0.105, min(unit.strap_y, track_y(gate)) - 0.2, riser + 0.105,
                     max(unit.strap_y, track_y(gate)) + 0.2)
            side.box("m2", riser - 0.2, track_y(gate) - 0.5, riser + 0.2, track_y(gate) + 0.5)
            if abs(unit.strap_y - track_y(gate)) < 1.0:  # no notch between the pad and the gate bar
                side.box("m2", riser - 0.2, min(unit.strap_y, track_y(gate)), riser + 0.2,
                         max(unit.strap_y, track_y(gate)))
            for offset in (-0.3, 0.3):
                stack(side, riser, track_y(gate) + offset, "m2", "m3")

# source buses: PMOS to the tail, NMOS to vss with its substrate tie
CENTRE.box("m1", -11.5, SOURCE_BUS[0], 11.5, SOURCE_BUS[1])
CENTRE.box("m2", -11.5, SOURCE_BUS[0] + 0.1, 11.5, SOURCE_BUS[1] - 0.1)
for x in [-11.0 + 0.5 * i for i in range(45)]:
    if abs(abs(x) - TAIL_X) > 0.8:  # the tail's own stacks land there
        CENTRE.box("via1", x - 0.095, 30.605, x + 0.095, 30.795)
VSS_BUS = (56.4, 57.6)
CENTRE.box("m1", -11.5, VSS_BUS[0], 11.5, VSS_BUS[1])
ptap(-11.3, 56.6, 11.3, 57.6)
CENTRE.box("m2", -VSS_X[1], 56.7, VSS_X[1], 57.5)
for x in [-11.0 + 0.5 * i for i in range(45)]:
    CENTRE.box("via1", x - 0.095, 57.005, x + 0.095, 57.195)
for side in SIDES:
    stack(side, 41.9, 57.1, "m1", "m2", count=2)
    # latch-up ties for the pair well, joined to the rail's tap through the well
    ntap(side, 11.9, 32.0, 12.5, 43.0)
    side.box("nwell", 11.5, 31.76, 12.74, WELL_TOP)

# TANK TRACKS
# The pairs' own capacitance, about a third of the tank, draws its current through these tracks, so each
# Metal3 track has a TopMetal1 strap above it, joined at eight points, that runs on to its line.
for side, net in ((P_SIDE, "tp"), (N_SIDE, "tn")):
    CENTRE.box("m3", -11.5, TRACK[net][0], 11.5, TRACK[net][1])
    CENTRE.box("tm1", -11.5, TRACK[net][0] - 0.1, 11.5, TRACK[net][1] + 0.1)
    side.box("tm1", 11.5, TRACK[net][0] - 0.1, LINE[1], TRACK[net][1] + 0.1)
    for x in [1.4 + 1.0 * i for i in range(11)]:
        for strap_side in SIDES:
            stack(strap_side, x, track_y(net), "m3", "tm1")

# VARACTORS
# Each side: the coupling capacitor against its line, and above it its varactors, each in a well of its
# own at varp or varn. Long fingers with a gate strap at both ends: each finger is one extracted device
# (and one non-quasi-static model instance), and both ends halve the poly's path. Source, drain and taps
# meet on one Metal2 bar, which climbs to the coupling capacitor's bottom plate on Metal5.
COUPLING_Y = 60.5
VAR_Y = 83.0
VAR_BAR = (86.0, 86.9)
for side in SIDES:
    side.place(pcell("cmim", w="18.3u", l="18.3u"), CAP_EDGE - 18.3, COUPLING_Y, 18.3)
    hv = Device(side, "pmosHV", 2.6, VAR_Y, 8, 7.25, 0.4)  # 58 um in 8 fingers of 7.25 um
    lv = Device(side, "pmos", 13.5, VAR_Y, 3, 6.0, 0.25)  # 18 um in 3 fingers of 6 um
    for device in (hv, lv):
        device.drains_m2(stripes=range(device.fingers + 1))
        device.strap_below()
    nwell(side, 1.98, VAR_Y - 0.62, 11.42, hv.top + 0.62, thick=True)
    ntap(side, 10.2, VAR_Y + 0.5, 10.8, hv.top - 0.5)  # 0.62 of well and thick oxide around it
    lv_gate_x = lv.stripe(lv.fingers) + 0.305  # the lv straps' joint, 0.2 um beside the outer stripe
    lv_tap = lv_gate_x + 0.75
    nwell(side, 13.19, VAR_Y - 0.31, lv_tap + 0.74, lv.top + 0.31)
    ntap(side, lv_tap, VAR_Y + 0.5, lv_tap + 0.5, lv.top - 0.5)
    side.box("m2", hv.stripe(0) - 0.105, VAR_BAR[0], lv_tap + 0.5, VAR_BAR[1])
    for x in (10.5, lv_tap + 0.25):
        side.box("via1", x - 0.095, sum(VAR_BAR) / 2 - 0.095, x + 0.095, sum(VAR_BAR) / 2 + 0.095)
    # the bar to the coupling capacitor's bottom plate, extended over the varactors
    side.box("m5", 2.1, 79.0, 18.0, 92.2)
    for x in (3.5, 5.5, 7.5, 9.3, 14.3):
        stack(side, x, sum(VAR_BAR) / 2, "m2", "m5", count=2)
    # gates to vctrl: both hv straps on the inner side, the lv straps on its outer side and along the
    # bottom to the hv strap
    for y in (hv.strap_y, hv.low_strap_y):
        side.box("m1", 1.25, y - 0.11, hv.strap[0] + 0.01, y + 0.11)
        side.box("via1", 1.4 - 0.095, y - 0.095, 1.4 + 0.095, y + 0.095)
    side.box("m2", 1.29, hv.low_strap_y - 0.2, 1.51, hv.strap_y + 0.2)
    side.box("m1", hv.strap[1] - 0.01, lv.low_strap_y - 0.11, lv_gate_x + 0.3, lv.low_strap_y + 0.11)
    side.box("m1", lv_gate_x, lv.low_strap_y - 0.11, lv_gate_x + 0.3, lv.strap_y + 0.11)
    side.box("m1", lv.strap[1] - 0.01, lv.strap_y - 0.11, lv_gate_x + 0.3, lv.strap_y + 0.11)
    # bias resistor, 1.3 k from vdd: its lower terminal on varp, its upper to the vdd spine
    side.place(pcell("rppd", w="1u", l="4.75u"), 7.5, 92.0, 1.0)
    stack(side, 8.0, 91.75, "m1", "m5")
    stack(side, 8.0, 97.0, "m1", "m3")
    side.box("m3", 8.0, 96.6, VDD_X, 97.4)
    stack(side, VDD_X, 97.0, "m3", "m4")
VCTRL_Y = hv.low_strap_y
CENTRE.box("m2", -1.5, VCTRL_Y - 0.2, 1.5, VCTRL_Y + 0.2)
stack(CENTRE, 0.0, VCTRL_Y, "m2", "m4")
CENTRE.box("m4", -0.3, 0.0, 0.3, VCTRL_Y)

# FIXED CAPACITORS
# xcf1 (top plate tp) left and xcf2 (top plate tn) right; each bottom plate crosses to the other line
# on Metal4, so the two crossings are equal.
FIXED_Y, FIXED = 99.0, 2.75
for side, strap in ((P_SIDE, 99.9), (N_SIDE, 102.4)):
    side.place(pcell("cmim", w=f"{FIXED}u", l=f"{FIXED}u"), 13.0, FIXED_Y, FIXED)
    side.box("tm1", 13.0 + FIXED - 0.6, FIXED_Y + FIXED / 2 - 0.82, LINE[0] + 0.5, FIXED_Y + FIXED / 2 + 0.82)
    # 1.6 um of Metal4 and four cuts a level at each end: the fixed capacitors' current crosses here
    stack(side, 14.5, strap, "m4", "m5", count=2)
    side.box("m4", 15.0, strap - 0.8, -LINE_X, strap + 0.8)
    stack(Side(-side.sign), LINE_X, strap, "m4", "tm1", count=2)

# CAPACITOR BANK
# Bits 0 to 3 upwards, the largest nearest the coil. Per bit: the p and n capacitors against their lines,
# the switch on the axis between their bottom plates (even stripes to the p plate, odd to the n plate,
# both joined at the same height), and the plate resistors outside the lines, each one rppd bent into
# six 10 um stripes (b = 5). The kit's l is one stripe's length (doc/notes/rppd_pcell_bends.rst), and an
# odd b brings both ends to the foot.
BANK = [  # capacitor w, l, switch fingers of 7.5 um
    (4.12, 4.12, 2),
    (4.1, 8.1, 4),
    (8.0, 8.05, 8),
    (8.0, 16.0, 16),
]
BANK_Y = 107.0
ROW_GAP = 2.4
RESISTOR_X = 25.0
RESISTOR_WIDTH = 3.9  # the bent rppd's poly, six stripes at 0.68 um pitch
DECODER_X = 37.5
row_y = BANK_Y
for bit, (cap_w, cap_l, fingers) in enumerate(BANK):
    switch = Device(CENTRE, "nmos", -(fingers * 0.51 + 0.3) / 2, row_y + 1.5, fingers, 7.5, 0.13)
    half = switch.width / 2
    join = row_y + 0.8
    switch.sources_to(row_y + 0.5, row_y + 1.1)
    middle = switch.drains_m2()
    # p plate: the source bar out to two stacks; n plate: the drain bar out and down to the same height.
    # Nine cuts a level in each stack: the switch of bit 3 is about 5 ohm, and each cut about 9.
    CENTRE.box("m1", -half - 0.8, row_y + 0.5, switch.stripe(0), row_y + 1.1)
    P_SIDE.box("m1", half + 0.8, join - 0.9, half + 4.0, join + 0.9)
    N_SIDE.box("m2", switch.stripe(fingers - 1), middle - 0.2, half + 1.0, middle + 0.2)
    N_SIDE.box("m2", half + 0.8, join - 0.9, half + 4.0, middle + 0.6)
    for offset in (1.5, 3.2):
        stack(P_SIDE, half + offset, join, "m1", "m5", count=3)
        stack(N_SIDE, half + offset, join, "m2", "m5", count=3)
    ptap(-half, row_y - 1.0, half, row_y - 0.2) if bit else None
    # gate: band<bit> on Metal3 above the switch, out to the decoder at the p edge
    gate_line = row_y + 10.2
    stack(CENTRE, 0.0, switch.strap_y, "m1", "m3")
    CENTRE.box("m3", -0.2, switch.strap_y, 0.2, gate_line + 0.2)
    CENTRE.box("m3", -37.0, gate_line - 0.2, 0.2, gate_line + 0.2)
    label(P_SIDE, "m3", 36.8, gate_line, f"band{bit}", half=0.15)
    for side in SIDES:
        side.place(pcell("cmim", w=f"{cap_w}u", l=f"{cap_l}u"), CAP_EDGE - cap_w, row_y, cap_w)
        side.box("m5", half + 0.8, join - 0.9, CAP_EDGE - cap_w, join + 0.9)
        # plate resistor: the inner end on the plate, the outer on band<bit>b
        side.place(pcell("rppd", w="0.5u", l="10u", b=5), RESISTOR_X, row_y + 1.0, RESISTOR_WIDTH)
        stack(side, RESISTOR_X + 0.25, row_y + 0.75, "m1", "m5")
        side.box("m5", CAP_EDGE, row_y + 0.45, RESISTOR_X + 0.56, row_y + 1.05)
        end = RESISTOR_X + RESISTOR_WIDTH - 0.25
        side.box("m1", end - 0.23, row_y + 0.56, end + 1.05, row_y + 0.93)
        side.box("m1", end + 0.75, row_y + 0.56, end + 1.05, row_y + 4.15)
        stack(side, end + 0.9, row_y + 4.0, "m1", "m3")
    # decoder: band<bit>b across the cell on Metal3
    inverse_line = row_y + 4.0
    CENTRE.box("m3", -(DECODER_X + 0.2), inverse_line - 0.2, end + 1.1, inverse_line + 0.2)
    nmos = Device(P_SIDE, "nmos", DECODER_X, row_y + 2.0, 1, 1.0, 0.13)
    pmos = Device(P_SIDE, "pmos", DECODER_X, row_y + 5.0, 1, 2.0, 0.13, gate_up=False)
    gate_x = nmos.gate(0)
    P_SIDE.box("m1", gate_x - 0.13, nmos.strap_y - 0.11, gate_x + 0.13, pmos.strap_y + 0.11)
    # band<bit> drops from its line to the pmos gate strap, inside the output's Metal2
    P_SIDE.box("m1", 36.655, pmos.strap_y - 0.11, gate_x, pmos.strap_y + 0.11)
    stack(P_SIDE, 36.8, pmos.strap_y, "m1", "m3")
    P_SIDE.box("m3", 36.6, pmos.strap_y, 37.0, gate_line + 0.2)
    # outputs: both inner stripes, joined on Metal2 over the gate straps
    out_x = nmos.stripe(0)
    for device in (nmos, pmos):
        device.drains_m2(stripes=[0], bar=False)
    P_SIDE.box("m2", out_x - 0.105, nmos.bottom + 0.1, out_x + 0.105, pmos.top - 0.1)
    stack(P_SIDE, out_x, inverse_line, "m2", "m3")
    # sources: the nmos to the vss strap, the pmos to the vdd spine, with its well tap
    source_x = nmos.stripe(1)
    P_SIDE.box("m1", source_x - 0.08, row_y + 2.3, VSS_X[1], row_y + 2.6)
    P_SIDE.box("m1", source_x - 0.08, row_y + 6.7, VDD_X, row_y + 7.0)
    P_SIDE.box("m1", source_x - 0.08, row_y + 6.7, source_x + 0.08, pmos.top)
    P_SIDE.box("m1", source_x - 0.08, nmos.bottom, source_x + 0.08, row_y + 2.6)
    ntap(P_SIDE, 38.85, row_y + 5.2, 39.35, row_y + 6.9)
    nwell(P_SIDE, 37.19, row_y + 4.69, 39.59, row_y + 7.31)
    stack(P_SIDE, VDD_X, row_y + 6.85, "m1", "m4")
    row_y += max(cap_l, 11.5) + ROW_GAP

TOP_Y = row_y + 2.0

# TANK LINES
# TopMetal1 and TopMetal2 together, joined by a column of TopVia2 every 3 um, from the pairs' tracks to
# the coil edge; equal length on both sides.
LINE_BOTTOM = 44.5
for side in SIDES:
    side.box("tm1", LINE[0], LINE_BOTTOM, LINE[1], TOP_Y)
    side.box("tm2", LINE[0], LINE_BOTTOM, LINE[1], TOP_Y)
    y = LINE_BOTTOM + 1.5
    while y < TOP_Y - 1.0:
        side.box("topvia2", LINE_X - 0.45, y - 0.45, LINE_X + 0.45, y + 0.45)
        y += 3.0

# VDD SPINES
for side in SIDES:
    side.box("m4", VDD_X - 0.5, 0.4, VDD_X + 0.5, TOP_Y - 1.0)

# SUBSTRATE TIES AND VSS
for side in SIDES:
    side.box("m1", VSS_X[0], 3.0, VSS_X[1], TOP_Y)
    side.place(pcell("ptap1", w="0.8u", l=f"{TOP_Y - 3.4:.2f}u"), VSS_X[0] + 0.1, 3.2, 0.8)

# PORTS
label(P_SIDE, "tm2", LINE_X, TOP_Y - 1.0, "tp", half=0.5)
label(N_SIDE, "tm2", LINE_X, TOP_Y - 1.0, "tn", half=0.5)
label(CENTRE, "m1", 0.0, 1.2, "vdd")
label(N_SIDE, "m1", 41.9, 10.0, "vss")
label(CENTRE, "m1", 12.0, IB_Y, "ib", half=0.1)
label(CENTRE, "m4", 0.0, 3.0, "vctrl")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
