import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "classab_third.patch"


def test_first_line_says_deliberate_test_bug():
    assert PATCH.read_text().splitlines()[0].lower().startswith("deliberate test bug")


def instances(path):
    return {line.split()[0]: line.split() for line in path.read_text().splitlines() if line.startswith("x")}


def test_classab_devices_at_a_third_of_their_width(tmp_path):
    # the patch applies to the committed sizes file, and the writer turns it into the netlist
    (tmp_path / "design").mkdir()
    shutil.copy(ROOT / "design" / "sizes.json", tmp_path / "design")
    subprocess.run(["patch", "-p1", "--batch", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    for name, sizes in (("patched", tmp_path / "design" / "sizes.json"), ("design", ROOT / "design" / "sizes.json")):
        subprocess.run([sys.executable, "-m", "geometrysizer", "netlist", "--sizes", str(sizes), "--out", str(tmp_path / name)],
                       cwd=ROOT, check=True, capture_output=True)

    patched = instances(tmp_path / "patched" / "amp_core.spice")
    design = instances(tmp_path / "design" / "amp_core.spice")
    changed = sorted(name for name in design if patched[name] != design[name])
    assert changed == ["xclassab_n", "xclassab_p"]
    for name in changed:
        width = {word.split("=")[0]: float(word.split("=")[1]) for word in design[name] if word.startswith("w=")}["w"]
        words = dict(word.split("=") for word in patched[name] if "=" in word)
        assert float(words["w"]) == pytest.approx(width / 3, rel=1e-3)
        assert words["m"] == words["mult"] == "2"
        # the junction areas follow the new width (the kit symbols' 0.29 um diffusion)
        assert float(words["ad"]) == pytest.approx(0.29 * float(words["w"]), rel=1e-3)
    for cell in ("line_driver", "gain_network", "input_pairs", "feedback_array"):
        assert instances(tmp_path / "patched" / f"{cell}.spice") == instances(tmp_path / "design" / f"{cell}.spice")
