# Balun core layout

import os
import sys
import tempfile

# The kit library writes a module into the temporary folder while it loads, so each run gets its own.
scratch = tempfile.TemporaryDirectory()
tempfile.tempdir = scratch.name
kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401

ACTIV, PSD, CONT, METAL1 = (1, 0), (14, 0), (6, 0), (8, 0)
VIA1, METAL2, VIA2, METAL3 = (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL5: (67, 25), TOPMETAL1: (126, 25)}
SUBSTRATE_LABEL = (40, 25)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("balun")


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def region(x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))


def label(layer, text, x, y):
    top.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(x, y)))


# set the column of fingers
# Neighbouring cells share one guard-ring bar, so the rings merge into a ladder on vss.
HEIGHT = 3.48
PITCH = 3.10
STRIP_LOW, STRIP_HIGH = 1.40, 2.08
CUT = 0.19
order = ["dummy"] + ["mb1" if i % 4 < 2 else "mb2" for i in range(30)] + ["dummy"]
top_y = PITCH * (len(order) - 1) + HEIGHT

# set the buses over the strips
# Vss buses lie between vbin, dp and dm. Coupling from vbin to a drain turns straight into phase
# error, and coupling between the antiphase drains loads each of them twice.
VBIN, VSS_LEFT, DP, VSS_MID, DM, VSS_RIGHT = 1.34, 1.86, 2.38, 2.90, 3.42, 3.94
VSS = (VSS_LEFT, VSS_MID, VSS_RIGHT)
VBIN_TOP = 1.12
BUS = 0.30
G1_LINE = (-1.20, 0.96)
G2_LINE = (4.32, 6.48)
print("balun: placing %d fingers" % len(order))

# place the fingers
# The gate ring is left out. Beside the drain strip it added about 0.5 fF of gate-drain
# capacitance to every finger, which in MB1 moved the extracted phase error by about 2 degrees.
for index, kind in enumerate(order):
    y = PITCH * index
    pcell("rfnmos", 0, y, w="3u", l="0.3u", ng=1, gat_ring="No")

    # contact the gate heads
    box(METAL1, 0.71, y + 1.34, 1.01, y + 2.14)
    box(METAL1, 4.27, y + 1.34, 4.57, y + 2.14)
    if kind == "mb1":
        for offset in (1.50, 1.98):
            square(VIA1, 0.86, y + offset, CUT)
    elif kind == "mb2":
        for offset in (1.50, 1.98):
            square(VIA1, 4.42, y + offset, CUT)
    else:
        box(METAL1, 0.30, y + 1.50, 0.75, y + 1.98)

    # cut down to source and drain
    if kind == "mb1":
        cuts = [(x, STRIP_LOW) for x in VSS] + [(DP, STRIP_HIGH)]
    elif kind == "mb2":
        cuts = [(VBIN, STRIP_LOW), (DM, STRIP_HIGH)]
    else:
        cuts = [(x, STRIP_LOW) for x in VSS] + [(x, STRIP_HIGH) for x in VSS]
    for x, offset in cuts:
        square(VIA2, x, y + offset, CUT)

# tie each guard-ring bar to vss
for index in range(len(order) + 1):
    y = PITCH * index + 0.19
    for x in VSS:
        box(METAL2, x - BUS / 2, y - 0.25, x + BUS / 2, y + 0.25)
        square(VIA1, x, y, CUT)
        square(VIA2, x, y, CUT)

# draw the gate lines
box(METAL2, G1_LINE[0], -0.50, G1_LINE[1], top_y + 2.10)
box(METAL2, G2_LINE[0], -0.50, G2_LINE[1], top_y + 2.10)

# draw the buses
# Dp and dm stay on metal3 alone, which keeps their wiring capacitance near 65 fF instead of 110 fF.
for x in VSS + (VBIN,):
    box(METAL3, x - BUS / 2, -0.20, x + BUS / 2, top_y)
    box(METAL4, x - BUS / 2, -0.20, x + BUS / 2, top_y)
for x in (DP, DM):
    box(METAL3, x - BUS / 2, -0.20, x + BUS / 2, top_y + 2.10)

# stack the vss and vbin buses
for index in range(len(order)):
    for offset in (0.19, 1.74):
        for x in VSS + (VBIN,):
            square(VIA3, x, PITCH * index + offset, CUT)
            square(VIA4, x, PITCH * index + offset, CUT)
    square(TOPVIA1, VBIN_TOP, PITCH * index + 1.74, 0.42)
box(METAL5, VBIN_TOP - 0.32, -0.20, VBIN + 0.10, top_y)
box(TOPMETAL1, VBIN_TOP - 0.82, -0.20, VBIN_TOP + 0.82, top_y)

# drop g2 through the vss sheet
G2_DROP = 5.95
vss_sheet = region(1.65, 0.0, 8.50, top_y)
for index in range(len(order) // 2):
    y = PITCH * (2 * index + 1)
    pcell("via_stack", G2_DROP, y, b_layer="Metal2", t_layer="TopMetal1")
    vss_sheet -= region(G2_DROP - 0.65, y - 0.61, G2_DROP + 0.65, y + 0.61)
top.shapes(layout.layer(*METAL5)).insert(vss_sheet)

# place cci at the gate of mb1
CCI = 44.8
cci_x, cci_y = -2.60 - CCI, top_y / 2 - CCI / 2
pcell("cmim", cci_x, cci_y, w="44.8u", l="44.8u")
box(METAL5, -2.00, cci_y + 0.50, 0.05, cci_y + CCI - 0.50)
y = cci_y + 1.00
while y < cci_y + CCI - 1.00:
    pcell("via_stack", -0.30, y, b_layer="Metal2", t_layer="Metal5")
    y += PITCH
box(TOPMETAL1, -4.00, top_y / 2 - 5.0, VBIN_TOP, top_y / 2 + 5.0)

# place the cg plates beside mb2
# Their bottom plates run on into the vss sheet, the shortest return to the sources of MB1.
CG = 57.75
cg_x = 9.00
plates = [(cg_x, top_y / 2 - 1.0 - CG), (cg_x, top_y / 2 + 1.0)]
for x, y in plates:
    pcell("cmim", x, y, w="57.75u", l="57.75u")
box(METAL5, cg_x - 0.60, plates[0][1] + CG + 0.60, cg_x + CG + 0.60, plates[1][1] - 0.60)
box(TOPMETAL1, G2_DROP - 0.82, 0.0, 8.30, top_y)
box(TOPMETAL1, 8.30, 0.0, cg_x + 0.80, plates[0][1] + CG - 0.525)
box(TOPMETAL1, 8.30, plates[1][1] + 0.525, cg_x + 0.80, top_y)

# place cc below the column
CC = 11.05
cc_x, cc_y = -3.50, -4.00 - CC
pcell("cmim", cc_x, cc_y, w="11.05u", l="11.05u")
box(METAL5, VBIN_TOP - 0.32, -3.50, VBIN + 0.10, -0.20)

# place rb1 and rb2 on the gate lines
RB = 19.5
rb_y = top_y + 2.00
for x in (-0.25, 5.15):
    pcell("rppd", x, rb_y, w="0.5u", l="19.5u", b=0)
    square(VIA1, x + 0.25, rb_y - 0.28, CUT)
box(METAL1, -0.23, rb_y + RB + 0.13, 5.63, rb_y + RB + 0.43)

# bring the drains up to pads
for x in (DP, DM):
    box(METAL4, x - 0.40, top_y + 1.00, x + 0.40, top_y + 2.10)
    box(METAL5, x - 0.40, top_y + 1.00, x + 0.40, top_y + 2.10)
    square(VIA3, x, top_y + 1.55, CUT)
    square(VIA4, x, top_y + 1.55, CUT)

# draw the substrate tie ring
print("balun: drawing the substrate ring")
bound = top.dbbox()
x1, y1, x2, y2 = bound.left - 2.0, bound.bottom - 2.0, bound.right + 2.0, bound.top + 2.0
ring = region(x1, y1, x2, y2) - region(x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5)
top.shapes(layout.layer(*ACTIV)).insert(ring)
top.shapes(layout.layer(*METAL1)).insert(ring)
top.shapes(layout.layer(*PSD)).insert(ring.sized(30))
for x in [x1 + 0.25 + 0.36 * n for n in range(int((x2 - x1 - 0.5) / 0.36) + 1)]:
    square(CONT, x, y1 + 0.25, 0.16)
    square(CONT, x, y2 - 0.25, 0.16)
for y in [y1 + 0.61 + 0.36 * n for n in range(int((y2 - y1 - 1.22) / 0.36) + 1)]:
    square(CONT, x1 + 0.25, y, 0.16)
    square(CONT, x2 - 0.25, y, 0.16)

# tie the ring to the cg plates
box(METAL5, cg_x + CG + 0.60, plates[0][1], x2, plates[1][1] + CG)
y = plates[0][1] + 1.00
while y < plates[1][1] + CG - 1.00:
    pcell("via_stack", x2 - 0.25, y, b_layer="Metal1", t_layer="Metal5")
    y += 5.0

# label the ports
label(LABEL[TOPMETAL1], "in", cc_x + CC / 2, cc_y + CC / 2)
label(LABEL[TOPMETAL1], "vbin", VBIN_TOP, top_y / 2)
label(LABEL[METAL5], "dp", DP, top_y + 1.55)
label(LABEL[METAL5], "dm", DM, top_y + 1.55)
label(LABEL[METAL1], "vbal", 2.70, rb_y + RB + 0.28)
label(LABEL[METAL5], "vss", 6.80, top_y / 2)
label(SUBSTRATE_LABEL, "vss", x1 + 0.25, (y1 + y2) / 2)

# write the gds
os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
print("balun: %.1f x %.1f um written to %s" % (x2 - x1, y2 - y1, sys.argv[1]))
