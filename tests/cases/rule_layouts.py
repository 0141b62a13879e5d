# =============================================================================
# rule_layouts.py  Writes small GDS layouts for the rule checks
# =============================================================================

import klayout.db as db

DBU = 0.001

# Layer numbers are typed here again, apart from the checker, so that a wrong
# layer in layout/check_rules.py fails these tests.
ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
NBULAY      = (32, 0)
PWELL_BLOCK = (46, 21)
TEXT        = (63, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL1   = (126, 0)
TOPMETAL2   = (134, 0)
VIA1        = (19, 0)
VIA2        = (29, 0)
VIA3        = (49, 0)
VIA4        = (66, 0)
TOPVIA1     = (125, 0)
TOPVIA2     = (133, 0)

# each via with the metal below and above it
VIA_METALS = {
    VIA1: (METAL1, METAL2), VIA2: (METAL2, METAL3), VIA3: (METAL3, METAL4),
    VIA4: (METAL4, METAL5), TOPVIA1: (METAL5, TOPMETAL1), TOPVIA2: (TOPMETAL1, TOPMETAL2),
}


# =============================================================================
# Shapes, in um
# =============================================================================

def rectangle(layer, left, bottom, right, top):
    return [(layer, left, bottom, right, top)]


def tie(left, bottom, width=1.0, height=1.0, contact=True):
    """Substrate tie: pSD-covered Activ with one contact."""
    shapes = rectangle(ACTIV, left, bottom, left + width, bottom + height)
    shapes += rectangle(PSD, left - 0.1, bottom - 0.1, left + width + 0.1, bottom + height + 0.1)
    if contact:
        x, y = left + width / 2, bottom + height / 2
        shapes += rectangle(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    return shapes


def nplus(left, bottom, width=2.0, height=2.0):
    return rectangle(ACTIV, left, bottom, left + width, bottom + height)


def via(layer, x, y, size=0.5, below=(0.0, 0.0), above=(0.0, 0.0)):
    """A via `size` square at (x, y) with a metal pad of its own size below and above.

    below, above: how far each pad is moved, right and up, off the via.
    """
    lower, upper = VIA_METALS[layer]
    shapes = rectangle(layer, x, y, x + size, y + size)
    for metal, (dx, dy) in ((lower, below), (upper, above)):
        shapes += rectangle(metal, x + dx, y + dy, x + dx + size, y + dy + size)
    return shapes


def line_pair(layer, width, space, run, neighbour, x=0.0, y=0.0):
    """A line `width` wide and a neighbour `neighbour` wide beside it, facing over `run`.

    The wide line is 4 um longer than the run, so the run is set by the neighbour.
    """
    shapes = rectangle(layer, x, y, x + run + 4.0, y + width)
    shapes += rectangle(layer, x + 2.0, y + width + space, x + 2.0 + run, y + width + space + neighbour)
    return shapes


# =============================================================================
# Layouts
# =============================================================================

def clean():
    """Every rule met, most of them at their limit."""
    shapes = tie(0.0, 0.0)
    shapes += nplus(10.0, 0.0)
    shapes += nplus(20.0, 0.0, 1.0, 1.0)
    shapes += rectangle(NWELL, 30.0, -20.0, 80.0, 20.0)
    shapes += nplus(60.0, 0.0)
    shapes += line_pair(METAL1, 1.0, 0.22, 5.0, 0.16, y=30.0)
    shapes += line_pair(METAL2, 1.0, 0.24, 5.0, 0.20, y=40.0)
    shapes += line_pair(METAL3, 0.39, 0.21, 5.0, 0.20, y=50.0)
    shapes += line_pair(METAL4, 12.0, 0.60, 12.0, 12.0, y=60.0)
    shapes += line_pair(METAL5, 1.0, 0.24, 5.0, 0.20, y=90.0)
    shapes += line_pair(TOPMETAL2, 6.0, 5.0, 60.0, 2.0, y=100.0)
    # vias whose edges lie on their pads' edges, and one under two abutting
    # pads of each metal
    for index, layer in enumerate(VIA_METALS):
        shapes += via(layer, 10.0 * index, 200.0)
        lower, upper = VIA_METALS[layer]
        shapes += rectangle(layer, 10.0 * index, 210.0, 10.0 * index + 1.0, 211.0)
        for metal in (lower, upper):
            shapes += rectangle(metal, 10.0 * index, 210.0, 10.0 * index + 0.5, 211.0)
            shapes += rectangle(metal, 10.0 * index + 0.5, 210.0, 10.0 * index + 1.0, 211.0)
    return shapes


def far_nplus(distance):
    """A 2 um N+ square whose near edge is `distance` right of a tie."""
    return tie(0.0, 0.0, 1.0, 2.0) + nplus(1.0 + distance, 0.0) + line_pair(METAL1, 1.0, 0.22, 5.0, 0.16, y=30.0)


def write(path, shapes, name="sasexg_rules", placed=(), other_tops=()):
    """Writes a GDS with `shapes` in cell `name`.

    placed: (cell name, shapes, origins) for child cells instanced in the top.
    other_tops: names of further, empty top cells.
    """
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    _insert(layout, top, shapes)

    for child_name, child_shapes, origins in placed:
        child = layout.create_cell(child_name)
        _insert(layout, child, child_shapes)
        for x, y in origins:
            top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(round(x / DBU), round(y / DBU)))))

    for other in other_tops:
        cell = layout.create_cell(other)
        _insert(layout, cell, rectangle(TEXT, 0.0, 0.0, 1.0, 1.0))

    layout.write(str(path))
    return path


def _insert(layout, cell, shapes):
    for (layer, datatype), left, bottom, right, top in shapes:
        box = db.Box(round(left / DBU), round(bottom / DBU), round(right / DBU), round(top / DBU))
        cell.shapes(layout.layer(layer, datatype)).insert(box)
