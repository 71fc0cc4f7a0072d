"""Tests of the own layout rules in layout/rules.py."""

import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

LAYER = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
         "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0), "Text": (63, 0)}


def write_gds(path, shapes, cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *args):
    print(f"running rules.py on {Path(path).name} {' '.join(args)}")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *args],
                            capture_output=True, text=True, timeout=60, cwd=ROOT)
    print(result.stdout + result.stderr)
    return result


def figures(tmp_path, shapes):
    result = run(write_gds(tmp_path / "case.gds", shapes))
    assert result.returncode == 0, result.stderr
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}


# ---- LU.b ----

def tie(x, contacted=True):
    """A p+ substrate tie 1 um wide with its left side at x."""
    shapes = [("Activ", (x, -5, x + 1, 6)), ("pSD", (x - 0.2, -5.2, x + 1.2, 6.2))]
    return shapes + ([("Cont", (x + 0.42, 0.42, x + 0.58, 0.58))] if contacted else [])


def n_plus(left, right):
    return [("Activ", (left, 0, right, 1))]


@pytest.mark.parametrize("far_side, expected", [(19, 0), (21, 1)])
def test_lub_reach(tmp_path, far_side, expected):
    shapes = tie(-1) + n_plus(far_side - 1, far_side)
    assert figures(tmp_path, shapes)["lub_violations"] == expected


def test_lub_any_part_beyond(tmp_path):
    assert figures(tmp_path, tie(-1) + n_plus(5, 21))["lub_violations"] == 1


@pytest.mark.parametrize("left, right", [(-19, 25), (-25, 19)])
def test_lub_nearest_tie(tmp_path, left, right):
    # the area spans 0 to 1, so each tie is measured from the far end of the area
    shapes = tie(left) + tie(right) + n_plus(0, 1)
    assert figures(tmp_path, shapes)["lub_violations"] == 0


@pytest.mark.parametrize("length, expected", [(38, 0), (42, 1)])
def test_lub_ties_on_both_ends(tmp_path, length, expected):
    shapes = tie(-1) + tie(length) + n_plus(0, length)
    assert figures(tmp_path, shapes)["lub_violations"] == expected


def test_lub_uncontacted_tie(tmp_path):
    assert figures(tmp_path, tie(-1, contacted=False) + n_plus(4, 5))["lub_violations"] == 1


def test_lub_in_nwell(tmp_path):
    shapes = tie(-1) + n_plus(29, 30) + [("NWell", (28, -1, 31, 2))]
    assert figures(tmp_path, shapes)["lub_violations"] == 0


# ---- wide-line spacing ----

# layer, width of a wide line, a narrow width, run threshold, space (um)
RULES = [("Metal1", 0.5, 0.3, 1.0, 0.22), ("Metal3", 0.5, 0.39, 1.0, 0.24),
         ("Metal2", 12.0, 10.0, 10.0, 0.6), ("TopMetal2", 6.0, 5.0, 50.0, 5.0)]


def lines(layer, width, space, limit, run=None, x=0.0):
    """Two lines 2 * limit long, side by side at space, facing over run (whole length if None)."""
    length = 2 * limit
    offset = 0 if run is None else length - run
    return [(layer, (x, 0, x + width, length)),
            (layer, (x + width + space, offset, x + 2 * width + space, offset + length))]


@pytest.mark.parametrize("layer, wide, narrow, limit, space", RULES)
def test_wide_space(tmp_path, layer, wide, narrow, limit, space):
    cases = {"just inside": (lines(layer, wide, space - 0.01, limit), 1),
             "just outside": (lines(layer, wide, space + 0.01, limit), 0),
             "narrow lines": (lines(layer, narrow, space - 0.01, limit), 0),
             "short run": (lines(layer, wide, space - 0.01, limit, run=limit - 0.1), 0)}
    for name, (shapes, expected) in cases.items():
        print(f"{layer} {name}")
        assert figures(tmp_path, shapes)["wide_space_violations"] == expected, name


def test_narrow_beside_wide(tmp_path):
    shapes = [("Metal1", (0, 0, 0.5, 2)), ("Metal1", (0.71, 0, 0.91, 2))]
    assert figures(tmp_path, shapes)["wide_space_violations"] == 1


@pytest.mark.parametrize("first, second", [(0, 80), (80, 0)])
def test_known_count(tmp_path, first, second):
    shapes = lines("Metal1", 0.5, 0.2, 1.0, x=first) + lines("TopMetal2", 6, 4.5, 50, x=second)
    assert figures(tmp_path, shapes) == {"lub_violations": 0, "wide_space_violations": 2}


# ---- bad input ----

def test_named_cell(tmp_path):
    path = write_gds(tmp_path / "named.gds", lines("Metal1", 0.5, 0.2, 1.0), cell="core")
    result = run(path, "core")
    assert result.returncode == 0 and "wide_space_violations = 1" in result.stdout


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0 and "no such file" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    result = run(path)
    assert result.returncode != 0 and "not a GDS" in result.stderr


def test_truncated_gds(tmp_path):
    path = write_gds(tmp_path / "whole.gds", lines("Metal1", 0.5, 0.2, 1.0))
    path.write_bytes(path.read_bytes()[:60] + random.Random(8).randbytes(200))
    result = run(path)
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_missing_cell(tmp_path):
    result = run(write_gds(tmp_path / "cell.gds", lines("Metal1", 0.5, 0.2, 1.0)), "nocell")
    assert result.returncode != 0 and "no cell nocell" in result.stderr


def test_no_layers(tmp_path):
    result = run(write_gds(tmp_path / "text.gds", [("Text", (0, 0, 1, 1))]))
    assert result.returncode != 0 and "none of the layers" in result.stderr
