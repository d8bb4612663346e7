# Geobal supply decoupling core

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
    "Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
}
LABELS = {"Metal1": (8, 25), "TopMetal1": (126, 25), "Substrate": (40, 25)}

# plates in one row, lower left corners of their MIM (um)
PLATE_SIZE = 66.8
PLATE_GAP = 2.0
PLATES = [n * (PLATE_SIZE + PLATE_GAP) for n in range(3)]
PLATE_ENCLOSURE = 0.6
BRIDGE = (2.0, PLATE_SIZE - 2.0)
CENTRE = PLATES[1] + PLATE_SIZE / 2

# vdd feed on TopMetal1, up from the middle plate
FEED_WIDTH = 30.0

# damping resistor under the middle plate, heads along x
RESISTOR_WIDTH = 25.0
RESISTOR_LENGTH = 0.5
RESISTOR = (CENTRE - RESISTOR_WIDTH / 2, -3.5)
VIA_Y = -1.6
VIA_COLUMNS = 58

RING = (-2.0, -5.9, 206.4, 68.8)
RING_WIDTH = 0.5

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("decap")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(x, y)))


def pcell(name, x, y, **params):
    # Counts stay integers, because via_stack compares vn_columns and vn_rows as numbers.
    values = {key: value if isinstance(value, int) else str(value) for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", values)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


print("decap: drawing three %.1f um plates" % PLATE_SIZE)

# place the plates
for x in PLATES:
    pcell("cmim", x, 0.0, w="%gu" % PLATE_SIZE, l="%gu" % PLATE_SIZE)

# join the bottom plates on Metal5 and the top plates on TopMetal1 across each gap
for x in PLATES[1:]:
    box("Metal5", x - PLATE_GAP, -PLATE_ENCLOSURE, x, PLATE_SIZE + PLATE_ENCLOSURE)
    box("TopMetal1", x - PLATE_GAP - 1.0, BRIDGE[0], x + 1.0, BRIDGE[1])

# feed the top plates from the upper core edge
box("TopMetal1", CENTRE - FEED_WIDTH / 2, BRIDGE[1], CENTRE + FEED_WIDTH / 2, RING[3])
label("TopMetal1", "vdd", CENTRE, RING[3] - 0.5)

print("decap: drawing the %.1f x %.1f um damping resistor" % (RESISTOR_WIDTH, RESISTOR_LENGTH))
x, y = RESISTOR
pcell("rppd", x, y, w="%gu" % RESISTOR_WIDTH, l="%gu" % RESISTOR_LENGTH, b=0)

# lift its upper head onto a Metal5 tab under the middle plate
head = y + RESISTOR_LENGTH + 0.13
box("Metal1", x + 0.02, head, x + RESISTOR_WIDTH - 0.02, VIA_Y + 0.31)
pcell("via_stack", CENTRE, VIA_Y, b_layer="Metal1", t_layer="Metal5", vn_columns=VIA_COLUMNS, vn_rows=2)
box("Metal5", x + 0.02, VIA_Y - 0.305, x + RESISTOR_WIDTH - 0.02, 0.0)

# drop its lower head onto the ring
box("Metal1", x + 0.02, RING[1] + RING_WIDTH / 2, x + RESISTOR_WIDTH - 0.02, y - 0.13)

print("decap: drawing the substrate ring")
x1, y1, x2, y2 = RING
outer = db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
inner = db.Region(db.DBox(x1 + RING_WIDTH, y1 + RING_WIDTH, x2 - RING_WIDTH, y2 - RING_WIDTH).to_itype(layout.dbu))
ring = outer - inner
top.shapes(layout.layer(*LAYERS["Activ"])).insert(ring)
top.shapes(layout.layer(*LAYERS["Metal1"])).insert(ring)
top.shapes(layout.layer(*LAYERS["pSD"])).insert(ring.sized(30))

# add one row of contacts, clear of the corners
for x in [x1 + 0.25 + 0.36 * n for n in range(int((x2 - x1 - 0.5) / 0.36) + 1)]:
    box("Cont", x - 0.08, y1 + 0.17, x + 0.08, y1 + 0.33)
    box("Cont", x - 0.08, y2 - 0.33, x + 0.08, y2 - 0.17)
for y in [y1 + 0.61 + 0.36 * n for n in range(int((y2 - y1 - 1.22) / 0.36) + 1)]:
    box("Cont", x1 + 0.17, y - 0.08, x1 + 0.33, y + 0.08)
    box("Cont", x2 - 0.33, y - 0.08, x2 - 0.17, y + 0.08)

label("Metal1", "vss", CENTRE, y1 + RING_WIDTH / 2)
label("Substrate", "vss", CENTRE, y1 + RING_WIDTH / 2)

# write the gds
os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
bound = top.dbbox()
print("decap: wrote %s, %.1f x %.1f um" % (sys.argv[1], bound.width(), bound.height()))
