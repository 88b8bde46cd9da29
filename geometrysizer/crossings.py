"""The crossing study: the closed, supply and loop benches at the corners and at the supply and temperature crossings, and the startup bench at the corners and the slowest start-up settings."""

import datetime
import json
import math
import shlex
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from . import benches, kit, leaves, sizes, spice

LIMITS = Path("signoff/line_driver.limits.toml")
RUNS = Path("build/runs/crossings")
COMMAND = "geometrysizer crossings"
BENCHES = ("closed", "supply", "loop")
ROWS = ("gain_g4", "gain_g13", "bw_g4", "bw_g13", "idd", "pm_g4", "pm_g13", "pm_cm")
# the startup bench runs at the corners and at the settings where the bias starts slowest
STARTUP = "startup"
STARTUP_SETTINGS = ("tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot", "ss_cold_1v08", "sf_cold_1v08")

# name, source and supply in V. The source is a corner of the limits file, whose process,
# temperature and passives the setting takes, or those fields as kit.parse_corner reads them.
# A supply of None keeps the corner's own, and only those settings count as corners.
SETTINGS = (
    ("tt", "tt", None),
    ("ss_hot", "ss_hot", None),
    ("ff_cold", "ff_cold", None),
    ("sf_cold", "sf_cold", None),
    ("fs_hot", "fs_hot", None),
    ("tt_1v08", "process=tt,temp=27", 1.08),
    ("ss_cold_1v08", "process=ss,temp=-40,res=high,cap=high", 1.08),
    ("sf_cold_1v08", "process=sf,temp=-40,res=high,cap=high", 1.08),
    ("fs_cold_1v08", "process=fs,temp=-40,res=low,cap=low", 1.08),
    ("sf_hot_1v08", "process=sf,temp=125,res=high,cap=high", 1.08),
    ("ff_hot_1v08", "process=ff,temp=125,res=low,cap=low", 1.08),
    ("fs_hot_1v08", "process=fs,temp=125,res=low,cap=low", 1.08),
    ("ff_cold_high", "process=ff,temp=-40,res=high,cap=high", 1.2),
    ("ss_hot_low", "process=ss,temp=125,res=low,cap=low", 1.2),
    ("tt_1v32", "tt", 1.32),
    ("ff_cold_1v32", "ff_cold", 1.32),
    ("fs_hot_1v32", "fs_hot", 1.32),
    ("sf_cold_1v32", "sf_cold", 1.32),
    ("ss_hot_1v32", "ss_hot", 1.32),
)

# the output common-mode target is judged beside the rows, but it is a design target, not a row
COMMON_MODE = "vcm_out_v"
COMMON_MODE_BENCH = "closed"
COMMON_MODE_WINDOW_V = 0.05

# the loop bench on mismatch samples at the fast hot crossing at 1.32 V, on seeds of its own
MISMATCH_SETTING = "fs_hot_1v32"
MISMATCH_SEEDS = tuple(range(9601, 9641))
MISMATCH_FIGURE = "pm_g4_deg"
MISMATCH_ROW = "pm_g4"

GAINS = ("gain 4", "gain 13.04")
DECIMALS = {"dB": 3, "MHz": 2, "mA": 3, "V": 3, "deg": 1, "us": 2}
NOT_RUN = "not run"
MISS = " (miss)"


class CrossingsError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    target: bool = False

    def margin(self, value):
        """Distance of a value to the nearer limit, negative past it."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.target:
            return f"VDD/2 within {1000 * COMMON_MODE_WINDOW_V:g} mV (target)"
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}{unit}"
        return f"at most {self.maximum:g}{unit}"


Outcome = benches.Outcome


@dataclass(frozen=True)
class Entry:
    values: tuple = ()
    margins: tuple = ()
    error: str | None = None
    run: bool = True

    @property
    def failed(self):
        return self.error is not None

    @property
    def missed(self):
        return self.run and not self.failed and any(margin < 0 for margin in self.margins)

    @property
    def worst(self):
        """Index of the value with the least margin, the first of equal ones."""
        return min(range(len(self.margins)), key=lambda index: self.margins[index])

    @property
    def margin(self):
        return -math.inf if self.failed else self.margins[self.worst]


@dataclass(frozen=True)
class Result:
    setting: kit.Corner
    corner: bool
    outcomes: dict
    entries: dict
    common_mode: Entry
    startup: Entry = Entry(run=False)


# limits

def read_rows(path=LIMITS, names=ROWS):
    """The rows of the limits file that the study judges, in the order of names."""
    path = Path(path)
    try:
        data = kit.read_limits(path)
    except kit.KitError as error:
        raise CrossingsError(str(error)) from None
    specs = data.get("spec")
    if not isinstance(specs, list) or not all(isinstance(spec, dict) for spec in specs):
        raise CrossingsError(f"{path}: no [[spec]] rows")

    rows = []
    for name in names:
        found = [spec for spec in specs if spec.get("name") == name]
        if not found:
            raise CrossingsError(f"{path}: the limits file has no row {name}")
        if len(found) > 1:
            raise CrossingsError(f"{path}: row {name} is given {len(found)} times")
        rows.append(row_of(path, found[0]))
    return rows


def row_of(path, spec, benches_known=BENCHES):
    name = spec["name"]
    figure = spec.get("figure")
    if not isinstance(figure, str) or not figure:
        raise CrossingsError(f"{path}: row {name} has no figure")
    bench, dot, figure_name = figure.partition(".")
    if not dot or not bench or not figure_name:
        raise CrossingsError(f"{path}: row {name}: figure {figure!r} is not of the form bench.figure")
    if bench not in benches_known:
        raise CrossingsError(
            f"{path}: row {name}: unknown bench {bench!r}; the crossing study runs {', '.join(benches_known)}"
        )
    # a row held at named corners or over samples is not judged at every setting
    for key in ("corners", "at", "samples"):
        if key in spec:
            raise CrossingsError(f"{path}: row {name} has {key} =, which the crossing study cannot judge")

    limits = {}
    for key in ("min", "max"):
        value = spec.get(key)
        if value is None:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CrossingsError(f"{path}: row {name}: {key} = {value!r} is not a finite number")
        limits[key] = float(value)
    if not limits:
        raise CrossingsError(f"{path}: row {name} has neither min nor max")
    if "min" in limits and "max" in limits and limits["min"] > limits["max"]:
        raise CrossingsError(f"{path}: row {name}: min {limits['min']:g} is above max {limits['max']:g}")
    unit = spec.get("unit", "")
    return Row(name, bench, figure_name, limits.get("min"), limits.get("max"), unit if isinstance(unit, str) else "")


def startup_row(path=LIMITS):
    """The startup row of the limits file, judged only where the startup bench ran."""
    path = Path(path)
    try:
        data = kit.read_limits(path)
    except kit.KitError as error:
        raise CrossingsError(str(error)) from None
    found = [spec for spec in data.get("spec") or [] if isinstance(spec, dict) and spec.get("name") == STARTUP]
    if len(found) != 1:
        raise CrossingsError(f"{path}: the limits file gives the row {STARTUP} {len(found)} times, expected once")
    row = row_of(path, found[0], (STARTUP,))
    if row.bench != STARTUP:
        raise CrossingsError(f"{path}: row {STARTUP} is judged on bench {row.bench}, expected {STARTUP}")
    return row


def common_mode_row(vdd):
    return Row(
        COMMON_MODE,
        COMMON_MODE_BENCH,
        COMMON_MODE,
        vdd / 2 - COMMON_MODE_WINDOW_V,
        vdd / 2 + COMMON_MODE_WINDOW_V,
        "V",
        target=True,
    )


# settings

def settings(limits=LIMITS, names=None):
    """(setting, is a corner) for every entry of SETTINGS, or for the named ones in table order."""
    corners = kit.corners_from_limits(limits)
    chosen = []
    for name, source, supply in SETTINGS:
        if "=" in source:
            if supply is None:
                raise CrossingsError(f"setting {name} gives its fields but no supply")
            setting = kit.parse_corner(f"name={name},{source},vdd={supply}")
        else:
            corner = kit.find_corner(corners, source)
            setting = kit.Corner(
                name,
                corner.process,
                corner.temp,
                corner.vdd if supply is None else float(supply),
                corner.res,
                corner.cap,
            )
        chosen.append((setting, "=" not in source and supply is None))

    if names:
        known = [setting.name for setting, _ in chosen]
        unknown = [name for name in names if name not in known]
        if unknown:
            raise CrossingsError(f"no setting {', '.join(unknown)}; the settings are {', '.join(known)}")
        chosen = [(setting, corner) for setting, corner in chosen if setting.name in names]
    return chosen


# runs

def check_decks():
    for bench in (*BENCHES, STARTUP):
        deck = benches.BENCHES / f"{bench}.sp"
        if not deck.is_file():
            raise CrossingsError(f"unknown bench {bench}: there is no deck {deck}")


def run(sizes_path, runs=RUNS, limits=LIMITS, jobs=1, names=None, progress=None, schematic=False, with_allowance=True):
    """The judged results of every chosen setting, the rows they were judged on, and the cells they ran on."""
    rows = read_rows(limits)
    startup = startup_row(limits)
    chosen = settings(limits, names)
    check_decks()
    runs = Path(runs)
    cells = leaves.prepare(sizes_path, runs / "leaves", schematic, with_allowance)

    # every model header is composed once here, so a missing model file stops the study at once
    sky130 = kit.Kit()
    for setting, _ in chosen:
        sky130.header(setting)

    tasks = [
        (bench, setting, runs / setting.name / bench, cells, sky130)
        for setting, _ in chosen
        for bench in benches_at(setting)
    ]
    outcomes = iter(spice.pool_map(benches.attempt, tasks, jobs=jobs, progress=progress))

    results = []
    for setting, corner in chosen:
        own = {bench: next(outcomes) for bench in benches_at(setting)}
        results.append(assess(setting, corner, own, rows, startup))
    write_figures(results, cells, runs / "figures.json")
    return results, rows, cells


def write_figures(results, cells, path):
    """Every bench's printed figures at every setting, so a table can be made again without a rerun."""
    data = {
        "extracted": list(cells.extracted),
        "settings": {
            result.setting.name: {
                bench: outcome.figures if outcome.error is None else {"error": outcome.error}
                for bench, outcome in result.outcomes.items()
            }
            for result in results
        },
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def benches_at(setting):
    return (*BENCHES, STARTUP) if setting.name in STARTUP_SETTINGS else BENCHES


# judging

def judge(row, outcomes):
    outcome = outcomes.get(row.bench)
    if outcome is None:
        return Entry(error=f"bench {row.bench} was not run")
    if outcome.error is not None:
        return Entry(error=outcome.error)
    values = (outcome.figures or {}).get(row.figure)
    if not values:
        return Entry(error=f"bench {row.bench} gave no figure {row.figure}")
    return Entry(tuple(values), tuple(row.margin(value) for value in values))


def assess(setting, corner, outcomes, rows, startup=None):
    entries = {row.name: judge(row, outcomes) for row in rows}
    # the startup bench runs at a few settings only, so elsewhere its row is not run, not failed
    started = judge(startup, outcomes) if startup is not None and STARTUP in outcomes else Entry(run=False)
    return Result(setting, corner, outcomes, entries, judge(common_mode_row(setting.vdd), outcomes), started)


def verdict(result):
    failures = []
    for entry in [*result.entries.values(), result.startup, result.common_mode]:
        if entry.failed and entry.error not in failures:
            failures.append(entry.error)
    if failures:
        text = "failed: " + "; ".join(failures)
    else:
        missed = [name for name, entry in [*result.entries.items(), (STARTUP, result.startup)] if entry.missed]
        text = f"miss: {', '.join(missed)}" if missed else "pass"
        if result.common_mode.missed:
            text += ", output common mode off target"
    return text


def worst(results, row_name):
    """The result and entry with the least margin over the corners where the row ran, the first of equal ones."""
    pairs = [(result, entry_of(result, row_name)) for result in results if result.corner]
    pairs = [(result, entry) for result, entry in pairs if entry.run]
    if not pairs:
        return None
    return min(pairs, key=lambda pair: pair[1].margin)


def entry_of(result, row_name):
    if row_name == STARTUP:
        return result.startup
    return result.common_mode if row_name == COMMON_MODE else result.entries[row_name]


# tables

def number_text(value, unit):
    decimals = DECIMALS.get(unit)
    return f"{value:.{decimals}f}" if decimals is not None else f"{value:.4g}"


def cell(text):
    # runner messages join log lines with " | ", which would split a table cell
    text = " ".join(str(text).split())
    return text.replace(f"{benches.ROOT}/", "").replace("|", "\\|")


def values_text(entry, unit):
    if not entry.run:
        return NOT_RUN
    if entry.failed:
        return "failed"
    return " / ".join(
        number_text(value, unit) + (MISS if margin < 0 else "") for value, margin in zip(entry.values, entry.margins)
    )


def setting_table(results, rows, startup=None):
    target = common_mode_row(1.2)
    extra = [startup] if startup is not None else []
    heads = [f"{row.name}, {row.limit_text()}" for row in [*rows, *extra]] + [f"{COMMON_MODE}, {target.limit_text()}"]
    lines = [
        "| Setting | Process, supply, temperature, passives | " + " | ".join(heads) + " | Verdict |",
        "|---" * (len(heads) + 3) + "|",
    ]
    for result in results:
        cells = [values_text(result.entries[row.name], row.unit) for row in rows]
        cells += [values_text(result.startup, row.unit) for row in extra]
        cells.append(values_text(result.common_mode, "V"))
        lines.append(
            f"| {result.setting.name} | {result.setting.describe()} | "
            + " | ".join(cells)
            + f" | {cell(verdict(result))} |"
        )
    return lines


def worst_table(results, rows, startup=None):
    lines = ["| Row | Limit | Worst corner | Value | Margin |", "|---|---|---|---|---|"]
    extra = [startup] if startup is not None else []
    for row in [*rows, *extra, common_mode_row(1.2)]:
        pair = worst(results, row.name)
        if pair is None:
            lines.append(f"| {row.name} | {row.limit_text()} | not run | not run | not run |")
            continue
        result, entry = pair
        if entry.failed:
            lines.append(f"| {row.name} | {row.limit_text()} | {result.setting.name} | failed | none |")
            continue
        value = number_text(entry.values[entry.worst], row.unit)
        if entry.margin < 0:
            value += MISS
        if len(entry.values) == len(GAINS):
            value += f" ({GAINS[entry.worst]})"
        margin = number_text(entry.margin, row.unit)
        lines.append(f"| {row.name} | {row.limit_text()} | {result.setting.name} | {value} | {margin} {row.unit} |")
    return lines


def tables(results, rows, startup=None):
    return "\n".join([*setting_table(results, rows, startup), "", *worst_table(results, rows, startup)]) + "\n"


def report(results, rows, command, date, cells=None, startup=None):
    lines = [
        f"This section is written by `{COMMAND}` and was made by `{command}` on {date}.",
        "",
        *([leaves.report(cells), ""] if cells is not None else []),
        "Each figure is judged against its row of the limits file, and the output common mode",
        f"against the design target of VDD/2 within {1000 * COMMON_MODE_WINDOW_V:g} mV. A value marked (miss) is past",
        "its limit or target. Where a gain gives its own value, gain 4 comes first. A bench that did",
        "not give its figures is shown as failed, with its message in the verdict. The startup bench",
        f"runs only at {', '.join(STARTUP_SETTINGS)}.",
        "",
        *setting_table(results, rows, startup),
        "",
        "The worst of the five corners in each row is the one with the least margin to the nearer limit.",
        "A failed bench is the worst of all.",
        "",
        *worst_table(results, rows, startup),
    ]
    return "\n".join(lines) + "\n"


# mismatch samples

def run_mismatch(sizes_path, runs=RUNS, limits=LIMITS, jobs=1, block=10, schematic=False, with_allowance=True, progress=None):
    """pm_g4 of the loop bench on each mismatch sample at the fast hot crossing at 1.32 V, with the row and the cells."""
    from . import evaluate

    setting = next(setting for setting, _ in settings(limits, [MISMATCH_SETTING]))
    row = next(row for row in read_rows(limits) if row.name == MISMATCH_ROW)
    runs = Path(runs)
    cells = leaves.prepare(sizes_path, runs / "leaves", schematic, with_allowance)
    kit.Kit().header(setting, mismatch=True)
    tasks = [
        (f"samples {seeds[0]} to {seeds[-1]}", evaluate.run_block, (seeds, setting, cells, evaluate.block_folder(runs / "samples", seeds)))
        for seeds in evaluate.blocks(MISMATCH_SEEDS, block)
    ]
    printed = {}
    try:
        for figures in evaluate.run_tasks(tasks, jobs, progress):
            printed.update(figures)
    except evaluate.EvaluateError as error:
        raise CrossingsError(f"{setting.name}: {error}") from None
    values = {}
    for seed in MISMATCH_SEEDS:
        found = printed[seed].get(MISMATCH_FIGURE, [])
        if len(found) != 1:
            raise CrossingsError(f"sample {seed}: {MISMATCH_FIGURE} printed {len(found)} times, expected once")
        values[seed] = found[0]
    return setting, row, values, cells


def mismatch_report(setting, row, values):
    ordered = sorted(values.items(), key=lambda item: item[1])
    missed = [(seed, value) for seed, value in ordered if row.margin(value) < 0]
    seeds = sorted(values)
    lines = [
        f"{MISMATCH_FIGURE} on {len(values)} mismatch samples at {setting.name} ({setting.describe()}), "
        f"seeds {seeds[0]} to {seeds[-1]}:",
        f"least {ordered[0][1]:.2f} deg (seed {ordered[0][0]}), greatest {ordered[-1][1]:.2f} deg, "
        f"mean {statistics.fmean(values.values()):.2f} deg, sigma {statistics.stdev(values.values()):.2f} deg",
        f"under {row.limit_text()}: {len(missed)} of {len(values)}"
        + (" (" + ", ".join(f"{seed} {value:.2f}" for seed, value in missed) + ")" if missed else ""),
    ]
    return "\n".join(lines) + "\n"


# command

def main(arguments):
    command = shlex.join([*COMMAND.split(), *arguments.command_line])
    allowance = not arguments.without_allowance
    try:
        if arguments.jobs < 1:
            raise CrossingsError(f"--jobs {arguments.jobs}: give at least 1")
        if arguments.mismatch:
            setting, row, values, cells = run_mismatch(
                arguments.sizes, arguments.runs, arguments.limits, arguments.jobs,
                schematic=arguments.schematic, with_allowance=allowance,
            )
            text = leaves.report(cells) + mismatch_report(setting, row, values)
            print(text, end="")
            if arguments.report:
                Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
                Path(arguments.report).write_text(f"Made by `{command}` on {datetime.date.today().isoformat()}.\n\n" + text)
                print(f"wrote {arguments.report}")
            return 0
        results, rows, cells = run(
            arguments.sizes,
            arguments.runs,
            arguments.limits,
            arguments.jobs,
            arguments.setting,
            spice.print_progress("crossings"),
            arguments.schematic,
            allowance,
        )
        startup = startup_row(arguments.limits)
    except (CrossingsError, sizes.SizesError, kit.KitError, leaves.LeavesError) as error:
        print(f"geometrysizer: {error}", file=sys.stderr)
        return 2

    print(leaves.report(cells), end="")
    print(tables(results, rows, startup), end="")
    if arguments.report:
        path = Path(arguments.report)
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(report(results, rows, command, datetime.date.today().isoformat(), cells, startup))
        except OSError as error:
            print(f"geometrysizer: {path}: cannot write the report ({error.strerror})", file=sys.stderr)
            return 2
        print(f"wrote {path}")

    failed = sum(1 for result in results for outcome in result.outcomes.values() if outcome.error is not None)
    missed = sum(1 for result in results if verdict(result) != "pass")
    summary = f"{failed} bench runs failed, {missed} of {len(results)} settings are not a clean pass"
    print(f"crossings: {summary}", file=sys.stderr)
    return 0
