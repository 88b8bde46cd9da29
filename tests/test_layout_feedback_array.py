import subprocess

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


# The generator's own placement check, run in tclsh on hand-made grids. Its
# last line would start Magic, so generate is made a no-op once common.tcl
# has defined it.
def check_placement(tmp_path, grid, columns, heights):
    script = tmp_path / "placement.tcl"
    script.write_text(f"""
rename source tcl_source
proc source {{args}} {{
    uplevel 1 [list tcl_source {{*}}$args]
    if {{[file tail [lindex $args end]] eq "common.tcl"}} {{
        proc ::layout::generate {{cell body}} {{}}
    }}
}}
source {ROOT / "layout" / "feedback_array.tcl"}
if {{[catch {{feedback::check_placement {{{grid}}} {columns} {{{heights}}}}} message]}} {{
    puts "refused: $message"
}} else {{
    puts centred
}}
""")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


# four rows of two columns: a in the outer rows, b in the inner ones
GRID = "0,0 a_p 3,1 a_p 0,1 a_n 3,0 a_n 1,0 b_p 2,1 b_p 1,1 b_n 2,0 b_n"


def test_placement_centred_on_equal_pitch(tmp_path):
    assert check_placement(tmp_path, GRID, 2, "0 10 20 30") == "centred"


def test_placement_centred_on_symmetric_rows(tmp_path):
    assert check_placement(tmp_path, GRID, 2, "0 10 30 40") == "centred"


def test_placement_refused_on_unequal_rows(tmp_path):
    # b sits at 10 and 25 about a middle of 20
    result = check_placement(tmp_path, GRID, 2, "0 10 25 40")
    assert result == "refused: placement: b_p is not centred in y on the drawn rows"


def test_placement_refused_off_centre_in_x(tmp_path):
    grid = GRID.replace("3,1 a_p", "3,1 a_x").replace("3,0 a_n", "3,0 a_p").replace("3,1 a_x", "3,1 a_n")
    # a_p now sits in column 0 of rows 0 and 3
    result = check_placement(tmp_path, grid, 2, "0 10 20 30")
    assert result == "refused: placement: a_p is not centred in x on the drawn rows"
