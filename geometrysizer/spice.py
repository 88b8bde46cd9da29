"""Batch ngspice runs: one folder and one thread a run, fixed seeds, figures from name = value lines."""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

NGSPICE = "ngspice"
SEED = 1
# analysis points a single dc, ac or tran may take before ngspice's own breakpoint stops it
MAX_POINTS = 200_000

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
"""

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(.*?)\s*$", re.IGNORECASE)
NUMBER_TEXT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NUMBER = re.compile(rf"^{NUMBER_TEXT}$")
NOT_FINITE = re.compile(r"^[-+]?(nan|inf|infinity)$", re.IGNORECASE)
# ngspice's measure lines add positions after the value, such as "at= 7.0e-09"
POSITIONS = re.compile(rf"^(?:\s*[a-z]+\s*=\s*{NUMBER_TEXT})*\s*$", re.IGNORECASE)
ERROR = re.compile(
    "|".join(
        (
            r"^\s*error\b(?!\s*=)",
            r"\berror:",
            r"simulation interrupted due to error",
            r"could not find a valid modelname",
            r"can't find model",
            r"timestep too small",
            r"singular matrix",
            r"no such vector",
            r"unknown subckt",
            r"solution failed",
            r"simulation\(s\) aborted",
            r"iteration limit reached",
        )
    ),
    re.IGNORECASE,
)
LIMIT_HIT = re.compile(r"condition met: stop\s+after", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


@dataclass
class Result:
    deck: Path
    figures: dict = field(default_factory=dict)
    log: str = ""

    def values(self, name):
        if name not in self.figures:
            raise SpiceError(f"{self.deck}: no figure {name}")
        return self.figures[name]

    def per_sample(self, name, seeds):
        """The values of a figure printed once in each sample of a mismatch loop."""
        values = self.values(name)
        if len(values) != len(seeds):
            raise SpiceError(f"{self.deck}: figure {name} printed {len(values)} times for {len(seeds)} samples")
        return values

    def one(self, name):
        values = self.values(name)
        if len(values) != 1:
            raise SpiceError(f"{self.deck}: figure {name} printed {len(values)} times, expected once")
        return values[0]


def deck(title, header, body, temp=None, vdd=None, seed=SEED):
    """A whole deck: title line, model header, seed, temperature, supply parameter and body.

    A deck that loops over mismatch samples takes seed=None, because ngspice's reset reapplies
    a seed option and would repeat the first sample.
    """
    lines = [f"* {title}", *header]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    if temp is not None:
        lines.append(f".temp {float(temp):.12g}")
    if vdd is not None:
        lines.append(f".param vdd={float(vdd):.12g}")
    lines.extend(body)
    if not lines[-1].lower().startswith(".end"):
        lines.append(".end")
    return "\n".join(lines) + "\n"


SEED_OPTION = re.compile(r"^\s*\.options?\b.*\bseed\s*=", re.IGNORECASE | re.MULTILINE)
SETSEED = re.compile(r"^\s*setseed\b", re.IGNORECASE | re.MULTILINE)


def check_seeds(text):
    if SEED_OPTION.search(text) and SETSEED.search(text):
        raise SpiceError("the deck sets a seed option and also calls setseed; reset would reapply the option and repeat one sample")


def with_limit(text, max_points):
    """The deck with ngspice's own point-count breakpoint at the start of its control section.

    ngspice stops on the Nth point, so the breakpoint is one past the limit, and reset clears
    every breakpoint, so it is set again after each reset.
    """
    breakpoint = f"stop after {int(max_points) + 1}"
    lines = []
    found = False
    for line in text.splitlines():
        lines.append(line)
        word = line.strip().lower()
        if word == ".control" and not found:
            found = True
            lines.append(breakpoint)
        elif found and word == "reset":
            lines.append(line[: len(line) - len(line.lstrip())] + breakpoint)
    if not found:
        raise SpiceError("the deck has no .control section, so the runner cannot limit its analysis points")
    return "\n".join(lines) + "\n"


def figure_value(text):
    """The number of a figure line, allowing measure positions after it; None if it cannot be read."""
    value, _, rest = text.partition(" ")
    if not NUMBER.match(value) or not POSITIONS.match(rest):
        return None
    return float(value)


def check_log(deck_path, log):
    """Raise on the first line where ngspice reports an error or stops at the point limit."""
    lines = log.splitlines()
    for number, line in enumerate(lines, start=1):
        if LIMIT_HIT.search(line):
            raise SpiceError(f"{deck_path}: log line {number}: an analysis reached the point limit ({line.strip()})")
        if ERROR.search(line):
            # the line after an error usually names its cause
            following = [text.strip()[:120] for text in lines[number:number + 3] if text.strip()]
            context = " / ".join([line.strip()] + following[:2])
            raise SpiceError(f"{deck_path}: log line {number}: ngspice reported: {context}")


def parse(deck_path, log, expected=()):
    check_log(deck_path, log)
    return read_figures(deck_path, log, expected)


def read_figures(deck_path, log, expected):
    figures = {}
    for number, line in enumerate(log.splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        value = figure_value(text)
        if value is None:
            if NOT_FINITE.match(text.split()[0] if text.split() else ""):
                raise SpiceError(f"{deck_path}: log line {number}: figure {name} is not finite ({text})")
            raise SpiceError(f"{deck_path}: log line {number}: cannot read figure line {line.strip()!r}")
        if not math.isfinite(value):
            raise SpiceError(f"{deck_path}: log line {number}: figure {name} is not finite")
        figures.setdefault(name.lower(), []).append(value)
    if not figures:
        raise SpiceError(f"{deck_path}: the log holds no figure")
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SpiceError(f"{deck_path}: no figure {', '.join(missing)} in the log")
    return figures


def run(text, folder, name="run", expected=(), max_points=MAX_POINTS):
    """Run one deck in its own folder and return its figures."""
    if shutil.which(NGSPICE) is None:
        raise SpiceError(f"{NGSPICE} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{name}.sp"
    check_seeds(text)
    deck_path.write_text(with_limit(text, max_points))
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    process = subprocess.run(
        [NGSPICE, "-b", deck_path.name],
        cwd=folder,
        env=environment,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
    )
    log = process.stdout
    (folder / f"{name}.log").write_text(log)
    check_log(deck_path, log)
    if process.returncode != 0:
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise SpiceError(f"{deck_path}: ngspice exited with {process.returncode}: {tail}")
    return Result(deck_path, read_figures(deck_path, log, expected), log)


def samples_loop(seeds, analyses):
    """Control lines that redraw the mismatch of every device for each seed and repeat the analyses."""
    seeds = [int(seed) for seed in seeds]
    if not seeds:
        raise SpiceError("no seeds given for the mismatch loop")
    return [
        f"foreach sample_seed {' '.join(str(seed) for seed in seeds)}",
        "  setseed $sample_seed",
        "  reset",
        *(f"  {line}" for line in analyses),
        '  echo "sample = $sample_seed"',
        "end",
    ]


def pool_map(function, argument_lists, jobs=1, progress=None):
    """function(*arguments) for each entry, on up to jobs worker processes, results in order."""
    argument_lists = list(argument_lists)
    results = [None] * len(argument_lists)
    done = 0
    if jobs <= 1:
        for index, arguments in enumerate(argument_lists):
            results[index] = function(*arguments)
            done += 1
            if progress:
                progress(done, len(argument_lists))
        return results
    with ProcessPoolExecutor(max_workers=jobs) as executor:
        futures = {executor.submit(function, *arguments): index for index, arguments in enumerate(argument_lists)}
        for future in as_completed(futures):
            results[futures[future]] = future.result()
            done += 1
            if progress:
                progress(done, len(argument_lists))
    return results


def print_progress(label):
    def report(done, total):
        print(f"{label}: {done}/{total}", file=sys.stderr, flush=True)

    return report
