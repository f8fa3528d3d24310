import os
import sys

import klayout.db as db

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path.insert(0, KLAYOUT_PYTHON)
sys.path.insert(0, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCell library

OUTPUT = "build/layout/cml_div2.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]

# DEVICE PITCHES
FINGER_PITCH = 0.51  # gate pitch of the kit's nmos PCell
EDGE = 0.15  # active edge to first source/drain centre

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cml_div2")


class Side:
    """Draws in one half of the block. The slave half is the master's mirror image about x = 0."""

    def __init__(self, mirror):
        self.sign = -1 if mirror else 1

    def x(self, value):
        return self.sign * value

    def box(self, layer, x1, y1, x2, y2):
        xa, xb = sorted((self.x(x1), self.x(x2)))
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(xa, min(y1, y2), xb, max(y1, y2)))

    def place(self, cell, left, bottom, width, upside_down=False):
        """Places a PCell whose drawing starts at its origin and spans width to the right (upside down:
        mirrored about its origin's horizontal, so that it hangs below bottom)."""
        origin = self.x(left) if self.sign > 0 else self.x(left + width)
        mirror = db.DTrans.M0 if upside_down else db.DTrans.R0
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(mirror, db.DVector(float(origin), float(bottom)))))


CENTRE = Side(False)


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def wire(side, layer, x1, y1, x2, y2, width):
    half = width / 2
    if x1 == x2:
        side.box(layer, x1 - half, y1, x1 + half, y2)
    else:
        side.box(layer, x1, y1 - half, x2, y1 + half)


def stack(side, x, y, bottom, upper):
    """Vias from metal bottom up to metal upper, with a landing pad on every metal between."""
    low, high = METALS.index(bottom), METALS.index(upper)
    for level in range(low, high + 1):
        metal = METALS[level]
        half = {"m5": 0.31 if high == 5 else 0.2, "tm1": 0.82}.get(metal, 0.2)
        if metal == "m1":
            half = 0.145
        side.box(metal, x - half, y - half, x + half, y + half)
        if level < high:
            via = VIAS[level]
            size = 0.21 if via == "topvia1" else 0.095
            side.box(via, x - size, y - size, x + size, y + size)


def label(side, metal, x, y, text, half=0.15):
    pin = layout.layer(LAYERS[metal][0], 2)
    xa = side.x(x)
    top.shapes(pin).insert(db.DBox(xa - half, y - half, xa + half, y + half))
    top.shapes(pin).insert(db.DText(text, db.DTrans(xa, y)))


def nmos(side, left, bottom, fingers, finger_width, gate_up=True, strap=True):
    """One multi-finger nmos: gate strap in poly and Metal1, sources to a Metal1 bus on the far side,
    drains to Metal2. Returns the device's width."""
    width = round(fingers * FINGER_PITCH + 0.3, 3)
    side.place(pcell("nmos", w=f"{fingers * finger_width:.3f}u", l="0.13u", ng=fingers), left, bottom, width)
    top_edge = bottom + finger_width

    # GATE STRAP
    if gate_up:
        poly_y, cont_y, metal_y = (top_edge + 0.15, top_edge + 0.5), top_edge + 0.325, (top_edge + 0.215, top_edge + 0.435)
        bus_y = (bottom - 0.6, bottom - 0.3)
        source_y = (bus_y[1], bottom)
    else:
        poly_y, cont_y, metal_y = (bottom - 0.5, bottom - 0.15), bottom - 0.325, (bottom - 0.435, bottom - 0.215)
        bus_y = (top_edge + 0.3, top_edge + 0.6)
        source_y = (top_edge, bus_y[0])
    first_gate = left + 0.34
    last_gate = left + 0.47 + FINGER_PITCH * (fingers - 1)
    side.box("poly", first_gate - 0.1, poly_y[0], last_gate + 0.1, poly_y[1])
    for finger in range(fingers):
        centre = left + 0.405 + FINGER_PITCH * finger
        side.box("cont", centre - 0.08, cont_y - 0.08, centre + 0.08, cont_y + 0.08)
    side.box("m1", first_gate - 0.115, metal_y[0], last_gate + 0.115, metal_y[1])  # 0.05 end cap on the end contacts

    # SOURCES
    for stripe in range(0, fingers + 1, 2):
        centre = left + EDGE + FINGER_PITCH * stripe
        side.box("m1", centre - 0.08, source_y[0], centre + 0.08, source_y[1])
    side.box("m1", left, bus_y[0], left + width, bus_y[1])

    # DRAINS
    # Each drain stripe gets its own Metal2 strip, and one short bar at mid-height joins them, which
    # keeps most of the Metal2 off the source stripes.
    if strap:
        rows = int((finger_width - 0.59) / 0.5) + 1
        middle = bottom + finger_width / 2
        for stripe in range(1, fingers, 2):
            centre = left + EDGE + FINGER_PITCH * stripe
            side.box("m1", centre - 0.105, bottom, centre + 0.105, top_edge)
            side.box("m2", centre - 0.105, bottom + 0.1, centre + 0.105, top_edge - 0.1)
            for row in range(rows):
                y = middle + (row - (rows - 1) / 2) * 0.5
                side.box("via1", centre - 0.095, y - 0.095, centre + 0.095, y + 0.095)
        side.box("m2", left + EDGE + FINGER_PITCH - 0.105, middle - 0.2,
                 left + EDGE + FINGER_PITCH * (fingers - 1) + 0.105, middle + 0.2)
    return width


# FLOORPLAN
# The pairs use 4 um fingers, so that the gate straps, drain bars and the tracks between the latches
# stay short. With 1 um fingers the extracted outputs carried about 20 fF of wiring and the divider
# lost its division at ss.
PAIR_FINGERS, PAIR_FINGER = 4, 4.0
HOLD_FINGER = 3.0  # a weaker hold, so the latch still tracks at 8.45 GHz at ss
TAIL_FINGERS, TAIL_FINGER = 2, 3.0
LOAD_WIDTH = 2.4  # about 490 ohm
PAIR_WIDTH = 2.34
TAIL_WIDTH = 1.32
HALF_GAP = 1.2  # latch axis to the inner edge of each column
TAIL_GAP = 0.6  # latch axis to the hold halves, and between hold and track halves
LATCH_AXIS = 1.0 + HALF_GAP + PAIR_WIDTH
LATCH_EDGE = LATCH_AXIS + 2 * TAIL_GAP + 2 * TAIL_WIDTH + 0.3
EDGE_X = 13.7  # block edge, outside the vss straps

TAIL_Y = 0.0
DATA_Y = 5.7
HOLD_Y = 11.2
LOAD_Y = 16.6
VDD_RAIL = (21.13, 22.1)
VSS_BUS = (3.3, 4.8)
CLOCK_P_Y = -1.1
CLOCK_N_Y = -2.3
STUB_BOTTOM = -2.6
BOTTOM_RAIL = (-22.4, -21.2)
IB_BUS = (-17.15, -16.85)

# Every output has one Metal4 track across both latches, so ip, in, qp and qn carry equal lengths
# of wire. The tracks lie 0.9 um apart between two vss shields, ip and in outside and qp and qn
# inside, so that the two lines of each pair have matching neighbours.
TRACKS = {"ip": 11.0, "qp": 12.2, "qn": 13.4, "in": 14.6}
SHIELDS = [9.8, 15.8]
TRACK_WIDTH = 0.3
CLOCK_Y = {"clock_p": CLOCK_P_Y, "clock_n": CLOCK_N_Y}


def latch(side, outputs, hold_gates, data_gates, track_clock, hold_clock):
    """One latch, its column A outside and column B towards the block centre, both mirrored about
    the latch axis so that the two outputs see the same devices and wires."""
    axis = -LATCH_AXIS
    columns = {
        "a": (axis - HALF_GAP - PAIR_WIDTH, +1),  # (outer edge, direction towards the axis)
        "b": (axis + HALF_GAP + PAIR_WIDTH, -1),
    }
    for name, (outer, inward) in columns.items():
        left = min(outer, outer + inward * PAIR_WIDTH)
        centre = left + PAIR_WIDTH / 2

        # PAIRS
        nmos(side, left, DATA_Y, PAIR_FINGERS, PAIR_FINGER)  # data pair, sources on track
        nmos(side, left, HOLD_Y, PAIR_FINGERS, HOLD_FINGER)  # cross-coupled pair, sources on hold

        # TAIL HALVES
        # Each tail is split in two halves, one on each side of the latch axis, so that both sides
        # of the latch draw their current through the same geometry.
        hold_left = axis - TAIL_GAP - TAIL_WIDTH if inward > 0 else axis + TAIL_GAP
        track_left = hold_left - TAIL_GAP - TAIL_WIDTH if inward > 0 else hold_left + TAIL_WIDTH + TAIL_GAP
        for tail_left, clock in ((track_left, track_clock), (hold_left, hold_clock)):
            nmos(side, tail_left, TAIL_Y, TAIL_FINGERS, TAIL_FINGER, gate_up=False)
            stub_x = tail_left + TAIL_WIDTH / 2
            # Both stubs reach the lower bus, so the two clocks see equal gate wiring.
            wire(side, "m1", stub_x, STUB_BOTTOM, stub_x, TAIL_Y - 0.215, 0.3)
            side.box("via1", stub_x - 0.095, CLOCK_Y[clock] - 0.095, stub_x + 0.095, CLOCK_Y[clock] + 0.095)
        track_x = track_left + TAIL_WIDTH / 2
        wire(side, "m2", track_x, TAIL_Y + 0.1, track_x, DATA_Y - 0.3, 0.4)
        side.box("via1", track_x - 0.095, DATA_Y - 0.545, track_x + 0.095, DATA_Y - 0.355)

        # LOAD
        load = pcell("rppd", w=f"{LOAD_WIDTH}u", l="4.4u")
        side.place(load, centre - LOAD_WIDTH / 2, LOAD_Y, LOAD_WIDTH)
        stack(side, centre, LOAD_Y - 0.28, "m1", "m3")

        # OUTPUT
        wire(side, "m3", centre, DATA_Y + PAIR_FINGER / 2, centre, LOAD_Y - 0.28, 0.4)
        stack(side, centre, DATA_Y + PAIR_FINGER / 2, "m2", "m3")
        stack(side, centre, HOLD_Y + HOLD_FINGER / 2, "m2", "m3")
        stack(side, centre, TRACKS[outputs[name]], "m3", "m4")

        # GATES
        for row_y, finger, gates, offset in ((DATA_Y, PAIR_FINGER, data_gates, 0.45),
                                             (HOLD_Y, HOLD_FINGER, hold_gates, 1.89)):
            jumper_x = outer + inward * offset
            gate_y = row_y + finger + 0.325
            stack(side, jumper_x, gate_y, "m1", "m3")
            wire(side, "m3", jumper_x, gate_y, jumper_x, TRACKS[gates[name]], 0.4)
            stack(side, jumper_x, TRACKS[gates[name]], "m3", "m4")

    # HOLD NODE
    # The hold halves face each other across the latch axis, and one bar joins them to the pair above.
    drain_offset = EDGE + FINGER_PITCH
    side.box("m2", axis - TAIL_GAP - TAIL_WIDTH + drain_offset - 0.105, TAIL_Y + 1.3,
             axis + TAIL_GAP + drain_offset + 0.105, TAIL_Y + 1.7)
    stack(side, axis, TAIL_Y + 1.5, "m2", "m3")
    wire(side, "m3", axis, TAIL_Y + 1.5, axis, HOLD_Y - 0.45, 0.4)
    stack(side, axis, HOLD_Y - 0.45, "m1", "m3")

    # SOURCE BUSES ACROSS THE GAP
    for row_y in (DATA_Y, HOLD_Y):
        side.box("m1", axis - HALF_GAP, row_y - 0.6, axis + HALF_GAP, row_y - 0.3)


# The slave is the master's mirror image with its clocks exchanged, so ckp and ckn reach the
# tails they drive through equal wiring.
MASTER = Side(False)
SLAVE = Side(True)
latch(MASTER, {"a": "in", "b": "ip"}, {"a": "ip", "b": "in"}, {"a": "qn", "b": "qp"}, "clock_p", "clock_n")
latch(SLAVE, {"a": "qn", "b": "qp"}, {"a": "qp", "b": "qn"}, {"a": "ip", "b": "in"}, "clock_n", "clock_p")

# RAILS AND TRACKS
CENTRE.box("m1", -LATCH_EDGE, VDD_RAIL[0], LATCH_EDGE, VDD_RAIL[1])
CENTRE.box("m1", -EDGE_X, VSS_BUS[0], EDGE_X, VSS_BUS[1])
CENTRE.place(pcell("ptap1", w="26.8u", l="0.78u"), -13.4, 3.66, 26.8)
for y in TRACKS.values():
    CENTRE.box("m4", -LATCH_EDGE, y - TRACK_WIDTH / 2, LATCH_EDGE, y + TRACK_WIDTH / 2)
for y in SHIELDS:
    CENTRE.box("m4", -EDGE_X, y - TRACK_WIDTH / 2, EDGE_X, y + TRACK_WIDTH / 2)
for side in (MASTER, SLAVE):
    side.box("m1", -EDGE_X, BOTTOM_RAIL[0], -EDGE_X + 0.5, SHIELDS[1] + 0.2)
    for y in SHIELDS:
        stack(side, -EDGE_X + 0.25, y, "m1", "m4")
for y in CLOCK_Y.values():
    CENTRE.box("m2", -LATCH_EDGE, y - 0.2, LATCH_EDGE, y + 0.2)

# BIAS MIRROR
# Diode connected by running its drain stripe into the gate strap.
MIRROR_Y = -18.8
MIRROR_FINGER = 0.4
nmos(CENTRE, -0.66, MIRROR_Y, 2, MIRROR_FINGER, strap=False)
CENTRE.box("m1", -0.08, MIRROR_Y, 0.08, MIRROR_Y + MIRROR_FINGER + 0.3)
CENTRE.box("m1", -0.3, MIRROR_Y + MIRROR_FINGER + 0.3, 0.3, IB_BUS[0] + 0.1)
CENTRE.box("m1", -0.66, BOTTOM_RAIL[1], 0.66, MIRROR_Y - 0.3)
CENTRE.box("m1", -7.45, IB_BUS[0], 7.45, IB_BUS[1])
CENTRE.box("m1", -EDGE_X, BOTTOM_RAIL[0], EDGE_X, BOTTOM_RAIL[1])
CENTRE.place(pcell("ptap1", w="26.8u", l="0.78u"), -13.4, -22.2, 26.8)

# BIAS DECOUPLING
# 12 x 12 um, its top plate on ib through a TopMetal1 tab.
CENTRE.place(pcell("cmim", w="12u", l="12u"), -6.0, -15.6, 12.0)
CENTRE.box("tm1", -0.82, -17.7, 0.82, -15.0)
stack(CENTRE, 0.0, -17.0, "m1", "tm1")
for side in (MASTER, SLAVE):
    side.box("m5", -4.5, -21.8, -3.5, -15.8)
    stack(side, -4.0, -21.8, "m1", "m5")

# CLOCK COUPLING
GATE_RESISTOR_WIDTH = 2.54  # the bent rppd's poly, four stripes at 0.68 um pitch
for side, clock in ((MASTER, "clock_p"), (SLAVE, "clock_n")):
    # The bottom plate is tabbed up past both clock buses, so the two tabs are equal.
    side.place(pcell("cmim", w="5u", l="5u"), -12.8, -8.6, 5.0)
    side.box("m5", -7.7, -3.3, -7.2, -0.8)
    stack(side, -7.45, CLOCK_Y[clock], "m2", "m5")

    # gate resistor: one rppd bent into four 10 um stripes (b = 3), hung upside down so that both ends
    # are at its top: the outer reaches the clock through the plate above, the inner the ib bus. One
    # device, not four in series: each rppd instance is a three-terminal model with a floating piece in
    # the extraction, which every bench that instances the divider pays for.
    left = -12.9
    side.place(pcell("rppd", w="0.5u", l="10u", b=3), left, -10.0, GATE_RESISTOR_WIDTH, upside_down=True)
    top_terminal = (-9.87, -9.57)  # its salicide block stays 0.2 um off the bottom tap
    side.box("m1", left + GATE_RESISTOR_WIDTH - 0.48, top_terminal[0], -7.15, top_terminal[1])
    side.box("m1", -7.45, IB_BUS[0], -7.15, top_terminal[1])
    stack(side, left + 0.25, -9.72, "m1", "m3")
    wire(side, "m3", left + 0.25, -9.72, left + 0.25, -9.0, 0.4)
    stack(side, left + 0.25, -9.0, "m3", "m5")

# PORTS
for metal, x, y, text in [("m1", 0.0, 21.6, "vdd"), ("m1", 0.0, 4.0, "vss"), ("m1", 5.0, -17.0, "ib")]:
    label(CENTRE, metal, x, y, text)
label(MASTER, "tm1", -10.3, -6.1, "ckp")
label(SLAVE, "tm1", -10.3, -6.1, "ckn")
for name, y in TRACKS.items():
    label(CENTRE, "m4", -LATCH_EDGE + 0.2, y, name, half=0.1)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
