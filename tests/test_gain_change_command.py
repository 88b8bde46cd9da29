import pytest

from geometrysizer import gain_change, kit


def figures(excursions=(50.0, 60.0), settles=(0.01, 0.02)):
    return {"cm_excursion_mv": list(excursions), "settle_us": list(settles), "vout_vpp": [0.6]}


@pytest.mark.parametrize("index", [0, 1], ids=["to_gain13", "to_gain4"])
@pytest.mark.parametrize(
    "excursion, settle, missed",
    [(100.1, 0.5, "excursion"), (99.9, 0.5, None), (50.0, 1.001, "settling"), (50.0, 0.999, None), (100.0, 1.0, None)],
    ids=["excursion_past", "excursion_inside", "settling_past", "settling_inside", "at_both"],
)
def test_target_edges(index, excursion, settle, missed):
    excursions, settles = [50.0, 50.0], [0.01, 0.01]
    excursions[index], settles[index] = excursion, settle
    rows, error = gain_change.judge(figures(excursions, settles), None)
    assert error is None
    expected = [] if missed is None else [f"{missed} {gain_change.CHANGES[index]}"]
    assert rows[index][2] == expected
    assert rows[1 - index][2] == []


def test_failed_run_is_shown_failed():
    rows, error = gain_change.judge(None, "bench gain_change, corner tt: gain_change_post.py exited with 1 | x")
    assert rows is None
    setting = kit.Corner("tt", "tt", 27.0, 1.2)
    lines = gain_change.table([(setting, (rows, error))])
    assert lines[2].startswith("| tt | both | failed | failed | failed: bench gain_change")
    assert "exited with 1 \\| x" in lines[2]


def test_table_marks_each_change():
    setting = kit.Corner("fs_hot", "fs", 125.0, 1.2)
    rows, error = gain_change.judge(figures((54.2, 120.0), (0.005, 0.014)), None)
    lines = gain_change.table([(setting, (rows, error))])
    assert lines[2] == "| fs_hot | to gain 13.04 | 54.2 | 0.005 | pass |"
    assert lines[3] == "| fs_hot | to gain 4 | 120.0 | 0.014 | miss: excursion to gain 4 |"
