"""The output offset split by device group, from copies of the cells in which one group has no mismatch."""

import math
import re
import shutil
import statistics
import sys
from pathlib import Path

from . import benches, kit, spice

RUNS = Path("build/runs/offset_split")
CELLS = Path("cells")
CELL_NAMES = ("line_driver", "amp_core", "gain_network", "input_pairs", "feedback_array")
# signoff's samples of the offset row
SEEDS = tuple(range(1, 41))
BENCH = "offset"
GAINS = {"g4": "vos_g4_mv", "g13": "vos_g13_mv"}
FULL = "none"

# The kit divides every mismatch term by sqrt(l w mult), and mult enters nothing else. A copy with
# this mult keeps a millionth of the group's mismatch, and the group's draws still happen in the
# same order, so every other device keeps the sample it has in the full cells.
QUIET_MULT = "1e12"
KIT_MODEL = re.compile(r"\bsky130_fd_pr__\w+")
MULT = re.compile(r"(?<=\s)mult=\S+")

# each group's kit instances by cell, as full matches of the instance name
GROUPS = {
    "input pairs": {"input_pairs": r"xm(4|13)[pn]_\d+|xdummy_\d+"},
    "tails": {"amp_core": r"xtail(4|13)?(_[pn])?|xtail_filter|xpass(4|13)_\d+"},
    "degeneration": {"amp_core": r"xc?deg(4|13)_[pn]"},
    "folding sources": {"amp_core": r"xfold_[pn]"},
    "PMOS cascodes": {"amp_core": r"xpcas_[pn]"},
    "NMOS cascodes": {"amp_core": r"xncas_[pn]"},
    "sinks": {"amp_core": r"xsink_[pn]"},
    "steering devices": {"amp_core": r"xsteer_[pn]"},
    "output stage": {"amp_core": r"x[np]out_[pn]"},
    "class-AB bias": {"amp_core": r"xref_[pn]|xclassab_[pn]|xrab_[pn]|xcab_[pn]"},
    "compensation": {"amp_core": r"xrz_[pn]|xcc_[pn]"},
    "common-mode amplifier": {"amp_core": r"xcm_\w+"},
    "VDD/2 reference": {"amp_core": r"xref_(top|bottom|cap)"},
    "bias generator": {
        "amp_core": r"xbeta_\w+|xstart_\w+|x(?!cm_)\w+_(feed|diode|replica|pull|pull_cascode|cascode|res)",
    },
    "gain select": {"amp_core": r"xselect\w*", "gain_network": r"xselect\w*"},
    "feedback switches": {"gain_network": r"xswitch(4|13)_[pn]"},
    "network resistors": {"feedback_array": r"x(rin|rf4|rf13|sense)_[pn]_\d+|xdummy_\d+", "gain_network": r"xsense_cap_[pn]"},
}


class SplitError(RuntimeError):
    pass


def kit_instances(text):
    """(line index, instance name) of every kit instance in a cell netlist."""
    found = []
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if words and words[0].lower().startswith("x") and KIT_MODEL.search(line):
            found.append((index, words[0]))
    return found


def group_of(cell, name):
    matches = [group for group, cells in GROUPS.items() if cell in cells and re.fullmatch(cells[cell], name)]
    if len(matches) != 1:
        where = "no group" if not matches else f"{len(matches)} groups ({', '.join(matches)})"
        raise SplitError(f"{cell}: kit instance {name} falls in {where}")
    return matches[0]


def read_cells(folder):
    texts = {}
    for cell in CELL_NAMES:
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise SplitError(f"no cell netlist {path}")
        texts[cell] = path.read_text()
    # every kit instance must belong to exactly one group, or its share would go unseen
    for cell, text in texts.items():
        for _, name in kit_instances(text):
            group_of(cell, name)
    return texts


def quiet(texts, group):
    """Copies of the cell texts in which the group's kit instances carry the quiet mult."""
    if group not in GROUPS:
        raise SplitError(f"no device group {group!r}")
    copies = {}
    for cell, text in texts.items():
        lines = text.splitlines()
        for index, name in kit_instances(text):
            if group_of(cell, name) != group:
                continue
            line = lines[index]
            lines[index] = MULT.sub(f"mult={QUIET_MULT}", line) if MULT.search(line) else f"{line} mult={QUIET_MULT}"
        copies[cell] = "\n".join(lines) + "\n"
    return copies


def write_cells(texts, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell, text in texts.items():
        path = folder / f"{cell}.spice"
        path.write_text(text)
        paths.append(path)
    return paths


# where each cell sits under the bench's line_driver, and the value that carries each kind of draw
PATHS = {
    "amp_core": "xdut.xcore",
    "input_pairs": "xdut.xcore.xpairs",
    "gain_network": "xdut.xnetwork",
    "feedback_array": "xdut.xnetwork.xarray",
}
PROBE_BENCH = [
    "xdut inp inn outp outn gain_hi vdd 0 line_driver",
    "vvdd vdd 0 dc {vdd}",
    "vinp inp 0 dc {vdd/2}",
    "vinn inn 0 dc {vdd/2}",
    "vgain gain_hi 0 dc 0",
    "rload outp outn 1k",
]
PROBED = re.compile(r"^(@[\w.]+\[\w+\]) = (\S+)$")


def probes(cell, name, model):
    """The device values that hold a kit instance's draw of mismatch."""
    path = f"{PATHS[cell]}.{name}"
    if "fet" in model:
        return [f"@m.{path}.m{model}[delvto]"]
    if model.startswith("sky130_fd_pr__res_high_po"):
        return [f"@r.{path}.x0.rbody[resistance]", f"@r.{path}.x0.rhead[resistance]"]
    if model.startswith("sky130_fd_pr__res_xhigh_po"):
        # the body of this model is a behavioural resistor, so its ends stand for the draw
        return [f"@r.{path}.x0.rend1[resistance]", f"@r.{path}.x0.rend2[resistance]"]
    if model.startswith("sky130_fd_pr__cap_mim"):
        return [f"@c.{path}.c1[capacitance]"]
    raise SplitError(f"{cell}: no probe for the model {model} of {name}")


def draw_values(texts, seed, corner, folder):
    """{probe: value} of every kit instance's draw in one sample, after an operating point."""
    folder = Path(folder)
    cells = write_cells(texts, folder / "cells")
    names = []
    for cell, text in texts.items():
        if cell not in PATHS:
            continue
        for index, name in kit_instances(text):
            model = KIT_MODEL.search(text.splitlines()[index]).group(0)
            names.extend(probes(cell, name, model))
    control = ["op", "let vos_mv = 1000 * (v(outp) - v(outn))", "print vos_mv", *(f"print {name}" for name in names)]
    body = [*(f".include {path.resolve()}" for path in cells), *PROBE_BENCH, ".control", *control, ".endc"]
    header = kit.Kit().header(corner, mismatch=True)
    deck = spice.deck("draws of one sample", header, body, temp=corner.temp, vdd=corner.vdd, seed=seed)
    spice.run(deck, folder, name="draws", expected=("vos_mv",))
    values = {}
    for line in (folder / "draws.log").read_text().splitlines():
        match = PROBED.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise SplitError(f"{folder}: {len(missing)} probes printed no value, the first {missing[0]}")
    return values


def draw_check(texts, group, seed, corner, folder):
    """(values of other groups that moved, values of the group that kept their draw) between the full cells and the group's copy."""
    full = draw_values(texts, seed, corner, Path(folder) / "full")
    quieted = draw_values(quiet(texts, group), seed, corner, Path(folder) / "quiet")
    owned = set()
    for cell, text in texts.items():
        if cell not in PATHS:
            continue
        for index, name in kit_instances(text):
            if group_of(cell, name) == group:
                model = KIT_MODEL.search(text.splitlines()[index]).group(0)
                owned.update(probes(cell, name, model))
    moved = [name for name in full if name not in owned and full[name] != quieted[name]]
    kept = [name for name in owned if full[name] == quieted[name]]
    return moved, kept, len(full)


def run_sample(seed, corner, cells, folder):
    figures = benches.run(BENCH, corner, folder, cells=cells, seed=seed)
    return {gain: figures[name][0] for gain, name in GAINS.items()}


def three_sigma(values):
    return 3 * statistics.stdev(values)


def split(offsets):
    """Rows of the split from {group: {seed: {gain: offset in mV}}}, the full cells under FULL.

    A group's part in each sample is the full offset less the offset without that group's
    mismatch; its share is the variance of that part over the variance of the full offset.
    """
    full = offsets[FULL]
    seeds = sorted(full)
    if len(seeds) < 2:
        raise SplitError(f"{len(seeds)} samples; a spread needs at least 2")
    rows = []
    for group, by_seed in offsets.items():
        if group == FULL:
            continue
        if sorted(by_seed) != seeds:
            raise SplitError(f"group {group}: samples {sorted(by_seed)}, expected {seeds}")
        row = {"group": group}
        for gain in GAINS:
            total = statistics.variance([full[seed][gain] for seed in seeds])
            parts = [full[seed][gain] - by_seed[seed][gain] for seed in seeds]
            row[f"share_{gain}"] = statistics.variance(parts) / total if total > 0 else math.nan
            row[f"without_{gain}_mv"] = three_sigma([by_seed[seed][gain] for seed in seeds])
        rows.append(row)
    rows.sort(key=lambda row: -row["share_g13"])
    totals = {gain: three_sigma([full[seed][gain] for seed in seeds]) for gain in GAINS}
    return rows, totals


def check_draws(texts, seed, corner, folder, jobs=1):
    """One line for each group on whether its copy keeps every other draw of the sample, and a count of failures."""
    tasks = [(texts, group, seed, corner, Path(folder) / re.sub(r"\W+", "_", group).strip("_").lower()) for group in GROUPS]
    results = spice.pool_map(draw_check, tasks, jobs=jobs, progress=spice.print_progress("draw check"))
    lines, failures = [], 0
    for group, (moved, kept, count) in zip(GROUPS, results):
        failures += bool(moved or kept)
        verdict = "pass" if not (moved or kept) else f"FAIL: {len(moved)} other values moved, {len(kept)} of the group's kept their draw"
        lines.append(f"| {group} | {count} | {verdict} |")
    return lines, failures


def report(rows, totals, seeds, command, draws=()):
    lines = [
        f"Output offset split by device group, {len(seeds)} samples (seeds {seeds[0]} to {seeds[-1]}) at tt",
        f"command: {command}",
        "",
        f"Draw check on sample {seeds[0]}: every probed value outside the group equal to 10 digits, and every one of the group's changed",
        "",
        "| Group | Values probed | Verdict |",
        "|---|---|---|",
        *draws,
        "",
        f"3 sigma of the full cells: {totals['g4']:.2f} mV in gain 4, {totals['g13']:.2f} mV in gain 13.04",
        "",
        "| Group | Share, gain 4 | Share, gain 13.04 | 3 sigma without it, gain 4 | 3 sigma without it, gain 13.04 |",
        "|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row['group']} | {100 * row['share_g4']:.1f} % | {100 * row['share_g13']:.1f} % "
            f"| {row['without_g4_mv']:.2f} mV | {row['without_g13_mv']:.2f} mV |"
        )
    lines.append(
        f"| sum of shares | {100 * sum(row['share_g4'] for row in rows):.1f} % "
        f"| {100 * sum(row['share_g13'] for row in rows):.1f} % | | |"
    )
    return "\n".join(lines) + "\n"


def main(arguments):
    corner = kit.find_corner(kit.corners_from_limits(arguments.limits), "tt")
    texts = read_cells(arguments.cells)
    runs = Path(arguments.runs)
    seeds = tuple(range(arguments.first_seed, arguments.first_seed + arguments.samples))
    draws, failures = check_draws(texts, seeds[0], corner, runs / "draws", arguments.jobs)
    if failures:
        print("\n".join(draws), file=sys.stderr)
        raise SplitError(f"{failures} groups change draws outside themselves or keep their own, so the split would not hold")
    groups = [FULL, *GROUPS]
    cells = {}
    for group in groups:
        folder = runs / re.sub(r"\W+", "_", group).strip("_").lower() / "cells"
        shutil.rmtree(folder, ignore_errors=True)
        cells[group] = write_cells(texts if group == FULL else quiet(texts, group), folder)
    keys = [(group, seed) for group in groups for seed in seeds]
    tasks = [(seed, corner, cells[group], cells[group][0].parent.parent / f"sample_{seed}") for group, seed in keys]
    results = spice.pool_map(run_sample, tasks, jobs=arguments.jobs, progress=spice.print_progress("offset-split"))
    offsets = {group: {} for group in groups}
    for (group, seed), result in zip(keys, results):
        offsets[group][seed] = result
    rows, totals = split(offsets)
    page = report(rows, totals, seeds, " ".join(["geometrysizer offset-split", *arguments.command_line]), draws)
    print(page, end="")
    if arguments.report:
        Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.report).write_text(page)
        print(f"wrote {arguments.report}", file=sys.stderr)
    return 0
