import importlib
import json
import math
import re
import sys
from pathlib import Path

import numpy
import pytest
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "independent"))
reader = importlib.import_module("reader")
runner = importlib.import_module("run")
sys.path.pop(0)

LIMITS = ROOT / "signoff" / "line_driver.limits.toml"
FREQUENCIES = 10 ** numpy.arange(3, 10.0001, 1 / 400)


# synthetic files as closed.sp and loop.sp write them

def write_table(path, names, columns):
    lines = [" ".join(f"{name:17}" for name in names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value: .10e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def write_point(path, vcm=0.54, supply=1.08, idd=0.9e-3):
    write_table(path, ["xdut.xcore.dp", "vcm_out_v", "supply_v", "idd_a"], [[0.9], [vcm], [supply], [idd]])


def one_pole(gain, pole_hz, frequencies=FREQUENCIES):
    return -gain / (1 + 1j * frequencies / pole_hz)


def two_pole(dc, first_hz, second_hz, frequencies=FREQUENCIES):
    return dc / ((1 + 1j * frequencies / first_hz) * (1 + 1j * frequencies / second_hz))


def write_response(path, response, frequencies=FREQUENCIES):
    write_table(path, ["frequency", "vout", "vout"], [frequencies, response.real, response.imag])


def write_loop(folder, gain, loop, loop_gain, frequencies=FREQUENCIES):
    # Tv = Ti = 2T + 1 gives back T by 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
    ratio = 2 * loop_gain + 1
    core_v = -ratio
    network_v = numpy.ones_like(ratio)
    core_i = ratio / (1 + ratio)
    write_table(
        folder / f"loop_{gain}_{loop}_v.txt",
        ["frequency", "core_v", "core_v", "network_v", "network_v"],
        [frequencies, core_v.real, core_v.imag, network_v.real, network_v.imag],
    )
    write_table(folder / f"loop_{gain}_{loop}_i.txt", ["frequency", "core_i", "core_i"], [frequencies, core_i.real, core_i.imag])


def write_sample(closed, loop, vcm=0.54):
    closed.mkdir(parents=True, exist_ok=True)
    loop.mkdir(parents=True, exist_ok=True)
    for gain, level, pole in (("g4", 4.0, 60e6), ("g13", 13.04, 22e6)):
        write_point(closed / f"closed_{gain}_op.txt", vcm=vcm)
        write_point(loop / f"loop_{gain}_op.txt", vcm=vcm)
        write_response(closed / f"closed_{gain}_ac.txt", one_pole(level, pole))
        write_loop(loop, gain, "dm", two_pole(1000, 100e3, 150e6))
        write_loop(loop, gain, "cm", two_pole(300, 300e3, 80e6))


def hand_bandwidth(pole_hz):
    # 3 dB under the 100 kHz level: 1 + (f / fp)^2 = 10^0.3 (1 + (100 kHz / fp)^2)
    return pole_hz * math.sqrt(10**0.3 * (1 + (1e5 / pole_hz) ** 2) - 1)


def hand_phase_margin(dc, first_hz, second_hz):
    level = lambda f: math.log(dc) - 0.5 * math.log(1 + (f / first_hz) ** 2) - 0.5 * math.log(1 + (f / second_hz) ** 2)
    crossing = optimize.brentq(level, first_hz, 1e12)
    return 180 - math.degrees(math.atan(crossing / first_hz)) - math.degrees(math.atan(crossing / second_hz))


# the reader against hand values

def test_gain_and_bandwidth_by_hand(tmp_path):
    write_response(tmp_path / "ac.txt", one_pole(4.0, 60e6))
    frequency, values = reader.sweep(tmp_path / "ac.txt", ["vout"])
    level, bandwidth = reader.gain_and_bandwidth(frequency, values["vout"])
    assert level == pytest.approx(20 * math.log10(4.0 / abs(1 + 1j * 1e5 / 60e6)), abs=1e-9)
    assert bandwidth == pytest.approx(hand_bandwidth(60e6), rel=1e-4)


@pytest.mark.parametrize("dc, first, second", [(1000, 100e3, 150e6), (300, 300e3, 80e6), (50, 1e6, 40e6)])
def test_phase_margin_by_hand(dc, first, second):
    found = reader.phase_margin(FREQUENCIES, two_pole(dc, first, second))
    assert found == pytest.approx(hand_phase_margin(dc, first, second), abs=0.02)


def test_tian_combination_gives_back_the_loop(tmp_path):
    expected = two_pole(1000, 100e3, 150e6)
    write_loop(tmp_path, "g4", "dm", expected)
    _, voltage = reader.sweep(tmp_path / "loop_g4_dm_v.txt", ["core_v", "network_v"])
    _, current = reader.sweep(tmp_path / "loop_g4_dm_i.txt", ["core_i"])
    assert numpy.allclose(reader.loop_gain(voltage, current), expected, rtol=1e-8)


def test_unstable_loop_reads_negative():
    # three poles at one frequency: -180 deg at 1.73 times the pole, where the gain is still 8
    loop_gain = 64 / (1 + 1j * FREQUENCIES / 1e6) ** 3
    assert reader.phase_margin(FREQUENCIES, loop_gain) < 0


@pytest.mark.parametrize("dip_at", [3.5, 9.5], ids=["first_crossing", "last_crossing"])
def test_least_margin_of_several_crossings(dip_at):
    # the level crosses unity at 10^3.5, 10^5.5, 10^7.5 and 10^9.5 Hz, and a dip of 20 deg in
    # the phase sits on one of them
    x = numpy.log10(FREQUENCIES)
    level = 10 * numpy.sin(numpy.pi * (x - 3.5) / 2)
    phase = -120 * (1 - numpy.exp(-5 * (x - 3))) - 20 * numpy.exp(-((x - dip_at) ** 2) / 0.01)
    loop_gain = 10 ** (level / 20) * numpy.exp(1j * numpy.radians(phase))
    expected = 180 - 120 * (1 - math.exp(-5 * (dip_at - 3))) - 20
    assert reader.phase_margin(FREQUENCIES, loop_gain) == pytest.approx(expected, abs=0.05)


def test_loop_without_crossover_fails():
    with pytest.raises(reader.ReadError, match="never crosses unity"):
        reader.phase_margin(FREQUENCIES, two_pole(0.5, 1e6, 1e8))


def test_positive_feedback_fails():
    with pytest.raises(reader.ReadError, match="first point"):
        reader.phase_margin(FREQUENCIES, -two_pole(1000, 100e3, 150e6))


def test_dip_before_peak_has_no_bandwidth():
    # a notch at 1 to 2 MHz ahead of a peak at 5 to 10 MHz
    shape = numpy.where((FREQUENCIES > 1e6) & (FREQUENCIES < 2e6), 0.5, 1.0)
    shape = numpy.where((FREQUENCIES > 5e6) & (FREQUENCIES < 10e6), 2.0, shape)
    response = one_pole(4.0, 60e6) * shape
    with pytest.raises(reader.ReadError, match="dips"):
        reader.gain_and_bandwidth(FREQUENCIES, response)


def test_whole_sample(tmp_path):
    write_sample(tmp_path / "closed", tmp_path / "loop")
    found = reader.sample_figures(tmp_path / "closed", tmp_path / "loop")
    assert list(found) == list(runner.FIGURES)
    assert found["bw_g13_mhz"] == pytest.approx(hand_bandwidth(22e6) / 1e6, rel=1e-4)
    assert found["pm_cm_g13_deg"] == pytest.approx(hand_phase_margin(300, 300e3, 80e6), abs=0.02)


# garbled, missing and cut files, each a failure

def garble(path, old, new):
    path.write_text(path.read_text().replace(old, new, 1))


@pytest.mark.parametrize(
    "name, edit, message",
    [
        ("closed/closed_g4_ac.txt", lambda path: garble(path, "e+03", "e+03abc"), "not numbers"),
        ("loop/loop_g13_cm_i.txt", lambda path: garble(path, "e+03", "e+03 1.0"), "columns"),
        ("closed/closed_g13_op.txt", lambda path: garble(path, "idd_a", "idd"), "expected one row"),
        ("loop/loop_g4_dm_v.txt", lambda path: path.unlink(), "cannot read"),
        ("closed/closed_g4_ac.txt", lambda path: path.write_text(path.read_text()[:-1]), "cut short"),
        ("loop/loop_g4_dm_v.txt", lambda path: garble(path, "e+03", "e+99"), "do not rise"),
        ("closed/closed_g4_ac.txt", lambda path: garble(path, " 1.0000000000e+03", " nan"), "not finite"),
    ],
    ids=["garbled", "extra_column", "missing_figure", "missing_file", "cut_short", "frequency_order", "not_finite"],
)
def test_bad_file_fails(tmp_path, name, edit, message):
    write_sample(tmp_path / "closed", tmp_path / "loop")
    edit(tmp_path / name)
    with pytest.raises(reader.ReadError, match=message):
        reader.sample_figures(tmp_path / "closed", tmp_path / "loop")


@pytest.mark.parametrize(
    "vcm, idd, message",
    [
        (0.6401, 0.9e-3, "from VDD/2"),
        (0.4399, 0.9e-3, "from VDD/2"),
        (0.6399, 0.9e-3, None),
        (0.54, 0.2999e-3, "supply current"),
        (0.54, 0.3001e-3, None),
    ],
)
def test_working_point_edges(tmp_path, vcm, idd, message):
    write_sample(tmp_path / "closed", tmp_path / "loop", vcm=vcm)
    write_point(tmp_path / "closed" / "closed_g13_op.txt", vcm=vcm, idd=idd)
    if message is None:
        assert reader.sample_figures(tmp_path / "closed", tmp_path / "loop")
        return
    with pytest.raises(reader.ReadError, match=message):
        reader.sample_figures(tmp_path / "closed", tmp_path / "loop")


@pytest.mark.parametrize("apart", [1.1e-6, -1.1e-6])
def test_runs_of_different_draws_fail(tmp_path, apart):
    write_sample(tmp_path / "closed", tmp_path / "loop")
    write_point(tmp_path / "loop" / "loop_g4_op.txt", vcm=0.54 + apart)
    with pytest.raises(reader.ReadError, match="different mismatch"):
        reader.sample_figures(tmp_path / "closed", tmp_path / "loop")


def test_runs_of_one_draw_pass(tmp_path):
    write_sample(tmp_path / "closed", tmp_path / "loop")
    write_point(tmp_path / "loop" / "loop_g4_op.txt", vcm=0.54 + 0.9e-6)
    assert reader.sample_figures(tmp_path / "closed", tmp_path / "loop")


# limits and passes

def test_spec_limits_from_file():
    limits = runner.spec_limits(LIMITS)
    assert limits["gain_g13_db"] == [21.81, 22.81]
    assert limits["pm_cm_g4_deg"] == [45.0, None] and limits["pm_cm_g13_deg"] == [45.0, None]
    assert runner.setting(LIMITS) == {"section": "tt_mm", "temp": 27.0, "vdd": 1.08}


def test_tightened_set_over_spec(tmp_path):
    (tmp_path / "sets.toml").write_text('[[set]]\nname = "near_50"\n[set.limits]\ngain_g13_db = {max = 22.47}\n')
    sets = runner.limit_sets(LIMITS, tmp_path / "sets.toml")
    assert sets["near_50"]["gain_g13_db"] == [21.81, 22.47]
    assert sets["near_50"]["bw_g4_mhz"] == sets["spec"]["bw_g4_mhz"]


def test_set_of_unknown_figure_fails(tmp_path):
    (tmp_path / "sets.toml").write_text('[[set]]\nname = "x"\n[set.limits]\nhd3_dbc = {max = -45}\n')
    with pytest.raises(runner.RunError, match="hd3_dbc"):
        runner.limit_sets(LIMITS, tmp_path / "sets.toml")


def good_figures():
    return {
        "gain_g4_db": 12.05,
        "gain_g13_db": 22.47,
        "bw_g4_mhz": 57.0,
        "bw_g13_mhz": 22.0,
        "pm_g4_deg": 62.5,
        "pm_g13_deg": 71.3,
        "pm_cm_g4_deg": 61.7,
        "pm_cm_g13_deg": 60.5,
    }


@pytest.mark.parametrize(
    "figure, value, expected",
    [
        ("gain_g13_db", 22.81, True),
        ("gain_g13_db", 22.8101, False),
        ("gain_g13_db", 21.81, True),
        ("gain_g13_db", 21.8099, False),
        ("pm_cm_g13_deg", 45.0, True),
        ("pm_cm_g13_deg", 44.9999, False),
        ("bw_g4_mhz", math.nan, False),
    ],
)
def test_pass_at_and_past_each_limit(figure, value, expected):
    figures = dict(good_figures(), **{figure: value})
    assert runner.passes(figures, runner.spec_limits(LIMITS)) is expected


def test_missing_figure_fails_the_sample():
    figures = good_figures()
    del figures["pm_g13_deg"]
    assert not runner.passes(figures, runner.spec_limits(LIMITS))


# a failed run is kept and fails every set

def fake_simulate(failing_seed):
    def simulate(text, folder):
        seed = int(re.search(r"^\.option seed=(\d+)$", text, re.MULTILINE).group(1))
        if seed == failing_seed and folder.name == "loop":
            raise runner.RunError("loop: ngspice: singular matrix")
        write_sample(folder.parent / "closed", folder.parent / "loop")

    return simulate


def test_failed_run_counts_as_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runner, "simulate", fake_simulate(12))
    out = tmp_path / "out.json"
    assert runner.main(["--seeds", "11:13", "--runs", str(tmp_path / "runs"), "--out", str(out), "--jobs", "2"]) == 0
    data = json.loads(out.read_text())
    assert [sample["seed"] for sample in data["samples"]] == [11, 12, 13]
    assert data["samples"][1]["figures"] is None and "singular matrix" in data["samples"][1]["reason"]
    assert data["counts"] == {"spec": 2}
    assert "spec: 2 of 3 passed" in capsys.readouterr().out


def test_garbled_file_counts_as_failure(tmp_path, monkeypatch):
    def simulate(text, folder):
        write_sample(folder.parent / "closed", folder.parent / "loop")
        if folder.name == "loop":
            garble(folder / "loop_g13_dm_v.txt", "e+03", "e+03x")

    monkeypatch.setattr(runner, "simulate", simulate)
    result = runner.run_sample(21, [], {"library": "lib", "section": "tt_mm", "temp": 27.0, "vdd": 1.08}, tmp_path)
    assert result["figures"] is None and "not numbers" in result["reason"]
    assert json.loads((tmp_path / "sample_21" / "result.json").read_text())["reason"] == result["reason"]


def test_deck_header():
    where = {"library": "/kit/sky130.lib.spice", "section": "tt_mm", "temp": 27.0, "vdd": 1.08}
    text = runner.deck_text(runner.DECKS["closed"], 5007, [Path("/cells/line_driver.spice")], where)
    lines = text.splitlines()
    assert lines[0].endswith("independent run, seed 5007")
    assert ".lib /kit/sky130.lib.spice tt_mm" in lines and ".option seed=5007" in lines
    assert ".temp 27" in lines and ".param vdd=1.08" in lines
    assert lines[lines.index(".control") + 1] == f"stop after {runner.STOP_AFTER}"


def test_bad_seed_range_fails():
    with pytest.raises(runner.RunError):
        runner.seed_range("20:10")


def test_runner_shares_no_code_with_the_tool():
    for name in ("run.py", "reader.py"):
        text = (ROOT / "benches" / "independent" / name).read_text()
        assert not re.search(r"^\s*(from|import)\s+(geometrysizer|working_point|closed_post|loop_post|yield_post)\b", text, re.MULTILINE)


# against ngspice

@pytest.mark.ngspice
def test_sample_matches_tool_on_the_same_seed(tmp_path):
    # the independent run and the tool's loop of samples on one seed draw the same mismatch, so
    # the eight figures agree; the closed deck's gain and bandwidth come from line_driver whole
    from geometrysizer import evaluate

    seed = 1002
    where = dict(runner.setting(LIMITS), library=str(Path(__import__("os").environ["PDK_ROOT"]) / runner.LIBRARY))
    cells = [ROOT / "cells" / f"{name}.spice" for name in runner.CELLS]
    found = runner.run_sample(seed, cells, where, tmp_path / "independent")
    assert found["reason"] is None
    tool = evaluate.run_block((seed,), evaluate.plan(LIMITS).corner, cells, tmp_path / "tool")[seed]
    for figure in runner.FIGURES:
        assert found["figures"][figure] == pytest.approx(tool[figure][0], abs=2e-3), figure


@pytest.mark.ngspice
def test_broken_netlist_is_a_failed_sample(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for name in runner.CELLS:
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        if name == "amp_core":
            text = text.replace("xnout_n outn", "xnout_n outn nowhere", 1)
        (cells / f"{name}.spice").write_text(text)
    where = dict(runner.setting(LIMITS), library=str(Path(__import__("os").environ["PDK_ROOT"]) / runner.LIBRARY))
    found = runner.run_sample(5001, [cells / f"{name}.spice" for name in runner.CELLS], where, tmp_path / "runs")
    assert found["figures"] is None and found["reason"]
    assert not runner.passes(found["figures"], runner.spec_limits(LIMITS))
