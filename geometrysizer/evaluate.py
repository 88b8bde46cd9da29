"""The tool's yield estimate at 1.08 V, the corner figures at 1.2 V and the two constraints of the offset rule and pm_cm."""

import json
import math
import resource
import shutil
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import benches, crossings, kit, leaves, spice

LIMITS = Path("signoff/line_driver.limits.toml")
RUNS = Path("build/runs/evaluate")
YIELD_ROW = "yield"
BENCH = "yield"
# the corner bench that the trial deck shortens; closed and supply keep their own sweeps
BENCH_TRIAL = "loop"
# the tool's seeds differ from signoff's (1 to 40), so that the search cannot tune on the samples that judge it
FIRST_SEED = 1001
BLOCK = 10

# figure of the yield bench and the row that judges it, in the bench's order
FIGURES = (
    ("gain_g4_db", "gain_g4"),
    ("gain_g13_db", "gain_g13"),
    ("bw_g4_mhz", "bw_g4"),
    ("bw_g13_mhz", "bw_g13"),
    ("pm_g4_deg", "pm_g4"),
    ("pm_g13_deg", "pm_g13"),
    ("pm_cm_g4_deg", "pm_cm"),
    ("pm_cm_g13_deg", "pm_cm"),
)
OFFSETS = {"g4": "vos_g4_mv", "g13": "vos_g13_mv"}
GAINS = {"g4": "gain 4", "g13": "gain 13.04"}
PASS = "rows_pass"

CORNERS = ("tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot")
CORNER_ROWS = crossings.ROWS
PM_CM_ROW = "pm_cm"

# The offset rule: at 5 MHz Cab drives the PMOS output device as well, so the NMOS carries about
# half of the 0.3 mA peak of 0.3 V differential into 1 kOhm. A DC output offset drives its own
# current through the load on top of that.
RULE_CORNER = "sf_cold"
LOAD_OHM = 1000.0
SIGNAL_PEAK_A = 0.3e-3
NMOS_SHARE = 0.5
OUTPUT_DEVICES = {"outp": "xnout_p", "outn": "xnout_n"}
NMOS_MODEL = "msky130_fd_pr__nfet_01v8_lvt"

QUIESCENT_BENCH = [
    "xdut inp inn outp outn gain_hi vdd 0 line_driver",
    "vvdd vdd 0 dc {vdd}",
    "vinp inp 0 dc {vdd/2}",
    "vinn inn 0 dc {vdd/2}",
    "vgain gain_hi 0 dc 0",
    "rload outp outn 1k",
    "cloadp outp 0 1p",
    "cloadn outn 0 1p",
    ".control",
    "let supply = @vvdd[dc]",
    "foreach gain g4 g13",
    "  strcmp other $gain g4",
    "  if $other = 0",
    "    alter vgain dc = 0",
    "  else",
    "    alter vgain dc = supply",
    "  end",
    "  op",
    *(f"  let iq_{side}_ua = 1e6 * @m.xdut.xcore.{device}.{NMOS_MODEL}[id]" for side, device in OUTPUT_DEVICES.items()),
    *(f"  print iq_{side}_ua" for side in OUTPUT_DEVICES),
    "end",
    ".endc",
]


class EvaluateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Plan:
    """Where and how the yield row samples: its corner at its supply, the count and the seeds."""

    corner: kit.Corner
    seeds: tuple
    minimum: float


@dataclass(frozen=True)
class Spread:
    figure: str
    row: crossings.Row
    values: tuple

    @property
    def mean(self):
        return statistics.fmean(self.values)

    @property
    def sigma(self):
        return statistics.stdev(self.values)

    @property
    def passed(self):
        return sum(1 for value in self.values if self.row.margin(value) >= 0)

    @property
    def margin(self):
        return normalised_margin(self.values, self.row)

    @property
    def side(self):
        """The limit nearer the mean."""
        if self.row.minimum is None:
            return "upper"
        if self.row.maximum is None:
            return "lower"
        return "lower" if self.mean - self.row.minimum <= self.row.maximum - self.mean else "upper"


@dataclass(frozen=True)
class Constraint:
    name: str
    figure: float
    needed: float
    margin: float
    unit: str
    where: str
    normalised: float | None = None


@dataclass(frozen=True)
class Evaluation:
    plan: Plan
    samples: dict
    spreads: tuple
    corners: list
    rows: list
    currents: dict
    constraints: tuple
    cells: leaves.Leaves | None = None

    @property
    def objective(self):
        return least(self.spreads).margin

    @property
    def estimated_yield(self):
        return estimated_yield(self.objective)

    @property
    def pass_count(self):
        return sum(int(sample[PASS]) for sample in self.samples.values())


# statistics

def normalised_margin(values, row):
    """Distance of the mean to the nearer limit over the sample sigma, negative past the limit."""
    if len(values) < 2:
        raise EvaluateError(f"row {row.name}: {len(values)} samples give no sigma")
    if not all(math.isfinite(value) for value in values):
        raise EvaluateError(f"row {row.name}: a sample value is not finite")
    distance = row.margin(statistics.fmean(values))
    sigma = statistics.stdev(values)
    if sigma == 0:
        return math.copysign(math.inf, distance) if distance else 0.0
    return distance / sigma


def least(spreads):
    """The spread with the least normalised margin, the first of equal ones."""
    if not spreads:
        raise EvaluateError("no figures to take the least margin of")
    return min(spreads, key=lambda spread: spread.margin)


def estimated_yield(margin):
    """Share of a normal figure on the passing side of one limit at this many sigma."""
    return statistics.NormalDist().cdf(margin)


def binomial_interval(passed, count, z=1.96):
    """Wilson score interval of a share passed / count."""
    if count < 1 or not 0 <= passed <= count:
        raise EvaluateError(f"no interval for {passed} passed of {count}")
    share = passed / count
    centre = (share + z * z / (2 * count)) / (1 + z * z / count)
    half = z * math.sqrt(share * (1 - share) / count + z * z / (4 * count * count)) / (1 + z * z / count)
    return max(0.0, centre - half), min(1.0, centre + half)


# plan

def plan(limits=LIMITS, first_seed=FIRST_SEED, count=None):
    """The yield row's corner, supply and count from the limits file, with the tool's seeds.

    count replaces the row's sample count, for a run longer than the row's own.
    """
    data = kit.read_limits(limits)
    specs = data.get("spec")
    found = [spec for spec in specs if isinstance(spec, dict) and spec.get("name") == YIELD_ROW] if isinstance(specs, list) else []
    if len(found) != 1:
        raise EvaluateError(f"{limits}: row {YIELD_ROW} is given {len(found)} times, expected once")
    row = found[0]

    row_count = row.get("samples")
    if isinstance(row_count, bool) or not isinstance(row_count, int) or row_count < 2:
        raise EvaluateError(f"{limits}: row {YIELD_ROW}: samples = {row_count!r}, expected a whole number of at least 2")
    names = row.get("corners")
    if not isinstance(names, list) or len(names) != 1:
        raise EvaluateError(f"{limits}: row {YIELD_ROW}: corners = {names!r}, expected one corner")
    at = row.get("at", {})
    if not isinstance(at, dict) or set(at) - {"vdd"}:
        raise EvaluateError(f"{limits}: row {YIELD_ROW}: at = {at!r}; the tool can set vdd only")
    minimum = row.get("min")
    if isinstance(minimum, bool) or not isinstance(minimum, (int, float)) or not 0 < minimum <= 1:
        raise EvaluateError(f"{limits}: row {YIELD_ROW}: min = {minimum!r} is not a share")

    corner = kit.find_corner(kit.corners_from_limits(limits), names[0])
    vdd = at.get("vdd", corner.vdd)
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)):
        raise EvaluateError(f"{limits}: row {YIELD_ROW}: vdd = {vdd!r} is not a number")
    corner = kit.Corner(f"{corner.name}_{vdd:g}v", corner.process, corner.temp, float(vdd), corner.res, corner.cap)
    if count is None:
        count = row_count
    elif isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise EvaluateError(f"a run of {count!r} samples; give a whole number of at least 2")
    return Plan(corner, tuple(range(first_seed, first_seed + count)), float(minimum))


def blocks(seeds, size=BLOCK):
    if size < 1:
        raise EvaluateError(f"a block of {size} samples; give at least 1")
    return [tuple(seeds[start:start + size]) for start in range(0, len(seeds), size)]


def block_folder(folder, seeds):
    """Each block runs in a folder of its own, so parallel blocks never share a deck or a log."""
    return Path(folder) / f"block_{seeds[0]}_{seeds[-1]}"


# samples

def split_deck(path):
    """Title, circuit lines and control lines of a deck."""
    title, *lines = Path(path).read_text().splitlines()
    words = [line.strip().lower() for line in lines]
    if words.count(".control") != 1 or words.count(".endc") != 1:
        raise EvaluateError(f"{path}: expected one .control section")
    start, end = words.index(".control"), words.index(".endc")
    return title.lstrip("*").strip(), lines[:start], lines[start + 1:end]


def sample_deck(header, cells, seeds, corner, circuit=None, control=None):
    """The yield deck with its control lines run once per seed, each sample in a folder of its own.

    Every sample ends by destroying its plots, because ngspice keeps every vector of every AC
    sweep and a block of ten samples would otherwise hold more than 1 GB.
    """
    cells = leaves.given(cells)
    title, deck_circuit, deck_control = split_deck(benches.BENCHES / f"{BENCH}.sp")
    body = [
        *(f".include {Path(cell).resolve()}" for cell in cells.cells),
        *(deck_circuit if circuit is None else circuit),
        ".control",
        *spice.samples_loop(seeds, ["cd sample_{$sample_seed}", *(deck_control if control is None else control), "cd ..", "destroy all"]),
        ".endc",
    ]
    return spice.deck(f"{title}, samples {seeds[0]} to {seeds[-1]}", header, body, temp=corner.temp, vdd=corner.vdd, seed=None)


def failing_seed(log, seeds):
    """The seed that was running at the first error line of a samples log, or None."""
    done = 0
    for line in log.splitlines():
        if line.strip().startswith("sample = "):
            done += 1
        elif spice.ERROR.search(line) or spice.LIMIT_HIT.search(line):
            return seeds[done] if done < len(seeds) else None
    return None


def run_block(seeds, corner, cells, folder, trial=False):
    """{seed: figures} of one block of samples, run in one ngspice process in a folder of its own.

    The trial decks run the block's first draw for the operating point of each gain, then one
    process for each gain with that operating point as its nodesets.
    """
    # each sample starts from an empty folder, because the post script would otherwise read a file
    # that an earlier run left behind
    folder = Path(folder)
    for seed in seeds:
        shutil.rmtree(folder / f"sample_{seed}", ignore_errors=True)
        (folder / f"sample_{seed}").mkdir(parents=True)
    cells = leaves.given(cells)
    title, circuit, control = split_deck(benches.BENCHES / f"{BENCH}.sp")
    header = kit.Kit().header(corner, mismatch=True) + cells.header(circuit)

    runs = [("samples", circuit, control)]
    if trial:
        body = [
            *(f".include {Path(cell).resolve()}" for cell in cells.cells),
            *circuit,
            ".control",
            *benches.operating_point_control(control),
            ".endc",
        ]
        text = spice.deck(f"{title}, operating points", header, body, temp=corner.temp, vdd=corner.vdd, seed=seeds[0])
        try:
            spice.run(text, folder, name="samples_op")
            runs = [
                (
                    f"samples_{gain}",
                    [benches.TRIAL_SOLVER, f".include {benches.nodesets(folder, gain).name}", *circuit],
                    benches.gain_control(control, gain),
                )
                for gain in benches.TRIAL_GAINS
            ]
        except spice.SpiceError as error:
            raise EvaluateError(f"samples {seeds[0]} to {seeds[-1]}, operating points: {error}") from None

    for name, circuit_lines, control_lines in runs:
        try:
            result = spice.run(sample_deck(header, cells, seeds, corner, circuit_lines, control_lines), folder, name=name)
            done = result.per_sample("sample", seeds)
        except spice.SpiceError as error:
            log = folder / f"{name}.log"
            seed = failing_seed(log.read_text(errors="replace"), seeds) if log.is_file() else None
            where = f"sample {seed}" if seed is not None else f"samples {seeds[0]} to {seeds[-1]}"
            raise EvaluateError(f"{where}: {error}") from None
        if [int(value) for value in done] != list(seeds):
            raise EvaluateError(f"{folder}: the samples ran as {done}, expected {list(seeds)}")

    post = benches.BENCHES / f"{BENCH}_post.py"
    figures = {}
    for seed in seeds:
        try:
            printed = benches.post_figures(post, corner, folder / f"sample_{seed}")
        except spice.SpiceError as error:
            raise EvaluateError(f"sample {seed}: {error}") from None
        figures[seed] = printed
    return figures


def sample_values(seed, printed, rows):
    """The eight figures, the offsets and rows_pass of one sample, each printed exactly once."""
    values = {}
    for name in [figure for figure, _ in FIGURES] + list(OFFSETS.values()) + [PASS]:
        found = printed.get(name, [])
        if len(found) != 1:
            raise EvaluateError(f"sample {seed}: figure {name} printed {len(found)} times, expected once")
        values[name] = found[0]
    if values[PASS] not in (0.0, 1.0):
        raise EvaluateError(f"sample {seed}: {PASS} = {values[PASS]:g}, expected 0 or 1")
    judged = all(rows[row].margin(values[figure]) >= 0 for figure, row in FIGURES)
    if judged != bool(values[PASS]):
        raise EvaluateError(
            f"sample {seed}: the bench gives {PASS} = {values[PASS]:g}, but its figures against the limits give {int(judged)}"
        )
    return values


# corners and the output current

def run_corner(corner, folder, cells, trial=False):
    sky130 = kit.Kit()
    return {
        bench: benches.attempt(bench, corner, Path(folder) / bench, cells, sky130, trial and bench == BENCH_TRIAL)
        for bench in crossings.BENCHES
    }


def run_quiescent(corner, folder, cells):
    """Quiescent current of each output NMOS in uA, for each gain, without mismatch."""
    cells = leaves.given(cells)
    body = [*(f".include {Path(cell).resolve()}" for cell in cells.cells), *QUIESCENT_BENCH]
    header = kit.Kit().header(corner) + cells.header(QUIESCENT_BENCH)
    text = spice.deck("output quiescent current", header, body, temp=corner.temp, vdd=corner.vdd)
    try:
        result = spice.run(text, folder, name="quiescent")
    except spice.SpiceError as error:
        raise EvaluateError(f"output quiescent current at {corner.name}: {error}") from None
    currents = {}
    for side in OUTPUT_DEVICES:
        values = result.values(f"iq_{side}_ua")
        if len(values) != len(GAINS):
            raise EvaluateError(f"output quiescent current at {corner.name}: iq_{side}_ua printed {len(values)} times")
        for gain, value in zip(GAINS, values):
            currents[gain, side] = value
    return currents


# constraints

def offset_rule(currents, offsets, corner_name=RULE_CORNER):
    """The least output NMOS current against the 3-sigma offset current and the NMOS share of the peak."""
    found = []
    for gain, label in GAINS.items():
        values = offsets[gain]
        bound_v = (abs(statistics.fmean(values)) + 3 * statistics.stdev(values)) / 1000
        needed_ua = 1e6 * (bound_v / LOAD_OHM + NMOS_SHARE * SIGNAL_PEAK_A)
        for side in OUTPUT_DEVICES:
            current = currents[gain, side]
            found.append(
                Constraint(
                    "offset rule",
                    current,
                    needed_ua,
                    current - needed_ua,
                    "uA",
                    f"{corner_name}, {label}, {side} (3-sigma offset {1000 * bound_v:.1f} mV)",
                )
            )
    return min(found, key=lambda constraint: constraint.margin)


def pm_cm_everywhere(results, row, spreads):
    """The least pm_cm over the corners and both gains, with its margin over the sample sigma of that gain."""
    sigmas = {gain: spread.sigma for spread in spreads for gain in GAINS if spread.figure == f"pm_cm_{gain}_deg"}
    found = []
    for result in results:
        entry = result.entries[row.name]
        if entry.failed:
            raise EvaluateError(f"corner {result.setting.name}: {entry.error}")
        if len(entry.values) != len(GAINS):
            raise EvaluateError(f"corner {result.setting.name}: pm_cm given {len(entry.values)} times")
        for (gain, label), value in zip(GAINS.items(), entry.values):
            margin = row.margin(value)
            sigma = sigmas[gain]
            found.append(
                Constraint(
                    "pm_cm at every corner",
                    value,
                    row.minimum,
                    margin,
                    "deg",
                    f"{result.setting.name}, {label}",
                    margin / sigma if sigma > 0 else math.copysign(math.inf, margin),
                )
            )
    return min(found, key=lambda constraint: constraint.margin)


# the whole evaluation

def evaluate(
    sizes_path, runs=RUNS, limits=LIMITS, jobs=1, first_seed=FIRST_SEED, block=BLOCK, progress=None, count=None,
    schematic=False, with_allowance=True, trial=False,
):
    sampling = plan(limits, first_seed, count)
    sample_rows = {row.name: row for row in crossings.read_rows(limits, tuple(dict.fromkeys(row for _, row in FIGURES)))}
    corner_rows = crossings.read_rows(limits, CORNER_ROWS)
    corners = [kit.find_corner(kit.corners_from_limits(limits), name) for name in CORNERS]
    crossings.check_decks()
    for name in (f"{BENCH}.sp", f"{BENCH}_post.py"):
        if not (benches.BENCHES / name).is_file():
            raise EvaluateError(f"no {benches.BENCHES / name}")

    runs = Path(runs)
    cells = leaves.prepare(sizes_path, runs / "leaves", schematic, with_allowance)
    sky130 = kit.Kit()
    for corner in [sampling.corner, *corners]:
        sky130.header(corner, mismatch=corner is sampling.corner)

    quiescent_corner = kit.find_corner(corners, RULE_CORNER)
    tasks = [(f"corner {corner.name}", run_corner, (corner, runs / "corners" / corner.name, cells, trial)) for corner in corners]
    tasks.append((f"output current at {quiescent_corner.name}", run_quiescent, (quiescent_corner, runs / "quiescent", cells)))
    tasks.extend(
        (f"samples {seeds[0]} to {seeds[-1]}", run_block, (seeds, sampling.corner, cells, block_folder(runs / "samples", seeds), trial))
        for seeds in blocks(sampling.seeds, block)
    )
    outputs = run_tasks(tasks, jobs, progress)

    outcomes = outputs[:len(corners)]
    currents = outputs[len(corners)]
    printed = {}
    for block_figures in outputs[len(corners) + 1:]:
        printed.update(block_figures)
    samples = {seed: sample_values(seed, printed[seed], sample_rows) for seed in sampling.seeds}

    spreads = tuple(
        Spread(figure, sample_rows[row], tuple(samples[seed][figure] for seed in sampling.seeds)) for figure, row in FIGURES
    )
    results = [crossings.assess(corner, True, outcome, corner_rows) for corner, outcome in zip(corners, outcomes)]
    for result in results:
        failures = [entry.error for entry in result.entries.values() if entry.failed]
        if failures:
            raise EvaluateError(f"corner {result.setting.name}: {failures[0]}")
    offsets = {gain: [samples[seed][name] for seed in sampling.seeds] for gain, name in OFFSETS.items()}
    pm_cm_row = next(row for row in corner_rows if row.name == PM_CM_ROW)
    constraints = (offset_rule(currents, offsets), pm_cm_everywhere(results, pm_cm_row, spreads))
    evaluation = Evaluation(sampling, samples, spreads, results, corner_rows, currents, constraints, cells)
    write_figures(evaluation, runs / "evaluation.json")
    return evaluation


def timed(function, arguments):
    start = time.process_time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = function(*arguments)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    children = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result, time.process_time() - start + children


def run_tasks(tasks, jobs, progress):
    """Each (label, function, arguments) on up to jobs processes, results in order.

    progress(label, done, total, seconds) follows each task, with the CPU time of the task and its
    ngspice and post-script processes.
    """
    if jobs < 1:
        raise EvaluateError(f"--jobs {jobs}: give at least 1")
    results = [None] * len(tasks)
    if jobs == 1:
        for index, (label, function, arguments) in enumerate(tasks):
            results[index], seconds = timed(function, arguments)
            if progress:
                progress(label, index + 1, len(tasks), seconds)
        return results
    with ProcessPoolExecutor(max_workers=jobs) as executor:
        futures = {executor.submit(timed, function, arguments): index for index, (_, function, arguments) in enumerate(tasks)}
        for done, future in enumerate(as_completed(futures), start=1):
            index = futures[future]
            results[index], seconds = future.result()
            if progress:
                progress(tasks[index][0], done, len(tasks), seconds)
    return results


# report

def number(value, digits=3):
    return f"{value:.{digits}f}" if math.isfinite(value) else ("inf" if value > 0 else "-inf")


def write_figures(evaluation, path):
    """Every sample's figures and the corner figures, so a report can be made again without a rerun."""
    data = {
        "corner": evaluation.plan.corner.describe(),
        "extracted": list(evaluation.cells.extracted) if evaluation.cells is not None else [],
        "seeds": list(evaluation.plan.seeds),
        "samples": {str(seed): values for seed, values in evaluation.samples.items()},
        "corners": {
            result.setting.name: {
                name: list(entry.values) for name, entry in result.entries.items()
            }
            for result in evaluation.corners
        },
        "output_current_ua": {f"{gain} {side}": value for (gain, side), value in evaluation.currents.items()},
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def report(evaluation):
    plan = evaluation.plan
    count = len(plan.seeds)
    low, high = binomial_interval(evaluation.pass_count, count)
    worst = least(evaluation.spreads)
    lines = [
        *([*leaves.report(evaluation.cells).splitlines(), ""] if evaluation.cells is not None else []),
        f"samples: {count} at {plan.corner.describe()}, seeds {plan.seeds[0]} to {plan.seeds[-1]}",
        "",
        f"{'figure':15} {'limit':18} {'mean':>10} {'sigma':>9} {'least':>10} {'greatest':>10} {'passed':>7} {'margin/sigma':>13}",
    ]
    for spread in evaluation.spreads:
        lines.append(
            f"{spread.figure:15} {spread.row.limit_text():18} {spread.mean:10.3f} {spread.sigma:9.4f} "
            f"{min(spread.values):10.3f} {max(spread.values):10.3f} {spread.passed:4}/{count:<2} {number(spread.margin, 2):>13}"
        )
    lines += [
        "",
        f"objective, the least normalised margin: {number(worst.margin, 2)} ({worst.figure}, {worst.side} limit)",
        f"estimated yield from it: {evaluation.estimated_yield:.6f}",
        f"pass count: {evaluation.pass_count} of {count} (95 % interval {low:.3f} to {high:.3f}), "
        f"the yield row asks for {plan.minimum:g}",
        "",
        f"corners at {evaluation.corners[0].setting.vdd:g} V without mismatch, least margin of each row:",
    ]
    names = [row.name for row in evaluation.rows]
    lines.append(f"{'corner':8} " + " ".join(f"{name:>9}" for name in names))
    for result in evaluation.corners:
        lines.append(f"{result.setting.name:8} " + " ".join(f"{number(result.entries[name].margin, 2):>9}" for name in names))
    lines += ["", "constraints:"]
    for constraint in evaluation.constraints:
        text = (
            f"{constraint.name}: {constraint.figure:.2f} {constraint.unit} against {constraint.needed:.2f} {constraint.unit} "
            f"at {constraint.where}, margin {constraint.margin:+.2f} {constraint.unit}"
        )
        if constraint.normalised is not None:
            text += f", {number(constraint.normalised, 2)} sigma of the samples"
        lines.append(text)
    return "\n".join(lines) + "\n"


def progress_line(label, done, total, seconds):
    print(f"evaluate: {label} done ({done} of {total}), {seconds:.1f} s of CPU", file=sys.stderr, flush=True)


def main(arguments):
    try:
        evaluation = evaluate(
            arguments.sizes,
            arguments.runs,
            arguments.limits,
            arguments.jobs,
            arguments.first_seed,
            arguments.block,
            progress_line,
            count=arguments.samples,
            schematic=arguments.schematic,
            with_allowance=not arguments.without_allowance,
            trial=arguments.trial,
        )
    except (EvaluateError, crossings.CrossingsError, kit.KitError, spice.SpiceError, leaves.LeavesError) as error:
        print(f"geometrysizer: {error}", file=sys.stderr)
        return 2
    print(report(evaluation), end="")
    print(f"wrote {Path(arguments.runs) / 'evaluation.json'}", file=sys.stderr)
    return 0
