import copy
import json

import pytest

from geometrysizer import sizes
from geometrysizer.__main__ import main


def first_cut(cases):
    return json.loads((cases / "sizes_first_cut.json").read_text())


def write(tmp_path, data):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    return path


def changed(data, key_path, value):
    data = copy.deepcopy(data)
    where = data
    *parents, last = key_path.split(".")
    for key in parents:
        where = where[key]
    if value is DELETE:
        del where[last]
    else:
        where[last] = value
    return data


DELETE = object()


def test_first_cut_reads(cases):
    data = sizes.load(cases / "sizes_first_cut.json")
    assert sizes.fingers(data["input_pairs"], "w_g13_um") == 20


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="cannot read"):
        sizes.load(tmp_path / "absent.json")


def test_truncated_file_fails(cases):
    with pytest.raises(sizes.SizesError, match="not valid JSON"):
        sizes.load(cases / "sizes_truncated.json")


def test_missing_section_fails(cases):
    with pytest.raises(sizes.SizesError, match="feedback_array is missing"):
        sizes.load(cases / "sizes_no_array.json")


@pytest.mark.parametrize(
    "key_path, value, message",
    [
        ("input_pairs.l_um", 0.499, "below 0.5"),
        ("input_pairs.l_um", 0.901, "above 0.9"),
        ("input_pairs.finger_w_um", 0.419, "below 0.42"),
        ("input_pairs.finger_w_um", 20.001, "above 20"),
        ("input_pairs.w_g4_um", 25.0, "positive even count"),
        ("input_pairs.w_g4_um", 21.0, "not a whole number"),
        ("input_pairs.rows", 3, "positive even count"),
        ("input_pairs.rows", 10, "equal rows"),
        ("input_pairs.rows", 16, "even count"),
        ("input_pairs.model", "nokit_nfet", "expected sky130_fd_pr__nfet_03v3_nvt"),
        ("input_pairs.l_um", "0.9", "not a finite number"),
        ("input_pairs.l_um", True, "not a finite number"),
        ("input_pairs.l_um", float("nan"), "not a finite number"),
        ("input_pairs.w_g13_um", DELETE, "w_g13_um is missing"),
        ("feedback_array.unit_w_um", 1.42, "1.41 um wide"),
        ("feedback_array.unit_l_um", 0.509, "below 0.51"),
        ("feedback_array.unit_l_um", 50.001, "above 50"),
        ("feedback_array.units.rin", 3, "positive even count"),
        ("feedback_array.units.sense", 0, "below 1"),
        ("feedback_array.units.trim", 2, "unknown entries trim"),
        ("feedback_array.rows", 6, "equal rows"),
        ("feedback_array.rows", 16, "equal rows"),
        ("feedback_array.units", [2, 8], "units is missing or is not an object"),
    ],
)
def test_value_past_limit_fails(cases, tmp_path, key_path, value, message):
    path = write(tmp_path, changed(first_cut(cases), key_path, value))
    with pytest.raises(sizes.SizesError, match=message):
        sizes.load(path)


@pytest.mark.parametrize(
    "key_path, value",
    [
        ("input_pairs.l_um", 0.5),
        ("input_pairs.l_um", 0.9),
        ("input_pairs.finger_w_um", 10.0),
        ("feedback_array.unit_l_um", 0.51),
        ("feedback_array.unit_l_um", 50.0),
        ("feedback_array.rows", 8),
    ],
)
def test_value_at_limit_reads(cases, tmp_path, key_path, value):
    sizes.load(write(tmp_path, changed(first_cut(cases), key_path, value)))


def test_command_reports_bad_file(cases, capsys):
    assert main(["check-sizes", "--sizes", str(cases / "sizes_truncated.json")]) == 2
    assert "not valid JSON" in capsys.readouterr().err
