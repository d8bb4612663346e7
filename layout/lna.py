# Geobal LNA core

import os
import sys
import tempfile

# load the kit's PCells, which write a module into the temporary folder
scratch = tempfile.TemporaryDirectory()
tempfile.tempdir = scratch.name
kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABELS = {"Metal2": (10, 25), "TopMetal1": (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# cut size, space and metal margin, with the 0.29 um space that arrays larger than 3 x 3 need
CUTS = {
    "Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05), "Via3": (0.19, 0.29, 0.05),
    "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42),
}

# rfnmos geometry, with contact strips along x every 0.52 um up the device
STRIP_PITCH = 0.52
FIRST_STRIP = 1.3
SOURCE_HALF = (1.19, 2.05)
DRAIN_HALF = (2.65, 3.59)
RING_INNER = 1.01
FEED = (1.89, 2.89)

# placement, in um from the lower left corner of the core
CIN = (0.6, 0.6)
CDEC = (85.6, 0.6)
CEX = (50.0, 27.1)
M1 = (62.0, 11.2)
M2 = (68.0, 9.12)
FINGER_WIDTH = 2.5
M1_FINGERS = 40
M2_FINGERS = 48
RB = (47.2, 23.5)
RC = (83.5, 23.5)
RING = (60.7, 6.0, 74.08, 39.98)
HUB = (21.0, 25.0)
TOP_EDGE = 46.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def cuts(layer, x1, y1, x2, y2):
    size, space, margin = CUTS[layer]
    pitch = size + space
    columns = int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1
    left = snap(x1 + (x2 - x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap(y1 + (y2 - y1 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(layer, x, y, x + size, y + size)


def stack(lowest, highest, x1, y1, x2, y2):
    levels = METALS[METALS.index(lowest):METALS.index(highest) + 1]
    for level in levels:
        rect(level, x1, y1, x2, y2)
    for lower, upper in zip(levels, levels[1:]):
        cuts("TopVia1" if upper == "TopMetal1" else "Via" + lower[-1], x1, y1, x2, y2)


def place(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def strips(origin, fingers):
    """Metal2 pads and cuts up to Metal3 on every contact strip, sources left and drains right.

    Each pad covers only its own half of the strip, so a source pad never faces a drain pad
    and the drain-source wiring capacitance stays about half of what full strips give."""
    x, y = origin
    for strip in range(fingers + 1):
        bottom = y + FIRST_STRIP + STRIP_PITCH * strip
        left, right = SOURCE_HALF if strip % 2 == 0 else DRAIN_HALF
        rect("Metal2", x + left, bottom, x + right, bottom + 0.2)
        for column in (left + 0.11, left + 0.61):
            rect("Via1", x + column, bottom + 0.005, x + column + 0.19, bottom + 0.195)
            rect("Via2", x + column, bottom + 0.005, x + column + 0.19, bottom + 0.195)


def bars(origin, fingers, source_left, drain_right):
    x, y = origin
    bottom = y + FIRST_STRIP - 0.05
    upper = y + FIRST_STRIP + STRIP_PITCH * fingers + 0.25
    rect("Metal3", source_left, bottom, x + SOURCE_HALF[1], upper)
    rect("Metal3", x + DRAIN_HALF[0], bottom, drain_right, upper)


def gate_feed(origin, size, bus_x1, bus_x2):
    """Gate bus on Metal4 round one side of a device, fed at its middle.

    Its two arms are equal and reach the gate ring at the middle of its bottom and top sides,
    so every finger has the same path from the feed point."""
    x, y = origin
    feed_x1, feed_x2 = x + FEED[0], x + FEED[1]
    rect("Metal1", feed_x1, y - 1.6, feed_x2, y + RING_INNER)
    rect("Metal1", feed_x1, y + size - RING_INNER, feed_x2, y + size + 1.6)
    stack("Metal1", "Metal4", feed_x1, y - 1.6, feed_x2, y - 0.6)
    stack("Metal1", "Metal4", feed_x1, y + size + 0.6, feed_x2, y + size + 1.6)
    rect("Metal4", bus_x1, y - 1.6, bus_x2, y + size + 1.6)
    rect("Metal4", min(bus_x1, feed_x1), y - 1.6, max(bus_x2, feed_x2), y - 0.6)
    rect("Metal4", min(bus_x1, feed_x1), y + size + 0.6, max(bus_x2, feed_x2), y + size + 1.6)


print("lna: placing devices")

# place the capacitors, top plates on TopMetal1 and bottom plates on Metal5
place("cmim", *CIN, w="44.8u", l="44.8u")
place("cmim", *CDEC, w="44.8u", l="44.8u")
place("cmim", *CEX, w="6.8u", l="6.8u")

# place M1 and M2 as single-finger gates in one column each, without their own guard rings
devices = []
for origin, fingers in ((M1, M1_FINGERS), (M2, M2_FINGERS)):
    devices.append(place("rfnmos", *origin, w="%gu" % (FINGER_WIDTH * fingers), ng=str(fingers),
                         l="0.13u", guard_ring="No", Met2Cont="No"))
m1, m2 = devices

# place the resistors with their RF ends at the bottom
place("rppd", *RB, w="0.5u", l="19.5u")
place("rppd", *RC, w="0.5u", l="11u")

# draw the substrate tie ring round both transistors
x1, y1, x2, y2 = RING
side = "%.2fu" % (y2 - y1)
span = "%.2fu" % (x2 - x1 - 1.56)
place("ptap1", x1, y1, w="0.78u", l=side)
place("ptap1", x2 - 0.78, y1, w="0.78u", l=side)
place("ptap1", x1 + 0.78, y1, w=span, l="0.78u")
place("ptap1", x1 + 0.78, y2 - 0.78, w=span, l="0.78u")
# The Metal1 of the four pieces stops short of their corners, so one Metal1 ring covers them.
for box in ((x1, y1, x1 + 0.78, y2), (x2 - 0.78, y1, x2, y2),
            (x1, y1, x2, y1 + 0.78), (x1, y2 - 0.78, x2, y2)):
    rect("Metal1", *box)

print("lna: wiring")

# connect the strips to the source, mid and drain buses on Metal3
strips(M1, M1_FINGERS)
strips(M2, M2_FINGERS)
bars(M1, M1_FINGERS, 49.4, 66.78)
bars(M2, M2_FINGERS, 66.78, 81.5)

# take the source down to the src pad
rect("Metal3", 49.4, 0.5, 57.0, 13.0)
stack("Metal3", "TopMetal1", 49.4, 0.5, 57.0, 5.5)

# take the source up to the bottom plate of Cex, over the bus beside M1
rect("Metal4", 49.9, 27.0, 56.9, 33.5)
cuts("Via3", 49.9, 27.0, 56.9, 33.5)
cuts("Via4", 49.9, 27.0, 56.9, 33.5)

# join the gate node: Cin bottom plate, Rb, Cex top plate and the gate bus of M1
gate_feed(M1, m1.dbbox().height(), 58.5, 60.5)
rect("Metal5", 45.5, HUB[0], 60.5, HUB[1])
cuts("Via4", 58.5, HUB[0], 60.5, HUB[1])
rect("TopMetal1", 50.35, HUB[0], 56.45, 27.6)
cuts("TopVia1", 50.35, HUB[0], 56.45, HUB[1] + 0.1)
stack("Metal1", "Metal5", RB[0] - 0.6, RB[1] - 2.03, RB[0] + 1.1, RB[1] - 0.13)

# join the cascode gate: Cdec top plate, Rc and the gate bus of M2
gate_feed(M2, m2.dbbox().height(), 74.5, 77.0)
stack("Metal4", "TopMetal1", 74.5, HUB[0], 77.0, HUB[1])
rect("TopMetal1", 74.5, HUB[0], 86.5, HUB[1])
stack("Metal1", "TopMetal1", RC[0] - 0.6, RC[1] - 2.03, RC[0] + 1.1, RC[1] - 0.13)

# take the drain up to the drain pad
rect("Metal3", 76.5, 30.0, 81.5, 45.5)
stack("Metal4", "TopMetal1", 78.0, 40.5, 81.5, 45.5)
cuts("Via3", 78.0, 40.5, 81.5, 45.5)

# lay the ground strip beside the src pad, into the bottom plate of Cdec and onto the tie ring
rect("Metal5", 58.5, 0.5, 85.5, 7.0)
stack("Metal5", "TopMetal1", 58.7, 0.5, 84.3, 5.5)
stack("Metal1", "Metal5", x1 + 0.8, y1, x2 - 0.8, y1 + 0.78)

# bring the bias ends of the resistors to the top edge
stack("Metal1", "Metal2", RB[0] - 0.6, RB[1] + 19.63, RB[0] + 1.1, TOP_EDGE)
stack("Metal1", "Metal2", RC[0] - 0.6, RC[1] + 11.13, RC[0] + 1.1, TOP_EDGE)

# label the ports
for layer, text, x, y in (
        ("TopMetal1", "in", 23.0, 23.0),
        ("TopMetal1", "src", 53.2, 3.0),
        ("TopMetal1", "vss", 70.0, 3.0),
        ("TopMetal1", "drain", 79.75, 43.0),
        ("Metal2", "vb", RB[0] + 0.25, 45.5),
        ("Metal2", "vdd", RC[0] + 0.25, 45.5)):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, x, y))

layout.write(sys.argv[1])
box = top.dbbox()
print("lna: wrote %s, %.1f x %.1f um" % (sys.argv[1], box.width(), box.height()))
