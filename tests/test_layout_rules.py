"""Layout rule script on small drawn layouts"""

import math
import os
import random
import re
import runpy
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_rules.py"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# Kit layer numbers, kept apart from the script's own table
LAYER = {
    "Activ": 1,
    "GatPoly": 5,
    "Cont": 6,
    "Metal1": 8,
    "Metal2": 10,
    "pSD": 14,
    "Metal3": 30,
    "NWell": 31,
    "Metal4": 50,
    "Metal5": 67,
    "TopMetal2": 134,
}
NEIGHBOUR_WIDTH = {"Metal1": 0.16, "TopMetal2": 2.0}


def draw(path, shapes, top="top", cells=None, placements=()):
    """Write boxes (layer, x1, y1, x2, y2 in um, optional datatype) to a GDS"""
    layout = db.Layout()
    layout.dbu = 0.001

    def fill(cell, boxes):
        for shape in boxes:
            layer, x1, y1, x2, y2 = shape[:5]
            datatype = shape[5] if len(shape) > 5 else 0
            number = LAYER[layer] if isinstance(layer, str) else layer
            cell.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))

    top_cell = layout.create_cell(top)
    fill(top_cell, shapes)
    for name, boxes in (cells or {}).items():
        fill(layout.create_cell(name), boxes)
    for name, x, y in placements:
        cell = layout.cell(name)
        top_cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def check(path, *options):
    print(f"checking {Path(path).name} {' '.join(options)}".rstrip())
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    last = output.strip().splitlines()[-1] if output.strip() else ""
    print(f"  exit {result.returncode}, {last}")
    return result.returncode, output, last


def assert_pass(path, *options):
    code, output, last = check(path, *options)
    assert code == 0, output
    assert last == "rules: PASS", output
    return output


def assert_fail(path, *options, violations=None):
    code, output, last = check(path, *options)
    assert code == 1, output
    assert last.startswith("rules: FAIL ("), output
    if violations is not None:
        assert last == f"rules: FAIL ({violations} violations)", output
    return output


def assert_cannot_run(path, *options):
    code, output, last = check(path, *options)
    assert code not in (0, 1), output
    assert last == "rules: FAIL (check could not run)", output
    return output


def tie(x, y):
    """Contacted 1 um p+ tap with its lower left corner at (x, y)"""
    return [
        ("Activ", x, y, x + 1, y + 1),
        ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1),
        ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58),
        ("Metal1", x + 0.3, y + 0.3, x + 0.7, y + 0.7),
    ]


def line_pair(layer, width, space, run, y=0.0):
    """Wide line along x with a narrow neighbour above it over the given run"""
    length = max(run + 10, 20)
    neighbour = NEIGHBOUR_WIDTH.get(layer, 0.2)
    return [
        (layer, 0, y, length, y + width),
        (layer, 5, y + width + space, 5 + run, y + width + space + neighbour),
    ]



def check_pair(path, layer, width, space, run, passes):
    """Draw a line pair on one layer and expect a pass, or exactly one violation"""
    path = draw(path, line_pair(layer, width, space, run))
    assert_pass(path) if passes else assert_fail(path, violations=1)

def worst_distance(output):
    match = re.search(r"worst N\+ to tie distance ([0-9.]+) um", output)
    assert match, output
    return float(match.group(1))


# Layer table

def test_layer_table_matches_the_kit():
    # Read the drawing layers from the kit's layer properties
    text = LYP.read_text()
    kit = {name: int(number) for name, number in
           re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+)/0</source>", text)}
    script = runpy.run_path(str(SCRIPT), run_name="check_rules")
    print(f"script layers: {script['LAYERS']}")
    assert script["DRAWING"] == 0
    for name, number in script["LAYERS"].items():
        assert kit[name] == number, name
    for name, number in LAYER.items():
        assert kit[name] == number, name


# Clean layout

def test_clean_layout_passes(tmp_path):
    shapes = [("Activ", 0, 0, 2, 1)] + tie(17, 0)
    shapes += line_pair("Metal1", 2.0, 0.22, 10, y=20)
    shapes += line_pair("Metal2", 1.0, 0.24, 10, y=30)
    output = assert_pass(draw(tmp_path / "clean.gds", shapes))
    assert 16.98 <= worst_distance(output) <= 17.02
    assert "smallest space 0.220 um" in output
    assert "smallest space 0.240 um" in output


# LU.b along one axis

@pytest.mark.parametrize("gap, passes", [
    (15.0, True),
    (19.5, True),
    (20.0, True),
    (20.05, False),
    (25.0, False),
    (38.0, False),
])
def test_tie_distance_along_x(tmp_path, gap, passes):
    # The far end of a 2 um strip sits gap from the tie
    shapes = [("Activ", 0, 0, 2, 1)] + tie(gap, 0)
    path = draw(tmp_path / "strip.gds", shapes)
    if passes:
        output = assert_pass(path)
    else:
        output = assert_fail(path, violations=1)
        assert "N+ beyond 20 um of a tie at (0.000, 0.000)" in output
    assert abs(worst_distance(output) - gap) <= 0.02


# LU.b off the axes

@pytest.mark.parametrize("angle, distance, passes", [
    (45.0, 19.8, True),
    (45.0, 20.5, False),
    (22.5, 19.9, True),
    (22.5, 21.0, False),
])
def test_tie_distance_is_euclidean(tmp_path, angle, distance, passes):
    # Put the tie's lower left corner at that distance from the far N+ corner
    dx = distance * math.cos(math.radians(angle))
    dy = distance * math.sin(math.radians(angle))
    shapes = [("Activ", -1, -1, 0, 0)] + tie(round(dx - 1, 3), round(dy - 1, 3))
    path = draw(tmp_path / "corner.gds", shapes)
    output = assert_pass(path) if passes else assert_fail(path)
    assert abs(worst_distance(output) - distance) <= 0.05


def test_no_tie_at_all_fails(tmp_path):
    assert_fail(draw(tmp_path / "notie.gds", [("Activ", 0, 0, 2, 1)]), violations=1)


def test_tie_without_contact_fails(tmp_path):
    shapes = [shape for shape in tie(10, 0) if shape[0] != "Cont"]
    assert_fail(draw(tmp_path / "nocont.gds", [("Activ", 0, 0, 2, 1)] + shapes))


def test_tie_without_metal_fails(tmp_path):
    shapes = [shape for shape in tie(10, 0) if shape[0] != "Metal1"]
    assert_fail(draw(tmp_path / "nometal.gds", [("Activ", 0, 0, 2, 1)] + shapes))


def test_tie_inside_nwell_fails(tmp_path):
    shapes = [("Activ", 0, 0, 2, 1), ("NWell", 9, -1, 12, 2)] + tie(10, 0)
    assert_fail(draw(tmp_path / "welltie.gds", shapes))


def test_nplus_inside_nwell_is_not_checked(tmp_path):
    shapes = [("Activ", 0, 0, 2, 1), ("NWell", -1, -1, 3, 2)] + tie(40, 0)
    output = assert_pass(draw(tmp_path / "ntap.gds", shapes))
    assert "N+ outside NWell 0" in output


def test_gate_region_counts_as_nplus(tmp_path):
    # Only the far end of the strip is under poly, and it is 25 um from the tie
    shapes = [("Activ", 0, 0, 6, 1), ("GatPoly", -0.2, -0.2, 5.5, 1.2)] + tie(25, 0)
    assert_fail(draw(tmp_path / "gate.gds", shapes))


def test_psd_covered_activ_is_not_nplus(tmp_path):
    shapes = [("Activ", 0, 0, 2, 1), ("pSD", -0.1, -0.1, 2.1, 1.1)] + tie(40, 0)
    assert_pass(draw(tmp_path / "pactiv.gds", shapes))


@pytest.mark.parametrize("inset, worst, passes", [(5.0, 6.0, True), (29.0, 29.5, False)])
def test_guard_ring_hole(tmp_path, inset, worst, passes):
    # Contacted p+ ring 61 um across, N+ inset um in from its inner edge
    shapes = [("Cont", 0.42, 0.42, 0.58, 0.58), ("Metal1", 0.3, 0.3, 0.7, 0.7)]
    for x1, y1, x2, y2 in ((0, 0, 61, 1), (0, 60, 61, 61), (0, 0, 1, 61), (60, 0, 61, 61)):
        shapes += [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]
    shapes.append(("Activ", 1 + inset, 30, 2 + inset, 31))
    path = draw(tmp_path / "ring.gds", shapes)
    output = assert_pass(path) if passes else assert_fail(path, violations=1)
    assert abs(worst_distance(output) - worst) <= 0.05


def test_nplus_in_a_subcell_is_flattened(tmp_path):
    cells = {"unit": [("Activ", 0, 0, 2, 1)]}
    path = draw(tmp_path / "hier.gds", tie(0, 0), cells=cells, placements=[("unit", 5, 0), ("unit", 40, 0)])
    assert_fail(path, violations=1)


# Wide-line spacing, Metal1

@pytest.mark.parametrize("width, space, run, passes", [
    (1.0, 0.2, 2.0, False),
    (1.0, 0.2, 0.9, True),
    (1.0, 0.2, 1.0, True),
    (1.0, 0.2, 1.1, False),
    (0.29, 0.2, 2.0, True),
    (0.30, 0.2, 2.0, True),
    (0.31, 0.2, 2.0, False),
    (1.0, 0.22, 2.0, True),
    (1.0, 0.21, 2.0, False),
    (12.0, 0.5, 12.0, False),
    (12.0, 0.5, 9.0, True),
])
def test_metal1_wide_spacing(tmp_path, width, space, run, passes):
    check_pair(tmp_path / "m1.gds", "Metal1", width, space, run, passes)


# Same drawing on each layer

@pytest.mark.parametrize("layer, passes", [
    ("Metal1", True),
    ("Metal2", False),
    ("Metal3", False),
    ("Metal4", False),
    ("Metal5", False),
    ("TopMetal2", True),
])
def test_space_023_beside_a_1um_line(tmp_path, layer, passes):
    check_pair(tmp_path / "layer.gds", layer, 1.0, 0.23, 2.0, passes)


@pytest.mark.parametrize("layer, passes", [("Metal1", False), ("Metal2", True), ("Metal5", True)])
def test_width_035_is_wide_on_metal1_only(tmp_path, layer, passes):
    check_pair(tmp_path / "width.gds", layer, 0.35, 0.2, 2.0, passes)


@pytest.mark.parametrize("width, space, run, passes", [
    (1.0, 0.23, 2.0, False),
    (1.0, 0.24, 2.0, True),
    (0.39, 0.21, 2.0, True),
    (0.40, 0.21, 2.0, False),
])
def test_metal2_wide_spacing(tmp_path, width, space, run, passes):
    check_pair(tmp_path / "m2.gds", "Metal2", width, space, run, passes)


@pytest.mark.parametrize("width, space, run, passes", [
    (12.0, 0.5, 12.0, False),
    (12.0, 0.5, 9.0, True),
    (9.5, 0.5, 12.0, True),
    (12.0, 0.6, 12.0, True),
    (20.0, 0.3, 20.0, False),
])
def test_metal3_very_wide_spacing(tmp_path, width, space, run, passes):
    check_pair(tmp_path / "m3.gds", "Metal3", width, space, run, passes)


@pytest.mark.parametrize("width, space, run, passes", [
    (6.0, 4.0, 60.0, False),
    (6.0, 4.0, 40.0, True),
    (4.5, 4.0, 60.0, True),
    (6.0, 5.0, 60.0, True),
    (6.0, 2.5, 60.0, False),
])
def test_topmetal2_wide_spacing(tmp_path, width, space, run, passes):
    check_pair(tmp_path / "tm2.gds", "TopMetal2", width, space, run, passes)


# Merging, notches and hierarchy

def test_notch_within_one_polygon_fails(tmp_path):
    shapes = [("Metal1", 0, 0, 20, 1), ("Metal1", 0, 1.2, 20, 1.36), ("Metal1", 19, 0, 20, 1.36)]
    output = assert_fail(draw(tmp_path / "notch.gds", shapes), violations=1)
    assert "Metal1: 1 polygons" in output


def test_touching_shapes_are_merged(tmp_path):
    # Two 0.2 um boxes side by side make one 0.4 um line
    shapes = [("Metal1", 0, 0, 20, 0.2), ("Metal1", 0, 0.2, 20, 0.4), ("Metal1", 5, 0.6, 7, 0.76)]
    assert_fail(draw(tmp_path / "touch.gds", shapes), violations=1)


def test_two_wide_lines_count_once(tmp_path):
    shapes = [("Metal2", 0, 0, 20, 1), ("Metal2", 0, 1.2, 20, 2.2)]
    assert_fail(draw(tmp_path / "both.gds", shapes), violations=1)


@pytest.mark.parametrize("datatype", [2, 22])
def test_other_datatypes_are_ignored(tmp_path, datatype):
    shapes = [("Metal1", 0, 0, 20, 1), ("Metal1", 5, 1.2, 7, 1.36, datatype)]
    assert_pass(draw(tmp_path / "datatype.gds", shapes))


def test_violation_in_a_subcell_is_found(tmp_path):
    cells = {"pair": line_pair("Metal2", 1.0, 0.23, 2.0)}
    path = draw(tmp_path / "hier.gds", [], cells=cells, placements=[("pair", 0, 0), ("pair", 0, 50)])
    assert_fail(path, violations=2)


def test_top_cell_option(tmp_path):
    # Two top cells, only one of them clean
    layout = db.Layout()
    clean = layout.create_cell("clean")
    dirty = layout.create_cell("dirty")
    metal2 = layout.layer(LAYER["Metal2"], 0)
    for cell, space in ((clean, 0.3), (dirty, 0.2)):
        cell.shapes(metal2).insert(db.DBox(0, 0, 20, 1))
        cell.shapes(metal2).insert(db.DBox(5, 1 + space, 7, 1.2 + space))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert_cannot_run(path)
    assert_pass(path, "--top", "clean")
    assert_fail(path, "--top", "dirty", violations=1)
    assert_cannot_run(path, "--top", "nokit")


# Inputs the check cannot use

def test_missing_file_fails(tmp_path):
    assert_cannot_run(tmp_path / "absent.gds")


def test_random_bytes_fail(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert_cannot_run(path)


def test_garbled_after_gds_header_fails(tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(8).randbytes(2048))
    assert_cannot_run(path)


def test_truncated_gds_fails(tmp_path):
    whole = draw(tmp_path / "whole.gds", line_pair("Metal2", 1.0, 0.3, 2.0)).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert_cannot_run(path)


def test_layout_without_cells_fails(tmp_path):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    assert_cannot_run(path)


def test_empty_top_cell_fails(tmp_path):
    assert_cannot_run(draw(tmp_path / "empty.gds", []))


def test_only_unchecked_layers_fail(tmp_path):
    shapes = [(99, 0, 0, 20, 1), ("Metal1", 0, 0, 20, 1, 22), ("GatPoly", 0, 0, 1, 1)]
    assert_cannot_run(draw(tmp_path / "other.gds", shapes))
