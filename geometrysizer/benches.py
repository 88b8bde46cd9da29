"""The project's bench decks and post scripts, run with the tool's own corner header."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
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
        **{
            f"loop_gain_{frequency}_{loop}{gain}_db": 1
            for frequency in ("5mhz", "100mhz")
            for loop in ("", "cm_")
            for gain in ("g4", "g13")
        },
        "joined_gain_g4_db": 1,
        "joined_gain_g13_db": 1,
        "joined_bw_g4_mhz": 1,
        "joined_bw_g13_mhz": 1,
        "vcm_out_v": 2,
    },
    "offset": {"vos_g4_mv": 1, "vos_g13_mv": 1, "vos_mv": 1, "vcm_out_v": 2},
    "psrr": {"psrr_db": 2, "supply_gain_db": 2, "supply_gain_outp_db": 2, "supply_gain_outn_db": 2, "vcm_out_v": 2},
    "noise": {"vn_out_uvrms": 2, "vn_1mhz_nv": 2, "vcm_out_v": 2},
    "hd3_g4": {"hd3_dbc": 1, "vout_vpp": 1, "gain_5mhz": 1, "vcm_out_v": 1},
    "hd3_g13": {"hd3_dbc": 1, "vout_vpp": 1, "gain_5mhz": 1, "vcm_out_v": 1},
    "mtpr": {"mtpr_db": 2, "crest_factor": 2, "vout_vpk_mv": 2, "vout_vrms_mv": 2, "worst_notch_mhz": 2, "vcm_out_v": 2},
    "startup": {"settle_us": 2, "vcm_out_v": 2},
    "gain_change": {"cm_excursion_mv": 2, "settle_us": 2, "vout_vpp": 1, "vcm_out_v": 2},
}

# benches whose post script is not named after the deck
POSTS = {"hd3_g4": "hd3_post.py", "hd3_g13": "hd3_post.py"}

# signoff spells the nominal passives "typ"
SIGNOFF_PASSIVES = {"nominal": "typ"}

# The trial decks sweep from the reference frequency to past every crossover and band edge at 20
# points a decade, and solve with KLU. ngspice solves the operating point again at every ac, so
# each gain runs in a process of its own whose nodesets are that gain's operating point, written
# by a first process. A test holds them against the full decks.
FULL_SWEEP = re.compile(r"^(\s*)ac dec 40 1k 10g\s*$", re.IGNORECASE)
TRIAL_SWEEP = "ac dec 20 100k 400meg"
TRIAL_SOLVER = ".options klu"
GAIN_LOOP = re.compile(r"^(\s*)foreach gain g4 g13\s*$", re.IGNORECASE)
TRIAL_GAINS = ("g4", "g13")
NODE_VOLTAGE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


@dataclass(frozen=True)
class Outcome:
    figures: dict | None = None
    error: str | None = None


def split(lines, where="the deck"):
    """Circuit lines and control lines of a deck's body."""
    words = [line.strip().lower() for line in lines]
    if words.count(".control") != 1 or words.count(".endc") != 1:
        raise spice.SpiceError(f"{where}: expected one .control section")
    start, end = words.index(".control"), words.index(".endc")
    return lines[:start], lines[start + 1:end]


def trial_sweeps(control):
    changed = [FULL_SWEEP.sub(lambda match: match.group(1) + TRIAL_SWEEP, line) for line in control]
    if changed == list(control):
        raise spice.SpiceError("the deck has no full sweep (ac dec 40 1k 10g) for the trial deck to shorten")
    return changed


def gain_loop(control):
    found = [index for index, line in enumerate(control) if GAIN_LOOP.match(line)]
    if len(found) != 1:
        raise spice.SpiceError("the deck has no single 'foreach gain g4 g13' for the trial deck to split")
    return found[0]


def operating_point_control(control):
    """The deck's control lines up to the operating point of each gain, which is written as node voltages."""
    start = gain_loop(control)
    after = [index for index in range(start, len(control)) if control[index].strip().lower() == "op"]
    if not after:
        raise spice.SpiceError("the deck's gain loop has no op for the trial deck to reuse")
    return [
        *control[:after[0] + 1],
        "  set nodes_file = nodes_{$gain}.txt",
        "  wrnodev $nodes_file",
        "  let supply_v = v(vdd)",
        "  print supply_v",
        "end",
    ]


def gain_control(control, gain):
    """The trial control lines of one gain."""
    start = gain_loop(control)
    lines = trial_sweeps(control)
    lines[start] = GAIN_LOOP.sub(lambda match: f"{match.group(1)}foreach gain {gain}", lines[start])
    return lines


def nodesets(folder, gain):
    """The operating point of a gain as .nodeset lines in a file of the folder."""
    source = Path(folder) / f"nodes_{gain}.txt"
    if not source.is_file():
        raise spice.SpiceError(f"no node voltages {source}")
    lines = []
    for line in source.read_text(errors="replace").splitlines():
        match = NODE_VOLTAGE.match(line.strip())
        if match:
            lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if not lines:
        raise spice.SpiceError(f"{source} holds no node voltage")
    path = Path(folder) / f"nodeset_{gain}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(bench, corner, folder, cells=CELLS, sky130=None, seed=None, deck=None, leaves=None, trial=False):
    """Merged figures of the deck benches/BENCH.sp, or of a copy given as deck, and its post script at one corner.

    With a seed the run is that mismatch sample of the corner, as signoff draws its samples. With
    leaves, the bench runs on the cells of that evaluation, with its allowance in the header.
    """
    folder = Path(folder).resolve()
    try:
        return run_bench(bench, corner, folder, cells, sky130 or kit.Kit(), seed, deck, leaves, trial)
    except spice.SpiceError as error:
        raise spice.SpiceError(f"bench {bench}, corner {corner.name}, folder {folder}: {error}") from None


def attempt(bench, setting, folder, leaves, sky130, trial=False):
    """The bench's figures, or its message, run from an empty folder."""
    # each run starts from an empty folder, because a post script would otherwise read a data
    # file that an earlier run left behind
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    if not hasattr(leaves, "cells"):
        leaves, cells = None, leaves
    else:
        cells = leaves.cells
    try:
        return Outcome(figures=run(bench, setting, folder, cells=cells, sky130=sky130, leaves=leaves, trial=trial))
    except spice.SpiceError as error:
        return Outcome(error=str(error))


def run_bench(bench, corner, folder, cells, sky130, seed=None, deck=None, leaves=None, trial=False):
    deck_path = Path(deck) if deck else BENCHES / f"{bench}.sp"
    if not deck_path.is_file():
        raise spice.SpiceError(f"no deck {deck_path}")
    if leaves is not None:
        cells = leaves.cells
    missing = [str(cell) for cell in cells if not Path(cell).is_file()]
    if missing:
        raise spice.SpiceError(f"no cell netlist {', '.join(missing)}")

    # deck
    title, *body = deck_path.read_text().splitlines()
    title = title.lstrip("*").strip()
    includes = [f".include {Path(cell).resolve()}" for cell in cells]
    header = sky130.header(corner, mismatch=seed is not None) + (leaves.header(body) if leaves is not None else [])
    deck_seed = spice.SEED if seed is None else seed
    if trial:
        figures = run_trial(title, header, includes, body, corner, folder, bench, deck_seed)
    else:
        text = spice.deck(title, header, includes + body, temp=corner.temp, vdd=corner.vdd, seed=deck_seed)
        figures = spice.run(text, folder, name=bench).figures

    # post script, from the project's root as signoff runs it
    post = BENCHES / POSTS.get(bench, f"{bench}_post.py")
    if post.is_file():
        for name, values in post_figures(post, corner, folder, seed).items():
            figures.setdefault(name, []).extend(values)

    for name, count in FIGURES.get(bench, {}).items():
        printed = len(figures.get(name, []))
        if printed != count:
            raise spice.SpiceError(f"figure {name} printed {printed} times, expected {count}")
    return figures


def run_trial(title, header, includes, body, corner, folder, name, seed=spice.SEED):
    """Figures of the trial decks: the operating points, then each gain from its own."""
    circuit, control = split(body)
    text = spice.deck(
        f"{title}, operating points", header, [*includes, *circuit, ".control", *operating_point_control(control), ".endc"],
        temp=corner.temp, vdd=corner.vdd, seed=seed,
    )
    spice.run(text, folder, name=f"{name}_op")
    figures = {}
    for gain in TRIAL_GAINS:
        lines = [TRIAL_SOLVER, f".include {nodesets(folder, gain).name}", *includes, *circuit]
        text = spice.deck(
            f"{title}, {gain}", header, [*lines, ".control", *gain_control(control, gain), ".endc"],
            temp=corner.temp, vdd=corner.vdd, seed=seed,
        )
        for key, values in spice.run(text, folder, name=f"{name}_{gain}").figures.items():
            figures.setdefault(key, []).extend(values)
    return figures


def post_figures(post, corner, folder, seed=None):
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
        SIGNOFF_SEED="" if seed is None else str(seed),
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
