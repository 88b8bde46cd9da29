import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "rf13_length.patch"


def test_first_line_says_deliberate_test_bug():
    assert PATCH.read_text().splitlines()[0].lower().startswith("deliberate test bug")


def test_rf13_units_at_seven_tenths(tmp_path, cases):
    # patched copy of the writer and the generator
    shutil.copytree(ROOT / "geometrysizer", tmp_path / "geometrysizer", ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "feedback_array.tcl", tmp_path / "layout")
    subprocess.run(["patch", "-p1", "--batch", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)

    sizes = cases / "sizes_first_cut.json"
    environment = dict(os.environ, PYTHONPATH=str(tmp_path))
    subprocess.run([sys.executable, "-m", "geometrysizer", "netlist", "--sizes", str(sizes), "--out", "out"],
                   cwd=tmp_path, env=environment, check=True, capture_output=True)

    array = json.loads(sizes.read_text())["feedback_array"]
    unit = array["unit_l_um"]
    lengths = {}
    for line in (tmp_path / "out" / "feedback_array.spice").read_text().splitlines():
        if line.startswith("x"):
            words = line.split()
            lengths[words[0]] = float(words[-1].removeprefix("l="))

    short = {name: l for name, l in lengths.items() if name.startswith("xrf13_")}
    others = {name: l for name, l in lengths.items() if not name.startswith("xrf13_")}
    assert len(short) == 2 * array["units"]["rf13"]
    assert len([name for name in others if name.startswith("xdummy_")]) == 2 * array["rows"]
    assert list(short.values()) == pytest.approx([0.7 * unit] * len(short))
    assert set(others.values()) == {unit}
