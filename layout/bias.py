# Geobal bias core
import os
import sys
import tempfile

# keep the library's temporary files private
scratch = tempfile.TemporaryDirectory()
tempfile.tempdir = scratch.name

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Metal1.label": (8, 25), "Metal2.label": (10, 25), "Substrate.label": (40, 25),
}

# devices, lower left corners in um
PMOS = (0.0, 0.0)
NMOS = (15.5, 3.68)
LNA_DIODE = (24.0, 6.0)
BALUN_DIODE = (30.5, 5.0)
CAP_Y = -23.6
CAP_VB_X, CAP_VBAL_X = -5.0, 17.0
BLEED = (-5.2, -1.0)

# vertical wires, centre x
VBAL_BUS = 11.65
VB_BUS = 12.85
NMOS_VSS = 22.55
VB_DROP = 23.55
DIODE_VSS = 29.55
VBAL_LINE = 36.75
PG_DROP = 1.5

# horizontal wires, centre y
VB_TRACK = 16.8
VBAL_TRACK = 17.8
CAP_TAP = -1.8

RING = (-7.2, -26.0, 39.4, 20.0)
RING_WIDTH = 0.6
RING_TOP = RING[3] - RING_WIDTH / 2
RING_BOTTOM = RING[1] + RING_WIDTH / 2

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bias")


def rect(name, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[name])).insert(box)


def bar(name, x, y1, y2, width=0.5):
    rect(name, x - width / 2, y1, x + width / 2, y2)


def label(name, text, x, y):
    top.shapes(layout.layer(*LAYERS[name])).insert(db.DText(text, x, y))


def place(pcell, x, y, turn=db.DTrans.R0, **params):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y) * turn))


def via(bottom, top_layer, x, y, columns=1, rows=1):
    place("via_stack", x, y, b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows)


def strip(origin, k, first, pitch):
    # Metal2 of source or drain strip k of an RF device, as (y1, y2)
    y = origin[1] + first + pitch * k
    return y, y + 0.2


def pmos_strip(k):
    return strip(PMOS, k, 1.58, 0.88)


def nmos_strip(k):
    return strip(NMOS, k, 1.30, 1.38)


print("placing devices")

# place the pmos mirror as one row of 14 fingers of 8 um
# The drains run vbal vb vbal pg vbal vb vbal, so xmp0, xmp1 and xmp2 share one centroid.
place("rfpmos", *PMOS, w="112u", l="0.5u", ng="14")
PMOS_DRAIN = {1: VBAL_BUS, 3: VB_BUS, 5: VBAL_BUS, 7: None, 9: VBAL_BUS, 11: VB_BUS, 13: VBAL_BUS}

# place the nmos mirror with its fingers as xmn0 xmn1 xmn1 xmn0
place("rfnmos", *NMOS, w="16u", l="1u", ng="4", guard_ring="No")

# place the reference diodes, the balun one at the vbal side
place("rfnmos", *LNA_DIODE, w="2.5u", l="0.13u", ng="1", guard_ring="No")
place("rfnmos", *BALUN_DIODE, w="12u", l="0.3u", ng="4", guard_ring="No")

# place the line decoupling
place("cmim", CAP_VB_X, CAP_Y, w="20u", l="20u")
place("cmim", CAP_VBAL_X, CAP_Y, w="20u", l="20u")

# place the bleed under the plates, turned a quarter so that both ends lie on the west side
# Its 34 strips run east from the origin, with the pg end at the top and the vdd end at the bottom.
place("rppd", *BLEED, turn=db.DTrans.R270, w="0.5u", l="42u", b="33")

print("drawing the substrate ring")

# draw the ring sides
x1, y1, x2, y2 = RING
sides = [(x1, y1, x2, y1 + RING_WIDTH), (x1, y2 - RING_WIDTH, x2, y2),
         (x1, y1 + RING_WIDTH, x1 + RING_WIDTH, y2 - RING_WIDTH),
         (x2 - RING_WIDTH, y1 + RING_WIDTH, x2, y2 - RING_WIDTH)]
for x1, y1, x2, y2 in sides:
    rect("Activ", x1, y1, x2, y2)
    rect("Metal1", x1, y1, x2, y2)
    rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)

    # add one row of contacts, clear of the corners
    horizontal = (x2 - x1) > (y2 - y1)
    start, stop = (x1, x2) if horizontal else (y1, y2)
    middle = (y1 + y2) / 2 if horizontal else (x1 + x2) / 2
    position = start + 0.3
    while position + 0.16 <= stop - 0.3:
        if horizontal:
            rect("Cont", position, middle - 0.08, position + 0.16, middle + 0.08)
        else:
            rect("Cont", middle - 0.08, position, middle + 0.08, position + 0.16)
        position += 0.36

label("Metal1.label", "vss", RING[0] + 0.3, 0.0)
label("Substrate.label", "vss", RING[0] + 0.3, 0.0)

print("wiring the pmos mirror")

# join the sources to a vdd bar over the left side of the well tap
px, py = PMOS
rect("Metal2", px + 0.31, py + 0.31, px + 0.63, py + 15.37)
via("Metal1", "Metal2", px + 0.47, py + 7.84, rows=30)
for k in range(0, 15, 2):
    y1, y2 = pmos_strip(k)
    rect("Metal2", px + 0.31, y1, px + 1.47, y2)
label("Metal2.label", "vdd", px + 0.47, py + 8.0)

# take the vbal and vb drains out to their buses
for k, bus in PMOS_DRAIN.items():
    if bus is None:
        continue
    y1, y2 = pmos_strip(k)
    rect("Metal2", px + 9.37, y1, bus, y2)
    via("Metal2", "Metal3", bus, (y1 + y2) / 2, columns=2)

# tie the xmp0 drain to the gate ring and run pg to the xmn1 drain
y1, y2 = pmos_strip(7)
rect("Metal1", px + 9.37, y1 - 0.04, px + 9.55, y2 + 0.04)
rect("Metal2", px + 9.37, y1, NMOS[0] + 1.19, y2)

# run the buses up and east on Metal3
bar("Metal3", VBAL_BUS, pmos_strip(1)[0] - 0.1, VBAL_TRACK + 0.25)
rect("Metal3", VBAL_BUS - 0.25, VBAL_TRACK - 0.25, VBAL_LINE + 0.25, VBAL_TRACK + 0.25)
bar("Metal3", VB_BUS, CAP_TAP, VB_TRACK + 0.25)
rect("Metal3", VB_BUS - 0.25, VB_TRACK - 0.25, VB_DROP + 0.25, VB_TRACK + 0.25)

print("wiring the nmos mirror and the diodes")

# tie the xmn0 drains to the gate ring, and bring iref out
nx, ny = NMOS
for k in (0, 4):
    y1, y2 = nmos_strip(k)
    rect("Metal1", nx + 1.01, y1 - 0.04, nx + 1.19, y2 + 0.04)
y1, y2 = nmos_strip(0)
rect("Metal2", nx - 0.5, y1, nx + 1.19, y2)
label("Metal2.label", "iref", nx - 0.3, (y1 + y2) / 2)

# join the nmos sources to the top of the ring
for k in (1, 3):
    y1, y2 = nmos_strip(k)
    rect("Metal2", nx + 5.09, y1, NMOS_VSS + 0.25, y2)
bar("Metal2", NMOS_VSS, nmos_strip(1)[0], RING_TOP + 0.1)
via("Metal1", "Metal2", NMOS_VSS, RING_TOP, columns=2)

# tie the lna diode drain to its gate ring and to the vb drop
dx, dy = LNA_DIODE
y1, y2 = strip(LNA_DIODE, 1, 1.30, 0.52)
rect("Metal1", dx + 1.01, y1 - 0.04, dx + 1.19, y2 + 0.04)
rect("Metal2", VB_DROP - 0.35, y1, dx + 1.19, y2)
via("Metal2", "Metal3", VB_DROP, (y1 + y2) / 2, columns=2)
bar("Metal3", VB_DROP, y1 - 0.1, VB_TRACK + 0.25)
label("Metal2.label", "vb", dx + 0.4, (y1 + y2) / 2)
y1, y2 = strip(LNA_DIODE, 0, 1.30, 0.52)
rect("Metal2", dx + 3.59, y1, DIODE_VSS + 0.25, y2)

# tie the balun diode drains to its gate ring and to the vbal line
dx, dy = BALUN_DIODE
for k in (1, 3):
    y1, y2 = strip(BALUN_DIODE, k, 1.30, 0.68)
    rect("Metal1", dx + 4.09, y1 - 0.04, dx + 4.27, y2 + 0.04)
    rect("Metal2", dx + 4.09, y1, VBAL_LINE + 0.25, y2)
for k in (0, 2, 4):
    y1, y2 = strip(BALUN_DIODE, k, 1.30, 0.68)
    rect("Metal2", DIODE_VSS - 0.25, y1, dx + 1.19, y2)

# join the diode sources to the top of the ring
bar("Metal2", DIODE_VSS, strip(BALUN_DIODE, 0, 1.30, 0.68)[0], RING_TOP + 0.1)
via("Metal1", "Metal2", DIODE_VSS, RING_TOP, columns=2)

# run the vbal line down the east side, from the track to the decoupling
bar("Metal2", VBAL_LINE, CAP_TAP, VBAL_TRACK)
via("Metal2", "Metal3", VBAL_LINE, VBAL_TRACK, columns=2)
label("Metal2.label", "vbal", VBAL_LINE, 12.0)

print("wiring the bleed")

# run pg from the top end to the bottom of the pmos gate ring
bx, by = BLEED
via("Metal1", "Metal2", bx - 0.28, by - 0.25)
rect("Metal2", bx - 0.43, by - 0.4, PG_DROP + 0.15, by - 0.1)
bar("Metal2", PG_DROP, by - 0.4, 1.29, width=0.3)
via("Metal1", "Metal2", PG_DROP, 1.14)

# take the bottom end up the west side to the vdd bar
# The Metal2 of a single via stack is below the minimum area (M2.d), so it gets a pad.
via("Metal1", "Metal3", bx - 0.41, by - 22.69)
rect("Metal2", bx - 0.56, by - 22.94, bx - 0.26, by - 22.44)
bar("Metal3", bx - 0.41, by - 22.69, 0.62, width=0.3)
rect("Metal3", bx - 0.56, 0.32, px + 0.62, 0.62)
via("Metal2", "Metal3", px + 0.47, 0.47)

print("wiring the decoupling")

# lift vb and vbal onto the top plates
via("Metal3", "TopMetal1", VB_BUS, CAP_TAP, columns=2, rows=2)
rect("TopMetal1", VB_BUS - 0.85, CAP_Y + 19.0, VB_BUS + 0.85, CAP_TAP)
via("Metal2", "TopMetal1", VBAL_LINE, CAP_TAP, columns=2, rows=2)
rect("TopMetal1", 34.8, CAP_Y + 19.0, VBAL_LINE + 0.82, CAP_TAP)

# take the bottom plates down to the ring
for x in (CAP_VB_X, CAP_VBAL_X):
    rect("Metal5", x - 0.6, RING[1], x + 20.6, CAP_Y - 0.6)
    for k in range(5):
        via("Metal1", "Metal5", x + 1.4 + k * 4.3, RING_BOTTOM, columns=2, rows=2)

layout.write(sys.argv[1])
print(f"wrote {sys.argv[1]}")
