import argparse
import datetime
import shlex
import sys
from pathlib import Path

from . import crossings, design, evaluate, gain_change, gmid, hd3_samples, kit, netlist, offset_split, performance, sizes, spice
from .studies import degeneration
from .studies import yield_agreement

LIMITS = "signoff/line_driver.limits.toml"


def add_corner_options(parser):
    parser.add_argument("--limits", default=LIMITS, help="limits file whose corners are used")
    parser.add_argument(
        "--corner",
        action="append",
        default=[],
        help="a corner of the limits file by name, or one given as process=sf,temp=-40,vdd=1.08,res=high,cap=high; repeatable",
    )
    parser.add_argument("--device", action="append", choices=sorted(gmid.DEVICES), help="repeatable; default every device")
    parser.add_argument("--tables", default="build/gmid", help="folder of the tables")
    parser.add_argument("--runs", default="build/runs/gmid", help="folder of the ngspice run folders")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once, one thread each")


def add_leaf_options(parser):
    parser.add_argument("--schematic", action="store_true", help="every leaf from its schematic, none drawn or extracted")
    parser.add_argument("--without-allowance", action="store_true", help="no allowance for the leaves not drawn yet")


def chosen_corners(arguments):
    corners = kit.corners_from_limits(arguments.limits)
    if not arguments.corner:
        return corners
    chosen = []
    for text in arguments.corner:
        chosen.append(kit.parse_corner(text) if "=" in text else kit.find_corner(corners, text))
    return chosen


def tables(arguments):
    corners = chosen_corners(arguments)
    count = len(corners) * len(arguments.device or gmid.DEVICES)
    print(f"sweeping {count} tables into {arguments.tables} with {arguments.jobs} jobs", file=sys.stderr)
    paths = gmid.build(
        corners,
        arguments.tables,
        arguments.runs,
        devices=arguments.device,
        jobs=arguments.jobs,
        progress=spice.print_progress("tables"),
    )
    for path in paths:
        print(f"wrote {path}")
    return 0


def check_tables(arguments):
    corners = chosen_corners(arguments)
    rows = gmid.check(
        corners,
        arguments.tables,
        arguments.runs,
        devices=arguments.device,
        jobs=arguments.jobs,
        progress=spice.print_progress("check-tables"),
        count=arguments.points,
        seed=arguments.seed,
    )
    for row in rows:
        verdict = "pass" if row["passed"] else "FAIL"
        print(
            f"{row['device']:14} {row['corner']:8} {gmid.QUANTITY_NAMES[row['quantity']]:7}"
            f" largest {row['largest']:7.3f} %  median {row['median']:7.3f} %  bound {row['limit']:g} %  {verdict}"
        )
    if arguments.report:
        command = "geometrysizer check-tables " + " ".join(arguments.command_line)
        Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
        page = gmid.report(rows, command.strip(), datetime.date.today().isoformat(), arguments.seed)
        Path(arguments.report).write_text(page)
        print(f"wrote {arguments.report}")
    failed = [row for row in rows if not row["passed"]]
    if failed:
        print(f"check-tables: {len(failed)} entries exceed their bound", file=sys.stderr)
        return 1
    print("check-tables: every table is within its bounds")
    return 0


def fixture(arguments):
    corner = kit.find_corner(kit.corners_from_limits(LIMITS), "tt")
    device = gmid.DEVICES["nfet_01v8_lvt"]
    table = gmid.load(gmid.table_path(arguments.tables, corner, device))
    gmid.sliced(table, (0.5, 4.0), 2, 2, 8).save(arguments.out)
    print(f"wrote {arguments.out}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="geometrysizer")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("check-sizes", help="read and check the sizes file")
    check.add_argument("--sizes", default="design/sizes.json")

    first = commands.add_parser("design", help="size the driver from the targets and the gm/ID tables")
    first.add_argument("--tables", default="build/gmid")
    first.add_argument("--runs", default="build/runs/design")
    first.add_argument("--out", default="design/sizes.json")

    cells = commands.add_parser("netlist", help="write every cell netlist from the sizes file")
    cells.add_argument("--sizes", default="design/sizes.json")
    cells.add_argument("--out", default="build/cells")

    sweep = commands.add_parser("tables", help="sweep the gm/ID tables from the kit models")
    add_corner_options(sweep)

    verify = commands.add_parser("check-tables", help="compare the tables with direct operating points")
    add_corner_options(verify)
    verify.add_argument("--points", type=int, default=gmid.CHECK_POINTS, help="operating points per device and corner")
    verify.add_argument("--seed", type=int, default=gmid.CHECK_SEED, help="seed of the operating points")
    verify.add_argument("--report", help="write the report page here")

    small = commands.add_parser("fixture", help="write the small table that the tests read")
    small.add_argument("--tables", default="build/gmid")
    small.add_argument("--out", default="tests/cases/gmid_nfet_01v8_lvt_tt.npz")

    timing = commands.add_parser("performance", help="time the ngspice runner and write its page")
    timing.add_argument("--out", default="doc/performance.md")
    timing.add_argument("--folder", default="build/performance/run")
    timing.add_argument("--cell", default=str(performance.CELL))
    timing.add_argument("--core", type=int, help="the core every ngspice process is pinned to")

    study = commands.add_parser("crossings", help="run the closed, supply, loop and startup benches at the corners and crossings")
    study.add_argument("sizes", help="sizes file whose netlists are run")
    study.add_argument("--limits", default=LIMITS, help="limits file whose corners and rows are used")
    study.add_argument("--setting", action="append", help="a setting of the study by name; repeatable, default every one")
    study.add_argument("--runs", default=str(crossings.RUNS), help="folder of the ngspice run folders")
    study.add_argument("--jobs", type=int, default=1, help="ngspice processes at once, one thread each")
    study.add_argument("--report", help="write the report fragment here")
    study.add_argument("--mismatch", action="store_true", help="the loop bench on 40 mismatch samples at fs, 125 C, 1.32 V instead")
    add_leaf_options(study)

    change = commands.add_parser("gain-change", help="run the gain_change bench at tt, sf_cold and fs_hot against its target")
    change.add_argument("sizes", help="sizes file whose netlists are run")
    change.add_argument("--limits", default=LIMITS, help="limits file whose corners are used")
    change.add_argument("--runs", default=str(gain_change.RUNS), help="folder of the ngspice run folders")
    change.add_argument("--jobs", type=int, default=1, help="ngspice processes at once, one thread each")
    change.add_argument("--report", help="write the table here")
    add_leaf_options(change)

    estimate = commands.add_parser("evaluate", help="the yield estimate at 1.08 V, the corner figures and the constraints")
    estimate.add_argument("sizes", help="sizes file whose netlists are run")
    estimate.add_argument("--limits", default=LIMITS, help="limits file whose yield row, corners and rows are used")
    estimate.add_argument("--runs", default=str(evaluate.RUNS), help="folder of the ngspice run folders")
    estimate.add_argument("--jobs", type=int, default=1, help="ngspice processes at once, one thread each")
    estimate.add_argument("--first-seed", type=int, default=evaluate.FIRST_SEED, help="seed of the first sample")
    estimate.add_argument("--block", type=int, default=evaluate.BLOCK, help="samples to one ngspice process")
    estimate.add_argument("--trial", action="store_true", help="the loop bench and the samples on the trial decks")
    add_leaf_options(estimate)

    estimate.add_argument("--samples", type=int, help="samples in place of the yield row's count")
    compare = commands.add_parser("degeneration", help="the input stage with and without its degeneration capacitor")
    compare.add_argument("sizes", help="sizes file of the form with the capacitor")
    compare.add_argument("--limits", default=LIMITS, help="limits file whose corners and rows are used")
    compare.add_argument("--runs", default=str(degeneration.RUNS), help="folder of the ngspice run folders")
    compare.add_argument("--jobs", type=int, default=1, help="ngspice processes at once, one thread each")
    compare.add_argument("--report", default=str(degeneration.REPORT), help="write the page here")
    compare.add_argument("--plot-data", default=str(degeneration.PLOT_DATA), help="write the Bode data of the plots here")
    parts = commands.add_parser("offset-split", help="the output offset split by device group, over signoff's samples at tt")
    parts.add_argument("--cells", default=str(offset_split.CELLS), help="folder of the cell netlists")
    parts.add_argument("--limits", default=LIMITS, help="limits file whose tt corner is used")
    parts.add_argument("--runs", default=str(offset_split.RUNS), help="folder of the ngspice run folders")
    parts.add_argument("--jobs", type=int, default=1, help="ngspice processes at once, one thread each")
    parts.add_argument("--first-seed", type=int, default=offset_split.SEEDS[0], help="seed of the first sample")
    parts.add_argument("--samples", type=int, default=len(offset_split.SEEDS), help="number of samples")
    parts.add_argument("--report", help="write the table here")
    mismatch = commands.add_parser("hd3-samples", help="HD3 of gain 13.04 on mismatch samples at sf_cold")
    mismatch.add_argument("--limits", default=LIMITS, help="limits file whose corner and HD3 row are used")
    mismatch.add_argument("--runs", default=str(hd3_samples.RUNS), help="folder of the ngspice run folders")
    mismatch.add_argument("--jobs", type=int, default=1, help="ngspice processes at once, one thread each")
    mismatch.add_argument("--first-seed", type=int, default=hd3_samples.FIRST_SEED, help="seed of the first sample")
    mismatch.add_argument("--count", type=int, default=hd3_samples.COUNT, help="number of samples")
    mismatch.add_argument("--report", help="write the table here")

    agreement = commands.add_parser("yield300", help="the predicted yield against a plain ngspice Monte Carlo, 300 seeds a side")
    agreement.add_argument("sizes", help="sizes file whose netlists are run")
    agreement.add_argument("--limits", default=LIMITS, help="limits file whose yield row and rows are used")
    agreement.add_argument("--runs", default=str(yield_agreement.RUNS), help="folder of the ngspice run folders")
    agreement.add_argument("--jobs", type=int, default=1, help="ngspice processes at once, one thread each")
    agreement.add_argument("--page", default=str(yield_agreement.PAGE), help="write the report page here")
    agreement.add_argument("--sets-only", action="store_true", help="stop once the limit sets are written")
    agreement.add_argument("--page-only", action="store_true", help="write the page again from the figures saved in --runs")

    arguments = parser.parse_args(argv)
    arguments.command_line = argv[1:]
    try:
        if arguments.command == "check-sizes":
            sizes.load(arguments.sizes)
            print(f"{arguments.sizes}: sizes are within the generators' limits")
        elif arguments.command == "design":
            for choice in design.write(arguments.tables, arguments.runs, arguments.out):
                print(f"{choice.quantity:28} {choice.value:12.4g} {choice.unit:4} {choice.equation}  [{choice.point}]")
            print(f"wrote {arguments.out}")
        elif arguments.command == "netlist":
            for path in netlist.write(arguments.sizes, arguments.out):
                print(f"wrote {path}")
        elif arguments.command == "tables":
            return tables(arguments)
        elif arguments.command == "crossings":
            return crossings.main(arguments)
        elif arguments.command == "gain-change":
            return gain_change.main(arguments)
        elif arguments.command == "evaluate":
            return evaluate.main(arguments)
        elif arguments.command == "degeneration":
            return degeneration.main(arguments)
        elif arguments.command == "offset-split":
            return offset_split.main(arguments)
        elif arguments.command == "hd3-samples":
            return hd3_samples.main(arguments)
        elif arguments.command == "yield300":
            return yield_agreement.main(arguments)
        elif arguments.command == "fixture":
            return fixture(arguments)
        elif arguments.command == "performance":
            command = shlex.join(["geometrysizer", *argv])
            performance.report(arguments.out, arguments.folder, command, arguments.cell, arguments.core)
        else:
            return check_tables(arguments)
    except (design.DesignError, offset_split.SplitError, sizes.SizesError, kit.KitError, spice.SpiceError, gmid.GmidError, performance.PerformanceError) as error:
        print(f"geometrysizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
