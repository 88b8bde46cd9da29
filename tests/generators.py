import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def generate(cell, folder, sizes):
    environment = dict(os.environ, SIZES=str(sizes), PDK_ROOT=str(PDK_ROOT))
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "layout" / f"{cell}.tcl")],
        cwd=folder,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        errors="replace",
    )


def assert_refused(cell, folder, sizes, message):
    # a stale GDS from an earlier run must not survive a refused one
    (folder / f"{cell}.gds").write_text("stale")
    result = generate(cell, folder, sizes)
    assert result.returncode != 0
    assert not list(folder.glob("*.gds"))
    assert f"error: {cell}: sizes file {sizes}" in result.stderr
    assert message in result.stderr
