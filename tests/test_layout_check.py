import json
import math
import os
import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CHECK = ROOT / "checks" / "layout_check.py"
WRITER = ROOT / "tests" / "layout_cases.py"

sys.path.insert(0, str(ROOT / "checks"))
from layout_check import (  # noqa: E402
    CheckError,
    box_centre,
    centroid,
    largest_offset,
    read_sizes,
    size_number,
    whole,
    within,
)

PASSED = "layout_check input_pairs: PASS"
FAILED = "layout_check input_pairs: FAIL"

ONE_ROW = [["g4p", "g4n", "g13p", "g13n"]]
# every device has two fingers, point-symmetric about the array centre
TWO_ROWS = [["g4p", "g4n", "g13p", "g13n"], ["g13n", "g13p", "g4n", "g4p"]]

LAYOUTS = {
    "input_pairs": {"rows": TWO_ROWS},
    "one_row_shifted": {"rows": ONE_ROW, "shift_nm": [[0, 2, 7], [0, 4, -3]]},
    "moved_10nm": {"rows": TWO_ROWS, "shift_nm": [[0, 1, 10]]},
    "moved_12nm": {"rows": TWO_ROWS, "shift_nm": [[0, 1, 12]]},
    "ring_open": {"rows": TWO_ROWS, "ring_gap_um": 1.0},
    "ring_without_psdm": {"rows": TWO_ROWS, "ring_without_psdm": True},
    "licon_missing": {"rows": TWO_ROWS, "missing_contact": "licon"},
    "mcon_missing": {"rows": TWO_ROWS, "missing_contact": "mcon"},
    "dummy_left": {"rows": TWO_ROWS, "missing_dummy": [0, "left"]},
    "dummy_right": {"rows": TWO_ROWS, "missing_dummy": [1, "right"]},
    "other_cell": {"rows": TWO_ROWS, "cell": "other"},
}


def python_exe():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, so nothing can run the layout check under klayout")
    return python


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layouts")
    (folder / "cases.json").write_text(json.dumps(LAYOUTS))
    result = subprocess.run([python_exe(), str(WRITER), str(folder / "cases.json"), str(folder)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder


def check(gds, sizes=CASES / "layout_check_two_rows.json"):
    return subprocess.run([python_exe(), str(CHECK), "input_pairs", "--sizes", str(sizes), "--gds", str(gds)],
                          cwd=ROOT, capture_output=True, text=True)


def failures(result):
    return [line for line in result.stdout.splitlines() if line.startswith("input_pairs: FAIL ")]


def assert_failed(result, status, text):
    assert result.returncode == status, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == FAILED
    assert any(text in line for line in failures(result)), result.stdout


def assert_refused(result, text):
    assert_failed(result, 2, text)
    assert f"error: input_pairs: {text}" in result.stderr


def offsets(result):
    found = {}
    pattern = r"centroid (\w+): \d+ parts at \S+ \S+ um, dx ([-+][\d.]+) um, dy ([-+][\d.]+) um"
    for match in re.finditer(pattern, result.stdout):
        found[match[1]] = (float(match[2]), float(match[3]))
    return found


# unreadable layouts

@pytest.mark.klayout
def test_missing_gds(tmp_path):
    gds = tmp_path / "absent.gds"
    assert_refused(check(gds), f"GDS {gds} does not exist")


@pytest.mark.klayout
def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("input_pairs drawn by hand\nnot a stream\n")
    assert_refused(check(gds), f"GDS {gds} cannot be read")


@pytest.mark.klayout
def test_empty_gds(tmp_path):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    assert_refused(check(gds), f"GDS {gds} cannot be read")


@pytest.mark.klayout
def test_gds_without_cell(drawn):
    gds = drawn / "other_cell.gds"
    assert_refused(check(gds), f"GDS {gds} has no cell input_pairs (it holds: other)")


# unreadable sizes

@pytest.mark.klayout
def test_missing_sizes(drawn, tmp_path):
    sizes = tmp_path / "absent.json"
    assert_refused(check(drawn / "input_pairs.gds", sizes), f"sizes file {sizes} cannot be read")


@pytest.mark.klayout
@pytest.mark.parametrize("case, message", [("garbled", "is not valid JSON"), ("no_section", "has no section input_pairs")])
def test_bad_sizes(drawn, case, message):
    sizes = CASES / f"input_pairs_{case}.json"
    assert_refused(check(drawn / "input_pairs.gds", sizes), f"sizes file {sizes} {message}")


@pytest.mark.klayout
@pytest.mark.parametrize(
    "case, fragments",
    [
        ("count", ["g13p has 2 fingers, the sizes file 4", "g13n has 2 fingers, the sizes file 4"]),
        ("finger_width", ["8 of 8 devices are not W 1.5 by L 0.5 um, such as", "at W 1 by L 0.5 um"]),
    ],
)
def test_sizes_differ_from_drawing(drawn, case, fragments):
    result = check(drawn / "input_pairs.gds", CASES / f"layout_check_{case}.json")
    assert_failed(result, 1, "FAIL sizes: ")
    for text in fragments:
        assert any(text in line for line in failures(result)), result.stdout
    assert all(" FAIL sizes: " in line for line in failures(result))


@pytest.mark.klayout
def test_length_not_a_number(drawn):
    sizes = CASES / "layout_check_l_nan.json"
    assert_refused(check(drawn / "input_pairs.gds", sizes), f"sizes file {sizes}: input_pairs.l_um = nan is not a positive number")


# the clean array

@pytest.mark.klayout
def test_common_centroid_passes(drawn):
    result = subprocess.run([python_exe(), str(CHECK), "input_pairs", "--sizes", str(CASES / "layout_check_two_rows.json"),
                             "--gds", str(drawn / "{cell}.gds")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == PASSED
    assert "ok   devices: 8 working fingers and 4 dummies, ring net vss" in result.stdout
    assert "licon (tap to li) largest contact gap 0.170 um" in result.stdout
    assert "mcon (li to metal1) largest contact gap 0.170 um" in result.stdout
    assert offsets(result) == {name: (0.0, 0.0) for name in ("g4p", "g4n", "g13p", "g13n")}


# centroids

@pytest.mark.klayout
def test_centroid_against_hand_figures(drawn):
    result = check(drawn / "one_row_shifted.gds", CASES / "layout_check_one_row.json")

    # Gate k of the row (the left dummy is 0) is centred at 1.5 k + 0.34 + 0.25 um, so the gates span
    # 0.34 um (left dummy) to 7.5 + 0.84 = 8.34 um (right dummy) about a centre of 4.34 um. g4n is
    # drawn 7 nm right and g13n 3 nm left.
    expected = {
        "g4p": -2.25,  # 1.5 + 0.59 - 4.34
        "g4n": -0.743,  # 3.0 + 0.59 + 0.007 - 4.34
        "g13p": 0.75,  # 4.5 + 0.59 - 4.34
        "g13n": 2.247,  # 6.0 + 0.59 - 0.003 - 4.34
    }
    found = offsets(result)
    assert set(found) == set(expected), result.stdout
    for name, dx in expected.items():
        assert found[name][0] == pytest.approx(dx, abs=1e-4), name
        assert found[name][1] == pytest.approx(0.0, abs=1e-4), name
    assert "array centre (4.3400, 0.5000) um" in result.stdout


@pytest.mark.klayout
def test_centroid_on_bound_passes(drawn):
    # one of two g4p fingers 10 nm right moves g4p by 5 nm
    result = check(drawn / "moved_10nm.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == PASSED
    assert offsets(result)["g4p"] == (0.005, 0.0)
    assert "ok   centroid largest: 0.0050 um in x (g4p), bound 0.005 um" in result.stdout


@pytest.mark.klayout
def test_centroid_past_bound_fails(drawn):
    result = check(drawn / "moved_12nm.gds")
    assert_failed(result, 1, "FAIL centroid g4p: 2 parts at")
    assert offsets(result)["g4p"] == (0.006, 0.0)
    line = next(line for line in failures(result) if "centroid g4p" in line)
    assert line.endswith("past the 0.005 um bound")
    assert "FAIL centroid largest: 0.0060 um in x (g4p)" in result.stdout


# ring and dummies

@pytest.mark.klayout
def test_ring_open(drawn):
    result = check(drawn / "ring_open.gds")
    for name in ("tap", "li", "metal1"):
        assert_failed(result, 1, f"FAIL ring: {name} band open")
    assert "contact gaps not measured" in result.stdout
    assert all(" FAIL ring: " in line for line in failures(result))


@pytest.mark.klayout
def test_ring_without_psdm(drawn):
    result = check(drawn / "ring_without_psdm.gds")
    assert_failed(result, 1, "of tap is not p+ (psdm)")
    assert len(failures(result)) == 1


@pytest.mark.klayout
@pytest.mark.parametrize("cut, name", [("licon", "licon (tap to li)"), ("mcon", "mcon (li to metal1)")])
def test_ring_contact_missing(drawn, cut, name):
    # two 0.17 um spaces and the missing 0.17 um cut between them
    result = check(drawn / f"{cut}_missing.gds")
    assert_failed(result, 1, f"FAIL ring: {name} largest contact gap 0.510 um")
    assert len(failures(result)) == 1


@pytest.mark.klayout
@pytest.mark.parametrize("side, row, device", [("left", 0, "g4p"), ("right", 1, "g4p")])
def test_dummy_missing(drawn, side, row, device):
    result = check(drawn / f"dummy_{side}.gds")
    assert_failed(result, 1, f"has no dummy at its {side} end, where {device} sits")
    assert f"FAIL dummies: row {row} " in result.stdout


# figures that need no layout

@pytest.mark.parametrize("offsets", [{"a": (1, -3), "b": (2, 2)}, {"b": (2, 2), "a": (1, -3)}])
def test_largest_offset_negative(offsets):
    assert largest_offset(offsets) == ("a", "y", -3)


@pytest.mark.parametrize("offsets", [{"a": (Fraction(9, 2), 0), "b": (0, -5)}, {"b": (0, -5), "a": (Fraction(9, 2), 0)}])
def test_largest_offset_either_order(offsets):
    assert largest_offset(offsets) == ("b", "y", -5)


def test_largest_offset_tie_goes_to_first():
    assert largest_offset({"a": (2, 0), "b": (0, -2)}) == ("a", "x", 2)
    assert largest_offset({"b": (0, -2), "a": (2, 0)}) == ("b", "y", -2)


def test_within():
    assert within(Fraction(5), 5)
    assert within(Fraction(-5), 5)
    assert not within(Fraction(6), 5)
    assert not within(Fraction(-6), 5)
    assert within(Fraction(4999, 1000), 5)
    assert not within(Fraction(5001, 1000), 5)


def test_centroid_unequal_areas():
    # x (1 * 3 + 4 * 1) / 4, y (2 * 3 + 8 * 1) / 4
    assert centroid([(1, 2, 3), (4, 8, 1)]) == (Fraction(7, 4), Fraction(7, 2))


def test_box_centre():
    assert box_centre([(0, 0, 2, 4), (6, -2, 8, 0)]) == (4, 1)


@pytest.mark.parametrize(
    "figure, empty",
    [(centroid, []), (box_centre, []), (largest_offset, {})],
)
def test_empty_input_raises(figure, empty):
    with pytest.raises(CheckError):
        figure(empty)


def test_centroid_without_area_raises():
    with pytest.raises(CheckError, match="no area"):
        centroid([(1, 1, 0), (2, 2, 0)])


# sizes file

def test_read_sizes():
    section = read_sizes(CASES / "layout_check_two_rows.json", "input_pairs")
    assert section["finger_w_um"] == 1.0
    assert section["rows"] == 2


@pytest.mark.parametrize(
    "case, message",
    [("absent", "cannot be read"), ("input_pairs_garbled", "is not valid JSON"),
     ("input_pairs_no_section", "has no section input_pairs")],
)
def test_read_sizes_refused(case, message):
    with pytest.raises(CheckError, match=message):
        read_sizes(CASES / f"{case}.json", "input_pairs")


def test_size_number():
    section = {"rows": 2, "units": {"rin": 4}}
    assert size_number(section, "sizes.json", "cell", "rows") == 2
    assert size_number(section, "sizes.json", "cell", "units", "rin") == 4


@pytest.mark.parametrize(
    "section, message",
    [
        ({}, "has no cell.rows"),
        ({"rows": True}, "is not a positive number"),
        ({"rows": 0}, "is not a positive number"),
        ({"rows": -2}, "is not a positive number"),
        ({"rows": "2"}, "is not a positive number"),
    ],
)
def test_size_number_refused(section, message):
    with pytest.raises(CheckError, match=message):
        size_number(section, "sizes.json", "cell", "rows")


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_size_number_not_finite(value):
    with pytest.raises(CheckError, match="is not a positive number"):
        size_number({"l_um": value}, "sizes.json", "input_pairs", "l_um")


def test_whole():
    assert whole(24.0000001, "rows") == 24
    with pytest.raises(CheckError, match="rows = 2.5 is not a whole number"):
        whole(2.5, "rows")
