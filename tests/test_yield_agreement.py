import json
import math
import statistics
import tomllib
from pathlib import Path

import numpy
import pytest

from geometrysizer import crossings, evaluate
from geometrysizer.studies import yield_agreement as study

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "line_driver.limits.toml"
FIGURES = study.FIGURES


def base():
    rows = {row.name: row for row in crossings.read_rows(LIMITS, ("gain_g4", "gain_g13", "bw_g4", "bw_g13", "pm_g4", "pm_g13", "pm_cm"))}
    return study.spec_limits(rows)


def exact_columns(means, covariance, count=400, seed=1):
    """Samples whose own mean and covariance are exactly the ones given."""
    raw = numpy.random.default_rng(seed).standard_normal((count, len(means)))
    raw -= raw.mean(axis=0)
    raw = raw @ numpy.linalg.inv(numpy.linalg.cholesky(numpy.atleast_2d(numpy.cov(raw, rowvar=False)))).T
    data = raw @ numpy.linalg.cholesky(numpy.array(covariance)).T + numpy.array(means)
    return data


def samples_from(data, names=FIGURES):
    return [dict(zip(names, row)) for row in data]


# the model estimate against hand values

def test_model_of_two_independent_figures_is_the_product_of_tails():
    # each limit 0.84 sigma above the mean: 0.79955 each, 0.63928 together
    data = exact_columns([0.0, 10.0], [[1.0, 0.0], [0.0, 4.0]])
    columns = {"a": data[:, 0], "b": data[:, 1]}
    limits = {"a": (None, 0.84), "b": (None, 10.0 + 0.84 * 2.0)}
    assert study.model_estimate(columns, limits) == pytest.approx(0.79955**2, abs=0.002)


def test_model_of_correlated_figures_by_hand():
    # both below their mean at correlation 0.5: 1/4 + asin(0.5) / (2 pi) = 1/3
    data = exact_columns([5.0, 5.0], [[1.0, 0.5], [0.5, 1.0]])
    columns = {"a": data[:, 0], "b": data[:, 1]}
    assert study.model_estimate(columns, {"a": (None, 5.0), "b": (None, 5.0)}) == pytest.approx(1 / 3, abs=0.002)
    # one lower and one upper limit at the mean: 1/4 - asin(0.5) / (2 pi) = 1/6
    assert study.model_estimate(columns, {"a": (5.0, None), "b": (None, 5.0)}) == pytest.approx(1 / 6, abs=0.002)


def test_model_of_a_two_sided_limit():
    # within one sigma of the mean on either side: 0.6827
    data = exact_columns([12.0], [[0.01]])
    assert study.model_estimate({"gain": data[:, 0]}, {"gain": (11.9, 12.1)}) == pytest.approx(0.6827, abs=0.002)


def test_model_needs_more_samples_than_figures():
    with pytest.raises(study.StudyError, match="cannot fit"):
        study.model_estimate({"a": [1.0, 2.0], "b": [2.0, 1.0]}, {"a": (0, None), "b": (0, None)})


def test_model_refuses_a_figure_that_is_not_finite():
    with pytest.raises(study.StudyError, match="not finite"):
        study.model_estimate({"a": [1.0, 2.0, math.nan, 3.0]}, {"a": (0, None)})


def test_normal_tail_by_hand():
    # mean 2, sigma 1: 0.84134 above 1, 0.97725 below 4
    assert study.normal_tail([1.0, 2.0, 3.0], (1.0, None)) == pytest.approx(0.841345, abs=1e-6)
    assert study.normal_tail([1.0, 2.0, 3.0], (None, 4.0)) == pytest.approx(0.977250, abs=1e-6)


# intervals on 300 samples, by the closed forms at the ends

@pytest.mark.parametrize(
    "passed, expected",
    [
        (0, (0.0, 1.96**2 / (300 + 1.96**2))),
        (150, (0.443776, 0.556224)),
        (300, (300 / (300 + 1.96**2), 1.0)),
    ],
)
def test_interval_of_300(passed, expected):
    assert evaluate.binomial_interval(passed, 300) == pytest.approx(expected, abs=1e-5)


# agreement, with unequal yields in both orders

def interval(passed):
    return evaluate.binomial_interval(passed, 300)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize(
    "first, second, misses",
    [
        (150, 150, []),
        (150, 180, []),  # 10.0 points, the intervals overlap from 0.544 to 0.556
        (150, 181, ["differs"]),
        (290, 270, ["intervals"]),  # 6.7 points, 0.861 to 0.929 against 0.940 to 0.982
        (290, 280, []),  # 3.3 points, 0.899 to 0.956 against 0.940 to 0.982
        (300, 285, ["intervals"]),  # 5 points, 0.918 to 0.970 against 0.987 to 1
        (300, 0, ["differs", "intervals"]),
    ],
)
def test_disagreement_in_both_orders(first, second, misses, order):
    first, second = (first, second)[::order]
    found = study.disagreement(first / 300, interval(first), second / 300, interval(second))
    assert [text.split()[0] for text in found] == misses


@pytest.mark.parametrize("model, observed, misses", [(0.50, 150, 0), (0.555, 150, 0), (0.57, 150, 1), (0.41, 150, 1), (0.38, 150, 2)])
def test_model_misses_outside_the_independent_interval(model, observed, misses):
    assert len(study.disagreement(model, None, observed / 300, interval(observed))) == misses


# limit sets from the 40-seed figures

def forty_samples(seed=3):
    rng = numpy.random.default_rng(seed)
    means = [12.05, 22.47, 57.4, 21.9, 62.6, 71.3, 61.7, 60.5]
    sigmas = [0.072, 0.073, 3.0, 1.3, 0.77, 0.81, 2.7, 2.7]
    data = rng.normal(means, sigmas, (40, 8))
    return samples_from(data)


def test_sets_tighten_the_least_margin_figure():
    samples = forty_samples()
    sets = study.limit_sets(base(), samples)
    assert [limit_set.name for limit_set in sets] == ["spec", "near_50", "near_80", "hand"]
    gain = [sample["gain_g13_db"] for sample in samples]
    mean, sigma = statistics.fmean(gain), statistics.stdev(gain)
    # gain_g13 sits nearer its upper limit, so the upper limit moves
    assert sets[1].limits["gain_g13_db"] == pytest.approx((21.81, mean))
    assert sets[2].limits["gain_g13_db"] == pytest.approx((21.81, mean + 0.84 * sigma))
    assert sets[1].limits["pm_g4_deg"] == (45.0, None)
    assert sets[3].changed[0] == sets[2].changed[0] and sets[3].changed[1][0] != "gain_g13_db"


@pytest.mark.parametrize("order", [1, -1])
def test_sets_pick_the_lower_limit_figure_in_both_orders(order):
    # pm_cm_g13 at 1.5 sigma from 45 deg has the least margin; its lower limit moves
    samples = forty_samples()
    for sample in samples:
        sample["pm_cm_g13_deg"] = 45 + 1.5 * 2.7 + (sample["pm_cm_g13_deg"] - 60.5)
    if order == -1:
        for sample in samples:
            sample["pm_cm_g4_deg"], sample["pm_cm_g13_deg"] = sample["pm_cm_g13_deg"], sample["pm_cm_g4_deg"]
    figure = "pm_cm_g13_deg" if order == 1 else "pm_cm_g4_deg"
    sets = study.limit_sets(base(), samples)
    values = [sample[figure] for sample in samples]
    assert sets[2].changed == ((figure, "min", pytest.approx(statistics.fmean(values) - 0.84 * statistics.stdev(values))),)
    assert sets[2].limits[figure][1] is None


def test_hand_point_takes_the_least_correlated_figure():
    samples = forty_samples()
    first = [sample["gain_g13_db"] for sample in samples]
    # every other figure follows gain_g13 strongly except bw_g13, which is left as drawn
    for sample in samples:
        for figure in FIGURES:
            if figure not in ("gain_g13_db", "bw_g13_mhz"):
                sample[figure] += 40 * (sample["gain_g13_db"] - 22.47) * (1 if figure != "gain_g4_db" else 0.01)
    sets = study.limit_sets(base(), samples)
    assert sets[3].changed[1][0] == "bw_g13_mhz"
    assert abs(study.correlation(first, [sample["bw_g13_mhz"] for sample in samples])) < 0.5


@pytest.mark.parametrize(
    "figure, value, expected",
    [("gain_g13_db", 22.47, True), ("gain_g13_db", 22.4701, False), ("pm_cm_g4_deg", 45.0, True), ("pm_cm_g4_deg", 44.999, False)],
)
def test_pass_at_and_past_a_tightened_limit(figure, value, expected):
    limits = study.with_limits(base(), [("gain_g13_db", "max", 22.47)])
    sample = dict(samples_from([[12.05, 22.40, 57.4, 21.9, 62.6, 71.3, 61.7, 60.5]])[0], **{figure: value})
    assert study.passes(sample, limits) is expected


def test_sets_file_round_trip(tmp_path):
    sets = study.limit_sets(base(), forty_samples())
    study.write_sets(sets, tmp_path / "sets.toml")
    data = tomllib.loads((tmp_path / "sets.toml").read_text())
    names = [entry["name"] for entry in data["set"]]
    assert names == ["near_50", "near_80", "hand"]
    value = data["set"][0]["limits"]["gain_g13_db"]["max"]
    assert value == sets[1].limits["gain_g13_db"][1]


# the comparison

def test_failed_independent_sample_counts_as_failure():
    sets = study.limit_sets(base(), forty_samples())
    tool = forty_samples(5)
    independent = forty_samples(5)
    independent[7] = None
    found = study.compare(sets[:1], tool, independent)[0]
    assert found.tool_passed == 40 and found.independent_passed == 39 and found.count == 40


def test_comparison_needs_equal_counts():
    with pytest.raises(study.StudyError):
        study.compare([], forty_samples()[:3], forty_samples()[:2])


def test_comparison_by_hand():
    # 300 samples of gain_g13 at mean 22.47, sigma 0.073 exactly; the limit at the mean passes
    # half the samples and the model gives one half
    rng = numpy.random.default_rng(9)
    tool = forty_samples()
    tool = [dict(tool[i % 40]) for i in range(300)]
    gain = exact_columns([22.47], [[0.073**2]], count=300, seed=4)[:, 0]
    for sample, value in zip(tool, gain):
        sample["gain_g13_db"] = float(value)
    independent = [dict(sample) for sample in tool]
    rng.shuffle(independent)
    limits = study.with_limits(base(), [("gain_g13_db", "max", 22.47)])
    found = study.compare([study.LimitSet("near_50", "", limits, (("gain_g13_db", "max", 22.47),))], tool, independent)[0]
    assert found.tool_passed == found.independent_passed == sum(value <= 22.47 for value in gain)
    assert found.model == pytest.approx(0.5, abs=0.01)
    assert not found.count_misses


# the independent run's file

def independent_file(tmp_path, samples):
    path = tmp_path / "independent.json"
    path.write_text(json.dumps({"samples": samples, "counts": {"spec": 1}}))
    return path


def good(seed):
    return {"seed": seed, "figures": dict(zip(FIGURES, [12.05, 22.47, 57.4, 21.9, 62.6, 71.3, 61.7, 60.5])), "reason": None}


def test_independent_file_keeps_failed_samples(tmp_path):
    path = independent_file(tmp_path, [good(1), {"seed": 2, "figures": None, "reason": "loop: ngspice: singular matrix"}])
    figures, reasons, counts = study.read_independent(path, [1, 2])
    assert figures[1] is None and reasons == {2: "loop: ngspice: singular matrix"}


@pytest.mark.parametrize(
    "samples, message",
    [
        ([good(1)], "not seeds"),
        ([good(2), good(1)], "not seeds"),
        ([good(1), {"seed": 2, "figures": None, "reason": ""}], "neither figures nor a reason"),
        ([good(1), dict(good(2), figures={**good(2)["figures"], "bw_g4_mhz": "57.4"})], "eight figures"),
        ([good(1), dict(good(2), figures={k: v for k, v in good(2)["figures"].items() if k != "pm_g4_deg"})], "eight figures"),
    ],
    ids=["missing_seed", "order", "no_reason", "garbled", "missing_figure"],
)
def test_bad_independent_file_fails(tmp_path, samples, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_independent(independent_file(tmp_path, samples), [1, 2])


def test_unreadable_independent_file_fails(tmp_path):
    (tmp_path / "independent.json").write_text("{")
    with pytest.raises(study.StudyError, match="cannot read"):
        study.read_independent(tmp_path / "independent.json", [1])


def test_counts_must_match_the_runner():
    sets = study.limit_sets(base(), forty_samples())[:1]
    independent = forty_samples()
    study.check_counts(sets, independent, {"spec": 40})
    with pytest.raises(study.StudyError, match="counts 39"):
        study.check_counts(sets, independent, {"spec": 39})


# the page

@pytest.fixture(autouse=True)
def fewer_draws(request, monkeypatch):
    if "page" in request.node.name:
        monkeypatch.setattr(study, "MODEL_DRAWS", 20_000)


def rendered(with_runs=True, failed=(), saved_in=None):
    forty = forty_samples()
    sets = study.limit_sets(base(), forty)
    basis = {
        "count": 40,
        "seeds": "1001 to 1040",
        "command": "geometrysizer evaluate design/sizes.json",
        "commit": "abc1234",
        "finished": "2026-12-22 05:00",
        "cpu": 600.0,
        "columns": {figure: [sample[figure] for sample in forty] for figure in FIGURES},
    }
    seeds = {"tool": "1001 to 1300", "independent": "5001 to 5300"}
    if not with_runs:
        return study.page(sets, basis, seeds)
    tool = samples_from(numpy.random.default_rng(7).normal(
        [12.05, 22.47, 57.4, 21.9, 62.6, 71.3, 61.7, 60.5], [0.072, 0.073, 3.0, 1.3, 0.77, 0.81, 2.7, 2.7], (300, 8)))
    independent = samples_from(numpy.random.default_rng(8).normal(
        [12.05, 22.47, 57.4, 21.9, 62.6, 71.3, 61.7, 60.5], [0.072, 0.073, 3.0, 1.3, 0.77, 0.81, 2.7, 2.7], (300, 8)))
    for index in failed:
        independent[index] = None
    runs = {
        "sizes": "design/sizes.json",
        "cells": "0123456789ab",
        "committed": "the same as the committed `cells/`",
        "forty": 40,
        "commit": "abc1234",
        "tool_command": "geometrysizer evaluate design/sizes.json --samples 300",
        "tool_finished": "2026-12-22 06:00",
        "tool_cpu": 2400.0,
        "independent_command": "python3 benches/independent/run.py --seeds 5001:5300",
        "independent_finished": "2026-12-22 07:00",
        "independent_cpu": 9000.0,
        "tool_samples": tool,
        "independent_samples": independent,
        "reasons": {5001 + index: "loop: ngspice: singular matrix" for index in failed},
    }
    if saved_in is not None:
        runs["reasons"] = {str(seed): reason for seed, reason in runs["reasons"].items()}
        (saved_in / "study.json").write_text(json.dumps({"basis": basis, "seeds": seeds, "results": runs}))
        study.render(saved_in, LIMITS, saved_in / "page.md")
        return (saved_in / "page.md").read_text()
    runs["comparisons"] = study.compare(sets, tool, independent)
    return study.page(sets, basis, seeds, runs)


def test_page_before_the_runs_holds_the_sets():
    text = rendered(with_runs=False)
    assert "## Limit sets" in text and "have not been made yet" in text
    assert "| near_50 | gain_g13_db | at most" in text and "## Comparisons" not in text


def test_page_after_the_runs():
    text = rendered()
    assert "off on both sides" in text
    for name in ("spec", "near_50", "near_80", "hand"):
        assert f"\n| {name} | " in text
    assert "## Hand calculation" in text and "Every independent run finished" in text


def test_page_lists_failed_runs_and_misses():
    text = rendered(failed=range(40))
    assert "40 independent runs failed" in text and "| 5001 | loop: ngspice: singular matrix |" in text
    assert "### Misses" in text and "40 independent runs failed and count as failing samples" in text


def test_page_again_from_the_saved_study(tmp_path):
    again = rendered(failed=(3,), saved_in=tmp_path)
    assert again == rendered(failed=(3,)) + "\n"
    assert "| 5004 | loop: ngspice: singular matrix |" in again


def test_page_from_a_missing_study_fails(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read the saved study"):
        study.render(tmp_path, LIMITS, tmp_path / "page.md")


def test_command_without_a_saved_study_fails(tmp_path, capsys):
    from geometrysizer.__main__ import main

    assert main(["yield300", "design/sizes.json", "--page-only", "--runs", str(tmp_path), "--page", str(tmp_path / "page.md")]) == 2
    assert "cannot read the saved study" in capsys.readouterr().err
