import dataclasses
import json
import math
import shutil
from pathlib import Path

import numpy
import pytest
from scipy import stats

from geometrysizer import benches, crossings, evaluate, kit, leaves, spice
from geometrysizer.__main__ import main

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "line_driver.limits.toml"
CELLS = [ROOT / "cells" / f"{name}.spice" for name in ("line_driver", "amp_core", "gain_network", "input_pairs", "feedback_array")]

GAIN_G4 = crossings.Row("gain_g4", "closed", "gain_g4_db", 11.54, 12.54, "dB")
BW_G4 = crossings.Row("bw_g4", "closed", "bw_g4_mhz", 30.0, None, "MHz")
PM_CM = crossings.Row("pm_cm", "loop", "pm_cm_deg", 45.0, None, "deg")


def rows():
    return {row.name: row for row in crossings.read_rows(LIMITS, ("gain_g4", "gain_g13", "bw_g4", "bw_g13", "pm_g4", "pm_g13", "pm_cm"))}


def good_sample():
    values = {
        "gain_g4_db": 12.04,
        "gain_g13_db": 22.47,
        "bw_g4_mhz": 68.0,
        "bw_g13_mhz": 23.0,
        "pm_g4_deg": 65.0,
        "pm_g13_deg": 73.0,
        "pm_cm_g4_deg": 70.0,
        "pm_cm_g13_deg": 68.0,
        "vos_g4_mv": 3.0,
        "vos_g13_mv": -9.0,
        "rows_pass": 1.0,
    }
    return {name: [value] for name, value in values.items()}


# normalised margin

@pytest.mark.parametrize(
    "values, expected",
    [
        ((12.52, 12.54), (12.54 - 12.53) / math.sqrt(2e-4)),
        ((12.54, 12.56), -(12.55 - 12.54) / math.sqrt(2e-4)),
        ((11.56, 11.54), (11.55 - 11.54) / math.sqrt(2e-4)),
        ((11.52, 11.54), -(11.54 - 11.53) / math.sqrt(2e-4)),
    ],
    ids=["inside_upper", "past_upper", "inside_lower", "past_lower"],
)
def test_two_sided_margin(values, expected):
    assert evaluate.normalised_margin(values, GAIN_G4) == pytest.approx(expected, rel=1e-9)


def test_one_sided_margin_by_hand():
    # mean 32, sigma 2
    assert evaluate.normalised_margin((30.0, 32.0, 34.0), BW_G4) == pytest.approx(1.0)


def test_margin_without_spread():
    assert evaluate.normalised_margin((40.0, 40.0), BW_G4) == math.inf
    assert evaluate.normalised_margin((20.0, 20.0), BW_G4) == -math.inf


@pytest.mark.parametrize("values", [(1.0,), (1.0, math.nan)])
def test_margin_refuses_bad_samples(values):
    with pytest.raises(evaluate.EvaluateError):
        evaluate.normalised_margin(values, BW_G4)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(order):
    wide = evaluate.Spread("bw_g4_mhz", BW_G4, (60.0, 70.0))
    close = evaluate.Spread("pm_cm_g4_deg", PM_CM, (46.0, 47.0))
    spreads = (wide, close)[::order]
    assert evaluate.least(spreads) is close


def test_least_of_nothing_fails():
    with pytest.raises(evaluate.EvaluateError):
        evaluate.least(())


# estimate against a known yield

def binomial_range(share, count=40):
    """Shares that a count of samples shows 95 % of the time at this true yield."""
    low, high = stats.binom.ppf([0.025, 0.975], count, share)
    return low / count, high / count


def estimate_of(true_yield, seed, count=40):
    # a figure with limit 45 whose mean sits so that the share above the limit is true_yield
    sigma = 2.0
    mean = 45.0 + sigma * stats.norm.ppf(true_yield)
    values = tuple(numpy.random.default_rng(seed).normal(mean, sigma, count))
    return evaluate.estimated_yield(evaluate.normalised_margin(values, PM_CM))


# Seeds 5 and 7 draw a sample mean 2.4 and 3.0 sigma/sqrt(40) under the true mean, so their
# estimates fall under the 14 of 40 that start the range. Over seeds 0 to 399 the estimate at 0.5
# stays inside the range for 97 percent of draws, and a 40-sample count for 97.5 percent.
def outside(seed, reading):
    return pytest.param(0.5, seed, marks=pytest.mark.xfail(strict=True, reason=f"seed {seed} reads {reading}, under 0.35"))


@pytest.mark.parametrize(
    "true_yield, seed",
    [(0.5, seed) for seed in (0, 1, 2, 3, 4, 6, 8, 9)]
    + [outside(5, 0.3497), outside(7, 0.3151)]
    + [(0.999, seed) for seed in range(10)],
)
def test_estimate_of_known_yield(true_yield, seed):
    low, high = binomial_range(true_yield)
    assert low <= estimate_of(true_yield, seed) <= high


@pytest.mark.parametrize("true_yield", [0.5, 0.999])
def test_estimate_scatters_less_than_a_count(true_yield):
    estimates = [estimate_of(true_yield, seed) for seed in range(100, 500)]
    assert numpy.std(estimates) < math.sqrt(true_yield * (1 - true_yield) / 40)


def test_forty_samples_cannot_compare_at_half_yield():
    # two correct 40-sample counts at a yield of 0.5 differ by more than 10 points about a third of
    # the time, and two 300-sample counts almost never
    rng = numpy.random.default_rng(3)
    forty = numpy.abs(rng.binomial(40, 0.5, 20000) - rng.binomial(40, 0.5, 20000)) / 40 > 0.10
    three_hundred = numpy.abs(rng.binomial(300, 0.5, 20000) - rng.binomial(300, 0.5, 20000)) / 300 > 0.10
    assert 0.25 < forty.mean() < 0.40
    assert three_hundred.mean() < 0.02


@pytest.mark.parametrize(
    "passed, count, expected",
    [(40, 40, (0.9124, 1.0)), (20, 40, (0.3520, 0.6480)), (0, 40, (0.0, 0.0876))],
)
def test_wilson_interval_by_hand(passed, count, expected):
    assert evaluate.binomial_interval(passed, count) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("passed, count", [(41, 40), (-1, 40), (0, 0)])
def test_interval_refuses_impossible_counts(passed, count):
    with pytest.raises(evaluate.EvaluateError):
        evaluate.binomial_interval(passed, count)


# one sample's figures

def test_sample_values_pass():
    values = evaluate.sample_values(1001, good_sample(), rows())
    assert values["rows_pass"] == 1.0 and values["vos_g13_mv"] == -9.0


@pytest.mark.parametrize("name", ["pm_cm_g13_deg", "vos_g4_mv", "rows_pass"])
def test_sample_missing_figure_fails(name):
    printed = good_sample()
    del printed[name]
    with pytest.raises(evaluate.EvaluateError, match=f"sample 1001: figure {name} printed 0 times"):
        evaluate.sample_values(1001, printed, rows())


def test_sample_figure_twice_fails():
    printed = good_sample()
    printed["bw_g4_mhz"] = [68.0, 69.0]
    with pytest.raises(evaluate.EvaluateError, match="printed 2 times"):
        evaluate.sample_values(1001, printed, rows())


def test_sample_pass_not_a_flag_fails():
    printed = good_sample()
    printed["rows_pass"] = [0.5]
    with pytest.raises(evaluate.EvaluateError, match="expected 0 or 1"):
        evaluate.sample_values(1001, printed, rows())


@pytest.mark.parametrize("name, value, flag", [("pm_cm_g4_deg", 44.99, 1.0), ("pm_cm_g4_deg", 70.0, 0.0), ("gain_g13_db", 22.82, 1.0)])
def test_sample_pass_against_figures(name, value, flag):
    printed = good_sample()
    printed[name] = [value]
    printed["rows_pass"] = [flag]
    with pytest.raises(evaluate.EvaluateError, match="against the limits give"):
        evaluate.sample_values(1001, printed, rows())


def test_failing_seed_from_log():
    log = "sample = 7\nsample = 8\nError: no such vector vout\n"
    assert evaluate.failing_seed(log, (7, 8, 9)) == 9
    assert evaluate.failing_seed("sample = 7\n", (7, 8)) is None


# the constraints

def test_offset_rule_by_hand():
    # gain 4: mean 0, sigma 10 mV, 3 sigma 30 mV, 30 uA in 1 kOhm, 180 uA needed
    # gain 13.04: mean 20, sigma 20 mV, 80 mV, 80 uA, 230 uA needed
    offsets = {"g4": [-10.0, 0.0, 10.0], "g13": [0.0, 20.0, 40.0]}
    currents = {("g4", "outp"): 300.0, ("g4", "outn"): 299.0, ("g13", "outp"): 260.0, ("g13", "outn"): 250.0}
    found = evaluate.offset_rule(currents, offsets)
    assert found.needed == pytest.approx(230.0)
    assert found.margin == pytest.approx(20.0)
    assert "gain 13.04, outn" in found.where


@pytest.mark.parametrize("order", [1, -1])
def test_offset_rule_picks_least_in_both_orders(order):
    offsets = {"g4": [-10.0, 0.0, 10.0], "g13": [-10.0, 0.0, 10.0]}
    sides = [("g4", "outp", 300.0), ("g4", "outn", 301.0), ("g13", "outp", 302.0), ("g13", "outn", 170.0)][::order]
    found = evaluate.offset_rule({(gain, side): value for gain, side, value in sides}, offsets)
    assert found.margin == pytest.approx(-10.0) and "gain 13.04, outn" in found.where


def corner_result(name, values):
    setting = kit.Corner(name, "tt", 27.0, 1.2)
    entry = crossings.Entry(tuple(values), tuple(value - 45.0 for value in values))
    return crossings.Result(setting, True, {}, {"pm_cm": entry}, entry)


@pytest.mark.parametrize("order", [1, -1])
def test_pm_cm_least_over_corners_in_both_orders(order):
    results = [corner_result("tt", (70.0, 60.0)), corner_result("ff_cold", (66.0, 50.0))][::order]
    spreads = (
        evaluate.Spread("pm_cm_g4_deg", PM_CM, (69.0, 71.0)),
        evaluate.Spread("pm_cm_g13_deg", PM_CM, (66.0, 70.0)),
    )
    found = evaluate.pm_cm_everywhere(results, PM_CM, spreads)
    assert found.figure == 50.0 and found.margin == 5.0 and found.where == "ff_cold, gain 13.04"
    assert found.normalised == pytest.approx(5.0 / math.sqrt(8.0))


# the yield row

def test_plan_from_limits():
    found = evaluate.plan(LIMITS)
    assert found.corner.process == "tt" and found.corner.vdd == 1.08 and found.corner.temp == 27
    assert found.seeds == tuple(range(1001, 1041)) and found.minimum == 0.95


def test_plan_of_another_count():
    found = evaluate.plan(LIMITS, count=300)
    assert found.seeds == tuple(range(1001, 1301)) and found.corner.vdd == 1.08


@pytest.mark.parametrize("count", [1, "300", True])
def test_plan_refuses_a_count_it_cannot_run(count):
    with pytest.raises(evaluate.EvaluateError, match="a run of"):
        evaluate.plan(LIMITS, count=count)


def without_row(tmp_path, name):
    text = LIMITS.read_text()
    start = text.index(f'[[spec]]\nname = "{name}"')
    end = text.index("[[spec]]", start + 1)
    path = tmp_path / "limits.toml"
    path.write_text(text[:start] + text[end:])
    return path


def test_plan_without_yield_row_fails(tmp_path):
    with pytest.raises(evaluate.EvaluateError, match="row yield is given 0 times"):
        evaluate.plan(without_row(tmp_path, "yield"))


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("samples = 40", 'samples = "40"', "samples ="),
        ('at = {vdd = 1.08}', "at = {vdd = 1.08, temp = 85}", "vdd only"),
        ('corners = ["tt"]', 'corners = ["tt", "ss_hot"]', "one corner"),
        ("min = 0.95\nsamples", "min = 95\nsamples", "not a share"),
    ],
)
def test_plan_refuses_rows_it_cannot_run(tmp_path, old, new, message):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(evaluate.EvaluateError, match=message):
        evaluate.plan(path)


def test_blocks_of_ten():
    assert evaluate.blocks(tuple(range(23))) == [tuple(range(10)), tuple(range(10, 20)), (20, 21, 22)]


def test_command_without_sizes_fails(tmp_path, capsys):
    assert main(["evaluate", str(tmp_path / "none.json"), "--runs", str(tmp_path / "runs")]) == 2
    assert "none.json" in capsys.readouterr().err


# against ngspice

@pytest.fixture
def sample_corner():
    return evaluate.plan(LIMITS).corner


@pytest.mark.ngspice
def test_loop_sample_matches_own_process(sample_corner, tmp_path):
    # the second sample of a setseed and reset loop against the same seed in a process of its own,
    # as signoff runs a sample
    looped = evaluate.run_block((1001, 1002), sample_corner, CELLS, tmp_path / "loop")[1002]
    title, circuit, control = evaluate.split_deck(benches.BENCHES / "yield.sp")
    body = [*(f".include {cell}" for cell in CELLS), *circuit, ".control", *control, ".endc"]
    header = kit.Kit().header(sample_corner, mismatch=True)
    folder = tmp_path / "own"
    spice.run(spice.deck(title, header, body, temp=sample_corner.temp, vdd=sample_corner.vdd, seed=1002), folder)
    own = benches.post_figures(benches.BENCHES / "yield_post.py", sample_corner, folder)
    for name, _ in evaluate.FIGURES:
        assert looped[name] == pytest.approx(own[name], abs=1e-5), name
    assert looped["vos_g13_mv"] == pytest.approx(own["vos_g13_mv"], abs=1e-4)
    # the first sample draws another mismatch
    first = evaluate.run_block((1001,), sample_corner, CELLS, tmp_path / "first")[1001]
    assert first["vos_g13_mv"] != pytest.approx(looped["vos_g13_mv"], abs=1e-3)


@pytest.mark.ngspice
def test_offset_matches_whole_driver(sample_corner, tmp_path):
    # the joined cells' offset against line_driver in an operating point of its own, same seed
    looped = evaluate.run_block((1003,), sample_corner, CELLS, tmp_path / "loop")[1003]
    body = [
        *(f".include {cell}" for cell in CELLS),
        "xdut inp inn outp outn gain_hi vdd 0 line_driver",
        "vvdd vdd 0 dc {vdd}",
        "vinp inp 0 dc {vdd/2}",
        "vinn inn 0 dc {vdd/2}",
        "vgain gain_hi 0 dc {vdd}",
        "rload outp outn 1k",
        ".control",
        "op",
        "let vos_whole_mv = 1000 * (v(outp) - v(outn))",
        "print vos_whole_mv",
        ".endc",
    ]
    header = kit.Kit().header(sample_corner, mismatch=True)
    whole = spice.run(spice.deck("offset", header, body, temp=sample_corner.temp, vdd=sample_corner.vdd, seed=1003), tmp_path / "whole")
    assert looped["vos_g13_mv"][0] == pytest.approx(whole.one("vos_whole_mv"), abs=1e-3)


@pytest.mark.ngspice
def test_output_current_matches_series_source(tmp_path):
    # the device's own current against a 0 V source in series with its drain, in a copy of amp_core
    corner = kit.find_corner(kit.corners_from_limits(LIMITS), "sf_cold")
    probed = evaluate.run_quiescent(corner, tmp_path / "probe", CELLS)
    copy = tmp_path / "cells"
    copy.mkdir()
    for cell in CELLS:
        shutil.copy(cell, copy / cell.name)
    core = copy / "amp_core.spice"
    text = core.read_text()
    line = next(line for line in text.splitlines() if line.startswith("xnout_n "))
    sensed = line.replace("xnout_n outn ", "xnout_n sense_n ", 1)
    core.write_text(text.replace(line, f"vsense outn sense_n 0\n{sensed}"))
    cells = [copy / cell.name for cell in CELLS]
    body = [*(f".include {cell}" for cell in cells), *evaluate.QUIESCENT_BENCH[:8], ".control", "op"]
    body += ["let sensed_ua = 1e6 * i(v.xdut.xcore.vsense)", "print sensed_ua", ".endc"]
    header = kit.Kit().header(corner)
    result = spice.run(spice.deck("sensed", header, body, temp=corner.temp, vdd=corner.vdd), tmp_path / "sensed")
    assert probed["g4", "outn"] == pytest.approx(result.one("sensed_ua"), rel=1e-6)
    assert 100 < probed["g4", "outn"] < 400


@pytest.mark.ngspice
def test_failed_sample_is_an_error(sample_corner, tmp_path):
    broken = tmp_path / "amp_core.spice"
    broken.write_text((ROOT / "cells" / "amp_core.spice").read_text().replace("xnout_n outn", "xnout_n outn nowhere", 1))
    cells = [broken if cell.name == "amp_core.spice" else cell for cell in CELLS]
    with pytest.raises(evaluate.EvaluateError, match="sample"):
        evaluate.run_block((1001, 1002), sample_corner, cells, tmp_path / "run")


# tasks and the report

@pytest.mark.parametrize("jobs", [1, 2])
def test_tasks_in_order_with_progress(jobs):
    lines = []
    tasks = [(f"root of {value}", math.sqrt, (value,)) for value in (4.0, 9.0, 16.0)]
    results = evaluate.run_tasks(tasks, jobs, lambda label, done, total, seconds: lines.append((label, total)))
    assert results == [2.0, 3.0, 4.0]
    assert sorted(lines) == [("root of 16.0", 3), ("root of 4.0", 3), ("root of 9.0", 3)]


def test_tasks_need_a_job():
    with pytest.raises(evaluate.EvaluateError):
        evaluate.run_tasks([("one", math.sqrt, (1.0,))], 0, None)


def small_evaluation():
    plan = evaluate.Plan(kit.Corner("tt_1.08v", "tt", 27.0, 1.08), (1001, 1002, 1003), 0.95)
    samples = {seed: {"rows_pass": flag} for seed, flag in zip(plan.seeds, (1.0, 1.0, 0.0))}
    spreads = (
        evaluate.Spread("bw_g4_mhz", BW_G4, (30.0, 32.0, 34.0)),
        evaluate.Spread("pm_cm_g4_deg", PM_CM, (47.0, 48.0, 49.0)),
    )
    corner = corner_result("tt", (70.0, 60.0))
    constraints = (evaluate.Constraint("offset rule", 190.0, 250.0, -60.0, "uA", "sf_cold, gain 13.04, outn"),)
    return evaluate.Evaluation(plan, samples, spreads, [corner], [PM_CM], {("g4", "outp"): 190.0}, constraints)


def test_report_by_hand():
    found = small_evaluation()
    # bw_g4: (32 - 30) / 2 = 1.0; pm_cm: (48 - 45) / 1 = 3.0
    assert found.objective == pytest.approx(1.0)
    assert found.estimated_yield == pytest.approx(0.841345, abs=1e-6)
    assert found.pass_count == 2
    text = evaluate.report(found)
    assert "objective, the least normalised margin: 1.00 (bw_g4_mhz, lower limit)" in text
    assert "pass count: 2 of 3" in text
    assert "offset rule: 190.00 uA against 250.00 uA at sf_cold, gain 13.04, outn, margin -60.00 uA" in text


def test_figures_written(tmp_path):
    evaluate.write_figures(small_evaluation(), tmp_path / "evaluation.json")
    data = json.loads((tmp_path / "evaluation.json").read_text())
    assert data["seeds"] == [1001, 1002, 1003] and data["samples"]["1003"]["rows_pass"] == 0.0
    assert data["corners"]["tt"]["pm_cm"] == [70.0, 60.0]


def test_block_of_nothing_fails():
    with pytest.raises(evaluate.EvaluateError):
        evaluate.blocks((1, 2), 0)


STAND_IN_DECK = """* stand-in for the yield deck
vsupply top 0 1
rupper top middle 1k
rlower middle 0 1k
.control
op
.endc
.end
"""


@pytest.mark.ngspice
@pytest.mark.parametrize(
    "printed, message",
    [
        ('print("gain_g4_db = 12.0abc")', "cannot read figure line"),
        ("import sys; sys.exit(1)", "exited with 1"),
    ],
    ids=["garbled", "post_fails"],
)
def test_bad_post_output_is_an_error(sample_corner, tmp_path, monkeypatch, printed, message):
    folder = tmp_path / "benches"
    folder.mkdir()
    (folder / "yield.sp").write_text(STAND_IN_DECK)
    (folder / "yield_post.py").write_text(printed + "\n")
    monkeypatch.setattr(benches, "BENCHES", folder)
    monkeypatch.setattr(benches, "ROOT", tmp_path)
    with pytest.raises(evaluate.EvaluateError, match=f"sample 1001: .*{message}"):
        evaluate.run_block((1001,), sample_corner, CELLS, tmp_path / "run")


@pytest.mark.ngspice
def test_sample_folder_emptied_first(sample_corner, tmp_path, monkeypatch):
    folder = tmp_path / "benches"
    folder.mkdir()
    (folder / "yield.sp").write_text(STAND_IN_DECK)
    (folder / "yield_post.py").write_text('import os; print("files =", len(os.listdir(os.environ["SIGNOFF_DIR"])))\n')
    monkeypatch.setattr(benches, "BENCHES", folder)
    monkeypatch.setattr(benches, "ROOT", tmp_path)
    stale = tmp_path / "run" / "sample_1001"
    stale.mkdir(parents=True)
    (stale / "loop_g4_offset.txt").write_text("left behind\n")
    found = evaluate.run_block((1001,), sample_corner, CELLS, tmp_path / "run")
    assert found[1001]["files"] == [0.0]


# blocks in folders of their own

@pytest.mark.ngspice
def test_parallel_blocks_keep_their_own_deck_and_log(sample_corner, tmp_path):
    seeds = (1001, 1002)
    tasks = [
        (f"samples {block[0]}", evaluate.run_block, (block, sample_corner, CELLS, evaluate.block_folder(tmp_path / "samples", block)))
        for block in evaluate.blocks(seeds, 1)
    ]
    found = evaluate.run_tasks(tasks, 2, None)
    assert [list(block) for block in found] == [[1001], [1002]]
    decks = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("samples.sp"))
    logs = sorted(tmp_path.rglob("samples.log"))
    assert decks == ["samples/block_1001_1001/samples.sp", "samples/block_1002_1002/samples.sp"]
    assert len(logs) == 2
    for log, seed in zip(logs, seeds):
        assert f"sample = {seed}" in log.read_text()


def test_failing_seed_read_from_its_own_block():
    log = "sample = 1011\nError: singular matrix\n"
    assert evaluate.failing_seed(log, (1011, 1012)) == 1012
    assert evaluate.failing_seed(log, (1001, 1002)) == 1002


def test_report_names_the_extracted_leaves(tmp_path):
    found = small_evaluation()
    cells = leaves.Leaves(tmp_path, tuple(CELLS), ("input_pairs", "feedback_array"))
    text = evaluate.report(dataclasses.replace(found, cells=cells))
    assert text.startswith("extracted leaves: input_pairs, feedback_array (signoff extract)")
    schematic = evaluate.report(dataclasses.replace(found, cells=leaves.given(CELLS)))
    assert schematic.startswith("extracted leaves: none, every leaf is simulated from its schematic")
