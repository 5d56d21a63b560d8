"""Tests of the layout rule measurements"""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parent.parent / "layout" / "measure_rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)


def write_gds(tmp_path, name, shapes):
    """Write one top cell with the given boxes (um), in the order given"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for spec, left, bottom, right, upper in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(left, bottom, right, upper))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(left, bottom, size=1.0):
    # keep pSD on the tie, since a wider pSD would turn the N+ beside a butted tie into p+
    return [
        (ACTIV, left, bottom, left + size, bottom + size),
        (PSD, left, bottom, left + size, bottom + size),
        (CONT, left + 0.4, bottom + 0.4, left + 0.56, bottom + 0.56),
    ]


def run(*paths):
    print(f"measuring {' '.join(Path(path).name for path in paths)}")
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, check=False)


def figures(*paths):
    result = run(*paths)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


# tie distance

def test_tie_at_19_um_passes(tmp_path):
    # the ntap in NWell lies far away and must not count
    shapes = [(ACTIV, 0, 0, 1, 1), *tie(19, 0), (ACTIV, 60, 0, 61, 1), (NWELL, 59, -1, 62, 2)]
    found = figures(write_gds(tmp_path, "near", shapes))
    assert found["lub_distance_um"] == pytest.approx(19, abs=0.05)


def test_tie_at_end_of_21_um_strip(tmp_path):
    # a p+ island with no contact is no tie
    shapes = [(ACTIV, 0, 0, 21, 1), *tie(21, 0),
              (ACTIV, -3, 0, -2, 1), (PSD, -3.2, -0.2, -1.8, 1.2)]
    found = figures(write_gds(tmp_path, "strip", shapes))
    assert found["lub_distance_um"] == pytest.approx(21, abs=0.05)


def test_tie_distance_is_euclidean(tmp_path):
    shapes = [(ACTIV, 0, 0, 1, 1), *tie(13, 13)]
    found = figures(write_gds(tmp_path, "diagonal", shapes))
    assert found["lub_distance_um"] == pytest.approx(13 * 2 ** 0.5, abs=0.05)


def test_worst_file_sets_tie_distance(tmp_path):
    near = write_gds(tmp_path, "near", [(ACTIV, 0, 0, 1, 1), *tie(5, 0)])
    far = write_gds(tmp_path, "far", [(ACTIV, 0, 0, 1, 1), *tie(19, 0)])
    assert figures(near, far)["lub_distance_um"] == pytest.approx(19, abs=0.05)
    assert figures(far, near)["lub_distance_um"] == pytest.approx(19, abs=0.05)


def test_missing_tie_fails(tmp_path):
    result = run(write_gds(tmp_path, "untied", [(ACTIV, 0, 0, 1, 1), (METAL1, 0, 0, 1, 1)]))
    print(result.stderr)
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr
    assert "lub_distance_um" not in result.stdout


# wide-metal spacing

def pair(spec, wide, narrow, space, length, neighbour_first, mirrored):
    """Draw a wide line and a narrow neighbour beside it over the whole length"""
    line = (spec, 0, 0, wide, length)
    if mirrored:
        other = (spec, -space - narrow, 0, -space, length)
    else:
        other = (spec, wide + space, 0, wide + space + narrow, length)
    return [other, line] if neighbour_first else [line, other]


ORDERS = [(False, False), (True, False), (False, True), (True, True)]


@pytest.mark.parametrize("neighbour_first,mirrored", ORDERS)
@pytest.mark.parametrize("space,expected", [(0.24, 0), (0.20, 1)])
def test_wide_metal2(tmp_path, space, expected, neighbour_first, mirrored):
    shapes = pair(METAL2, 1.0, 0.2, space, 5.0, neighbour_first, mirrored)
    found = figures(write_gds(tmp_path, "metal2", shapes))
    assert found["wide_spacing_violations"] == expected


def test_narrow_metal2_pair_is_exempt(tmp_path):
    shapes = pair(METAL2, 0.39, 0.2, 0.2, 5.0, False, False)
    assert figures(write_gds(tmp_path, "narrow", shapes))["wide_spacing_violations"] == 0


def test_short_run_is_exempt(tmp_path):
    shapes = pair(METAL2, 1.0, 0.2, 0.2, 1.0, False, False)
    assert figures(write_gds(tmp_path, "short", shapes))["wide_spacing_violations"] == 0


def test_neighbours_on_both_sides_count_twice(tmp_path):
    shapes = [(METAL2, 0, 0, 1, 5), (METAL2, -0.4, 0, -0.2, 5), (METAL2, 1.2, 0, 1.4, 5)]
    assert figures(write_gds(tmp_path, "both", shapes))["wide_spacing_violations"] == 2


@pytest.mark.parametrize("neighbour_first,mirrored", ORDERS[::3])
@pytest.mark.parametrize("space,expected", [(0.22, 0), (0.20, 1)])
def test_wide_metal1(tmp_path, space, expected, neighbour_first, mirrored):
    shapes = pair(METAL1, 0.5, 0.16, space, 3.0, neighbour_first, mirrored)
    found = figures(write_gds(tmp_path, "metal1", shapes))
    assert found["wide_spacing_violations"] == expected


@pytest.mark.parametrize("space,expected", [(0.6, 0), (0.5, 1), (0.2, 1)])
def test_very_wide_metal1(tmp_path, space, expected):
    shapes = pair(METAL1, 12.0, 0.16, space, 15.0, False, True)
    found = figures(write_gds(tmp_path, "plate", shapes))
    assert found["wide_spacing_violations"] == expected


@pytest.mark.parametrize("neighbour_first,mirrored", ORDERS[::3])
@pytest.mark.parametrize("space,expected", [(5.0, 0), (4.0, 1)])
def test_wide_topmetal2(tmp_path, space, expected, neighbour_first, mirrored):
    shapes = pair(TOPMETAL2, 6.0, 2.0, space, 60.0, neighbour_first, mirrored)
    found = figures(write_gds(tmp_path, "topmetal2", shapes))
    assert found["wide_spacing_violations"] == expected


def test_violation_is_located(tmp_path):
    result = run(write_gds(tmp_path, "metal2", pair(METAL2, 1.0, 0.2, 0.2, 5.0, False, False)))
    print(result.stdout)
    assert "violation metal2 Metal2: space 0.200 um" in result.stdout
    assert "at 1.000,0.000 to 1.200,5.000" in result.stdout


# bad input

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    print(result.stderr)
    assert result.returncode != 0
    assert "absent.gds" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02\x00\x07 not a stream " * 8])
def test_unreadable_file_fails(tmp_path, content):
    good = write_gds(tmp_path, "good", [(ACTIV, 0, 0, 1, 1), *tie(5, 0)])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(content)
    result = run(good, garbled)
    print(result.stderr)
    assert result.returncode != 0
    assert "garbled.gds" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("cells,message", [([], "no top cell"), (["hollow"], "is empty")])
def test_file_without_shapes_fails(tmp_path, cells, message):
    layout = db.Layout()
    for name in cells:
        layout.create_cell(name)
    path = tmp_path / "blank.gds"
    layout.write(str(path))
    result = run(path)
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout
