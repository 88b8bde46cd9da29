"""The tool's predicted yield against a plain ngspice Monte Carlo of the same netlists, 300 seeds a side."""

import datetime
import hashlib
import json
import math
import resource
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from .. import crossings, evaluate, kit, spice

ROOT = Path(__file__).resolve().parent.parent.parent
INDEPENDENT = ROOT / "benches" / "independent" / "run.py"
RUNS = Path("build/runs/yield300")
PAGE = Path("doc/yield300.md")
COUNT = 300
# the independent run's seeds lie apart from the tool's (1001 on) and signoff's (1 to 40)
INDEPENDENT_FIRST_SEED = 5001
FIGURES = tuple(figure for figure, _ in evaluate.FIGURES)
# 0.84 sigma past the mean leaves about 80 percent on the passing side
NEAR_80_SIGMA = 0.84
AGREEMENT = 0.10
MODEL_DRAWS = 1_000_000
MODEL_SEED = 20261222
MODEL_CHUNK = 100_000


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class LimitSet:
    name: str
    about: str
    limits: dict
    changed: tuple = ()


@dataclass(frozen=True)
class Comparison:
    limit_set: LimitSet
    count: int
    tool_passed: int
    model: float
    independent_passed: int

    @property
    def tool_share(self):
        return self.tool_passed / self.count

    @property
    def independent_share(self):
        return self.independent_passed / self.count

    @property
    def tool_interval(self):
        return evaluate.binomial_interval(self.tool_passed, self.count)

    @property
    def independent_interval(self):
        return evaluate.binomial_interval(self.independent_passed, self.count)

    @property
    def count_misses(self):
        return disagreement(self.tool_share, self.tool_interval, self.independent_share, self.independent_interval)

    @property
    def model_misses(self):
        return disagreement(self.model, None, self.independent_share, self.independent_interval)


# limits

def spec_limits(rows):
    """{figure: (min or None, max or None)} of the eight figures from the yield row's rows."""
    return {figure: (rows[row].minimum, rows[row].maximum) for figure, row in evaluate.FIGURES}


def tightened_limit(values, bounds, sigmas):
    """(side, value) of a limit moved to sigmas sample sigmas inside the mean, on the side nearer it."""
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    low, high = bounds
    if high is None or (low is not None and mean - low <= high - mean):
        return "min", mean - sigmas * sigma
    return "max", mean + sigmas * sigma


def with_limits(base, changes):
    limits = dict(base)
    for figure, side, value in changes:
        low, high = limits[figure]
        limits[figure] = (value, high) if side == "min" else (low, value)
    return limits


def correlation(first, second):
    return float(numpy.corrcoef(first, second)[0, 1])


def limit_sets(base, samples):
    """The specification's limits and three tightened sets, from the figures of a run of samples.

    The figure with the least normalised margin is tightened to its mean (near 50 percent) and to
    0.84 sigma inside it (near 80 percent). The hand point tightens it and the figure least
    correlated with it, each to 0.84 sigma.
    """
    columns = {figure: [sample[figure] for sample in samples] for figure in FIGURES}
    margins = {figure: evaluate.normalised_margin(columns[figure], limit_row(figure, base)) for figure in FIGURES}
    first = min(FIGURES, key=lambda figure: margins[figure])
    second = min(
        (figure for figure in FIGURES if figure != first),
        key=lambda figure: abs(correlation(columns[first], columns[figure])),
    )

    side, _ = tightened_limit(columns[first], base[first], NEAR_80_SIGMA)
    at_mean = (first, side, statistics.fmean(columns[first]))
    near_80 = (first, *tightened_limit(columns[first], base[first], NEAR_80_SIGMA))
    other = (second, *tightened_limit(columns[second], base[second], NEAR_80_SIGMA))
    return [
        LimitSet("spec", "the specification's limits", dict(base)),
        LimitSet("near_50", f"{first} at its mean", with_limits(base, [at_mean]), (at_mean,)),
        LimitSet("near_80", f"{first} at 0.84 sigma inside its mean", with_limits(base, [near_80]), (near_80,)),
        LimitSet("hand", f"{first} and {second} at 0.84 sigma each", with_limits(base, [near_80, other]), (near_80, other)),
    ]


def limit_row(figure, base):
    low, high = base[figure]
    return crossings.Row(figure, "yield", figure, low, high)


def passes(figures, limits):
    """Every figure within its limits, ends included; a sample without figures fails."""
    if figures is None:
        return False
    for figure, (low, high) in limits.items():
        value = figures.get(figure)
        if value is None or not math.isfinite(value):
            return False
        if (low is not None and value < low) or (high is not None and value > high):
            return False
    return True


def write_sets(sets, path):
    lines = []
    for limit_set in sets:
        if not limit_set.changed:
            continue
        lines += ["[[set]]", f'name = "{limit_set.name}"', "[set.limits]"]
        for figure, side, value in limit_set.changed:
            lines.append(f"{figure} = {{{side} = {value!r}}}")
        lines.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


# the model estimate

def model_estimate(columns, limits, draws=None, seed=MODEL_SEED):
    """Share of a multivariate normal fitted to the columns that lies within every limit.

    columns maps each figure to its sample values, and limits gives (min or None, max or None)
    for the same figures.
    """
    draws = draws or MODEL_DRAWS
    names = list(columns)
    data = numpy.array([columns[name] for name in names], dtype=float).T
    if data.shape[0] < len(names) + 1:
        raise StudyError(f"{data.shape[0]} samples cannot fit a normal in {len(names)} figures")
    if not numpy.all(numpy.isfinite(data)):
        raise StudyError("a sample figure is not finite")
    mean = data.mean(axis=0)
    covariance = numpy.atleast_2d(numpy.cov(data, rowvar=False))
    values, vectors = numpy.linalg.eigh(covariance)
    transform = vectors * numpy.sqrt(numpy.clip(values, 0, None))
    low = numpy.array([-math.inf if limits[name][0] is None else limits[name][0] for name in names])
    high = numpy.array([math.inf if limits[name][1] is None else limits[name][1] for name in names])

    rng = numpy.random.default_rng(seed)
    inside = 0
    for start in range(0, draws, MODEL_CHUNK):
        size = min(MODEL_CHUNK, draws - start)
        points = mean + rng.standard_normal((size, len(names))) @ transform.T
        inside += int(numpy.count_nonzero(numpy.all((points >= low) & (points <= high), axis=1)))
    return inside / draws


def normal_tail(values, bounds):
    """Share of a normal with the sample mean and sigma that lies within bounds."""
    distribution = statistics.NormalDist(statistics.fmean(values), statistics.stdev(values))
    low, high = bounds
    upper = 1.0 if high is None else distribution.cdf(high)
    lower = 0.0 if low is None else distribution.cdf(low)
    return upper - lower


# comparison

def outside(share, interval):
    return share < interval[0] or share > interval[1]


def disagreement(predicted, predicted_interval, observed, observed_interval):
    """What misses between a predicted and an observed yield, empty when they agree.

    A miss is a difference of more than 10 points, or two 95 percent intervals that do not
    overlap. A prediction without an interval misses once it lies outside the observed one.
    """
    misses = []
    difference = predicted - observed
    if abs(difference) > AGREEMENT + 1e-12:
        misses.append(f"differs by {100 * difference:+.1f} points")
    if predicted_interval is None:
        if outside(predicted, observed_interval):
            misses.append("outside the independent interval")
    elif predicted_interval[1] < observed_interval[0] or observed_interval[1] < predicted_interval[0]:
        misses.append("intervals do not overlap")
    return misses


def compare(sets, tool_samples, independent_samples):
    """One Comparison per set, from the tool's and the independent run's samples.

    tool_samples holds the figures of each of the tool's samples, and independent_samples the
    figures of each independent sample, or None where its run failed.
    """
    if len(tool_samples) != len(independent_samples):
        raise StudyError(f"the tool ran {len(tool_samples)} samples and the independent run {len(independent_samples)}")
    count = len(tool_samples)
    columns = {figure: [sample[figure] for sample in tool_samples] for figure in FIGURES}
    found = []
    for limit_set in sets:
        found.append(
            Comparison(
                limit_set,
                count,
                sum(passes(sample, limit_set.limits) for sample in tool_samples),
                model_estimate(columns, limit_set.limits),
                sum(passes(sample, limit_set.limits) for sample in independent_samples),
            )
        )
    return found


def likely_causes(comparison, tool_samples, independent_samples):
    """Plain reasons for a miss, read from the samples of both sides."""
    causes = []
    failed = sum(1 for sample in independent_samples if sample is None)
    if failed:
        causes.append(f"{failed} independent runs failed and count as failing samples")
    read = [sample for sample in independent_samples if sample is not None]
    figures = [figure for figure, _, _ in comparison.limit_set.changed] or list(FIGURES)
    for figure in figures:
        tool = [sample[figure] for sample in tool_samples]
        other = [sample[figure] for sample in read]
        error = math.sqrt(statistics.variance(tool) / len(tool) + statistics.variance(other) / len(other))
        shift = (statistics.fmean(tool) - statistics.fmean(other)) / error
        if abs(shift) > 3:
            causes.append(f"the mean of {figure} differs by {shift:+.1f} standard errors between the sides")
        ratio = statistics.stdev(tool) / statistics.stdev(other)
        if not 0.85 < ratio < 1.18:
            causes.append(f"the sigma of {figure} on the tool's side is {ratio:.2f} times the independent one")
    if comparison.model_misses and not comparison.count_misses:
        skews = {figure: skewness([sample[figure] for sample in tool_samples]) for figure in figures}
        causes.append(
            "the normal fit does not describe the tails: skewness "
            + ", ".join(f"{value:+.2f} ({figure})" for figure, value in skews.items())
        )
    return causes or ["no shift of mean or sigma and no failed run; the difference is within sampling scatter of a 300-sample count"]


def skewness(values):
    mean = statistics.fmean(values)
    sigma = statistics.pstdev(values)
    return sum(((value - mean) / sigma) ** 3 for value in values) / len(values)


# the independent run

def run_independent(seeds, cells_folder, sets_path, runs, limits, jobs, out):
    command = [
        sys.executable,
        str(INDEPENDENT),
        "--seeds",
        f"{seeds[0]}:{seeds[-1]}",
        "--runs",
        str(runs),
        "--cells",
        str(cells_folder),
        "--limits",
        str(limits),
        "--sets",
        str(sets_path),
        "--jobs",
        str(jobs),
        "--out",
        str(out),
    ]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    process = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if process.returncode != 0:
        raise StudyError(f"the independent run exited with {process.returncode}")
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return read_independent(out, seeds), seconds


def read_independent(path, seeds):
    """(figures or None for each seed, failure reasons, counts as the runner gave them)."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"{path}: cannot read the independent run ({error})") from None
    samples = data.get("samples")
    if not isinstance(samples, list) or [sample.get("seed") for sample in samples] != list(seeds):
        raise StudyError(f"{path}: the samples are not seeds {seeds[0]} to {seeds[-1]} in order")
    figures = []
    reasons = {}
    for sample in samples:
        values = sample.get("figures")
        if values is None:
            if not sample.get("reason"):
                raise StudyError(f"{path}: seed {sample['seed']} has neither figures nor a reason")
            reasons[sample["seed"]] = sample["reason"]
            figures.append(None)
            continue
        if set(values) != set(FIGURES) or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values.values()):
            raise StudyError(f"{path}: seed {sample['seed']} does not hold the eight figures as numbers")
        figures.append({figure: float(values[figure]) for figure in FIGURES})
    return figures, reasons, data.get("counts", {})


def check_counts(sets, independent, counts):
    """The runner's own pass counts must equal this study's count of the same figures."""
    for limit_set in sets:
        own = sum(passes(sample, limit_set.limits) for sample in independent)
        if counts.get(limit_set.name) != own:
            raise StudyError(f"set {limit_set.name}: the independent runner counts {counts.get(limit_set.name)!r} passes, this study {own}")


# the page

def fingerprint(cells):
    digest = hashlib.sha256()
    for cell in cells:
        digest.update(Path(cell).read_bytes())
    return digest.hexdigest()[:12]


def commit():
    try:
        found = subprocess.run(
            ["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT, capture_output=True, text=True, check=True
        )
    except (OSError, subprocess.CalledProcessError):
        return "not a git checkout"
    return found.stdout.strip()


def limit_text(bounds, digits=4):
    low, high = bounds
    if low is not None and high is not None:
        return f"{low:.{digits}g} to {high:.{digits}g}"
    if low is not None:
        return f"at least {low:.{digits}g}"
    return f"at most {high:.{digits}g}"


def percent(share):
    return f"{100 * share:.1f}"


def interval_text(interval):
    return f"{percent(interval[0])} to {percent(interval[1])}"


def sets_section(sets, basis):
    """The limit sets with the 40-seed figures they came from."""
    mean_sigma = {figure: (statistics.fmean(values), statistics.stdev(values)) for figure, values in basis["columns"].items()}
    lines = [
        "## Limit sets",
        "",
        f"The sets were computed from the tool's {basis['count']}-seed run (seeds {basis['seeds']}), "
        f"`{basis['command']}` at {basis['commit']}, and written to this page before either 300-seed run started. "
        f"That run put the least normalised margin on {sets[1].changed[0][0]}, so that figure is tightened. "
        "Every figure that a set does not name keeps the specification's limits.",
        "",
        f"| Set | Figure | Limit | Mean and sigma over the {basis['count']} seeds | Rule |",
        "|---|---|---|---|---|",
    ]
    for limit_set in sets[1:]:
        for figure, side, value in limit_set.changed:
            mean, sigma = mean_sigma[figure]
            rule = "the mean" if abs(value - mean) < 1e-12 else f"{NEAR_80_SIGMA} sigma {'below' if side == 'min' else 'above'} the mean"
            words = "at least" if side == "min" else "at most"
            lines.append(f"| {limit_set.name} | {figure} | {words} {value:.4f} | {mean:.4f}, {sigma:.4f} | {rule} |")
    first, second = sets[3].changed[0][0], sets[3].changed[1][0]
    lines += [
        "",
        f"The hand point adds {second}, the figure whose correlation with {first} over the {basis['count']} seeds lies nearest zero "
        f"({correlation(basis['columns'][first], basis['columns'][second]):+.3f}).",
        "",
    ]
    return lines


def page(sets, basis, seeds, runs=None):
    """The report; seeds gives the tool's and the independent seeds as text, and runs the results or None."""
    lines = [
        "# Yield agreement at 300 samples",
        "",
        "The yield row judges eight figures of each mismatch sample at tt and 1.08 V: the gain and bandwidth of both "
        "gains and the differential and common-mode phase margins of both gains. The tool predicts the yield from its "
        "own samples, as a pass count and as a model estimate, the share of a multivariate normal fitted to the eight "
        "figures that meets every limit. An independent run checks the prediction with plain ngspice on other seeds. "
        "The least normalised margin, the search's objective, is not compared, because the least of several margins "
        "overstates a joint yield.",
        "",
        "At the specification's limits every sample passes, so a comparison there cannot show an error of the "
        "prediction. Two sets of limits are therefore tightened on one figure, to yields near 50 and near 80 percent, "
        "and a third on two figures for the hand calculation.",
        "",
        "This page is written by `make yield300` (`geometrysizer yield300`).",
        "",
        "## Runs",
        "",
        "| Side | Seeds | Models | Decks | Reader |",
        "|---|---|---|---|---|",
        f"| tool | {seeds['tool']} | the tool's header of tt_mm, composed from the section's files | the loop deck with the "
        "yield post script, ten samples a process by `setseed` and `reset` | `yield_post.py` |",
        f"| independent | {seeds['independent']} | `.lib sky130.lib.spice tt_mm` | "
        "`closed.sp` and `loop.sp`, each in a process of its own with `.option seed` | `benches/independent/reader.py` |",
        "",
    ]
    if runs is None:
        lines += [
            "Both sides read the same netlist files and neither carries a layout allowance. The 300-seed runs have not "
            "been made yet.",
            "",
        ]
        return "\n".join(lines + sets_section(sets, basis))

    lines += [
        f"Both sides simulated the same files, the netlists that the tool wrote from `{runs['sizes']}` "
        f"(sha256 of the five cells {runs['cells']}, {runs['committed']}). Both sides simulate every leaf from its schematic, so the layout "
        "allowance is off on both sides, because the independent side has no extraction of its own. The independent side shares no code with the tool: its header, runner and reader are "
        "in `benches/independent/`, and it uses only the bench decks.",
        "",
        "| Run | Command | Commit | Finished (UTC) | CPU |",
        "|---|---|---|---|---|",
        f"| tool, 40 seeds | `{basis['command']}` | {basis['commit']} | {basis['finished']} | {basis['cpu'] / 60:.0f} min |",
        f"| tool, {len(runs['tool_samples'])} seeds | `{runs['tool_command']}` | {runs['commit']} | {runs['tool_finished']} | {runs['tool_cpu'] / 60:.0f} min |",
        f"| independent, {len(runs['independent_samples'])} seeds | `{runs['independent_command']}` | {runs['commit']} | {runs['independent_finished']} | "
        f"{runs['independent_cpu'] / 60:.0f} min |",
        "",
        "`geometrysizer yield300` makes both tool runs through the evaluation behind `geometrysizer evaluate`, with "
        "the options that the commands in the table name, and starts the independent runner as a process of its "
        "own. The CPU time counts every ngspice and post-script process of a run.",
        "",
    ]
    lines += sets_section(sets, basis)
    lines += comparison_section(runs)
    lines += hand_section(sets, runs)
    lines += figures_section(runs)
    return "\n".join(lines)


def comparison_section(runs):
    comparisons = runs["comparisons"]
    lines = [
        "## Comparisons",
        "",
        f"Each side has {comparisons[0].count} samples. The intervals are 95 percent Wilson intervals of the pass "
        f"counts. The model estimate is fitted to the tool's {comparisons[0].count} samples and counted over "
        f"{MODEL_DRAWS:,} draws, so its own sampling error is under 0.1 point. A comparison misses when the "
        "prediction and the independent yield differ by more than 10 points, or when their intervals do not "
        "overlap. The model estimate has no binomial interval of its own, so it misses once it lies outside the "
        "independent interval. Yields are in percent.",
        "",
        "| Set | Tool pass count | Tool interval | Model estimate | Independent pass count | Independent interval | "
        "Count minus independent | Model minus independent | Result |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for found in comparisons:
        misses = [f"count {text}" for text in found.count_misses] + [f"model {text}" for text in found.model_misses]
        lines.append(
            f"| {found.limit_set.name} | {found.tool_passed} ({percent(found.tool_share)}) | "
            f"{interval_text(found.tool_interval)} | {percent(found.model)} | "
            f"{found.independent_passed} ({percent(found.independent_share)}) | {interval_text(found.independent_interval)} | "
            f"{100 * (found.tool_share - found.independent_share):+.1f} | {100 * (found.model - found.independent_share):+.1f} | "
            f"{'miss: ' + '; '.join(misses) if misses else 'agree'} |"
        )
    lines.append("")
    missed = [found for found in comparisons if found.count_misses or found.model_misses]
    if missed:
        lines += ["### Misses", ""]
        for found in missed:
            causes = likely_causes(found, runs["tool_samples"], runs["independent_samples"])
            lines.append(f"{found.limit_set.name}: likely cause: {'; '.join(causes)}.")
            lines.append("")
    else:
        lines += ["No comparison misses.", ""]

    reasons = runs["reasons"]
    if reasons:
        lines += [f"{len(reasons)} independent runs failed and count as failing samples in every set:", ""]
        lines += ["| Seed | Reason |", "|---|---|"] + [f"| {seed} | {reason} |" for seed, reason in reasons.items()] + [""]
    else:
        lines += ["Every independent run finished and was read.", ""]
    return lines


def hand_section(sets, runs):
    hand = sets[3]
    (first, _, _), (second, _, _) = hand.changed
    tool = runs["tool_samples"]
    columns = {figure: [sample[figure] for sample in tool] for figure in (first, second)}
    tails = {figure: normal_tail(columns[figure], hand.limits[figure]) for figure in columns}
    joint = model_estimate(columns, {figure: hand.limits[figure] for figure in columns})
    found = next(comparison for comparison in runs["comparisons"] if comparison.limit_set.name == "hand")
    both = sum(
        1
        for sample in runs["independent_samples"]
        if sample is not None and all(passes({figure: sample[figure]}, {figure: hand.limits[figure]}) for figure in columns)
    )
    lines = [
        "## Hand calculation",
        "",
        f"At the hand point {first} and {second} are each tightened to 0.84 sigma inside their mean over the "
        f"tool's first {runs['forty']} seeds. Over the tool's {len(tool)} samples the two correlate at {correlation(columns[first], columns[second]):+.3f}, so the "
        "joint yield of the two should be close to the product of their normal tails.",
        "",
        f"| Figure | Limit | Mean ({len(tool)}) | Sigma ({len(tool)}) | Distance to the limit in sigma | Normal tail |",
        "|---|---|---|---|---|---|",
    ]
    for figure in columns:
        mean, sigma = statistics.fmean(columns[figure]), statistics.stdev(columns[figure])
        low, high = hand.limits[figure]
        distance = (mean - low) / sigma if high is None else (high - mean) / sigma
        lines.append(
            f"| {figure} | {limit_text(hand.limits[figure], 6)} | {mean:.4f} | {sigma:.4f} | {distance:.3f} | {tails[figure]:.4f} |"
        )
    product = tails[first] * tails[second]
    lines += [
        "",
        f"The product of the two tails is {tails[first]:.4f} x {tails[second]:.4f} = {product:.4f}. The model estimate "
        f"of the two figures alone reads {joint:.4f}, and with all eight figures {found.model:.4f}. Of the "
        f"{found.count} independent samples, {both} pass both tightened limits ({percent(both / found.count)} percent) "
        f"and {found.independent_passed} pass every limit of the set.",
        "",
    ]
    return lines


def figures_section(runs):
    tool, independent = runs["tool_samples"], [sample for sample in runs["independent_samples"] if sample is not None]
    lines = [
        "## Figures of both sides",
        "",
        "| Figure | Tool mean | Tool sigma | Independent mean | Independent sigma | Difference of means in standard errors |",
        "|---|---|---|---|---|---|",
    ]
    for figure in FIGURES:
        first = [sample[figure] for sample in tool]
        second = [sample[figure] for sample in independent]
        error = math.sqrt(statistics.variance(first) / len(first) + statistics.variance(second) / len(second))
        lines.append(
            f"| {figure} | {statistics.fmean(first):.4f} | {statistics.stdev(first):.4f} | "
            f"{statistics.fmean(second):.4f} | {statistics.stdev(second):.4f} | "
            f"{(statistics.fmean(first) - statistics.fmean(second)) / error:+.2f} |"
        )
    lines.append("")
    return lines


# the whole study

def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")


def tool_run(sizes, runs, limits, jobs, count, progress):
    spent = []

    def track(label, done, total, seconds):
        spent.append(seconds)
        if progress:
            progress(label, done, total, seconds)

    evaluation = evaluate.evaluate(sizes, runs, limits, jobs, evaluate.FIRST_SEED, evaluate.BLOCK, track, count, schematic=True)
    samples = [{figure: evaluation.samples[seed][figure] for figure in FIGURES} for seed in evaluation.plan.seeds]
    return evaluation, samples, sum(spent)


def study(sizes, runs=RUNS, limits=evaluate.LIMITS, jobs=1, page_path=PAGE, sets_only=False, progress=None):
    runs = Path(runs)
    base = base_limits(limits)
    if not INDEPENDENT.is_file():
        raise StudyError(f"no {INDEPENDENT}")

    # the commit is read before this study writes its page, which is a tracked file
    revision = commit()

    # the tool's own 40-seed run sets the tightened limits
    forty, forty_samples, forty_cpu = tool_run(sizes, runs / "tool40", limits, jobs, None, progress)
    sets = limit_sets(base, forty_samples)
    saved = {
        "basis": {
            "count": len(forty_samples),
            "seeds": f"{forty.plan.seeds[0]} to {forty.plan.seeds[-1]}",
            "command": f"geometrysizer evaluate {sizes} --schematic --jobs {jobs} --runs {runs / 'tool40'}",
            "commit": revision,
            "finished": now(),
            "cpu": forty_cpu,
            "columns": {figure: [sample[figure] for sample in forty_samples] for figure in FIGURES},
        },
        "seeds": {
            "tool": f"{evaluate.FIRST_SEED} to {evaluate.FIRST_SEED + COUNT - 1}",
            "independent": f"{INDEPENDENT_FIRST_SEED} to {INDEPENDENT_FIRST_SEED + COUNT - 1}",
        },
        "results": None,
    }
    sets_path = runs / "sets.toml"
    write_sets(sets, sets_path)
    (runs / "study.json").write_text(json.dumps(saved, indent=1) + "\n")
    Path(page_path).write_text(page(sets, saved["basis"], saved["seeds"]) + "\n")
    if sets_only:
        return sets, None

    # 300 seeds on each side
    evaluation, tool_samples, tool_cpu = tool_run(sizes, runs / "tool300", limits, jobs, COUNT, progress)
    tool_finished = now()
    passed = sum(passes(sample, sets[0].limits) for sample in tool_samples)
    if passed != evaluation.pass_count:
        raise StudyError(f"the tool's rows_pass counts {evaluation.pass_count} passes, its figures against the limits {passed}")
    cells = [runs / "tool300" / "leaves" / "cells" / f"{name}.spice" for name in ("line_driver", "amp_core", "gain_network", "input_pairs", "feedback_array")]
    seeds = list(range(INDEPENDENT_FIRST_SEED, INDEPENDENT_FIRST_SEED + COUNT))
    out = runs / "independent.json"
    (independent, reasons, counts), independent_cpu = run_independent(
        seeds, runs / "tool300" / "leaves" / "cells", sets_path, runs / "independent", limits, jobs, out
    )
    check_counts(sets, independent, counts)

    saved["results"] = {
        "sizes": sizes,
        "cells": fingerprint(cells),
        "committed": (
            "the same as the committed `cells/`"
            if fingerprint(cells) == fingerprint(ROOT / "cells" / cell.name for cell in cells)
            else "which differ from the committed `cells/`"
        ),
        "forty": len(forty_samples),
        "commit": revision,
        "tool_command": f"geometrysizer evaluate {sizes} --schematic --samples {COUNT} --jobs {jobs} --runs {runs / 'tool300'}",
        "tool_finished": tool_finished,
        "tool_cpu": tool_cpu,
        "independent_command": (
            f"python3 benches/independent/run.py --seeds {seeds[0]}:{seeds[-1]} --cells {runs / 'tool300' / 'leaves' / 'cells'} "
            f"--sets {sets_path} --jobs {jobs}"
        ),
        "independent_finished": now(),
        "independent_cpu": independent_cpu,
        "tool_seeds": list(evaluation.plan.seeds),
        "tool_samples": tool_samples,
        "independent_seeds": seeds,
        "independent_samples": independent,
        "reasons": {str(seed): reason for seed, reason in reasons.items()},
    }
    (runs / "study.json").write_text(json.dumps(saved, indent=1) + "\n")
    return render(runs, limits, page_path)


def base_limits(limits):
    rows = {row.name: row for row in crossings.read_rows(limits, tuple(dict.fromkeys(row for _, row in evaluate.FIGURES)))}
    return spec_limits(rows)


def render(runs=RUNS, limits=evaluate.LIMITS, page_path=PAGE):
    """The page again from the figures that a study saved in its run folder, without a run."""
    path = Path(runs) / "study.json"
    try:
        saved = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"{path}: cannot read the saved study ({error})") from None
    basis = saved["basis"]
    forty = [dict(zip(basis["columns"], values)) for values in zip(*basis["columns"].values())]
    sets = limit_sets(base_limits(limits), forty)
    results = saved["results"]
    if results is None:
        Path(page_path).write_text(page(sets, basis, saved["seeds"]) + "\n")
        return sets, None
    results["reasons"] = {int(seed): reason for seed, reason in results["reasons"].items()}
    results["comparisons"] = compare(sets, results["tool_samples"], results["independent_samples"])
    Path(page_path).write_text(page(sets, basis, saved["seeds"], results) + "\n")
    return sets, results


def main(arguments):
    try:
        if arguments.page_only:
            sets, results = render(arguments.runs, arguments.limits, arguments.page)
        else:
            sets, results = study(
                arguments.sizes,
                arguments.runs,
                arguments.limits,
                arguments.jobs,
                arguments.page,
                arguments.sets_only,
                evaluate.progress_line,
            )
    except (StudyError, evaluate.EvaluateError, crossings.CrossingsError, kit.KitError, spice.SpiceError) as error:
        print(f"geometrysizer: {error}", file=sys.stderr)
        return 2
    if results is None:
        print(f"wrote the limit sets to {arguments.page}")
        return 0
    for found in results["comparisons"]:
        print(
            f"{found.limit_set.name:8} tool {found.tool_passed:3}/{found.count}  model {percent(found.model):>5} %  "
            f"independent {found.independent_passed:3}/{found.count}  "
            f"{'miss' if found.count_misses or found.model_misses else 'agree'}"
        )
    print(f"wrote {arguments.page}")
    return 0
