# =============================================================================
# sasexg_lna.py  Layout of the LNA core on IHP SG13G2
# =============================================================================

import os
import sys

import klayout.db as db

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
from gen_capfb import CF_SIDE_UM, COLUMNS, ROWS, UNIT_SIDE_UM, core_map  # noqa: E402

OUTPUT = os.path.join(ROOT, "build", "gds", "sasexg_lna.gds")

# restore device group: PCell, total width and length in um, fingers
# Placement offsets follow these sizes only where the code computes them from
# the table; a new size needs a look at the island.
RESTORE = {
    "xsp": ("nmosHV", 1.0,   0.45,  1),
    "xsn": ("nmosHV", 1.0,   0.45,  1),
    "xso": ("nmos",   2.0,   0.13,  1),
    "xf":  ("nmosHV", 0.5,   8.0,   1),
    "xe":  ("nmosHV", 0.5,   8.0,   1),
    "xer": ("nmosHV", 6.0,   2.0,  12),
    "xeb": ("pmos",   1.0, 200.0,   1),
    "xep": ("pmos",   0.5,   0.5,   1),
    "xed": ("nmosHV", 0.5,   5.0,   1),
}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("sasexg_lna")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "nbl": (32, 0),
    "tgo": (44, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "tv2": (133, 0), "tm2": (134, 0),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
VIAS = {  # via below each metal: (layer, size, space, enclosure)
    "m2": ("via1", 0.19, 0.29, 0.06), "m3": ("via2", 0.19, 0.29, 0.06), "m4": ("via3", 0.19, 0.29, 0.06),
    "m5": ("via4", 0.19, 0.29, 0.06), "tm1": ("tv1", 0.42, 0.42, 0.42), "tm2": ("tv2", 0.9, 1.06, 0.5),
}


# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

def box(layer, x1, y1, x2, y2, transform=None):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(LAYER[layer]).insert(shape.transformed(transform) if transform else shape)


def cuts(layer, x1, y1, x2, y2, size, space, enclosure, transform=None):
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    columns = max(1, int((x2 - x1 - 2 * enclosure + space + 1e-6) // (size + space)))
    rows = max(1, int((y2 - y1 - 2 * enclosure + space + 1e-6) // (size + space)))
    left = round(((x1 + x2) - columns * size - (columns - 1) * space) / 2, 3)
    bottom = round(((y1 + y2) - rows * size - (rows - 1) * space) / 2, 3)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            box(layer, x, y, x + size, y + size, transform)


def contacts(x1, y1, x2, y2, transform=None):
    # Cont spaced at 0.21 so that large arrays also pass Cnt.b1
    cuts("cont", x1, y1, x2, y2, 0.16, 0.21, 0.07, transform)


def via(lower, upper, x1, y1, x2, y2):
    """Via arrays and metal pads from metal lower to metal upper over one box."""
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        box(METALS[index], x1, y1, x2, y2)
    for index in range(first + 1, last + 1):
        layer, size, space, enclosure = VIAS[METALS[index]]
        cuts(layer, x1, y1, x2, y2, size, space, enclosure)


def stack(lower, upper, x, y, side=0.6):
    size = {"tm1": 2.6, "tm2": 2.6}.get(upper, side)
    if upper in ("m5",) or lower in ("tm1", "m5"):
        size = max(size, 1.4)
    via(lower, upper, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(layer, width, *points):
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        half = width / 2
        box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def label(net, layer, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(net, x, y))


def restore_device(key, x, y, mirror=False):
    name, width, length, fingers = RESTORE[key]
    return pcell(name, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, y, mirror)


def pcell(name, parameters, x, y, mirror=False):
    """One kit PCell; mirror flips it left to right about its origin."""
    cell = layout.create_cell(name, "SG13_dev", parameters)
    transform = db.DCplxTrans(1, 180, True, x, y) if mirror else db.DCplxTrans(1, 0, False, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), transform))
    return cell


def ring(layer, x1, y1, x2, y2, width):
    box(layer, x1, y1, x2, y1 + width)
    box(layer, x1, y2 - width, x2, y2)
    box(layer, x1, y1, x1 + width, y2)
    box(layer, x2 - width, y1, x2, y2)


def tap_ring(x1, y1, x2, y2, width=0.8, p_type=False):
    ring("activ", x1, y1, x2, y2, width)
    ring("m1", x1, y1, x2, y2, width)
    if p_type:
        ring("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03, width + 0.06)
    contacts(x1, y1, x2, y1 + width)
    contacts(x1, y2 - width, x2, y2)
    contacts(x1, y1 + width, x1 + width, y2 - width)
    contacts(x2 - width, y1 + width, x2, y2 - width)


def tap(x1, y1, x2, y2, p_type=True):
    box("activ", x1, y1, x2, y2)
    box("m1", x1, y1, x2, y2)
    if p_type:
        box("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    contacts(x1, y1, x2, y2)


def strip_via(x, y1, y2, upper="m2"):
    """Via1 column on a 0.16 um source or drain strip centred at x."""
    box("m1", x - 0.105, y1, x + 0.105, y2)
    box(upper, x - 0.105, y1, x + 0.105, y2)
    cuts("via1", x - 0.105, y1, x + 0.105, y2, 0.19, 0.22, 0.01)


def gate_bar(x1, x2, y, transform=None):
    """Poly bar with contacts above the fingers from x1 to x2, bottom at y."""
    box("poly", x1, y, x2, y + 0.44, transform)
    box("m1", x1 + 0.07, y + 0.07, x2 - 0.07, y + 0.37, transform)
    cuts("cont", x1 + 0.07, y + 0.07, x2 - 0.07, y + 0.37, 0.16, 0.21, 0.0, transform)


# -----------------------------------------------------------------------------
# Capacitor array
# -----------------------------------------------------------------------------
# The core map of the generator, ringed by one unit of dummies. Bottom plates
# (Metal5) go down on Metal4 stripes, top plates on TopMetal2 stripes. gp and
# gn stripes of column j mirror those of column 13 - j about x = 0.

PITCH = 13.5
X0 = -(COLUMNS + 2) * PITCH / 2
Y0 = 0.0
ROLES = core_map()


def role(i, j):
    if i in (0, ROWS + 1) or j in (0, COLUMNS + 1):
        return "ring"
    return ROLES[(i - 1, j - 1)]


def xc(j):
    return X0 + j * PITCH + PITCH / 2


def yc(i):
    return Y0 + i * PITCH + PITCH / 2


for i in range(ROWS + 2):
    for j in range(COLUMNS + 2):
        side = CF_SIDE_UM if role(i, j) in ("cfp", "cfn") else UNIT_SIDE_UM
        pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, xc(j) - side / 2, yc(i) - side / 2)

# dummy ring plates joined on Metal5 and TopMetal1, with TopVia1 centred in
# the 2 um gaps between dummy units, inside both metal bands
TOP_Y = Y0 + (ROWS + 2) * PITCH
RIGHT_X = -X0
for x1, y1, x2, y2 in ((X0, Y0, RIGHT_X, Y0 + PITCH), (X0, TOP_Y - PITCH, RIGHT_X, TOP_Y),
                       (X0, Y0, X0 + PITCH, TOP_Y), (RIGHT_X - PITCH, Y0, RIGHT_X, TOP_Y)):
    box("m5", x1 + 0.4, y1 + 0.4, x2 - 0.4, y2 - 0.4)
    box("tm1", x1 + 1.08, y1 + 1.08, x2 - 1.08, y2 - 1.08)
for j in range(1, COLUMNS + 2):
    for y in (yc(0), yc(ROWS + 1)):
        box("tv1", X0 + j * PITCH - 0.21, y - 0.21, X0 + j * PITCH + 0.21, y + 0.21)
for i in range(1, ROWS + 2):
    for x in (xc(0), xc(COLUMNS + 1)):
        box("tv1", x - 0.21, Y0 + i * PITCH - 0.21, x + 0.21, Y0 + i * PITCH + 0.21)

# bottom plates: Metal4 stripes and the buses below the array
BUS = {"vss_upper": Y0 - 2.7, "gp": Y0 - 4.7, "gn": Y0 - 6.7, "vss_lower": Y0 - 8.7}
for name, y in BUS.items():
    box("m3", X0 + 0.4, y - 0.3, RIGHT_X - 0.4, y + 0.3)
for j in range(COLUMNS + 2):
    core_column = 0 < j < COLUMNS + 1
    box("m4", xc(j) - 0.3, Y0 - 9.3, xc(j) + 0.3, yc(ROWS + 1) + 0.3)
    for y in (BUS["vss_upper"], BUS["vss_lower"]):
        cuts("via3", xc(j) - 0.3, y - 0.3, xc(j) + 0.3, y + 0.3, 0.19, 0.22, 0.06)
    if core_column:
        for net, offset in (("gp", 3.0), ("gn", -3.0)):
            x = xc(j) + offset
            box("m4", x - 0.3, Y0 - 7.3, x + 0.3, yc(ROWS) + 0.3)
            cuts("via3", x - 0.3, BUS[net] - 0.3, x + 0.3, BUS[net] + 0.3, 0.19, 0.22, 0.06)
    for i in range(ROWS + 2):
        kind = role(i, j)
        offset = {"cinp": 3.0, "cfp": 3.0, "cinn": -3.0, "cfn": -3.0}.get(kind, 0.0)
        x = xc(j) + offset
        cuts("via4", x - 0.3, yc(i) - 0.3, x + 0.3, yc(i) + 0.3, 0.19, 0.22, 0.06)

# top plates: TopMetal2 stripes, inp to a bus above, inn to a TopMetal1 bus below
INP_BUS = TOP_Y + 3.5
INN_BUS = Y0 - 4.0
box("tm2", xc(1) - 5.0, INP_BUS - 1.5, xc(COLUMNS) - 3.0, INP_BUS + 1.5)
box("tm1", xc(1) + 3.0, INN_BUS - 1.5, xc(COLUMNS) + 5.0, INN_BUS + 1.5)
label("inp", "tm2", 0.0, INP_BUS)
label("inn", "tm1", 0.0, INN_BUS)
MIDDLE = {COLUMNS // 2 - 1: "vss", COLUMNS // 2: "vref", COLUMNS // 2 + 1: "fb", COLUMNS // 2 + 2: "vss"}
for j in range(1, COLUMNS + 1):
    box("tm2", xc(j) - 5.0, yc(1) - 1.0, xc(j) - 3.0, INP_BUS)
    box("tm2", xc(j) + 3.0, INN_BUS - 1.0, xc(j) + 5.0, yc(ROWS) + 1.0)
    cuts("tv2", xc(j) + 3.0, INN_BUS - 1.0, xc(j) + 5.0, INN_BUS + 1.0, 0.9, 1.06, 0.5)
    for i in range(1, ROWS + 1):
        kind = role(i, j)
        if kind == "cinp":
            cuts("tv2", xc(j) - 5.0, yc(i) - 1.0, xc(j) - 3.0, yc(i) + 1.0, 0.9, 1.06, 0.5)
        elif kind == "cinn":
            cuts("tv2", xc(j) + 3.0, yc(i) - 1.0, xc(j) + 5.0, yc(i) + 1.0, 0.9, 1.06, 0.5)
CF_I = [i for i in range(ROWS + 2) if role(i, COLUMNS // 2) == "cfp"][0]
for j, net in MIDDLE.items():
    bottom = yc(0) - 1.0 if net == "vss" else Y0 - 13.0
    box("tm2", xc(j) - 1.0, bottom, xc(j) + 1.0, yc(CF_I) + 1.0)
    cuts("tv2", xc(j) - 1.0, yc(CF_I) - 1.0, xc(j) + 1.0, yc(CF_I) + 1.0, 0.9, 1.06, 0.5)
    if net == "vss":
        cuts("tv2", xc(j) - 1.0, yc(0) - 1.0, xc(j) + 1.0, yc(0) + 1.0, 0.9, 1.06, 0.5)
    else:
        stack("m3", "tm2", xc(j), Y0 - 11.7)

# OTA input drops, mirrored about x = 0
DROP = 1.5
box("m4", -DROP - 0.3, BUS["gp"] - 0.3, -DROP + 0.3, BUS["gp"] + 0.3)
cuts("via3", -DROP - 0.3, BUS["gp"] - 0.3, -DROP + 0.3, BUS["gp"] + 0.3, 0.19, 0.22, 0.06)
cuts("via3", DROP - 0.3, BUS["gn"] - 0.3, DROP + 0.3, BUS["gn"] + 0.3, 0.19, 0.22, 0.06)
box("m4", -DROP - 0.3, BUS["gp"] + 0.3, -DROP + 0.3, -98.8)
box("m4", DROP - 0.3, BUS["gp"] + 0.3, DROP + 0.3, -98.8)


# -----------------------------------------------------------------------------
# Restore switches and settling elements, one isolated p-well at vref
# -----------------------------------------------------------------------------

ISLAND = (-24.0, -52.0, 24.0, -30.0)
BASE = -42.0
SO_X, SO_Y = 108.0, -59.0
ring("nwell", *ISLAND, 2.0)
box("nbl", ISLAND[0] + 0.4, ISLAND[1] + 0.4, ISLAND[2] - 0.4, ISLAND[3] - 0.4)
tap_ring(ISLAND[0] + 0.5, ISLAND[1] + 0.5, ISLAND[2] - 0.5, ISLAND[3] - 0.5)
box("tgo", -21.0, -49.0, 21.0, -33.0)
tap(-20.0, BASE - 1.3, 20.0, BASE - 0.5)

# lines below the island: layer, y
LINES = {
    "vdd":     ("m2", -54.8),
    "vbp":     ("m5", -58.3),
    "hold":    ("m5", -60.0),
    "release": ("m5", -61.5),
}
VR_Y     = -62.8     # replica gate to xep, Metal3
VG_Y     = -63.8     # element gate from xep and xed, Metal2
RETURN_Y = -46.5     # element b ends out of the island, Metal2
B_X      = 44.53     # b lane of each pseudo-resistor, over the b end of xm


def hv_nmos(key, x, mirror):
    _, width, length, fingers = RESTORE[key]
    restore_device(key, x, BASE, mirror)
    sign = -1 if mirror else 1
    pitch = length + 0.38
    strips = [x + sign * (0.15 + pitch * k) for k in range(fingers + 1)]
    first, last = x + sign * 0.34, x + sign * (0.34 + pitch * (fingers - 1) + length)
    top_y = BASE + width / fingers
    gate_bar(min(first, last), max(first, last), top_y + 0.18)
    return strips, top_y


for mirror in (False, True):
    sign = 1 if mirror else -1
    strips, top_y = hv_nmos("xsn" if mirror else "xsp", sign * 16.13, mirror)
    source, drain = strips
    box("m1", source - 0.08, BASE - 0.5, source + 0.08, BASE)
    strip_via(drain, BASE + 0.2, BASE + 0.8)
    wire("m2", 0.3, (sign * DROP, -39.0), (drain, -39.0), (drain, BASE + 0.5))
    stack("m2", "m4", sign * DROP, -39.0)
    gate_x = (strips[0] + strips[1]) / 2
    wire("m1", 0.3, (gate_x, top_y + 0.4), (sign * 18.5, top_y + 0.4))
    stack("m1", "m3", sign * 18.5, top_y + 0.4)
    wire("m3", 0.6, (sign * 18.5, top_y + 0.4), (sign * 18.5, LINES["hold"][1]))
    stack("m3", "m5", sign * 18.5, LINES["hold"][1])

    # settling element: drain on the switch drain, source out to its side's b lane
    # Both ends leave the island alike, so gp and gn see the same wiring.
    strips, top_y = hv_nmos("xe" if mirror else "xf", sign * 12.5, mirror)
    strip_via(strips[0], BASE + 0.1, BASE + 0.4)
    wire("m2", 0.3, (strips[0], BASE + 0.25), (sign * (16.13 - 0.98), BASE + 0.25))
    strip_via(strips[-1], BASE + 0.1, BASE + 0.4)
    wire("m2", 0.3, (strips[-1], BASE + 0.25), (strips[-1], RETURN_Y), (sign * B_X, RETURN_Y))
    stack("m2", "m3", sign * B_X, RETURN_Y)

# element gates, vg, down to xep and xed
wire("m1", 0.3, (-4.3, BASE + 0.9), (4.3, BASE + 0.9))
wire("m1", 0.3, (7.5, BASE + 0.9), (7.5, BASE + 1.8))
stack("m1", "m4", 7.5, BASE + 1.8)
wire("m4", 0.6, (7.5, BASE + 1.8), (7.5, VG_Y))
stack("m2", "m4", 7.5, VG_Y)

# replica below the tap, centred, drains tied to its gates
REPLICA = BASE - 2.3
_, _, REPLICA_L, REPLICA_FINGERS = RESTORE["xer"]
REPLICA_PITCH = REPLICA_L + 0.38
REPLICA_X = -round((0.3 + REPLICA_PITCH * REPLICA_FINGERS) / 2, 2)
restore_device("xer", REPLICA_X, REPLICA)
gate_bar(REPLICA_X + 0.34, REPLICA_X + 0.34 + REPLICA_PITCH * (REPLICA_FINGERS - 1) + REPLICA_L, REPLICA - 0.62)
for k in range(REPLICA_FINGERS + 1):
    strip = REPLICA_X + 0.15 + REPLICA_PITCH * k
    if k % 2 == 0:
        box("m1", strip - 0.08, REPLICA + 0.5, strip + 0.08, BASE - 0.5)
    else:
        box("m1", strip - 0.08, REPLICA - 0.4, strip + 0.08, REPLICA)
wire("m1", 0.3, (-7.5, REPLICA - 0.4), (-7.5, REPLICA - 1.3))
stack("m1", "m3", -7.5, REPLICA - 1.3)


# -----------------------------------------------------------------------------
# Pseudo-resistors
# -----------------------------------------------------------------------------
# One element on each side, drawn in the frame of xrn (gn, x > 0) and
# mirrored about x = 0 for xrp (gp). The a end of each element (xm and the
# bottom plate of xcda) sits on the input drop; the hold and release lines
# keep 15 um from it and cross the drops once, below the island.
#
# Node d is one Metal1 bar at D_X that touches xfv, xdr, xfb and the gate of
# xb1, and one via stack up to the Metal5 bottom plate of xcdb. Both dividers
# sit on an n-well tied to w, which follows d, and the bar crosses the
# substrate only in the two well gaps. Apart from the devices' own terminals,
# no line runs beside the bar or under the dividers.
# Magic still books about 0.5 fF of each d plate to the substrate whatever
# lies below it; a Metal4 plate tied to w under both dividers did not move it.

# device: PCell, total width and length in um, fingers, origin in the xrn frame
# xb12 is xb1 (gate d) and xb2 (gate w) on one shared t strip, xb34 is xb3 and
# xb4 on one shared vss strip.
ELEMENT = {
    "xm":   ("pmosHV", 0.5, 40.0,  1,  4.0,  -16.0),
    "xsw":  ("nmosHV", 2.0,  0.45, 1, 47.6,  -17.2),
    "xfv":  ("pmosHV", 0.5, 10.0,  1, 27.0,  -19.5),
    "xdr":  ("pmosHV", 0.5,  0.45, 1, 27.0,  -22.0),
    "xfb":  ("pmosHV", 0.5, 10.0,  1, 27.0,  -25.6),
    "xb12": ("pmosHV", 8.0,  2.0,  2, 26.5,  -32.7),
    "xb34": ("nmosHV", 2.0,  2.0,  2, 26.5,  -36.8),
    "xb5":  ("pmos",   1.0, 40.0,  1, 28.88, -41.5),
}

# capacitor: side in um, origin of its MIM in the xrn frame
ELEMENT_CAPS = {
    "xcda": (8.0,  3.2, -27.0),
    "xcdb": (8.0, 14.8, -27.0),
}

# wells: net, box in the xrn frame, ThickGateOx over it
# The first w box is the shield under both dividers. xb5 is 40 um long, so
# its well gets a second tap strip above it for LU.a.
WELLS = [
    ("w",    2.4,  -28.2,  24.0, -14.88, False),
    ("w",    3.38, -22.62, 45.3, -14.88, True),
    ("b",   26.38, -26.22, 45.6, -24.48, True),
    ("b",   43.3,  -26.27, 45.7, -24.43, True),
    ("t",   25.88, -33.32, 33.9, -28.08, True),
    ("vdd", 28.5,  -42.3,  71.8, -39.9,  False),
    ("vdd", 35.5,  -42.3,  71.8, -38.7,  False),
]

RAIL_Y    = -13.6       # b rail, joined to the vref or fb column
RAIL_X    = -xc(COLUMNS // 2)
D_X       = 27.15       # d bar
D_Y       = -20.75      # d via stack, between xfv and xdr
VREF_X    = 38.0        # vref lane from xfv and xdr to the island tap
VREF_Y    = -21.75
W_X       = 33.0        # w lane from the buffer to the element gates
RELEASE_X = 48.165      # release lane from xsw and xdr
VSS_X     = 27.0        # vss lane from the buffer sinks
VDD_X     = 70.6        # vdd lane from xb5
VBP_X     = 51.0        # vbp lane from xb5
VSS_TOP   = 53.5        # vss from the xsw tap up to the array bus, clear of its stripes
CAP_B_X   = 18.8        # xcdb top plate up to the b rail


def pseudo_resistor(sign):
    """Draws one element; sign -1 draws xrp (gp), +1 xrn (gn)."""
    mirror = sign < 0
    frame = db.DCplxTrans(1, 180, True, 0, 0) if mirror else None

    def at(x, y):
        return sign * x, y

    def part(layer, x1, y1, x2, y2):
        box(layer, x1, y1, x2, y2, frame)

    def path(layer, width, *points):
        wire(layer, width, *[at(*point) for point in points])

    def hop(lower, upper, x, y):
        stack(lower, upper, *at(x, y))

    def strip(x, y1, y2):
        strip_via(sign * x, y1, y2)

    def well_tap(x1, y1, x2, y2, p_type=False):
        tap(sign * x1, y1, sign * x2, y2, p_type)

    strips = {}
    for key, (name, width, length, fingers, x, y) in ELEMENT.items():
        pcell(name, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}, sign * x, y, mirror)
        strips[key] = [x + 0.15 + (length + 0.38) * k for k in range(fingers + 1)]
    for side, x, y in ELEMENT_CAPS.values():
        pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, sign * x, y, mirror)
    for net, x1, y1, x2, y2, thick in WELLS:
        part("nwell", x1, y1, x2, y2)
        if thick:
            part("tgo", x1, y1, x2, y2)
    part("tgo", 25.88, -37.32, 33.9, -33.32)

    # a: xm and the xcda bottom plate onto the drop
    a = strips["xm"][0]
    part("m1", a - 0.08, -17.2, a + 0.08, -16.0)
    strip(a, -17.2, -16.8)
    path("m2", 0.3, (DROP, -17.0), (a, -17.0))
    hop("m2", "m4", DROP, -17.0)
    part("m5", DROP - 0.3, -23.3, 3.0, -22.7)
    cuts("via4", DROP - 0.3, -23.3, DROP + 0.3, -22.7, 0.19, 0.22, 0.06, frame)

    # xsw: bm from xm, b up to the rail, tap on the vss bus of the array
    bm, b = strips["xsw"]
    path("m1", 0.3, (strips["xm"][1], -15.75), (bm, -15.75))
    part("m1", b - 0.08, -15.2, b + 0.08, RAIL_Y + 0.3)
    hop("m1", "m3", b, RAIL_Y)
    well_tap(49.4, -17.2, 50.2, -15.2, p_type=True)
    path("m1", 0.3, (49.8, -16.2), (VSS_TOP, -16.2))
    hop("m1", "m4", VSS_TOP, -16.2)
    path("m4", 0.6, (VSS_TOP, -16.2), (VSS_TOP, BUS["vss_lower"]))
    hop("m3", "m4", VSS_TOP, BUS["vss_lower"])

    # b: rail, xcdb top plate, and the lane down to xfb and the island
    path("m3", 0.6, (RAIL_X, RAIL_Y), (b, RAIL_Y))
    hop("m3", "tm1", CAP_B_X, RAIL_Y)
    part("tm1", CAP_B_X - 1.3, -19.5, CAP_B_X + 1.3, RAIL_Y)
    path("m3", 0.6, (B_X, RAIL_Y), (B_X, RETURN_Y))

    # xfb: gate, drain and well on b
    gate_bar(30.0, 37.34, -26.22, frame)
    part("m1", 37.27, -26.15, 37.61, -25.2)
    well_tap(44.0, -25.65, 45.0, -25.05)
    path("m1", 0.3, (strips["xfb"][1], -25.35), (B_X, -25.35))
    hop("m1", "m3", B_X, -25.35)

    # d: bar, via stack and the plates of both dividers
    # The xcda top plate reaches xcdb's bottom plate through one TopVia1 in
    # the gap between them, outside both MIMs.
    part("m1", D_X - 0.08, -28.45, D_X + 0.08, -19.0)
    hop("m1", "m4", D_X, D_Y)
    part("m5", 23.3, D_Y - 0.3, D_X + 0.3, D_Y + 0.3)
    cuts("via4", D_X - 0.3, D_Y - 0.3, D_X + 0.3, D_Y + 0.3, 0.19, 0.22, 0.06, frame)
    part("tm1", 10.5, -24.3, 13.3, -21.7)
    part("m5", 12.1, -23.5, 14.3, -22.5)
    part("tv1", 12.4, -23.21, 12.82, -22.79)
    gate_bar(26.84, 27.6, -28.52, frame)

    # w: xm and xfv gates, well taps, the lane down to the buffer
    gate_bar(6.6, 31.0, -16.62, frame)
    gate_bar(29.0, 37.34, -18.82, frame)
    well_tap(6.6, -17.8, 7.6, -17.2)
    path("m1", 0.3, (7.1, -16.4), (7.1, -17.5))
    well_tap(30.0, -17.8, 31.0, -17.2)
    path("m1", 0.3, (30.5, -16.4), (30.5, -18.6))
    hop("m1", "m3", W_X, -18.6)
    path("m3", 0.6, (W_X, -18.6), (W_X, -34.2))
    hop("m1", "m3", W_X, -34.2)

    # vref: xdr and xfv, down the lane to the island tap
    path("m1", 0.3, (strips["xdr"][1], VREF_Y), (VREF_X, VREF_Y), (VREF_X, -19.25), (strips["xfv"][1], -19.25))
    hop("m1", "m3", VREF_X, VREF_Y)
    path("m3", 0.6, (VREF_X, VREF_Y), (VREF_X, BASE - 0.9), (19.6, BASE - 0.9))
    hop("m1", "m3", 19.6, BASE - 0.9)

    # release: xsw gate, and xdr gate contacted clear of the d bar
    gate_bar(47.94, 48.39, -17.82, frame)
    path("m1", 0.3, (RELEASE_X, -17.6), (RELEASE_X, -22.4))
    part("poly", 27.34, -22.62, 29.2, -22.18)
    cuts("cont", 28.79, -22.55, 29.09, -22.25, 0.16, 0.21, 0.0, frame)
    part("m1", 28.79, -22.55, 29.09, -22.25)
    path("m1", 0.3, (28.94, -22.4), (RELEASE_X, -22.4))
    hop("m1", "m4", RELEASE_X, -22.4)
    path("m4", 0.6, (RELEASE_X, -22.4), (RELEASE_X, LINES["release"][1]))
    hop("m4", "m5", RELEASE_X, LINES["release"][1])

    # buffer pair: x1 left, t middle, w right
    x1, t, w = strips["xb12"]
    gate_bar(29.22, 31.22, -33.32, frame)
    part("m1", 31.15, -33.25, w + 0.08, -32.95)
    part("m1", w - 0.08, -35.8, w + 0.08, -32.7)
    path("m1", 0.3, (w, -34.2), (W_X, -34.2))
    well_tap(32.4, -31.0, 33.2, -29.6)
    strip(t, -30.5, -30.1)
    hop("m1", "m2", 32.8, -30.3)
    path("m2", 0.3, (t, -30.3), (32.8, -30.3))
    path("m2", 0.3, (t, -30.3), (t, -41.0))
    strip(strips["xb5"][0], -41.2, -40.8)

    # buffer sinks: x1 diode and w, sources on the substrate tap
    gate_bar(26.84, 31.22, -35.62, frame)
    part("m1", x1 - 0.08, -35.8, x1 + 0.08, -32.7)
    part("m1", x1 - 0.08, -35.55, 26.91, -35.25)
    part("m1", t - 0.08, -37.7, t + 0.08, -36.8)
    well_tap(26.5, -38.5, 31.5, -37.7, p_type=True)
    hop("m1", "m4", VSS_X, -38.1)
    path("m4", 0.6, (VSS_X, -38.1), (VSS_X, -65.1))
    hop("m1", "m4", VSS_X, -65.1)

    # xb5: vbp gate, vdd source with the well taps
    gate_bar(VBP_X - 1.0, VBP_X + 1.0, -42.12, frame)
    hop("m1", "m3", VBP_X, -41.9)
    path("m3", 0.6, (VBP_X, -41.9), (VBP_X, LINES["vbp"][1]))
    hop("m3", "m5", VBP_X, LINES["vbp"][1])
    well_tap(VDD_X - 0.4, -41.5, VDD_X + 0.4, -40.5)
    well_tap(36.0, -39.6, VDD_X + 0.4, -39.1)
    part("m1", VDD_X - 0.4, -40.5, VDD_X + 0.4, -39.6)
    path("m1", 0.3, (strips["xb5"][1], -41.0), (VDD_X, -41.0))
    hop("m1", "m3", VDD_X, -41.0)
    path("m3", 0.6, (VDD_X, -41.0), (VDD_X, LINES["vdd"][1]))
    hop("m2", "m3", VDD_X, LINES["vdd"][1])


for sign in (-1, 1):
    pseudo_resistor(sign)

# b rails: gp on the vref column and the vref lane, gn on the fb column
wire("m3", 0.6, (xc(COLUMNS // 2), Y0 - 11.7), (xc(COLUMNS // 2), RAIL_Y))
wire("m3", 0.6, (-VREF_X, VREF_Y), (-VREF_X, RAIL_Y))
wire("m3", 0.6, (xc(COLUMNS // 2 + 1), Y0 - 11.7), (xc(COLUMNS // 2 + 1), RAIL_Y))


# -----------------------------------------------------------------------------
# Input pair
# -----------------------------------------------------------------------------
# Two rows of ten sg13_hv_pmos of 18 fingers, ABAB over BABA, so both devices
# share one centroid and the gn half mirrors the gp half about x = 0. One
# shorted dummy at each row end. The well and the tap ring are the tail.

PAIR_BASE = (-120.0, -94.0)
PAIR_PITCH = 19.44
PAIR_WIDTH = 17.94
PAIR_X = [-96.45 + PAIR_PITCH * index for index in range(10)]
RAILS = {"tail": 3.0, "mirror": 10.0, "stage1": 17.0}
GATE_LINES = ({"gn": 21.5, "gp": 22.9}, {"gp": 21.5, "gn": 22.9})
PAIR_RING = (-106.0, -123.5, 106.0, -68.0)

box("nwell", *PAIR_RING)
box("tgo", PAIR_RING[0] + 0.1, PAIR_RING[1] + 0.1, PAIR_RING[2] - 0.1, PAIR_RING[3] - 0.1)
tap_ring(PAIR_RING[0] + 0.7, PAIR_RING[1] + 0.7, PAIR_RING[2] - 0.7, PAIR_RING[3] - 0.7)

# well tie between the rows
tap(-100.0, -95.9, 100.0, -95.3, p_type=False)
box("m1", -104.6, -95.9, 104.6, -95.3)
tap_ring(PAIR_RING[0] - 3.3, PAIR_RING[1] - 3.3, PAIR_RING[2] + 3.3, PAIR_RING[3] + 3.3, p_type=True)

for row, base in enumerate(PAIR_BASE):
    for net, y in RAILS.items():
        reach = 105.3 if net == "tail" else 100.21
        box("m2", -reach, base + y - 1.5, reach, base + y + 1.5)
    cuts("via1", -105.2, base + 1.6, -104.6, base + 4.4, 0.19, 0.29, 0.06)
    cuts("via1", 104.6, base + 1.6, 105.2, base + 4.4, 0.19, 0.29, 0.06)
    for net, y in GATE_LINES[row].items():
        box("m3", PAIR_X[0], base + y - 0.3, PAIR_X[-1] + PAIR_WIDTH, base + y + 0.3)
        drop = -DROP if net == "gp" else DROP
        cuts("via3", drop - 0.3, base + y - 0.3, drop + 0.3, base + y + 0.3, 0.19, 0.22, 0.06)
    for index, x in enumerate(PAIR_X):
        device = "xm1" if (index + row) % 2 == 0 else "xm2"
        gate, drain = ("gn", "mirror") if device == "xm1" else ("gp", "stage1")
        pcell("pmosHV", {"w": "360u", "l": "0.6u", "ng": "18"}, x, base)
        for k in range(19):
            strip = x + 0.15 + 0.98 * k
            rail = RAILS["tail"] if k % 2 == 0 else RAILS[drain]
            strip_via(strip, base + rail - 1.4, base + rail + 1.4)
        gate_bar(x + 0.34, x + 17.6, base + 20.18)
        middle = x + PAIR_WIDTH / 2
        line = base + GATE_LINES[row][gate]
        wire("m1", 0.3, (middle, base + 20.4), (middle, line))
        stack("m1", "m3", middle, line)
    for x in (-100.21, 97.95):
        pcell("pmosHV", {"w": "40u", "l": "0.6u", "ng": "2"}, x, base)
        for k in range(3):
            strip_via(x + 0.15 + 0.98 * k, base + 1.6, base + 4.4)
        gate_bar(x + 0.34, x + 1.92, base + 20.18)
        box("m1", x + 0.07, base + 20.0, x + 0.23, base + 20.55)
        box("m1", x + 0.07, base + 20.25, x + 0.6, base + 20.55)

# drains gathered over the dummies
for x, net in ((-99.1, "mirror"), (99.1, "stage1")):
    for base in PAIR_BASE:
        stack("m2", "m3", x, base + RAILS[net])
    box("m3", x - 0.3, -135.3, x + 0.3, PAIR_BASE[1] + RAILS[net] + 0.3)


# -----------------------------------------------------------------------------
# Mirror load and second-stage device
# -----------------------------------------------------------------------------
# Fingers of 8u x 80u in two columns with their drains on the centre channel;
# rows alternate xm3 and xm4, then four rows of xm6. A substrate tie runs
# between rows so that no part of the 80 um diffusions is far from a tie.

MIRROR_TOP = -145.0
MIRROR_ROWS = [("xm3", "xm4"), ("xm4", "xm3")] * 5 + [("xm6", "xm6")] * 4
CHANNEL = {"mirror": -1.2, "stage1": 0.0, "out": 1.2}
DRAIN = {"xm3": "mirror", "xm4": "stage1", "xm6": "out"}
GATE = {"xm3": "mirror", "xm4": "mirror", "xm6": "stage1"}
for row, pair in enumerate(MIRROR_ROWS):
    base = MIRROR_TOP - 11.0 * row
    for column, device in enumerate(pair):
        mirror = column == 1
        origin = 83.68 if mirror else -83.68
        sign = -1 if mirror else 1
        pcell("nmos", {"w": "8u", "l": "80u", "ng": "1"}, origin, base, mirror)
        source, drain = origin + sign * 0.15, origin + sign * 80.53
        jog = base + (2.5 if column == 0 else 5.5)
        wire("m1", 0.3, (drain, jog), (CHANNEL[DRAIN[device]], jog))
        cuts("via1", CHANNEL[DRAIN[device]] - 0.15, jog - 0.15, CHANNEL[DRAIN[device]] + 0.15, jog + 0.15, 0.19, 0.22, 0.0)
        wire("m1", 0.3, (source, base + 4.0), (sign * -85.5, base + 4.0))
        tab = (origin + sign * 78.5, origin + sign * 80.34)
        box("poly", min(tab), base - 0.62, max(tab), base - 0.18)
        cuts("cont", min(tab), base - 0.62, max(tab), base - 0.18, 0.16, 0.21, 0.07)
        wire("m1", 0.3, (origin + sign * 78.5, base - 0.47), (CHANNEL[GATE[device]], base - 0.47))
        cuts("via1", CHANNEL[GATE[device]] - 0.15, base - 0.62, CHANNEL[GATE[device]] + 0.15, base - 0.32, 0.19, 0.22, 0.0)
    tap(-85.5, base - 2.2, 85.5, base - 1.6)
MIRROR_BOTTOM = MIRROR_TOP - 11.0 * (len(MIRROR_ROWS) - 1) - 2.2
for x in (-86.0, 85.0):
    box("m1", x, MIRROR_BOTTOM, x + 1.0, MIRROR_TOP + 8.5)
for net, x in CHANNEL.items():
    box("m2", x - 0.3, MIRROR_BOTTOM, x + 0.3, MIRROR_TOP + 9.0)
stack("m2", "m3", CHANNEL["mirror"], -128.0)
box("m2", CHANNEL["mirror"] - 0.3, MIRROR_TOP + 8.7, CHANNEL["mirror"] + 0.3, -128.0)
wire("m3", 0.6, (CHANNEL["mirror"], -128.0), (-140.0, -128.0))
stack("m2", "m3", CHANNEL["stage1"], -131.0)
box("m2", CHANNEL["stage1"] - 0.3, MIRROR_TOP + 8.7, CHANNEL["stage1"] + 0.3, -131.0)
wire("m3", 0.6, (CHANNEL["stage1"], -131.0), (140.0, -131.0))

# stage1 clamp xm8 beside the mirror, source on the vss bar, gate up to hold
CLAMP_X, CLAMP_Y = 87.0, -130.0
HOLD_X = 105.0
pcell("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}, CLAMP_X, CLAMP_Y)
box("m1", 86.0, CLAMP_Y + 0.35, CLAMP_X + 0.23, CLAMP_Y + 0.65)
strip_via(CLAMP_X + 0.66, CLAMP_Y + 0.3, CLAMP_Y + 0.7)
wire("m2", 0.3, (CLAMP_X + 0.66, CLAMP_Y + 0.5), (CLAMP_X + 0.66, -131.0))
stack("m2", "m3", CLAMP_X + 0.66, -131.0)
gate_bar(CLAMP_X + 0.255, CLAMP_X + 0.555, CLAMP_Y + 1.18)
wire("m1", 0.3, (CLAMP_X + 0.405, CLAMP_Y + 1.4), (90.0, CLAMP_Y + 1.4))
stack("m1", "m5", 90.0, CLAMP_Y + 1.4)
wire("m5", 0.6, (90.0, CLAMP_Y + 1.4), (HOLD_X, CLAMP_Y + 1.4), (HOLD_X, -60.0))


# -----------------------------------------------------------------------------
# Tail source and second-stage load
# -----------------------------------------------------------------------------

LOAD_X, LOAD_Y = -150.0, -160.0
pcell("pmos", {"w": "50u", "l": "2u", "ng": "5"}, LOAD_X, LOAD_Y)
pcell("pmos", {"w": "20u", "l": "2u", "ng": "2"}, LOAD_X + 15.0, LOAD_Y)
box("nwell", LOAD_X - 1.0, LOAD_Y - 2.6, LOAD_X + 21.0, LOAD_Y + 11.2)
tap(LOAD_X, LOAD_Y - 2.0, LOAD_X + 20.06, LOAD_Y - 1.2, p_type=False)
label("vdd", "m1", LOAD_X + 10.0, LOAD_Y - 1.6)
gate_bar(LOAD_X + 0.34, LOAD_X + 15.0 + 4.72, LOAD_Y + 10.18)
label("vbp", "m1", LOAD_X + 10.0, LOAD_Y + 10.4)
box("m2", LOAD_X, LOAD_Y + 4.0, LOAD_X + 12.2, LOAD_Y + 6.0)
box("m2", LOAD_X + 15.0, LOAD_Y + 7.0, LOAD_X + 20.06, LOAD_Y + 9.0)
for x, count in ((LOAD_X, 6), (LOAD_X + 15.0, 3)):
    for k in range(count):
        strip = x + 0.15 + 2.38 * k
        if k % 2 == 0:
            box("m1", strip - 0.08, LOAD_Y - 1.2, strip + 0.08, LOAD_Y)
        else:
            y = 5.0 if x == LOAD_X else 8.0
            strip_via(strip, LOAD_Y + y - 0.9, LOAD_Y + y + 0.9)

# tail from the pair's tap ring
wire("m2", 0.6, (-105.0, -117.0), (-128.0, -117.0), (-128.0, -156.0), (LOAD_X + 6.0, -156.0), (LOAD_X + 6.0, LOAD_Y + 5.0))

# xm7 drain to the out channel
stack("m2", "m4", LOAD_X + 17.5, LOAD_Y + 8.0)
wire("m4", 0.6, (LOAD_X + 17.5, LOAD_Y + 8.0), (LOAD_X + 17.5, -170.0), (CHANNEL["out"], -170.0))
stack("m2", "m4", CHANNEL["out"], -170.0)


# -----------------------------------------------------------------------------
# Compensation and neutralisation capacitors
# -----------------------------------------------------------------------------

for sign, net in ((-1, "gp"), (1, "gn")):
    line = PAIR_BASE[0] + GATE_LINES[0][net]
    left = -135.0 if sign < 0 else 115.0
    pcell("cmim", {"w": "20u", "l": "20u"}, left, -110.0)
    stack("m3", "m4", sign * 95.5, line)
    wire("m4", 0.6, (sign * 95.5, line), (sign * 125.0, line))
    cuts("via4", sign * 125.0 - 0.3, line - 0.3, sign * 125.0 + 0.3, line + 0.3, 0.19, 0.22, 0.06)
    box("tm1", sign * 134.0, -101.0, sign * 141.3, -99.0)
    stack("m3", "tm1", sign * 140.0, -100.0)
    end = -128.0 if sign < 0 else -131.0
    wire("m3", 0.6, (sign * 140.0, -100.0), (sign * 140.0, end))

# Miller pair, zero to out
CAP_X = 160.0
pcell("cmim", {"w": "52.3u", "l": "52.3u"}, CAP_X, -212.3)
pcell("cmim", {"w": "52.3u", "l": "52.3u"}, CAP_X, -272.0)
box("m5", CAP_X + 15.0, -219.2, CAP_X + 35.0, -212.8)
box("tm1", CAP_X + 15.0, -225.0, CAP_X + 35.0, -205.0)
stack("m2", "m4", CHANNEL["out"], MIRROR_BOTTOM + 1.0)
wire("m4", 0.6, (CHANNEL["out"], MIRROR_BOTTOM + 1.0), (CAP_X + 26.0, MIRROR_BOTTOM + 1.0), (CAP_X + 26.0, -270.0))
cuts("via4", CAP_X + 25.7, -270.3, CAP_X + 26.3, -269.7, 0.19, 0.22, 0.06)

# zero resistor
RZ_X, RZ_Y = 150.0, -250.0
pcell("rppd", {"w": "0.5u", "l": "96u", "b": "0"}, RZ_X, RZ_Y)
wire("m3", 0.6, (140.0, -131.0), (RZ_X + 0.25, -131.0), (RZ_X + 0.25, RZ_Y + 96.28))
stack("m1", "m3", RZ_X + 0.25, RZ_Y + 96.28)
wire("m1", 0.3, (RZ_X + 0.25, RZ_Y - 0.28), (153.0, RZ_Y - 0.28))
stack("m1", "tm1", 153.0, RZ_Y - 0.28)
box("tm1", 153.0, RZ_Y - 1.28, CAP_X + 1.0, RZ_Y + 0.72)
label("out", "m4", CAP_X + 26.0, -275.0)


# -----------------------------------------------------------------------------
# Element bias, output switch and shared lines
# -----------------------------------------------------------------------------

# vbp from the load gate
stack("m1", "m5", -146.0, -147.5)
wire("m1", 0.3, (-146.0, LOAD_Y + 10.4), (-146.0, -147.5))

# xeb, drain on the left, across the gap between island and pair
EB_Y = -57.0
restore_device("xeb", 100.34, EB_Y, True)
box("nwell", -116.0, -61.0, 101.0, -54.1)
tap(-100.0, -55.2, 100.0, -54.4, p_type=False)
box("m1", 100.11, EB_Y, 100.27, -54.4)
box("m1", 99.5, -55.2, 100.27, -54.4)
box("poly", 98.5, EB_Y - 0.62, 99.66, EB_Y - 0.18)
cuts("cont", 98.5, EB_Y - 0.62, 99.66, EB_Y - 0.18, 0.16, 0.21, 0.07)
box("m1", 98.5, EB_Y - 0.62, 99.66, EB_Y - 0.32)
stack("m1", "m5", 99.08, LINES["vbp"][1])
wire("m5", 0.6, (99.08, LINES["vbp"][1]), (-146.0, LINES["vbp"][1]), (-146.0, -147.5))
label("vbp", "m5", 0.0, LINES["vbp"][1])

# element bias switches
EP_X, ED_X, SWITCH_Y = -113.0, -125.0, -59.0
BIAS_RELEASE_X = -110.0
restore_device("xep", EP_X, SWITCH_Y)
restore_device("xed", ED_X, SWITCH_Y)
tap(ED_X, SWITCH_Y - 2.5, ED_X + 1.18, SWITCH_Y - 1.7)
box("m1", ED_X + 0.07, SWITCH_Y - 1.7, ED_X + 0.23, SWITCH_Y)
wire("m1", 0.3, (ED_X + 0.59, SWITCH_Y - 2.1), (ED_X + 0.59, -65.1), (PAIR_RING[0] - 3.0, -65.1))
for key, x in (("xep", EP_X), ("xed", ED_X)):
    length = RESTORE[key][2]
    gate_bar(x + 0.34, x + 0.34 + length, SWITCH_Y + 0.68)
    wire("m1", 0.3, (x + 0.34 + length / 2, SWITCH_Y + 0.9), (x + 0.34 + length / 2, -56.0))
    stack("m1", "m3", x + 0.34 + length / 2, -56.0)
    strip_via(x + 0.53 + length, SWITCH_Y + 0.05, SWITCH_Y + 0.45)
    wire("m2", 0.3, (x + 0.53 + length, SWITCH_Y + 0.25), (x + 0.53 + length, VG_Y))
ED_GATE = ED_X + 0.34 + RESTORE["xed"][2] / 2
wire("m2", 0.3, (ED_X + 0.53 + RESTORE["xed"][2], VG_Y), (7.5, VG_Y))
wire("m1", 0.3, (EP_X + 0.15, SWITCH_Y), (EP_X + 0.15, VR_Y))
stack("m1", "m3", EP_X + 0.15, VR_Y)
wire("m1", 0.3, (-100.19, EB_Y), (-100.19, VR_Y))
stack("m1", "m3", -100.19, VR_Y)
wire("m3", 0.6, (-7.5, REPLICA - 1.3), (-7.5, VR_Y), (EP_X + 0.15, VR_Y))

# release: xep and xed gates, then both xdr
wire("m3", 0.6, (ED_GATE, -56.0), (BIAS_RELEASE_X, -56.0), (BIAS_RELEASE_X, LINES["release"][1]))
stack("m3", "m5", BIAS_RELEASE_X, LINES["release"][1])
wire("m5", 0.6, (BIAS_RELEASE_X, LINES["release"][1]), (RELEASE_X, LINES["release"][1]))
label("release", "m5", 0.0, LINES["release"][1])

# output switch, outside the island
restore_device("xso", SO_X, SO_Y)
gate_bar(SO_X + 0.255, SO_X + 0.555, SO_Y + 2.18)
wire("m1", 0.3, (SO_X + 0.405, SO_Y + 2.4), (SO_X + 0.405, -55.5))
stack("m1", "m5", SO_X + 0.405, -55.5)
wire("m5", 0.6, (SO_X + 0.405, -55.5), (SO_X + 0.405, LINES["hold"][1]))
wire("m5", 0.6, (-18.5, LINES["hold"][1]), (SO_X + 0.405, LINES["hold"][1]))
label("hold", "m5", 0.0, LINES["hold"][1])
strip_via(SO_X + 0.15, SO_Y + 0.3, SO_Y + 1.7)
stack("m1", "m2", 19.6, BASE - 0.9)
wire("m2", 0.3, (19.6, BASE - 0.9), (SO_X - 1.0, BASE - 0.9), (SO_X - 1.0, SO_Y + 1.0), (SO_X + 0.15, SO_Y + 1.0))
strip_via(SO_X + 0.66, SO_Y + 0.3, SO_Y + 1.7)
wire("m2", 0.3, (SO_X + 0.66, SO_Y + 1.0), (SO_X + 0.66, -61.0), (110.5, -61.0))
stack("m2", "m5", 110.5, -61.0)
wire("m5", 0.6, (110.5, -61.0), (110.5, MIRROR_BOTTOM + 1.0))
stack("m4", "m5", 110.5, MIRROR_BOTTOM + 1.0)


# -----------------------------------------------------------------------------
# Supplies
# -----------------------------------------------------------------------------

# vdd: load tap, xeb well tap, both elements and the island ring
box("m1", LOAD_X - 2.3, LOAD_Y - 1.9, LOAD_X, LOAD_Y - 1.3)
stack("m1", "m2", -152.0, LOAD_Y - 1.6)
wire("m2", 0.6, (-152.0, LOAD_Y - 1.6), (-152.0, LINES["vdd"][1]), (VDD_X, LINES["vdd"][1]))
cuts("via1", -99.8, -55.1, -99.2, -54.5, 0.19, 0.22, 0.06)
box("m1", -10.3, -54.4, -9.7, -50.7)

# vss: array ring, pair guard ring and mirror ties
stack("m3", "m4", 93.0, BUS["vss_lower"])
wire("m4", 0.6, (93.0, BUS["vss_lower"]), (93.0, -65.1))
stack("m1", "m4", 93.0, -65.1)
for x in (-85.5, 85.5):
    box("m1", x - 0.5, MIRROR_TOP + 8.0, x + 0.5, PAIR_RING[1] - 2.5)
label("vss", "m1", 0.0, PAIR_RING[1] - 3.0)
label("vref", "m3", xc(COLUMNS // 2), Y0 - 11.7)
label("fb", "m3", xc(COLUMNS // 2 + 1), Y0 - 11.7)
label("vdd", "m2", 0.0, LINES["vdd"][1])

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
