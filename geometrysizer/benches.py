"""The project's bench decks and post scripts, run with the tool's own corner header."""

import os
import shutil
import subprocess
from pathlib import Path

from . import kit, spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = tuple(
    ROOT / "cells" / f"{name}.spice"
    for name in ("line_driver", "amp_core", "gain_network", "input_pairs", "feedback_array")
)

# each figure of a bench with the number of times it is printed, once per gain
FIGURES = {
    "closed": {"gain_g4_db": 1, "gain_g13_db": 1, "bw_g4_mhz": 1, "bw_g13_mhz": 1, "vcm_out_v": 2},
    "supply": {"idd_ma": 2, "vcm_out_v": 2},
    "loop": {
        "pm_g4_deg": 1,
        "pm_g13_deg": 1,
        "pm_cm_deg": 2,
        "fc_g4_mhz": 1,
        "fc_g13_mhz": 1,
        "fc_cm_g4_mhz": 1,
        "fc_cm_g13_mhz": 1,
        "joined_gain_g4_db": 1,
        "joined_gain_g13_db": 1,
        "joined_bw_g4_mhz": 1,
        "joined_bw_g13_mhz": 1,
        "vcm_out_v": 2,
    },
    "startup": {"settle_us": 2, "vcm_out_v": 2},
    "gain_change": {"cm_excursion_mv": 2, "settle_us": 2, "vout_vpp": 1, "vcm_out_v": 2},
}

# signoff spells the nominal passives "typ"
SIGNOFF_PASSIVES = {"nominal": "typ"}


def run(bench, corner, folder, cells=CELLS, sky130=None):
    """Merged figures of the deck benches/BENCH.sp and its post script at one corner."""
    folder = Path(folder).resolve()
    try:
        return run_bench(bench, corner, folder, cells, sky130 or kit.Kit())
    except spice.SpiceError as error:
        raise spice.SpiceError(f"bench {bench}, corner {corner.name}, folder {folder}: {error}") from None


def run_bench(bench, corner, folder, cells, sky130):
    deck_path = BENCHES / f"{bench}.sp"
    if not deck_path.is_file():
        raise spice.SpiceError(f"no deck {deck_path}")
    missing = [str(cell) for cell in cells if not Path(cell).is_file()]
    if missing:
        raise spice.SpiceError(f"no cell netlist {', '.join(missing)}")

    # deck
    title, *body = deck_path.read_text().splitlines()
    includes = [f".include {Path(cell).resolve()}" for cell in cells]
    text = spice.deck(title.lstrip("*").strip(), sky130.header(corner), includes + body, temp=corner.temp, vdd=corner.vdd)
    figures = spice.run(text, folder, name=bench).figures

    # post script, from the project's root as signoff runs it
    post = BENCHES / f"{bench}_post.py"
    if post.is_file():
        for name, values in post_figures(post, corner, folder).items():
            figures.setdefault(name, []).extend(values)

    for name, count in FIGURES.get(bench, {}).items():
        printed = len(figures.get(name, []))
        if printed != count:
            raise spice.SpiceError(f"figure {name} printed {printed} times, expected {count}")
    return figures


def post_figures(post, corner, folder):
    python = shutil.which("python3")
    if python is None:
        raise spice.SpiceError("python3 is not on PATH, so the post script cannot run")
    environment = dict(
        os.environ,
        SIGNOFF_DIR=str(folder),
        SIGNOFF_CORNER=corner.name,
        SIGNOFF_PROCESS=corner.process,
        SIGNOFF_VDD=f"{corner.vdd:g}",
        SIGNOFF_TEMP=f"{corner.temp:g}",
        SIGNOFF_RES=SIGNOFF_PASSIVES.get(corner.res, corner.res),
        SIGNOFF_CAP=SIGNOFF_PASSIVES.get(corner.cap, corner.cap),
        SIGNOFF_SEED="",
    )
    process = subprocess.run(
        [python, str(post.relative_to(ROOT))],
        cwd=ROOT,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        errors="replace",
    )
    log_path = folder / f"{post.stem}.log"
    log_path.write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        reason = " | ".join(process.stderr.strip().splitlines()[-4:])
        raise spice.SpiceError(f"{post.name} exited with {process.returncode}: {reason}")
    return spice.read_figures(log_path, process.stdout, ())
