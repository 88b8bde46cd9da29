"""Run time of the ngspice runner: start time per model header and mismatch samples per second."""

import json
import math
import os
import re
import resource
import shutil
import statistics
import subprocess
import time
from contextlib import contextmanager
from datetime import datetime, timezone
from pathlib import Path

from . import kit, spice

LIBRARY_RUNS = 3
INCLUDE_RUNS = 5
SAMPLES = 40
CORNER = kit.Corner("tt", "tt", 27.0, 1.2)
CELL = Path("cells") / "input_pairs.spice"
CPUINFO = Path("/proc/cpuinfo")
LOADAVG = Path("/proc/loadavg")

TITLE = "# Performance"
RUNNER_HEADING = "## ngspice runner"

# Figures are written with print, not echo, because echo gives six digits whatever numdgt is set to.

# one device of each kind the driver uses, one op point
START_BODY = [
    "vgate gate 0 0.6",
    "vpgate pgate 0 0.6",
    "vnative dnative 0 1.2",
    "xnative dnative gate 0 0 sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9",
    "vnmos dnmos 0 1.2",
    "xnmos dnmos gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35",
    "vpsource psource 0 1.2",
    "xpmos 0 pgate psource psource sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35",
    "vres rtop 0 1.2",
    "xres rtop 0 0 sky130_fd_pr__res_high_po w=1.41 l=10",
    ".control",
    "op",
    "let id_native_ua = 1e6*i(vnative)",
    "let id_nmos_ua = 1e6*i(vnmos)",
    "let id_pmos_ua = 1e6*i(vpsource)",
    "let i_res_ua = 1e6*i(vres)",
    "print id_native_ua id_nmos_ua id_pmos_ua i_res_ua",
    ".endc",
]
START_FIGURES = ("id_native_ua", "id_nmos_ua", "id_pmos_ua", "i_res_ua")

# the drawn pairs with ideal tails, degeneration and drain supplies
PAIRS_BENCH = [
    "xpairs ap an dp dn s4p s4n s13p s13n 0 input_pairs",
    "vcm cm 0 0.6",
    "vap ap cm dc 0 ac 0.5",
    "van an cm dc 0 ac -0.5",
    "vdp dp 0 0.93",
    "vdn dn 0 0.93",
    "itail4p s4p 0 50u",
    "itail4n s4n 0 50u",
    "itail13p s13p 0 50u",
    "itail13n s13n 0 50u",
    "rdegen4 s4p s4n 4k",
    "rdegen13 s13p s13n 1k",
    ".control",
]
PAIRS_ANALYSES = [
    "op",
    "let idiff_ua = 1e6*(i(vdp)-i(vdn))",
    "print idiff_ua",
    "ac dec 10 100k 100meg",
    "let gm_us = 1e6*mag(i(vdp)[0]-i(vdn)[0])",
    "print gm_us",
]
SAMPLE_FIGURES = ("idiff_ua", "gm_us")

REQUIRED = (
    "command",
    "date",
    "digits",
    "machine.cpu",
    "machine.cores",
    "machine.core",
    "machine.ngspice",
    "machine.load",
    "start.library_seconds",
    "start.library_cpu",
    "start.include_seconds",
    "start.include_cpu",
    "start.library_point",
    "start.include_point",
    "samples.seeds",
    "samples.devices",
    "samples.loop_seconds",
    "samples.loop_cpu",
    "samples.separate_seconds",
    "samples.separate_cpu",
    "samples.loop_figures",
    "samples.separate_figures",
)


class PerformanceError(RuntimeError):
    pass


def median(values):
    values = [float(value) for value in values]
    if not values:
        raise PerformanceError("no run times to take a median of")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise PerformanceError(f"run times must be positive and finite, got {values}")
    return statistics.median(values)


def ratio(numerator, denominator):
    if not (math.isfinite(numerator) and math.isfinite(denominator)) or numerator <= 0 or denominator <= 0:
        raise PerformanceError(f"cannot take the ratio of {numerator} to {denominator}")
    return numerator / denominator


def rate(count, seconds):
    return ratio(count, seconds)


def spread(values):
    values = [float(value) for value in values]
    if not values:
        raise PerformanceError("no values to take the spread of")
    return min(values), max(values)


def disagreements(loop, separate, seeds):
    """Seeds whose figures differ between the loop and the separate runs, as (seed, name, loop, separate)."""
    found = []
    for name in SAMPLE_FIGURES:
        for where, figures in (("the loop", loop), ("the separate runs", separate)):
            if len(figures.get(name, ())) != len(seeds):
                raise PerformanceError(f"{where} gave {len(figures.get(name, ()))} values of {name} for {len(seeds)} seeds")
        for seed, first, second in zip(seeds, loop[name], separate[name]):
            if first != second:
                found.append((seed, name, first, second))
    return found


def printed_digits():
    match = re.search(r"^set numdgt=(\d+)$", spice.SPICEINIT, re.MULTILINE)
    if not match:
        raise PerformanceError("the runner's spiceinit sets no numdgt, so the printed digits are unknown")
    return int(match.group(1))


def cpu_model(path=CPUINFO):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PerformanceError(f"{path}: cannot read the CPU description ({error.strerror})") from None
    match = re.search(r"^model name\s*:\s*(\S.*?)\s*$", text, re.MULTILINE)
    if not match:
        raise PerformanceError(f"{path}: no model name line")
    return match.group(1)


def load_average(path=LOADAVG):
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        raise PerformanceError(f"{path}: cannot read the load average ({error.strerror})") from None
    if len(words) < 3:
        raise PerformanceError(f"{path}: cannot read the load average")
    return " ".join(words[:3])


def ngspice_version():
    program = shutil.which(spice.NGSPICE)
    if program is None:
        raise PerformanceError(f"{spice.NGSPICE} is not on PATH")
    process = subprocess.run(
        [program, "--version"], stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace"
    )
    match = re.search(r"ngspice-(\S+)", process.stdout + process.stderr)
    if process.returncode != 0 or not match:
        raise PerformanceError(f"{program} --version did not name a version (exit {process.returncode})")
    return match.group(1)


@contextmanager
def pinned(core):
    """Pin this process to one core. Every ngspice child inherits the mask across fork and exec."""
    allowed = os.sched_getaffinity(0)
    if core not in allowed:
        raise PerformanceError(f"core {core} is not one of the cores this process may use ({sorted(allowed)})")
    os.sched_setaffinity(0, {core})
    try:
        yield
    finally:
        os.sched_setaffinity(0, allowed)


def timed_run(text, folder, expected):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    result = spice.run(text, folder, expected=expected)
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result, wall, cpu


def measure_start(models, folder, library_runs, include_runs):
    headers = {
        "library": [f".lib {models.library} {CORNER.process}"],
        "include": models.header(CORNER),
    }
    runs = {"library": library_runs, "include": include_runs}
    start = {}
    for way, header in headers.items():
        text = spice.deck(f"start time, {way} header", header, START_BODY, temp=CORNER.temp)
        walls, cpus, points = [], [], []
        for run in range(1, runs[way] + 1):
            result, wall, cpu = timed_run(text, Path(folder) / "start" / f"{way}_{run}", START_FIGURES)
            walls.append(wall)
            cpus.append(cpu)
            points.append({name: result.one(name) for name in START_FIGURES})
        if any(point != points[0] for point in points):
            raise PerformanceError(f"the {way} header gave different operating points on repeated runs: {points}")
        start[f"{way}_seconds"] = walls
        start[f"{way}_cpu"] = cpus
        start[f"{way}_point"] = points[0]
    if start["library_point"] != start["include_point"]:
        raise PerformanceError(
            f"the two headers give different operating points: .lib {start['library_point']}, "
            f"include list {start['include_point']}"
        )
    return start


def read_cell(cell):
    try:
        return Path(cell).read_text().splitlines()
    except OSError as error:
        raise PerformanceError(f"{cell}: cannot read the cell ({error.strerror})") from None


def measure_samples(models, folder, cell_lines, count):
    header = models.header(CORNER, mismatch=True)
    seeds = list(range(1, count + 1))
    devices = sum(1 for line in cell_lines if line[:1].lower() in ("x", "m"))
    body = cell_lines + PAIRS_BENCH

    control = spice.samples_loop(seeds, PAIRS_ANALYSES) + [".endc"]
    text = spice.deck("mismatch samples in one process", header, body + control, seed=None)
    result, loop_seconds, loop_cpu = timed_run(text, Path(folder) / "samples" / "loop", SAMPLE_FIGURES + ("sample",))
    if result.values("sample") != [float(seed) for seed in seeds]:
        raise PerformanceError(f"{result.deck}: the loop ran seeds {result.values('sample')}, not {seeds}")
    loop = {name: result.values(name) for name in SAMPLE_FIGURES}

    separate = {name: [] for name in SAMPLE_FIGURES}
    separate_seconds, separate_cpu = [], []
    for seed in seeds:
        text = spice.deck(f"mismatch sample {seed}", header, body + PAIRS_ANALYSES + [".endc"], seed=seed)
        result, wall, cpu = timed_run(text, Path(folder) / "samples" / f"seed_{seed}", SAMPLE_FIGURES)
        separate_seconds.append(wall)
        separate_cpu.append(cpu)
        for name in SAMPLE_FIGURES:
            separate[name].append(result.one(name))

    check_samples(seeds, loop, separate)
    return {
        "seeds": seeds,
        "devices": devices,
        "loop_seconds": loop_seconds,
        "loop_cpu": loop_cpu,
        "separate_seconds": separate_seconds,
        "separate_cpu": separate_cpu,
        "loop_figures": loop,
        "separate_figures": separate,
    }


def check_samples(seeds, loop, separate):
    found = disagreements(loop, separate, seeds)
    if found:
        seed, name, first, second = found[0]
        raise PerformanceError(
            f"{len(found)} figures differ between the loop and the separate runs; "
            f"first at seed {seed}: {name} = {first:.10g} in the loop, {second:.10g} alone"
        )
    least, greatest = spread(loop["idiff_ua"])
    if least == greatest:
        raise PerformanceError(f"idiff_ua is {least:g} in every sample, so no mismatch was drawn")


def measure(
    folder, cell=CELL, core=None, library_runs=LIBRARY_RUNS, include_runs=INCLUDE_RUNS, samples=SAMPLES, command=""
):
    if library_runs < 1 or include_runs < 1:
        raise PerformanceError(f"each header needs at least one run, got {library_runs} and {include_runs}")
    if samples < 2:
        raise PerformanceError(f"{samples} samples cannot show that mismatch was drawn; give at least 2")
    digits = printed_digits()
    cell_lines = read_cell(cell)
    version = ngspice_version()
    machine = {"cpu": cpu_model(), "cores": os.cpu_count(), "ngspice": version, "load": load_average()}
    models = kit.Kit()
    if core is None:
        core = max(os.sched_getaffinity(0))
    machine["core"] = core
    with pinned(core):
        start = measure_start(models, folder, library_runs, include_runs)
        sample_figures = measure_samples(models, folder, cell_lines, samples)
    return {
        "command": command,
        "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "digits": digits,
        "machine": machine,
        "start": start,
        "samples": sample_figures,
    }


def entry(measurement, dotted):
    value = measurement
    for key in dotted.split("."):
        if not isinstance(value, dict) or key not in value or value[key] in (None, "", [], {}):
            raise PerformanceError(f"the measurement has no {dotted}")
        value = value[key]
    return value


def summary(measurement):
    """The figures of the page, worked out from a measurement's raw times."""
    for dotted in REQUIRED:
        entry(measurement, dotted)
    for name in START_FIGURES:
        entry(measurement, f"start.library_point.{name}")
        entry(measurement, f"start.include_point.{name}")
    start = measurement["start"]
    samples = measurement["samples"]
    seeds = samples["seeds"]
    count = len(seeds)
    for way in ("separate_seconds", "separate_cpu"):
        if len(samples[way]) != count:
            raise PerformanceError(f"the measurement has {len(samples[way])} entries in {way} for {count} seeds")
    median(samples["separate_seconds"])
    check_samples(seeds, samples["loop_figures"], samples["separate_figures"])
    figures = {
        "library_median": median(start["library_seconds"]),
        "library_cpu_median": median(start["library_cpu"]),
        "include_median": median(start["include_seconds"]),
        "include_cpu_median": median(start["include_cpu"]),
        "loop_rate": rate(count, samples["loop_seconds"]),
        "separate_total": sum(samples["separate_seconds"]),
        "separate_cpu_total": sum(samples["separate_cpu"]),
    }
    figures["start_ratio"] = ratio(figures["library_median"], figures["include_median"])
    figures["separate_rate"] = rate(count, figures["separate_total"])
    figures["rate_ratio"] = ratio(figures["loop_rate"], figures["separate_rate"])
    return figures


def runner_section(measurement):
    figures = summary(measurement)
    start = measurement["start"]
    samples = measurement["samples"]
    machine = measurement["machine"]
    count = len(samples["seeds"])
    library = f"`.lib sky130.lib.spice {CORNER.process}`"
    lines = [
        RUNNER_HEADING,
        "",
        "Two costs of the batch ngspice runner are measured: the start of one ngspice process with each form of "
        f"the {CORNER.process} model header, and the rate of mismatch samples when one process runs all of them "
        "against one process per sample. Every ngspice process is pinned to one core, and one runs at a time.",
        "",
        f"The figures below come from `{measurement['command']}`, run on {measurement['date']}.",
        "",
        "| Machine | Value |",
        "|---|---|",
        f"| CPU (model name in /proc/cpuinfo) | {machine['cpu']}, {machine['cores']} cores |",
        f"| Core of every run | {machine['core']} |",
        f"| ngspice | {machine['ngspice']} |",
        f"| Load average at the start | {machine['load']} |",
        "",
        "### Start time",
        "",
        "The deck holds one native NMOS, one LVT NMOS, one LVT PMOS and one res_high_po, and runs one operating "
        f"point. The same deck is run with {library} and with the include list that the kit module composes from "
        "that section. The time is that of the whole process, from start to exit.",
        "",
        "| Model header | Runs | Median wall time | Median CPU time |",
        "|---|---|---|---|",
        f"| {library} | {len(start['library_seconds'])} | {figures['library_median']:.3g} s "
        f"| {figures['library_cpu_median']:.3g} s |",
        f"| include list | {len(start['include_seconds'])} | {figures['include_median']:.3g} s "
        f"| {figures['include_cpu_median']:.3g} s |",
        "",
        f"The include list starts {figures['start_ratio']:.1f} times faster (ratio of the median wall times). "
        f"Both headers give the same operating point in all {measurement['digits']} printed digits:",
        "",
        "| Figure | .lib | include list |",
        "|---|---|---|",
    ]
    for name in START_FIGURES:
        lines.append(f"| {name} | {start['library_point'][name]:.10g} | {start['include_point'][name]:.10g} |")
    least, greatest = spread(samples["loop_figures"]["idiff_ua"])
    gm_least, gm_greatest = spread(samples["loop_figures"]["gm_us"])
    lines += [
        "",
        "### Mismatch samples",
        "",
        "The deck is the drawn input_pairs cell (both native pairs and the dummies, "
        f"{samples['devices']} devices) with ideal 50 uA tails, ideal degeneration resistors of 4 kOhm and 1 kOhm, "
        "the inputs at 0.6 V and the drains at 0.93 V. "
        "Each sample runs one operating point and an AC sweep of 31 points, and prints the drain current "
        "difference (idiff_ua) and the transconductance at 100 kHz (gm_us). "
        f"The header is the {CORNER.process} mismatch header at {CORNER.temp:g} C. The loop runs seeds 1 to {count} "
        "with setseed and reset in one process, and the separate runs give each seed to its own process as a "
        "seed option.",
        "",
        "| Way | Processes | Wall time | CPU time | Samples per second |",
        "|---|---|---|---|---|",
        f"| one process, setseed and reset | 1 | {samples['loop_seconds']:.3g} s | {samples['loop_cpu']:.3g} s "
        f"| {figures['loop_rate']:.3g} |",
        f"| one process per sample | {count} | {figures['separate_total']:.3g} s "
        f"| {figures['separate_cpu_total']:.3g} s | {figures['separate_rate']:.3g} |",
        "",
        f"The loop evaluates {figures['rate_ratio']:.1f} times as many samples per second. Every one of the "
        f"{count} values of both figures is the same in both ways, in all {measurement['digits']} printed digits. "
        "Over the samples, idiff_ua "
        f"runs from {least:g} to {greatest:g} uA and gm_us from {gm_least:g} to {gm_greatest:g} uS.",
        "",
        "This section is written by geometrysizer.performance from the run above.",
    ]
    return "\n".join(lines) + "\n"


def later_sections(path):
    """The sections that follow the runner's on an existing page, kept as they are."""
    path = Path(path)
    if not path.exists():
        return ""
    lines = path.read_text().splitlines()
    if RUNNER_HEADING not in lines:
        raise PerformanceError(f"{path} has no '{RUNNER_HEADING}' section, so it is not this page; move it away first")
    after = lines[lines.index(RUNNER_HEADING) + 1:]
    for index, line in enumerate(after):
        if line.startswith("## "):
            return "\n".join(after[index:]) + "\n"
    return ""


def write_page(measurement, path):
    section = runner_section(measurement)
    rest = later_sections(path)
    text = f"{TITLE}\n\n{section}"
    if rest:
        text += f"\n{rest}"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def report(out, folder, command, cell=CELL, core=None):
    """Measure, print the figures, keep the raw times in the run folder and write the page."""
    if not command:
        raise PerformanceError("the page must name the command that made its figures, and none was given")
    later_sections(out)
    measurement = measure(folder, cell=cell, core=core, command=command)
    figures = summary(measurement)
    start = measurement["start"]
    machine = measurement["machine"]
    print(f"cpu: {machine['cpu']}, core {machine['core']}, ngspice {machine['ngspice']}")
    for name in START_FIGURES:
        print(
            f"operating point: {name} = {start['library_point'][name]:.10g} (.lib), "
            f"{start['include_point'][name]:.10g} (include list)"
        )
    print(
        f"start: .lib {figures['library_median']:.3g} s, include list {figures['include_median']:.3g} s "
        f"(medians), ratio {figures['start_ratio']:.1f}"
    )
    print(
        f"samples: loop {figures['loop_rate']:.3g}/s, one process per sample {figures['separate_rate']:.3g}/s, "
        f"ratio {figures['rate_ratio']:.1f}, {len(measurement['samples']['seeds'])} samples agree"
    )
    raw = Path(folder) / "measurement.json"
    raw.write_text(json.dumps(measurement, indent=2) + "\n")
    print(f"wrote {raw}")
    print(f"wrote {write_page(measurement, out)}")
    return measurement
