import math
import shutil

import pytest

from geometrysizer import kit, offset_split
from posts import ROOT

CELLS = ROOT / "cells"


@pytest.fixture
def texts():
    return offset_split.read_cells(CELLS)


def test_every_kit_instance_in_one_group(texts):
    counts = {}
    for cell, text in texts.items():
        for _, name in offset_split.kit_instances(text):
            group = offset_split.group_of(cell, name)
            counts[group] = counts.get(group, 0) + 1
    assert sorted(counts) == sorted(offset_split.GROUPS)
    assert counts["input pairs"] == 104 and counts["steering devices"] == 2


def test_quiet_copy_changes_only_the_group(texts):
    copies = offset_split.quiet(texts, "steering devices")
    changed = []
    for cell, text in texts.items():
        for before, after in zip(text.splitlines(), copies[cell].splitlines()):
            if before != after:
                changed.append((cell, before.split()[0], after))
    assert [(cell, name) for cell, name, _ in changed] == [("amp_core", "xsteer_p"), ("amp_core", "xsteer_n")]
    for _, _, line in changed:
        # the instance multiplier stays, only the kit's mismatch scale changes
        assert " mult=1e12 " in line and line.endswith(" m=2")


def test_quiet_copy_adds_mult_where_none(texts):
    copies = offset_split.quiet(texts, "degeneration")
    lines = [line for line in copies["amp_core"].splitlines() if line.startswith(("xdeg", "xcdeg"))]
    assert len(lines) == 8 and all(line.endswith(" mult=1e12") for line in lines)


def test_instance_outside_every_group_refused(tmp_path):
    shutil.copytree(CELLS, tmp_path / "cells")
    path = tmp_path / "cells" / "amp_core.spice"
    path.write_text(path.read_text().replace(".ends amp_core", "xextra a b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends amp_core"))
    with pytest.raises(offset_split.SplitError, match="amp_core: kit instance xextra falls in no group"):
        offset_split.read_cells(tmp_path / "cells")


def test_instance_in_two_groups_refused(texts, monkeypatch):
    monkeypatch.setitem(offset_split.GROUPS, "both sides", {"amp_core": r"xsteer_p"})
    with pytest.raises(offset_split.SplitError, match=r"xsteer_p falls in 2 groups \(steering devices, both sides\)"):
        offset_split.quiet(texts, "both sides")


def test_missing_cell_refused(tmp_path):
    shutil.copytree(CELLS, tmp_path / "cells")
    (tmp_path / "cells" / "input_pairs.spice").unlink()
    with pytest.raises(offset_split.SplitError, match="no cell netlist .*input_pairs.spice"):
        offset_split.read_cells(tmp_path / "cells")


def test_unknown_group_refused(texts):
    with pytest.raises(offset_split.SplitError, match="no device group 'tail'"):
        offset_split.quiet(texts, "tail")


def test_split_arithmetic():
    # offset = a + b per sample; removing a leaves b, and a's share is var(a) / var(a + b)
    a = {1: 3.0, 2: -1.0, 3: 2.0, 4: -4.0}
    b = {1: 1.0, 2: 0.5, 3: -1.0, 4: -0.5}
    full = {seed: {"g4": a[seed] + b[seed], "g13": 2 * b[seed]} for seed in a}
    without_a = {seed: {"g4": b[seed], "g13": 2 * b[seed]} for seed in a}
    without_b = {seed: {"g4": a[seed], "g13": 0.0} for seed in a}
    rows, totals = offset_split.split({offset_split.FULL: full, "a": without_a, "b": without_b})
    by_group = {row["group"]: row for row in rows}
    variance = lambda values: sum((v - sum(values) / len(values)) ** 2 for v in values) / (len(values) - 1)
    total_g4 = variance([a[s] + b[s] for s in a])
    assert by_group["a"]["share_g4"] == pytest.approx(variance(list(a.values())) / total_g4)
    assert by_group["b"]["share_g4"] == pytest.approx(variance(list(b.values())) / total_g4)
    assert by_group["a"]["share_g13"] == pytest.approx(0) and by_group["b"]["share_g13"] == pytest.approx(1)
    assert by_group["a"]["without_g4_mv"] == pytest.approx(3 * math.sqrt(variance(list(b.values()))))
    assert totals["g13"] == pytest.approx(3 * math.sqrt(variance([2 * b[s] for s in a])))
    # sorted by the share in gain 13.04, largest first
    assert [row["group"] for row in rows] == ["b", "a"]


def test_split_refuses_missing_sample():
    full = {1: {"g4": 1.0, "g13": 2.0}, 2: {"g4": -1.0, "g13": 0.0}}
    with pytest.raises(offset_split.SplitError, match="group a: samples \\[1\\], expected \\[1, 2\\]"):
        offset_split.split({offset_split.FULL: full, "a": {1: {"g4": 0.0, "g13": 0.0}}})


@pytest.mark.ngspice
def test_quiet_group_keeps_every_other_draw(texts, tmp_path):
    tt = kit.find_corner(kit.corners_from_limits(ROOT / "signoff" / "line_driver.limits.toml"), "tt")
    moved, kept, count = offset_split.draw_check(texts, "steering devices", 1, tt, tmp_path)
    assert count > 600
    assert moved == [] and kept == []
