import pytest

from generators import CASES, ROOT, assert_refused, generate

pytestmark = pytest.mark.magic


def test_design_sizes_build(tmp_path):
    result = generate("feedback_array", tmp_path, ROOT / "design" / "sizes.json")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "feedback_array.gds").stat().st_size > 0
    assert "row 0: dummy " in result.stdout


@pytest.mark.parametrize(
    "case, message",
    [
        ("model", "model = 'sky130_fd_pr__res_high_po_0p69' is not one of"),
        ("width", "unit_w_um = 1.42, but a sky130_fd_pr__res_high_po_1p41 unit is 1.41 um wide"),
        ("short", "unit_l_um = 0.509 is below 0.51"),
        ("long", "unit_l_um = 50.01 is above 50"),
        ("count_zero", "units.rin = 0 is below 1"),
        ("count_odd", "units.rf4 = 7 is odd"),
        ("count_fraction", "units.rf13 = 26.5 is not a whole number"),
        ("count_unknown", "units.trim is not a resistor of this cell"),
        ("rows_zero", "rows = 0 is below 1"),
        ("rows_odd", "rows = 3 is odd"),
        ("rows_uneven", "rows = 4 does not divide the 58 units of one side"),
        ("string", 'unit_l_um = "3.14" is a string, not a number'),
        ("missing_key", "has no feedback_array.unit_l_um"),
        ("no_section", "has no section feedback_array"),
        ("garbled", "is not valid JSON"),
    ],
)
def test_case_refused(tmp_path, case, message):
    assert_refused("feedback_array", tmp_path, CASES / f"feedback_array_{case}.json", message)


def test_missing_sizes_file_refused(tmp_path):
    assert_refused("feedback_array", tmp_path, tmp_path / "absent.json", "cannot be read")
