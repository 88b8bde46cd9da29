"""The gain_change bench at its three settings, judged against the design's gain-change target."""

import datetime
import shlex
import shutil
import sys
from pathlib import Path

from . import benches, crossings, kit, leaves, sizes, spice

COMMAND = "geometrysizer gain-change"
BENCH = "gain_change"
SETTINGS = ("tt", "sf_cold", "fs_hot")
RUNS = Path("build/runs/gain_change")
# a design target, not a row of the specification
EXCURSION_MAX_MV = 100.0
SETTLE_MAX_US = 1.0
CHANGES = ("to gain 13.04", "to gain 4")


def run_one(setting, folder, cells, sky130):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    try:
        return benches.run(BENCH, setting, folder, sky130=sky130, leaves=cells), None
    except spice.SpiceError as error:
        return None, str(error)


def judge(figures, error):
    """Per change: (excursion, settling, misses); or the error when the bench gave no figures."""
    if error is not None:
        return None, error
    rows = []
    for index, change in enumerate(CHANGES):
        excursion = figures["cm_excursion_mv"][index]
        settle = figures["settle_us"][index]
        misses = []
        if excursion > EXCURSION_MAX_MV:
            misses.append(f"excursion {change}")
        if settle > SETTLE_MAX_US:
            misses.append(f"settling {change}")
        rows.append((excursion, settle, misses))
    return rows, None


def table(results):
    lines = [
        f"| Setting | Change | Common-mode excursion, at most {EXCURSION_MAX_MV:g} mV | Settling, at most {SETTLE_MAX_US:g} us | Verdict |",
        "|---|---|---|---|---|",
    ]
    for setting, (rows, error) in results:
        if rows is None:
            lines.append(f"| {setting.name} | both | failed | failed | {crossings.cell('failed: ' + error)} |")
            continue
        for change, (excursion, settle, misses) in zip(CHANGES, rows):
            verdict = "miss: " + ", ".join(misses) if misses else "pass"
            lines.append(f"| {setting.name} | {change} | {excursion:.1f} | {settle:.3f} | {verdict} |")
    return lines


def main(arguments):
    command = shlex.join([*COMMAND.split(), *arguments.command_line])
    try:
        if arguments.jobs < 1:
            raise crossings.CrossingsError(f"--jobs {arguments.jobs}: give at least 1")
        corners = kit.corners_from_limits(arguments.limits)
        chosen = [kit.find_corner(corners, name) for name in SETTINGS]
        runs = Path(arguments.runs)
        cells = leaves.prepare(arguments.sizes, runs / "leaves", arguments.schematic, not arguments.without_allowance)
        sky130 = kit.Kit()
        tasks = [(setting, runs / setting.name, cells, sky130) for setting in chosen]
        outcomes = spice.pool_map(run_one, tasks, jobs=arguments.jobs, progress=spice.print_progress("gain-change"))
    except (crossings.CrossingsError, sizes.SizesError, kit.KitError, leaves.LeavesError) as error:
        print(f"geometrysizer: {error}", file=sys.stderr)
        return 2

    results = [(setting, judge(*outcome)) for setting, outcome in zip(chosen, outcomes)]
    lines = [*leaves.report(cells).splitlines(), "", *table(results)]
    print("\n".join(lines))
    if arguments.report:
        path = Path(arguments.report)
        page = [f"Made by `{command}` on {datetime.date.today().isoformat()}.", "", *lines]
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(page) + "\n")
        print(f"wrote {path}")

    failed = [setting.name for setting, (rows, _) in results if rows is None]
    missed = [setting.name for setting, (rows, _) in results if rows is not None and any(row[2] for row in rows)]
    print(f"gain-change: {len(failed)} runs failed, {len(missed)} of {len(results)} settings miss the target", file=sys.stderr)
    return 1 if failed or missed else 0
