import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"

# patch, resistor of the sizes file it touches, and the share of the length it leaves
RESISTOR_FAULTS = [
    ("vref_low.patch", "ref_bottom", 0.8),
    ("rab_one_side.patch", "rab_p", 0.1),
]


def patched_sizes(tmp_path, patch):
    (tmp_path / "design").mkdir()
    shutil.copy(ROOT / "design" / "sizes.json", tmp_path / "design")
    subprocess.run(["patch", "-p1", "--batch", "-i", str(FAULTS / patch)], cwd=tmp_path, check=True,
                   capture_output=True)
    return json.loads((tmp_path / "design" / "sizes.json").read_text())


@pytest.mark.parametrize("patch", [entry[0] for entry in RESISTOR_FAULTS])
def test_first_line_says_deliberate_test_bug(patch):
    assert (FAULTS / patch).read_text().splitlines()[0].lower().startswith("deliberate test bug")


@pytest.mark.parametrize("patch, name, share", RESISTOR_FAULTS, ids=[entry[1] for entry in RESISTOR_FAULTS])
def test_one_resistor_shortened(tmp_path, patch, name, share):
    committed = json.loads((ROOT / "design" / "sizes.json").read_text())
    faulty = patched_sizes(tmp_path, patch)
    before = committed["amp"]["resistors"]
    after = faulty["amp"]["resistors"]
    assert after[name]["l_um"] == pytest.approx(share * before[name]["l_um"], rel=1e-6)
    assert after[name]["series"] == before[name]["series"]

    # nothing else in the file moves, the other side of a pair included
    del before[name], after[name]
    assert faulty == committed
