# =============================================================================
# test_rules.py  Known-answer tests of the layout rule checks
# =============================================================================

import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "check_rules.py"
sys.path.insert(0, str(CASES))

import rule_layouts as layouts  # noqa: E402
from rule_layouts import (IND, METAL1, METAL2, METAL3, METAL4, METAL5, NBULAY,  # noqa: E402
                          NSD_BLOCK, NWELL, PWELL_BLOCK, TEXT, TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2,
                          VIA1, VIA2, VIA3, VIA4, line_pair, nplus, rectangle, tie, via)

NAMES = [
    "lu_b_far_shapes", "lu_b_far_area_um2",
    "space_wide_metal1", "space_wide_metal2", "space_wide_metal3", "space_wide_metal4", "space_wide_metal5",
    "space_wide_10um_metal1", "space_wide_10um_metal2", "space_wide_10um_metal3", "space_wide_10um_metal4",
    "space_wide_10um_metal5", "space_wide_topmetal2",
    "via1_outside_metal1", "via1_outside_metal2", "via2_outside_metal2", "via2_outside_metal3",
    "via3_outside_metal3", "via3_outside_metal4", "via4_outside_metal4", "via4_outside_metal5",
    "topvia1_outside_metal5", "topvia1_outside_topmetal1", "topvia2_outside_topmetal1",
    "topvia2_outside_topmetal2",
]


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], cwd=ROOT, capture_output=True, text=True)


def figures(text):
    lines = text.splitlines()
    values = {name.strip(): float(value) for name, _, value in (line.partition("=") for line in lines[:-1])}
    return values, lines[-1]


def check(tmp_path, shapes, *options, **write_options):
    path = layouts.write(tmp_path / "case.gds", shapes, **write_options)
    result = run(path, *options)
    values, verdict = figures(result.stdout)
    assert list(values) == NAMES, result.stdout + result.stderr
    assert verdict == ("RULES PASS" if result.returncode == 0 else "RULES FAIL")
    return values, result.returncode


def assert_only(values, expected):
    for name in NAMES:
        assert values[name] == pytest.approx(expected.get(name, 0), abs=1e-6), name


# clean layout

def test_clean_layout_passes(tmp_path):
    values, code = check(tmp_path, layouts.clean())
    assert code == 0
    assert_only(values, {})


def test_named_top_cell_among_several(tmp_path):
    values, code = check(tmp_path, layouts.clean(), "sasexg_rules", other_tops=["spare"])
    assert code == 0
    assert_only(values, {})


# LU.b substrate tie distance

def test_nplus_25um_from_tie_fails(tmp_path):
    values, code = check(tmp_path, layouts.far_nplus(25.0))
    assert code == 1
    assert_only(values, {"lu_b_far_shapes": 1, "lu_b_far_area_um2": 4.0})


# the N+ square is 2 um wide, so its far edge is 2 um beyond `distance`
@pytest.mark.parametrize("distance, shapes, area", [(18.0, 0, 0.0), (18.01, 1, 0.02), (19.0, 1, 2.0)])
def test_tie_distance_limit(tmp_path, distance, shapes, area):
    values, _ = check(tmp_path, layouts.far_nplus(distance))
    assert_only(values, {"lu_b_far_shapes": shapes, "lu_b_far_area_um2": area})


def test_only_far_part_of_nplus_counts(tmp_path):
    # the tie spans the strip, so the 20 um reach ends in a straight line at x = 21
    shapes = tie(0.0, 0.0, 1.0, 10.0) + nplus(16.0, 4.0, 10.0, 2.0)
    values, _ = check(tmp_path, shapes)
    assert_only(values, {"lu_b_far_shapes": 1, "lu_b_far_area_um2": 10.0})


def test_diagonal_reach_is_round(tmp_path):
    # 15 um right and 15 um up is 21.2 um away, beyond a square reach of 20 um
    values, _ = check(tmp_path, tie(0.0, 0.0) + nplus(16.0, 16.0, 1.0, 1.0))
    assert_only(values, {"lu_b_far_shapes": 1, "lu_b_far_area_um2": 1.0})


@pytest.mark.parametrize("case, far", [
    ("inside_nwell", False),
    ("under_pwell_block", False),
    ("under_nsd_block", False),
    ("isolated_pwell", True),
    ("tie_without_contact", True),
    ("tie_inside_nwell", True),
])
def test_well_cases(tmp_path, case, far):
    shapes = {
        "inside_nwell": tie(0.0, 0.0) + nplus(40.0, 0.0) + rectangle(NWELL, 35.0, -5.0, 50.0, 5.0),
        "under_pwell_block": tie(0.0, 0.0) + nplus(40.0, 0.0) + rectangle(PWELL_BLOCK, 39.0, -1.0, 43.0, 3.0),
        "under_nsd_block": tie(0.0, 0.0) + nplus(40.0, 0.0) + rectangle(NSD_BLOCK, 39.0, -1.0, 43.0, 3.0),
        "isolated_pwell": (tie(0.0, 0.0) + nplus(40.0, 0.0) + rectangle(NBULAY, 34.0, -6.0, 48.0, 8.0)
                           + rectangle(NWELL, 33.0, -7.0, 49.0, -5.0) + rectangle(NWELL, 33.0, 7.0, 49.0, 9.0)
                           + rectangle(NWELL, 33.0, -5.0, 35.0, 7.0) + rectangle(NWELL, 47.0, -5.0, 49.0, 7.0)),
        "tie_without_contact": tie(0.0, 0.0, contact=False) + nplus(10.0, 0.0),
        "tie_inside_nwell": tie(0.0, 0.0) + nplus(10.0, 0.0) + rectangle(NWELL, -1.0, -1.0, 2.0, 2.0),
    }[case]
    values, code = check(tmp_path, shapes)
    assert code == (1 if far else 0)
    assert_only(values, {"lu_b_far_shapes": 1, "lu_b_far_area_um2": 4.0} if far else {})


@pytest.mark.parametrize("origins, far", [([(0.0, 0.0)], True), ([(0.0, 0.0), (45.0, 0.0)], False)])
def test_ties_in_placed_cells(tmp_path, origins, far):
    placed = [("substrate_tie", tie(0.0, 0.0, 1.0, 2.0), origins)]
    values, _ = check(tmp_path, nplus(30.0, 0.0), placed=placed)
    assert_only(values, {"lu_b_far_shapes": 1, "lu_b_far_area_um2": 4.0} if far else {})


# wide-line spacing

@pytest.mark.parametrize("layer, width, space, run, neighbour, name", [
    (METAL1, 1.0, 0.20, 2.0, 0.16, "space_wide_metal1"),
    (METAL2, 1.0, 0.23, 2.0, 0.20, "space_wide_metal2"),
    (METAL3, 1.0, 0.23, 2.0, 0.20, "space_wide_metal3"),
    (METAL4, 1.0, 0.23, 2.0, 0.20, "space_wide_metal4"),
    (METAL5, 1.0, 0.23, 2.0, 0.20, "space_wide_metal5"),
    (METAL1, 12.0, 0.50, 12.0, 12.0, "space_wide_10um_metal1"),
    (METAL2, 12.0, 0.50, 12.0, 12.0, "space_wide_10um_metal2"),
    (METAL5, 12.0, 0.50, 12.0, 12.0, "space_wide_10um_metal5"),
    (TOPMETAL2, 6.0, 4.0, 60.0, 2.0, "space_wide_topmetal2"),
])
def test_wide_line_too_close(tmp_path, layer, width, space, run, neighbour, name):
    values, code = check(tmp_path, layouts.clean() + line_pair(layer, width, space, run, neighbour, y=-200.0))
    assert code == 1
    assert_only(values, {name: 1})


@pytest.mark.parametrize("layer, width, space, run, neighbour, name, count", [
    (METAL1, 0.29, 0.20, 2.0, 0.16, "space_wide_metal1", 0),
    (METAL1, 0.30, 0.20, 2.0, 0.16, "space_wide_metal1", 0),
    (METAL1, 0.31, 0.20, 2.0, 0.16, "space_wide_metal1", 1),
    (METAL1, 1.0, 0.20, 1.0, 0.16, "space_wide_metal1", 0),
    (METAL1, 1.0, 0.20, 0.5, 0.16, "space_wide_metal1", 0),
    (METAL1, 1.0, 0.20, 1.01, 0.16, "space_wide_metal1", 1),
    (METAL1, 1.0, 0.22, 2.0, 0.16, "space_wide_metal1", 0),
    (METAL1, 1.0, 0.219, 2.0, 0.16, "space_wide_metal1", 1),
    (METAL3, 0.39, 0.23, 2.0, 0.20, "space_wide_metal3", 0),
    (METAL3, 0.40, 0.23, 2.0, 0.20, "space_wide_metal3", 1),
    (METAL3, 1.0, 0.23, 1.0, 0.20, "space_wide_metal3", 0),
    (METAL3, 1.0, 0.24, 2.0, 0.20, "space_wide_metal3", 0),
    (METAL2, 10.0, 0.50, 12.0, 1.0, "space_wide_10um_metal2", 0),
    (METAL2, 10.01, 0.50, 12.0, 1.0, "space_wide_10um_metal2", 1),
    (METAL2, 12.0, 0.50, 10.0, 12.0, "space_wide_10um_metal2", 0),
    (METAL2, 12.0, 0.50, 10.01, 12.0, "space_wide_10um_metal2", 1),
    (METAL2, 12.0, 0.60, 12.0, 12.0, "space_wide_10um_metal2", 0),
    (TOPMETAL2, 5.0, 4.0, 60.0, 2.0, "space_wide_topmetal2", 0),
    (TOPMETAL2, 5.01, 4.0, 60.0, 2.0, "space_wide_topmetal2", 1),
    (TOPMETAL2, 6.0, 4.0, 50.0, 2.0, "space_wide_topmetal2", 0),
    (TOPMETAL2, 6.0, 4.0, 50.01, 2.0, "space_wide_topmetal2", 1),
    (TOPMETAL2, 6.0, 5.0, 60.0, 2.0, "space_wide_topmetal2", 0),
])
def test_wide_line_thresholds(tmp_path, layer, width, space, run, neighbour, name, count):
    values, _ = check(tmp_path, layouts.clean() + line_pair(layer, width, space, run, neighbour, y=-200.0))
    assert_only(values, {name: count})


def test_each_gap_counts_once(tmp_path):
    shapes = layouts.clean()
    shapes += line_pair(METAL4, 1.0, 0.20, 2.0, 1.0, y=-200.0)
    shapes += line_pair(METAL4, 1.0, 0.20, 2.0, 0.20, y=-210.0)
    # a wide line with a close neighbour on each side
    shapes += line_pair(METAL4, 1.0, 0.20, 2.0, 0.20, y=-220.0)
    shapes += rectangle(METAL4, 2.0, -220.4, 4.0, -220.2)
    values, _ = check(tmp_path, shapes)
    assert_only(values, {"space_wide_metal4": 4})


def test_topmetal2_in_inductor_is_exempt(tmp_path):
    shapes = layouts.clean() + line_pair(TOPMETAL2, 6.0, 4.0, 60.0, 2.0, y=-200.0)
    shapes += rectangle(IND, -5.0, -210.0, 70.0, -180.0)
    values, code = check(tmp_path, shapes)
    assert code == 0
    assert_only(values, {})


# vias in metal

VIAS = [
    (VIA1, "via1_outside_metal1", "via1_outside_metal2"),
    (VIA2, "via2_outside_metal2", "via2_outside_metal3"),
    (VIA3, "via3_outside_metal3", "via3_outside_metal4"),
    (VIA4, "via4_outside_metal4", "via4_outside_metal5"),
    (TOPVIA1, "topvia1_outside_metal5", "topvia1_outside_topmetal1"),
    (TOPVIA2, "topvia2_outside_topmetal1", "topvia2_outside_topmetal2"),
]


@pytest.mark.parametrize("layer, below_name, above_name", VIAS)
@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("shift, count", [((0.001, 0.0), 1), ((0.0, -0.01), 1), ((2.0, 0.0), 1), ((0.0, 0.0), 0)])
def test_via_outside_metal(tmp_path, layer, below_name, above_name, side, shift, count):
    # the pad moved by `shift` off the via leaves that much of the via bare
    shapes = layouts.clean() + via(layer, 0.0, -200.0, **{side: shift})
    values, code = check(tmp_path, shapes)
    assert code == (1 if count else 0)
    assert_only(values, {below_name if side == "below" else above_name: count})


def test_topvia1_on_dummy_ring_edge(tmp_path):
    # A TopVia1 centred on the outer edge of a Metal5 and TopMetal1 band, half
    # of it outside both.
    shapes = layouts.clean() + rectangle(METAL5, 0.4, -213.1, 13.1, -200.4)
    shapes += rectangle(TOPMETAL1, 1.08, -212.42, 12.42, -201.08)
    shapes += rectangle(TOPVIA1, -0.21, -206.96, 0.21, -206.54)
    values, code = check(tmp_path, shapes)
    assert code == 1
    assert_only(values, {"topvia1_outside_metal5": 1, "topvia1_outside_topmetal1": 1})


def test_each_via_counts_alone(tmp_path):
    # two abutting vias on one pad pair, the right one 0.1 um past the pads
    shapes = layouts.clean() + rectangle(VIA2, 0.0, -200.0, 0.5, -199.5)
    shapes += rectangle(VIA2, 0.5, -200.0, 1.0, -199.5)
    shapes += rectangle(METAL2, 0.0, -200.0, 0.9, -199.5) + rectangle(METAL3, 0.0, -200.0, 0.9, -199.5)
    values, _ = check(tmp_path, shapes)
    assert_only(values, {"via2_outside_metal2": 1, "via2_outside_metal3": 1})


@pytest.mark.parametrize("origins, count", [([(0.0, -200.0)], 1), ([(0.0, -200.0), (10.0, -200.0)], 2)])
def test_vias_in_placed_cells(tmp_path, origins, count):
    placed = [("via_cell", rectangle(VIA4, 0.0, 0.0, 0.5, 0.5), origins)]
    shapes = layouts.clean() + rectangle(METAL4, -1.0, -201.0, 20.0, -199.0)
    values, _ = check(tmp_path, shapes, placed=placed)
    assert_only(values, {"via4_outside_metal5": count})


# unusable input

def garbled(path):
    random.seed(1)
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(random.randrange(256) for _ in range(600)))


def truncated(path):
    layouts.write(path, layouts.clean())
    path.write_bytes(path.read_bytes()[:300])


@pytest.mark.parametrize("make, options, message", [
    (lambda path: None, [], "no such file"),
    (lambda path: path.write_bytes(b""), [], "empty"),
    (lambda path: path.write_text("sasexg layout\n" * 40), [], "not a GDS"),
    (garbled, [], "unreadable"),
    (truncated, [], "unreadable"),
    (lambda path: layouts.write(path, layouts.clean()), ["nokit_top"], "no cell named nokit_top"),
    (lambda path: layouts.write(path, layouts.clean(), other_tops=["spare"]), [], "2 top cells"),
    (lambda path: layouts.write(path, rectangle(TEXT, 0.0, 0.0, 5.0, 5.0)), [], "none of the layers"),
])
def test_unusable_layout_fails(tmp_path, make, options, message):
    path = tmp_path / "case.gds"
    make(path)
    result = run(path, *options)
    assert result.returncode not in (0, 1)
    assert message in result.stderr
    assert "RULES PASS" not in result.stdout and result.stdout.splitlines()[-1] == "RULES FAIL"
