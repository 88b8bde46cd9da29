import pytest

from generators import CASES, ROOT, assert_refused, generate

pytestmark = pytest.mark.magic


def test_design_sizes_build(tmp_path):
    result = generate("input_pairs", tmp_path, ROOT / "design" / "sizes.json")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "input_pairs.gds").stat().st_size > 0
    assert "input_pairs: " in result.stdout


@pytest.mark.parametrize(
    "case, message",
    [
        ("model", "model = 'sky130_fd_pr__nfet_01v8_lvt' is not one of"),
        ("l_short", "l_um = 0.495 is below 0.5"),
        ("l_long", "l_um = 0.905 is above 0.9"),
        ("finger_narrow", "finger_w_um = 0.415 is below 0.42"),
        ("finger_wide", "finger_w_um = 20.005 is above 20"),
        ("width_fraction", "w_g4_um = 22.5 is not a whole number of 5.0 um fingers"),
        ("width_odd", "w_g13_um = 105.0 gives 21 fingers, which is odd"),
        ("width_zero", "w_g4_um = 0.0 is below 5.0"),
        ("rows_zero", "rows = 0 is below 2"),
        ("rows_fraction", "rows = 4.5 is not a whole number"),
        ("rows_odd", "rows = 3 is odd"),
        ("rows_uneven", "rows = 10 does not divide 48 fingers"),
        ("rows_odd_length", "rows = 16 leaves 3 fingers a row"),
        ("string", 'l_um = "0.9" is a string, not a number'),
        ("missing_key", "has no input_pairs.w_g13_um"),
        ("no_section", "has no section input_pairs"),
        ("garbled", "is not valid JSON"),
    ],
)
def test_case_refused(tmp_path, case, message):
    assert_refused("input_pairs", tmp_path, CASES / f"input_pairs_{case}.json", message)


def test_missing_sizes_file_refused(tmp_path):
    assert_refused("input_pairs", tmp_path, tmp_path / "absent.json", "cannot be read")


@pytest.mark.parametrize("sizes", ["sizes_first_cut.json", "sizes_g4_wider.json"])
def test_either_pair_may_be_wider(tmp_path, sizes):
    result = generate("input_pairs", tmp_path, CASES / sizes)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "input_pairs.gds").stat().st_size > 0
