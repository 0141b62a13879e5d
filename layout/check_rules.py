#!/usr/bin/env python3
# =============================================================================
# check_rules.py  Substrate tie distance, wide-metal spacing and vias in metal
# =============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db

# =============================================================================
# Layers and rules
# =============================================================================

ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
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

TIE_REACH = 20.0
DISK_VERTICES = 128

# Lines wider than `width` keep `space` to their neighbours wherever the
# parallel run is longer than `run`. Dimensions in um.
WIDE_RULES = [
    # name                      layer      space  width  run   exempt
    ("space_wide_metal1",       METAL1,    0.22,  0.30,  1.0,  None),
    ("space_wide_metal2",       METAL2,    0.24,  0.39,  1.0,  None),
    ("space_wide_metal3",       METAL3,    0.24,  0.39,  1.0,  None),
    ("space_wide_metal4",       METAL4,    0.24,  0.39,  1.0,  None),
    ("space_wide_metal5",       METAL5,    0.24,  0.39,  1.0,  None),
    ("space_wide_10um_metal1",  METAL1,    0.60,  10.0,  10.0, None),
    ("space_wide_10um_metal2",  METAL2,    0.60,  10.0,  10.0, None),
    ("space_wide_10um_metal3",  METAL3,    0.60,  10.0,  10.0, None),
    ("space_wide_10um_metal4",  METAL4,    0.60,  10.0,  10.0, None),
    ("space_wide_10um_metal5",  METAL5,    0.60,  10.0,  10.0, None),
    ("space_wide_topmetal2",    TOPMETAL2, 5.00,  5.0,   50.0, IND),
]

# Each via lies wholly inside the metal below and the metal above it. The
# kit's enclosure rules (V1.c to V4.c on the metal below, TV1.c, TV1.d,
# TV2.c and TV2.d on both) measure only the via edges that lie inside the
# metal, so a via partly or wholly outside it passes them; the metal above
# Via1 to Via4 has no enclosure rule in the deck.
VIA_RULES = [
    # name                      via        metal
    ("via1_outside_metal1",     VIA1,      METAL1),
    ("via1_outside_metal2",     VIA1,      METAL2),
    ("via2_outside_metal2",     VIA2,      METAL2),
    ("via2_outside_metal3",     VIA2,      METAL3),
    ("via3_outside_metal3",     VIA3,      METAL3),
    ("via3_outside_metal4",     VIA3,      METAL4),
    ("via4_outside_metal4",     VIA4,      METAL4),
    ("via4_outside_metal5",     VIA4,      METAL5),
    ("topvia1_outside_metal5",  TOPVIA1,   METAL5),
    ("topvia1_outside_topmetal1", TOPVIA1, TOPMETAL1),
    ("topvia2_outside_topmetal1", TOPVIA2, TOPMETAL1),
    ("topvia2_outside_topmetal2", TOPVIA2, TOPMETAL2),
]

READ_LAYERS = sorted({ACTIV, CONT, NSD_BLOCK, PSD, IND, NWELL, PWELL_BLOCK}
                     | {rule[1] for rule in WIDE_RULES}
                     | {rule[1] for rule in VIA_RULES} | {rule[2] for rule in VIA_RULES})

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    """A layout that cannot be measured."""


# =============================================================================
# Reading
# =============================================================================

def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            head = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutError(f"{path}: cannot be read ({error.strerror})") from error
    if not head:
        raise LayoutError(f"{path}: file is empty")
    if head != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS file")

    # The reader writes its warnings to standard output, so they are sent to
    # standard error to keep the result lines alone on standard output.
    layout = db.Layout()
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from error
    finally:
        os.dup2(saved, 1)
        os.close(saved)

    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path}: {len(tops)} top cells ({names}), name one")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {cell_name}")
    return layout, cell


def flat_layers(layout, cell):
    regions = {}
    for layer, datatype in READ_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[(layer, datatype)] = db.Region()
        else:
            regions[(layer, datatype)] = db.Region(cell.begin_shapes_rec(index))
    if all(region.is_empty() for region in regions.values()):
        raise LayoutError(f"cell {cell.name} holds none of the layers this check reads")
    return regions


# =============================================================================
# LU.b substrate tie distance
# =============================================================================

def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * step / DISK_VERTICES)),
                       round(radius * math.sin(2 * math.pi * step / DISK_VERTICES)))
              for step in range(DISK_VERTICES)]
    return db.Polygon(points)


def tie_distance(regions, dbu):
    """Returns the N+ shapes and area that lie beyond TIE_REACH of every tie."""
    activ = regions[ACTIV]
    not_pwell = regions[NWELL] + regions[PWELL_BLOCK]

    # N+ active and ties in p-well
    nplus = (activ - regions[PSD] - regions[NSD_BLOCK] - not_pwell).merged()
    ties = ((activ & regions[PSD]) - not_pwell).merged()
    ties = ties.overlapping(regions[CONT])

    # Plain sizing grows square corners that reach 28 um diagonally, so the ties
    # are swept by a polygon disk instead. Its vertices sit on the 20 um circle,
    # so the reach falls short by at most 6 nm and errs toward flagging.
    reach = ties.minkowski_sum(disk(TIE_REACH / dbu)).merged()
    far = nplus - reach

    shapes = nplus.overlapping(far).count()
    area = far.area() * dbu * dbu
    return shapes, area


# =============================================================================
# Wide-line spacing
# =============================================================================

def wide_space(regions, dbu, layer, space, width, run, exempt):
    """Returns the number of spaces below `space` beside lines wider than `width`."""
    metal = regions[layer].merged()
    lines = metal - regions[exempt] if exempt else metal
    half = round(width / dbu / 2)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return 0

    # Shielding is turned off because the wide lines are also in the metal
    # layer, and their coincident edges would hide every gap between two wide
    # lines. Such a gap is then found from both sides, so the markers are
    # merged and each merged marker counts once.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian,
                                   None, round(run / dbu) + 1, None, False)
    markers = db.Region()
    for pair in pairs.each():
        markers.insert(pair.polygon(1))
    return markers.merged().count()


# =============================================================================
# Vias in metal
# =============================================================================

def via_outside(regions, via, metal):
    """Returns the number of via shapes not wholly inside `metal`."""
    # Each via shape is judged alone, so that abutting vias count apart; the
    # metal is merged, so that a via under two touching metal shapes is inside.
    vias = regions[via].dup()
    vias.merged_semantics = False
    outside = regions[via].merged() - regions[metal].merged()
    return vias.overlapping(outside).count()


# =============================================================================
# Report
# =============================================================================

def measure(layout, cell):
    regions = flat_layers(layout, cell)
    dbu = layout.dbu

    shapes, area = tie_distance(regions, dbu)
    results = [("lu_b_far_shapes", shapes), ("lu_b_far_area_um2", area)]
    for name, layer, space, width, run, exempt in WIDE_RULES:
        results.append((name, wide_space(regions, dbu, layer, space, width, run, exempt)))
    for name, via, metal in VIA_RULES:
        results.append((name, via_outside(regions, via, metal)))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b tie distance, wide-metal spacing and vias outside metal of a GDS")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", nargs="?", help="top cell (default: the single top cell)")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.cell)
        results = measure(layout, cell)
    except LayoutError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        print("RULES FAIL")
        return 2

    for name, value in results:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    passed = all(value == 0 for _, value in results)
    print("RULES PASS" if passed else "RULES FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
