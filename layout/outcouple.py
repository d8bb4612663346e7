# Geobal output coupling core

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
LABELS = {"Metal1": (8, 25), "Metal5": (67, 25), "TopMetal1": (126, 25), "Substrate": (40, 25)}

# The dp path is drawn on the left and mirrored about x = 0 onto the dm path. Each plate keeps its
# outer lower corner at one place, so the feeds, the tab and the bleed resistor are the same on
# both paths and only the inner and upper plate edges move with the plate size.
PATHS = (("dp", "outp", 17.5, False), ("dm", "outm", 15.7, True))
PLATE_EDGE = -20.0
PLATE_TOP_INSET = 0.56
PLATE_BOTTOM_MARGIN = 0.6

# feed, output tab and bleed resistor, in left-path coordinates (um)
FEED = (1.0, 7.0)
TAB = (-19.6, -13.6)
RESISTOR = (-17.1, -8.43)
RESISTOR_LENGTH = 6.0
TAB_VIA_Y = -1.6

RING = (-22.5, -10.8, 22.5, 20.0)
RING_WIDTH = 0.5

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("outcouple")


def box(layer, x1, y1, x2, y2, mirror=False):
    if mirror:
        x1, x2 = -x2, -x1
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def label(layer, text, x, y, mirror=False):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(-x if mirror else x, y)))


def pcell(name, x, y, mirror=False, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    trans = db.DTrans(db.DTrans.M90, -x, y) if mirror else db.DTrans(x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def draw_path(plate_port, output_port, size, mirror):
    print("outcouple: drawing the %s path, %.1f um plate" % (plate_port, size))

    # place the series plate, outer lower corner fixed
    pcell("cmim", PLATE_EDGE, 0.0, mirror, w="%gu" % size, l="%gu" % size)

    # feed the top plate from the outer edge on TopMetal1
    box("TopMetal1", RING[0], FEED[0], PLATE_EDGE + PLATE_TOP_INSET + 1.5, FEED[1], mirror)
    label("TopMetal1", plate_port, RING[0] + 0.5, sum(FEED) / 2, mirror)

    # run the bottom plate down to the core edge on Metal5
    box("Metal5", TAB[0], RING[1], TAB[1], -PLATE_BOTTOM_MARGIN, mirror)
    label("Metal5", output_port, sum(TAB) / 2, RING[1] + 0.5, mirror)

    # place the bleed resistor under the tab
    x, y = RESISTOR
    pcell("rppd", x, y, mirror, w="1u", l="%gu" % RESISTOR_LENGTH, b=0)
    centre = x + 0.5

    # lift its upper head onto the tab
    head = y + RESISTOR_LENGTH + 0.13
    box("Metal1", x + 0.02, head, x + 0.98, TAB_VIA_Y + 0.31, mirror)
    pcell("via_stack", centre, TAB_VIA_Y, mirror, b_layer="Metal1", t_layer="Metal5")

    # drop its lower head onto the ring
    box("Metal1", x + 0.02, RING[1] + RING_WIDTH / 2, x + 0.98, y - 0.13, mirror)


for path in PATHS:
    draw_path(*path)

print("outcouple: drawing the substrate ring")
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

label("Metal1", "vss", 0.0, y1 + RING_WIDTH / 2)
label("Substrate", "vss", 0.0, y1 + RING_WIDTH / 2)

# write the gds
os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
bound = top.dbbox()
print("outcouple: wrote %s, %.1f x %.1f um" % (sys.argv[1], bound.width(), bound.height()))
