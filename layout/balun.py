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

# set the trunks over the strips
# Each bus is a trunk on metal4 and metal5, and metal3 only drops a strip onto its own trunk.
# Vss trunks lie between vbin, dp and dm. Coupling from vbin to a drain turns straight into phase
# error, and coupling between the antiphase drains loads each of them twice.
# Dp and dm are 0.8 um wide on both metals, which keeps the 1.23 mA of MB1 at fast_cold under
# 1 mA per um. The trunks keep 0.5 um apart, because at 0.26 um each drain had about 105 fF.
TRUNK = {
    "vbin": (0.27, 1.35),
    "vss_left": (1.59, 1.89),
    "dp": (2.39, 3.19),
    "vss_mid": (3.69, 3.99),
    "dm": (4.49, 5.29),
    "vss_right": (5.79, 6.09),
}
VSS = ("vss_left", "vss_mid", "vss_right")
VBIN_TOP = 0.60
VBIN_STRAP = (-0.41, 1.23)
VBIN_LAND = 1.40
DRAIN_LAND = 3.89
G1_LINE = (-1.20, 0.96)
G2_LINE = (4.32, 7.48)
print("balun: placing %d fingers" % len(order))


def middle(name):
    return sum(TRUNK[name]) / 2


def strap(x1, x2, y, lands, taps):
    box(METAL3, x1, y - 0.15, x2, y + 0.15)
    for x in lands:
        square(VIA2, x, y, CUT)
    for x in taps:
        square(VIA3, x, y, CUT)


def vss_strap(y):
    lands = [middle("vss_left"), middle("vss_mid")]
    strap(TRUNK["vss_left"][0], TRUNK["vss_right"][1], y, lands, [middle(name) for name in VSS])


# Dm lies past the end of the drain strip, so its strap reaches back to a cut on the strip.
def drain_strap(name, y):
    x1, x2 = TRUNK[name]
    land = min(x1 + 0.15, DRAIN_LAND)
    strap(min(x1, land - 0.15), x2, y, [land], [x1 + 0.15, x2 - 0.15])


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

    # drop source and drain onto their trunks
    if kind == "mb2":
        strap(TRUNK["vbin"][0], VBIN_LAND + 0.15, y + STRIP_LOW, [VBIN_LAND], [0.60, 1.10])
    else:
        vss_strap(y + STRIP_LOW)
    if kind == "mb1":
        drain_strap("dp", y + STRIP_HIGH)
    elif kind == "mb2":
        drain_strap("dm", y + STRIP_HIGH)
    else:
        vss_strap(y + STRIP_HIGH)

# tie each guard-ring bar to vss
# The right vss trunk lies over the g2 line, so only the other two come down to metal2.
for index in range(len(order) + 1):
    y = PITCH * index + 0.19
    for name in VSS[:2]:
        box(METAL2, middle(name) - 0.15, y - 0.25, middle(name) + 0.15, y + 0.25)
        square(VIA1, middle(name), y, CUT)
    vss_strap(y)

# draw the gate lines
box(METAL2, G1_LINE[0], -0.50, G1_LINE[1], top_y + 2.10)
box(METAL2, G2_LINE[0], -0.50, G2_LINE[1], top_y + 2.10)

# draw the trunks up to the drain pads
for name, (x1, x2) in TRUNK.items():
    end = top_y if name == "vbin" else top_y + 2.10
    for layer in (METAL4, METAL5):
        box(layer, x1, -0.20, x2, end)
    columns = [x1 + 0.15 + 0.45 * n for n in range(int((x2 - x1 - 0.30) / 0.45 + 1e-6) + 1)]
    for index in range(len(order)):
        for offset in (0.19, 1.74):
            for x in columns:
                square(VIA4, x, PITCH * index + offset, CUT)

# strap vbin on topmetal1
# The strap lies over the g1 line rather than over the vbin trunk, because near dp its edge gave
# about 1 fF from dp to vbin.
for index in range(len(order)):
    square(TOPVIA1, VBIN_TOP, PITCH * index + 1.74, 0.42)
box(TOPMETAL1, VBIN_STRAP[0], -0.20, VBIN_STRAP[1], top_y)

# drop g2 through the vss sheet
G2_DROP = 6.95
vss_sheet = region(TRUNK["vss_right"][0], 0.0, 8.50, top_y)
for index in range(len(order) // 2):
    y = PITCH * (2 * index + 1)
    pcell("via_stack", G2_DROP, y, b_layer="Metal2", t_layer="TopMetal1")
    vss_sheet -= region(G2_DROP - 0.65, y - 0.61, G2_DROP + 0.65, y + 0.61)
top.shapes(layout.layer(*METAL5)).insert(vss_sheet)

# place cci at the gate of mb1
CCI = 44.8
cci_x, cci_y = -2.60 - CCI, top_y / 2 - CCI / 2
CCI_TIE = -0.70
pcell("cmim", cci_x, cci_y, w="44.8u", l="44.8u")
# The ties sit deep in the g1 line, so that the wide bottom plate keeps 0.6 um from vbin (M5.f).
box(METAL5, -2.00, cci_y + 0.50, CCI_TIE + 0.35, cci_y + CCI - 0.50)
y = cci_y + 1.00
while y < cci_y + CCI - 1.00:
    pcell("via_stack", CCI_TIE, y, b_layer="Metal2", t_layer="Metal5")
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
box(METAL5, TRUNK["vbin"][0], -3.50, TRUNK["vbin"][1], -0.20)

# place rb1 and rb2 on the gate lines
RB = 11.0
rb_y = top_y + 2.00
for x in (-0.25, 5.15):
    pcell("rppd", x, rb_y, w="0.5u", l="11u", b=0)
    square(VIA1, x + 0.25, rb_y - 0.28, CUT)
box(METAL1, -0.23, rb_y + RB + 0.13, 5.63, rb_y + RB + 0.43)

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
label(LABEL[METAL5], "dp", middle("dp"), top_y + 1.55)
label(LABEL[METAL5], "dm", middle("dm"), top_y + 1.55)
label(LABEL[METAL1], "vbal", 2.70, rb_y + RB + 0.28)
label(LABEL[METAL5], "vss", 8.05, top_y / 2)
label(SUBSTRATE_LABEL, "vss", x1 + 0.25, (y1 + y2) / 2)

# write the gds
os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
print("balun: %.1f x %.1f um written to %s" % (x2 - x1, y2 - y1, sys.argv[1]))
