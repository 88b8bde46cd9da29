"""HD3 of gain 13.04 on mismatch samples at sf_cold, with the output NMOS current of each sample."""

import statistics
import sys
from pathlib import Path

from . import benches, evaluate, kit, spice

LIMITS = Path("signoff/line_driver.limits.toml")
RUNS = Path("build/runs/hd3_samples")
BENCH = "hd3_g13"
CORNER = "sf_cold"
# the tool's own seeds, as in the yield estimate
FIRST_SEED = evaluate.FIRST_SEED
COUNT = 40
ROW = "hd3_g13"

OPERATING_POINT = "wrdata hd3_op.txt vcm_out_v supply_v idd_a"


class SamplesError(RuntimeError):
    pass


def sample_deck(header, cells, seed, corner):
    """The HD3 deck of gain 13.04 at one seed, printing the quiescent current of each output NMOS."""
    title, *body = (benches.BENCHES / f"{BENCH}.sp").read_text().splitlines()
    if body.count(OPERATING_POINT) != 1:
        raise SamplesError(f"benches/{BENCH}.sp: expected the line '{OPERATING_POINT}' once")
    at = body.index(OPERATING_POINT) + 1
    currents = [
        f"let iq_{side}_ua = 1e6 * @m.xdut.xcore.{device}.{evaluate.NMOS_MODEL}[id]"
        for side, device in evaluate.OUTPUT_DEVICES.items()
    ]
    prints = [f"print iq_{side}_ua" for side in evaluate.OUTPUT_DEVICES]
    body = [*(f".include {Path(cell).resolve()}" for cell in cells), *body[:at], *currents, *prints, *body[at:]]
    title = f"{title.lstrip('*').strip()}, mismatch sample {seed}"
    return spice.deck(title, header, body, temp=corner.temp, vdd=corner.vdd, seed=seed)


def run_sample(seed, corner, cells, folder):
    """HD3, output level and the least output NMOS current of one sample."""
    folder = Path(folder)
    header = kit.Kit().header(corner, mismatch=True)
    try:
        result = spice.run(sample_deck(header, cells, seed, corner), folder, name=BENCH)
        printed = benches.post_figures(benches.BENCHES / benches.POSTS[BENCH], corner, folder)
        return {
            "seed": seed,
            "hd3_dbc": single(printed, "hd3_dbc"),
            "vout_vpp": single(printed, "vout_vpp"),
            "iq_ua": min(result.one(f"iq_{side}_ua") for side in evaluate.OUTPUT_DEVICES),
        }
    except spice.SpiceError as error:
        raise SamplesError(f"sample {seed}: {error}") from None


def single(printed, name):
    values = printed.get(name, [])
    if len(values) != 1:
        raise SamplesError(f"figure {name} printed {len(values)} times, expected once")
    return values[0]


def summary(samples, limit):
    """Least, mean and worst HD3 over the samples, with the worst sample and the count past the limit."""
    if not samples:
        raise SamplesError("no samples")
    values = [sample["hd3_dbc"] for sample in samples]
    worst = max(samples, key=lambda sample: sample["hd3_dbc"])
    return {
        "least_dbc": min(values),
        "mean_dbc": statistics.fmean(values),
        "worst_dbc": worst["hd3_dbc"],
        "worst_seed": worst["seed"],
        "worst_iq_ua": worst["iq_ua"],
        "least_iq_ua": min(sample["iq_ua"] for sample in samples),
        "past_limit": sum(value > limit for value in values),
        "count": len(samples),
    }


def report(samples, result, corner, limit):
    lines = [
        f"HD3 of gain 13.04 at {corner.name} ({corner.describe()}), {result['count']} mismatch samples, "
        f"seeds {samples[0]['seed']} to {samples[-1]['seed']}",
        "",
        "| Seed | hd3_dbc | vout_vpp | least output NMOS current (uA) |",
        "|---|---|---|---|",
        *(f"| {s['seed']} | {s['hd3_dbc']:.2f} | {s['vout_vpp']:.4f} | {s['iq_ua']:.1f} |" for s in samples),
        "",
        f"least {result['least_dbc']:.2f} dBc, mean {result['mean_dbc']:.2f} dBc, worst {result['worst_dbc']:.2f} dBc "
        f"(seed {result['worst_seed']}, output NMOS at {result['worst_iq_ua']:.1f} uA); "
        f"{result['past_limit']} of {result['count']} past the {limit:g} dBc limit; "
        f"least output NMOS current over the samples {result['least_iq_ua']:.1f} uA",
    ]
    return "\n".join(lines) + "\n"


def row_limit(limits):
    rows = [row for row in kit.read_limits(limits).get("spec", []) if isinstance(row, dict) and row.get("name") == ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise SamplesError(f"{limits}: expected one row {ROW} with a numeric max")
    return float(rows[0]["max"])


def main(arguments):
    limits = Path(arguments.limits)
    corner = kit.find_corner(kit.corners_from_limits(limits), CORNER)
    limit = row_limit(limits)
    seeds = range(arguments.first_seed, arguments.first_seed + arguments.count)
    runs = Path(arguments.runs)
    tasks = [(seed, corner, benches.CELLS, runs / f"sample_{seed}") for seed in seeds]
    try:
        samples = spice.pool_map(run_sample, tasks, jobs=arguments.jobs, progress=spice.print_progress("hd3 samples"))
        text = report(samples, summary(samples, limit), corner, limit)
    except SamplesError as error:
        print(f"geometrysizer: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    if arguments.report:
        Path(arguments.report).write_text(text)
    return 0
