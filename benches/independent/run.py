#!/usr/bin/env python3
"""Plain ngspice Monte Carlo of the yield row, one process per deck and seed under the kit's own mismatch section."""

import argparse
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from reader import ReadError, sample_figures

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
DECKS = {"closed": ROOT / "benches" / "closed.sp", "loop": ROOT / "benches" / "loop.sp"}
CELLS = ("line_driver", "amp_core", "gain_network", "input_pairs", "feedback_array")
LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
YIELD_ROW = "yield"
FIGURES = {
    "gain_g4_db": "gain_g4",
    "gain_g13_db": "gain_g13",
    "bw_g4_mhz": "bw_g4",
    "bw_g13_mhz": "bw_g13",
    "pm_g4_deg": "pm_g4",
    "pm_g13_deg": "pm_g13",
    "pm_cm_g4_deg": "pm_cm",
    "pm_cm_g13_deg": "pm_cm",
}
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
# one past the points of the longest sweep ngspice may take before it stops the run
STOP_AFTER = 100_001
PROBLEM = re.compile(
    r"\berror\b|singular matrix|timestep too small|could not find|can't find|no such vector|aborted|"
    r"iteration limit|condition met",
    re.IGNORECASE,
)


class RunError(Exception):
    pass


# the setting and the limits, read from the limits file

def setting(limits_path):
    """Process, temperature, supply and passives of the yield row."""
    data = tomllib.loads(Path(limits_path).read_text())
    rows = [row for row in data.get("spec", []) if row.get("name") == YIELD_ROW]
    if len(rows) != 1:
        raise RunError(f"{limits_path}: {len(rows)} yield rows")
    row = rows[0]
    corners = [corner for corner in data.get("corner", []) if corner.get("name") in row.get("corners", [])]
    if len(corners) != 1:
        raise RunError(f"{limits_path}: the yield row names {row.get('corners')!r}, expected one corner")
    corner = corners[0]
    if corner.get("res", "typ") not in ("typ", "nominal") or corner.get("cap", "typ") not in ("typ", "nominal"):
        raise RunError(f"{limits_path}: corner {corner['name']} has skewed passives, which the _mm sections do not carry")
    return {
        "section": f"{corner['process']}_mm",
        "temp": float(corner["temp"]),
        "vdd": float(row.get("at", {}).get("vdd", corner["vdd"])),
    }


def spec_limits(limits_path):
    """{figure: [min or None, max or None]} of the eight figures of the yield row."""
    data = tomllib.loads(Path(limits_path).read_text())
    rows = {row.get("name"): row for row in data.get("spec", [])}
    limits = {}
    for figure, name in FIGURES.items():
        if name not in rows:
            raise RunError(f"{limits_path}: no row {name}")
        bounds = [rows[name].get("min"), rows[name].get("max")]
        if bounds == [None, None]:
            raise RunError(f"{limits_path}: row {name} has no limit")
        limits[figure] = [None if bound is None else float(bound) for bound in bounds]
    return limits


def limit_sets(limits_path, sets_path=None):
    """The specification's limits, and each set of the sets file with its tightened limits put over them."""
    base = spec_limits(limits_path)
    sets = {"spec": base}
    if sets_path is None:
        return sets
    for entry in tomllib.loads(Path(sets_path).read_text()).get("set", []):
        tightened = {figure: list(bounds) for figure, bounds in base.items()}
        for figure, bound in entry.get("limits", {}).items():
            if figure not in tightened or set(bound) - {"min", "max"} or not bound:
                raise RunError(f"{sets_path}: set {entry.get('name')}: cannot read the limit of {figure}")
            for key, value in bound.items():
                tightened[figure][0 if key == "min" else 1] = float(value)
        sets[entry["name"]] = tightened
    return sets


def passes(figures, limits):
    """A sample passes a set when every figure lies within its limits, ends included."""
    if figures is None:
        return False
    for figure, (low, high) in limits.items():
        value = figures.get(figure)
        if value is None or not math.isfinite(value):
            return False
        if (low is not None and value < low) or (high is not None and value > high):
            return False
    return True


# one sample

def deck_text(deck, seed, cells, where):
    title, *body = Path(deck).read_text().splitlines()
    header = (HERE / "header.sp").read_text().format(
        library=where["library"], section=where["section"], seed=seed, temp=f"{where['temp']:g}", vdd=f"{where['vdd']:g}"
    )
    lines = [f"{title}, independent run, seed {seed}", *header.splitlines()]
    lines += [f".include {Path(cell).resolve()}" for cell in cells]
    for line in body:
        lines.append(line)
        if line.strip().lower() == ".control":
            lines.append(f"stop after {STOP_AFTER}")
    return "\n".join(lines) + "\n"


def simulate(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        old.unlink()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1")
    process = subprocess.run(
        ["ngspice", "-b", "deck.sp"],
        cwd=folder,
        env=environment,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
    )
    (folder / "deck.log").write_text(process.stdout)
    for line in process.stdout.splitlines():
        if PROBLEM.search(line):
            raise RunError(f"{folder.name}: ngspice: {line.strip()[:160]}")
    if process.returncode != 0:
        raise RunError(f"{folder.name}: ngspice exited with {process.returncode}")


def run_sample(seed, cells, where, runs, reuse=False):
    folder = Path(runs) / f"sample_{seed}"
    texts = {name: deck_text(deck, seed, cells, where) for name, deck in DECKS.items()}
    digest = hashlib.sha256("".join(texts.values()).encode()).hexdigest()
    kept = folder / "result.json"
    if reuse and kept.is_file():
        result = json.loads(kept.read_text())
        if result.get("digest") == digest:
            return result
    result = {"seed": seed, "digest": digest, "figures": None, "reason": None}
    try:
        for name, text in texts.items():
            simulate(text, folder / name)
        result["figures"] = sample_figures(folder / "closed", folder / "loop")
    except (RunError, ReadError) as error:
        result["reason"] = str(error)
    folder.mkdir(parents=True, exist_ok=True)
    kept.write_text(json.dumps(result, indent=1) + "\n")
    return result


# the whole run

def seed_range(text):
    first, _, last = text.partition(":")
    try:
        first, last = int(first), int(last or first)
    except ValueError:
        raise RunError(f"--seeds {text}: give FIRST:LAST") from None
    if last < first:
        raise RunError(f"--seeds {text}: the last seed is before the first")
    return list(range(first, last + 1))


def count_passes(results, sets):
    return {name: sum(passes(result["figures"], limits) for result in results) for name, limits in sets.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="plain ngspice Monte Carlo of the yield row")
    parser.add_argument("--seeds", required=True, help="FIRST:LAST")
    parser.add_argument("--runs", required=True, help="folder of the sample folders")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the cell netlists")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "line_driver.limits.toml"))
    parser.add_argument("--sets", help="TOML file of tightened limit sets")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--reuse", action="store_true", help="keep a sample whose result was written for the same decks")
    parser.add_argument("--out", help="write every sample and the pass counts here as JSON")
    arguments = parser.parse_args(argv)

    try:
        seeds = seed_range(arguments.seeds)
        where = setting(arguments.limits)
        root = os.environ.get("PDK_ROOT")
        if not root or not (Path(root) / LIBRARY).is_file():
            raise RunError("no sky130.lib.spice under $PDK_ROOT")
        where["library"] = str(Path(root) / LIBRARY)
        sets = limit_sets(arguments.limits, arguments.sets)
        cells = [Path(arguments.cells) / f"{name}.spice" for name in CELLS]
        missing = [str(cell) for cell in cells if not cell.is_file()]
        if missing:
            raise RunError(f"no netlist {', '.join(missing)}")
        if arguments.jobs < 1:
            raise RunError("--jobs must be at least 1")
    except (RunError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"independent: {error}", file=sys.stderr)
        return 2

    results = {}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(run_sample, seed, cells, where, arguments.runs, arguments.reuse): seed for seed in seeds}
        for done, future in enumerate(as_completed(futures), start=1):
            result = future.result()
            results[result["seed"]] = result
            state = "failed: " + result["reason"] if result["reason"] else "read"
            print(f"independent: seed {result['seed']} {state} ({done} of {len(seeds)})", file=sys.stderr, flush=True)
    ordered = [results[seed] for seed in seeds]

    counts = count_passes(ordered, sets)
    failed = [result for result in ordered if result["reason"]]
    for name, count in counts.items():
        print(f"{name}: {count} of {len(ordered)} passed")
    print(f"failed runs: {len(failed)}")
    if arguments.out:
        data = {"setting": where, "seeds": seeds, "sets": sets, "counts": counts, "samples": ordered}
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.out).write_text(json.dumps(data, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
