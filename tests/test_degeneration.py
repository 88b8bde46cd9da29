import importlib.util
import math
from pathlib import Path

import pytest

from geometrysizer import benches, crossings, kit, sizes
from geometrysizer.__main__ import main as command
from geometrysizer.studies import degeneration as study

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes.json"
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "line_driver.limits.toml"
# the closed bench's sweep, ac dec 40 10k 1g
CLOSED_FREQUENCIES = [1e4 * 10 ** (step / 40) for step in range(201)]
# the loop bench's sweep, ac dec 40 1k 10g
LOOP_FREQUENCIES = [1e3 * 10 ** (step / 40) for step in range(281)]
# a case sits this share of a limit inside or past it
MARGIN = 0.02


def plot_script():
    path = ROOT / "doc" / "degeneration" / "plot_bode.py"
    spec = importlib.util.spec_from_file_location("plot_bode", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plot_bode = plot_script()


# the resize to equal margin

class Margin:
    """A margin against the resistor length, with a count of the runs."""

    def __init__(self, function):
        self.function = function
        self.lengths = []

    def __call__(self, length):
        self.lengths.append(length)
        return self.function(length)


def linear(length):
    return 40 + (length - 10)


def test_resize_closes_on_linear_margin():
    margin = Margin(linear)
    found = study.resize(margin, 48.0, 10.0, 0.51, 500.0)
    # 10 um (40 deg), 15 um (45 deg), 22.5 um (52.5 deg), then false position lands on 18 um
    assert margin.lengths == [10.0, 15.0, 22.5, 18.0]
    assert found.best.length_um == 18.0 and found.best.margin_deg == 48.0
    assert found.reached and not found.bounded


def test_resize_shortens_when_margin_is_high():
    found = study.resize(Margin(linear), 36.0, 10.0, 0.51, 500.0)
    assert found.best.length_um == pytest.approx(6.0)
    assert found.reached and not found.bounded


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_resize_tolerance_at_start(past):
    tolerance = study.TOLERANCE_DEG
    offset = tolerance * (1 + MARGIN if past else 1 - MARGIN)
    margin = Margin(linear)
    found = study.resize(margin, 40.0 + offset, 10.0, 0.51, 500.0)
    if past:
        assert len(margin.lengths) > 1
    else:
        assert margin.lengths == [10.0]
    assert found.reached


@pytest.mark.parametrize("runs, passes", [(4, True), (3, False)], ids=["enough_runs", "one_run_short"])
def test_resize_run_count(runs, passes):
    if passes:
        found = study.resize(Margin(linear), 48.0, 10.0, 0.51, 500.0, runs=runs)
        assert found.best.length_um == 18.0
    else:
        with pytest.raises(study.StudyError, match="after 3 runs"):
            study.resize(Margin(linear), 48.0, 10.0, 0.51, 500.0, runs=runs)


@pytest.mark.parametrize("past", [False, True], ids=["inside_bound", "past_bound"])
def test_resize_upper_bound(past):
    # the margin at the bound of 20 um is 50 deg
    target = 50.0 + (1 if past else -1) * study.TOLERANCE_DEG * (1 + MARGIN)
    found = study.resize(Margin(linear), target, 10.0, 0.51, 20.0)
    assert found.bounded == past
    if past:
        assert found.best.length_um == 20.0 and not found.reached
    else:
        assert found.reached and found.best.length_um < 20.0


def test_resize_lower_bound():
    found = study.resize(Margin(linear), 30.0, 10.0, 0.51, 500.0)
    assert found.bounded and found.best.length_um == 0.51
    assert found.best.margin_deg == pytest.approx(30.51)


def test_resize_refuses_falling_margin():
    with pytest.raises(study.StudyError, match="does not rise with the length"):
        study.resize(Margin(lambda length: 100 - length), 48.0, 10.0, 0.51, 500.0)


@pytest.mark.parametrize(
    "below, above, nearest",
    [(47.8, 48.3, 47.8), (47.7, 48.2, 48.2)],
    ids=["lower_side_nearer", "upper_side_nearer"],
)
def test_resize_on_grid_picks_nearest(below, above, nearest):
    # the margin steps between two neighbouring lengths of the grid, so no length meets the tolerance
    margin = Margin(lambda length: below if length <= 12.0 else above)
    found = study.resize(margin, 48.0, 12.0, 0.51, 500.0)
    assert 12.0 in margin.lengths and 12.01 in margin.lengths
    assert found.best.margin_deg == nearest
    assert (found.best.length_um <= 12.0) == (nearest == below)
    assert not found.reached and not found.bounded


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "48"], ids=["nan", "inf", "none", "text"])
def test_resize_refuses_bad_margin(value):
    with pytest.raises(study.StudyError, match="not a finite number"):
        study.resize(lambda length: value, 48.0, 10.0, 0.51, 500.0)


def test_resize_refuses_start_outside_bounds():
    with pytest.raises(study.StudyError, match="outside"):
        study.resize(Margin(linear), 48.0, 600.0, 0.51, 500.0)


def test_snap_to_grid():
    assert study.snap(15.6849) == 15.68
    assert study.snap(15.6851) == 15.69
    assert study.snap(0.51) == 0.51


@pytest.mark.parametrize("gain", ["g4", "g13"])
def test_resized_sizes_change_only_that_resistor(gain):
    data = sizes.load(SIZES)
    names = study.MATCHES[gain][1]
    copy = study.resized(data, 12.34, names)
    for name in names:
        assert copy["amp"]["resistors"][name]["l_um"] == 12.34
        copy["amp"]["resistors"][name]["l_um"] = data["amp"]["resistors"][name]["l_um"]
    assert copy == data


def test_resized_unknown_resistor_fails():
    with pytest.raises(study.StudyError, match="no resistor deg9_p"):
        study.resized(sizes.load(SIZES), 12.0, names=("deg9_p",))


# cells of the forms

def test_forms_differ_by_the_capacitors(tmp_path):
    full = study.write_cells(SIZES, tmp_path / "rc")
    bare = study.write_cells(SIZES, tmp_path / "r", study.CAPACITORS)
    for with_capacitors, without in zip(full, bare):
        first = with_capacitors.read_text().splitlines()[1:]
        second = without.read_text().splitlines()[1:]
        if with_capacitors.stem != "amp_core":
            assert first == second
            continue
        removed = [line for line in first if line not in second]
        assert sorted(line.split()[0] for line in removed) == sorted(f"x{name}" for name in study.CAPACITORS)
        assert all(line in first for line in second)
    assert "without cdeg4_p cdeg4_n cdeg13_p cdeg13_n" in (tmp_path / "r" / "amp_core.spice").read_text()


def test_unknown_capacitor_fails(tmp_path):
    with pytest.raises(study.StudyError, match="amp_core has no capacitor cdeg9"):
        study.write_cells(SIZES, tmp_path, ("cdeg9",))


@pytest.mark.parametrize("name", ["sizes_truncated.json", "no_such_file.json"])
def test_bad_sizes_file_fails(tmp_path, name):
    with pytest.raises(study.StudyError):
        study.write_cells(CASES / name, tmp_path)


# peaking

def write_closed(path, response, frequencies=CLOSED_FREQUENCIES):
    lines = [" frequency         vout              vout             "]
    for frequency in frequencies:
        value = response(frequency)
        lines.append(f" {frequency:.10e} {value.real: .10e} {value.imag: .10e} ")
    path.write_text("\n".join(lines) + "\n")


def second_order(gain, natural_hz, damping):
    return lambda frequency: -gain / complex(1 - (frequency / natural_hz) ** 2, 2 * damping * frequency / natural_hz)


def one_pole(gain, pole_hz):
    return lambda frequency: -gain / complex(1, frequency / pole_hz)


def level_db(response):
    return [(frequency, 20 * math.log10(abs(response(frequency)))) for frequency in CLOSED_FREQUENCIES]


def test_peaking_of_second_order_against_formula(tmp_path):
    damping = 0.3
    write_closed(tmp_path / "closed_g4_ac.txt", second_order(4, 60e6, damping))
    expected = -20 * math.log10(2 * damping * math.sqrt(1 - damping**2))
    assert expected == pytest.approx(4.85, abs=0.01)
    assert study.read_peaking(tmp_path, "g4", "case") == pytest.approx(expected, abs=0.05)


def test_peaking_of_one_pole_is_zero(tmp_path):
    write_closed(tmp_path / "closed_g13_ac.txt", one_pole(13.04, 25e6))
    assert study.read_peaking(tmp_path, "g13", "case") == 0.0


def test_small_rise_is_read():
    response = [(frequency, 12.0) for frequency in CLOSED_FREQUENCIES]
    response[100] = (response[100][0], 12.01)
    assert study.peaking_db(response, 1e5) == pytest.approx(0.01, abs=1e-9)


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_greatest_of_two_peaks(order):
    heights = (1.5, 2.5) if order == "low_first" else (2.5, 1.5)
    response = [(frequency, 0.0) for frequency in CLOSED_FREQUENCIES]
    for index, height in zip((80, 150), heights):
        response[index] = (response[index][0], height)
    assert study.peaking_db(response, 1e5) == 2.5


@pytest.mark.parametrize("past", [False, True], ids=["peak_before_end", "peak_at_end"])
def test_peak_at_the_end_of_the_sweep(past):
    response = [(frequency, 0.01 * index) for index, frequency in enumerate(CLOSED_FREQUENCIES)]
    if not past:
        response[-1] = (response[-1][0], 0.0)
    if past:
        with pytest.raises(study.StudyError, match="still rises"):
            study.peaking_db(response, 1e5)
    else:
        # the level at 100 kHz, point 40, is the reference
        assert study.peaking_db(response, 1e5) == pytest.approx(0.01 * (len(response) - 2 - 40))


BAD_CLOSED = {
    "missing": (lambda path: path.unlink(), "cannot read"),
    "empty": (lambda path: path.write_text(""), "the file is empty"),
    "magnitude_only": (
        lambda path: path.write_text("".join(" ".join(line.split()[:2]) + "\n" for line in path.read_text().splitlines())),
        "columns frequency vout",
    ),
    "text": (lambda path: path.write_text(path.read_text().replace("e+05", "eXX", 1)), "not a row of numbers"),
}


@pytest.mark.parametrize("damage, message", BAD_CLOSED.values(), ids=BAD_CLOSED.keys())
def test_bad_closed_file_fails(tmp_path, damage, message):
    path = tmp_path / "closed_g4_ac.txt"
    write_closed(path, one_pole(4, 60e6))
    damage(path)
    with pytest.raises(study.StudyError, match=f"rc, tt, gain 4: peaking: .*{message}"):
        study.read_peaking(tmp_path, "g4", "rc, tt, gain 4")


# plot data

def three_poles(frequency):
    return 1000 / (complex(1, frequency / 1e4) * complex(1, frequency / 30e6) * complex(1, frequency / 200e6))


def test_bode_rows_follow_the_loop_gain():
    gains = [three_poles(frequency) for frequency in LOOP_FREQUENCIES]
    rows = study.bode_rows(LOOP_FREQUENCIES, gains)
    assert rows[0][0] == LOOP_FREQUENCIES[0] and rows[-1][0] == LOOP_FREQUENCIES[-1]
    assert len(rows) == 141
    for frequency, level, phase in rows:
        expected = -sum(math.degrees(math.atan(frequency / pole)) for pole in (1e4, 30e6, 200e6))
        assert level == pytest.approx(20 * math.log10(abs(three_poles(frequency))), abs=1e-9)
        assert phase == pytest.approx(expected, abs=1e-6)
    # the phase runs past -180 deg without a wrap
    assert rows[-1][2] < -250


def test_bode_rows_keep_the_last_point():
    gains = [three_poles(frequency) for frequency in LOOP_FREQUENCIES[:10]]
    rows = study.bode_rows(LOOP_FREQUENCIES[:10], gains, stride=4)
    assert [row[0] for row in rows] == [LOOP_FREQUENCIES[index] for index in (0, 4, 8, 9)]


@pytest.mark.parametrize(
    "frequencies, gains, stride, message",
    [
        (LOOP_FREQUENCIES[:3], [1, 1], 2, "3 frequencies and 2 loop gains"),
        (LOOP_FREQUENCIES[:1], [1], 2, "two or more"),
        (LOOP_FREQUENCIES[:3], [1, 1, 1], 0, "a stride of 0"),
    ],
    ids=["unequal", "one_point", "no_stride"],
)
def test_bode_rows_refuse_bad_input(frequencies, gains, stride, message):
    with pytest.raises(study.StudyError, match=message):
        study.bode_rows(frequencies, gains, stride)


def test_bode_from_missing_loop_files_fails(tmp_path):
    with pytest.raises(study.StudyError, match="r, tt, gain 4: Bode data: .*loop_g4_dm_v.txt"):
        study.read_bode(tmp_path, "g4", "r, tt, gain 4")


def plot_rows():
    rows = {}
    for gain in study.GAINS:
        for offset, form in enumerate(study.FORMS):
            gains = [three_poles(frequency) * (1 + offset) for frequency in LOOP_FREQUENCIES]
            rows[gain, form] = study.bode_rows(LOOP_FREQUENCIES, gains)
    return rows


def test_plot_data_read_back(tmp_path):
    rows = plot_rows()
    study.write_plot_data(tmp_path / "bode.csv", rows)
    curves = plot_bode.read(tmp_path / "bode.csv")
    assert set(curves) == set(rows)
    for key, points in rows.items():
        frequencies, levels, phases = curves[key]
        assert frequencies == pytest.approx([point[0] for point in points], rel=1e-6)
        assert levels == pytest.approx([point[1] for point in points], abs=1e-4)
        assert phases == pytest.approx([point[2] for point in points], abs=1e-3)


def drop_form(text):
    return "".join(line for line in text.splitlines(keepends=True) if ",r_matched," not in line or not line.startswith("g13"))


BAD_PLOT_DATA = {
    "header": (lambda text: text.replace("level_db", "level", 1), "the first line must be"),
    "unknown_form": (lambda text: text.replace("g4,rc,", "g4,rl,", 1), "unknown gain 'g4' or form 'rl'"),
    "text": (lambda text: text.replace("e+03", "eXX", 1), "not a number"),
    "nan": (lambda text: text.replace(text.splitlines()[1].split(",")[3], "nan", 1), "not finite"),
    "short_row": (lambda text: text.replace(text.splitlines()[3], text.splitlines()[3].rsplit(",", 1)[0], 1), "line 4 has 4 fields"),
    "missing_form": (drop_form, "fewer than two points for g13 r_matched"),
    "repeated_row": (lambda text: text.replace(text.splitlines()[2], text.splitlines()[1], 1), "does not rise"),
    "empty": (lambda text: "", "the first line must be"),
}


@pytest.mark.parametrize("damage, message", BAD_PLOT_DATA.values(), ids=BAD_PLOT_DATA.keys())
def test_bad_plot_data_fails(tmp_path, damage, message):
    path = tmp_path / "bode.csv"
    study.write_plot_data(path, plot_rows())
    path.write_text(damage(path.read_text()))
    with pytest.raises(plot_bode.PlotError, match=message):
        plot_bode.read(path)


def test_missing_plot_data_fails(tmp_path):
    with pytest.raises(plot_bode.PlotError, match="cannot read"):
        plot_bode.read(tmp_path / "bode.csv")
    assert plot_bode.main([str(tmp_path / "bode.csv"), str(tmp_path)]) == 1


# the hand calculation

def test_transconductance_by_hand():
    # gm 1 mS, R 2 kOhm: Gm = 1 mS / (1 + 1) without the capacitor
    assert study.transconductance(1e-3, 0.0, 2000.0, 0.0, 1e6) == pytest.approx(0.5e-3)
    # with gmb 0.2 mS the feedback term is 1.2 mS x 1 kOhm
    assert study.transconductance(1e-3, 0.2e-3, 2000.0, 0.0, 1e6) == pytest.approx(1e-3 / 2.2)
    # at the zero Z = R / (1 + j), so Gm = 1 mS / (1 + 1 / (1 + j)) = 1 mS (1 + j) / (2 + j)
    capacitance = 1e-12
    zero = 1 / (2 * math.pi * 2000.0 * capacitance)
    value = study.transconductance(1e-3, 0.0, 2000.0, capacitance, zero)
    assert value == pytest.approx(1e-3 * complex(1, 1) / complex(2, 1))
    assert abs(value) == pytest.approx(1e-3 * math.sqrt(2 / 5))


def test_doublet_and_lift():
    zero, pole = study.doublet(1e-3, 0.2e-3, 2000.0, 1e-12)
    assert zero == pytest.approx(79.577e6, rel=1e-4)
    assert pole == pytest.approx(2.2 * zero)
    # the lift is the ratio of two first-order factors, zero at DC and 20 log10(2.2) far above the pole
    assert study.lift_db(1e-3, 0.2e-3, 2000.0, 1e-12, 1e3) == pytest.approx(0.0, abs=1e-6)
    assert study.lift_db(1e-3, 0.2e-3, 2000.0, 1e-12, 1e12) == pytest.approx(20 * math.log10(2.2), abs=1e-3)
    at_zero = 20 * math.log10(abs(complex(1, 1) / complex(1, 1 / 2.2)))
    assert study.lift_db(1e-3, 0.2e-3, 2000.0, 1e-12, zero) == pytest.approx(at_zero)


@pytest.mark.parametrize(
    "gm, gmb, resistance, capacitance",
    [(0.0, 0.0, 1e3, 1e-12), (1e-3, -1e-4, 1e3, 1e-12), (1e-3, 0.0, 0.0, 1e-12), (1e-3, 0.0, 1e3, -1e-12)],
    ids=["no_gm", "negative_gmb", "no_resistor", "negative_capacitor"],
)
def test_transconductance_refuses_bad_values(gm, gmb, resistance, capacitance):
    with pytest.raises(study.StudyError):
        study.transconductance(gm, gmb, resistance, capacitance, 1e6)


def fake_study(levels):
    """A study whose loop bench gave these loop gains at 100 MHz, {(form, gain): dB}."""
    forms = {}
    for form in ("rc", "r"):
        figures = {f"loop_gain_100mhz_{gain}_db": [levels[form, gain]] for gain in study.GAINS}
        figures.update({f"loop_gain_5mhz_{gain}_db": [10.0] for gain in study.GAINS})
        forms[form] = study.Form(form, [], SIZES, {(study.HAND_SETTING, "loop"): benches.Outcome(figures=figures)})
    # 1 mS, 2 kOhm and 1 pF in both gains: the lift at 100 MHz
    point = {(gain, name): value for gain in study.GAINS for name, value in {"gm": 1e-3, "gmb": 0.0, "r": 2000.0, "c": 1e-12}.items()}
    return study.Study([], forms, None, point, {}, {}, {})


@pytest.mark.parametrize("order", ["gain_4_worse", "gain_13_worse"])
def test_hand_check_takes_the_larger_distance(order):
    lift = study.lift_db(1e-3, 0.0, 2000.0, 1e-12, 100e6)
    distances = (0.7, 0.2) if order == "gain_4_worse" else (0.2, 0.7)
    levels = {}
    for gain, distance in zip(study.GAINS, distances):
        levels["r", gain] = -15.0
        levels["rc", gain] = -15.0 + lift + distance
    assert study.hand_check(fake_study(levels)) == pytest.approx(0.7)


def test_hand_check_without_bench_figure_fails():
    fake = fake_study({(form, gain): -15.0 for form in ("rc", "r") for gain in study.GAINS})
    del fake.forms["rc"].outcomes[study.HAND_SETTING, "loop"].figures["loop_gain_100mhz_g13_db"]
    with pytest.raises(study.StudyError, match="gain 13.04: the loop bench gives no loop gain at 100 MHz"):
        study.hand_check(fake)


# tables

@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_least_and_greatest_in_both_orders(order):
    entries = [(44.9, "fs_hot"), (60.2, "tt")]
    if order == "high_first":
        entries.reverse()
    assert study.least(entries + [(None, "sf_cold")]) == (44.9, "fs_hot")
    assert study.greatest(entries + [(None, "sf_cold")]) == (60.2, "tt")


def test_least_of_nothing_is_none():
    assert study.least([(None, "tt")]) is None and study.greatest([]) is None


@pytest.mark.parametrize("value, marked", [(45.0 * (1 - MARGIN / 100), True), (45.0, False)], ids=["past", "at_limit"])
def test_miss_mark_at_the_row(value, marked):
    rows = study.limit_rows(LIMITS)
    assert study.text(value, 1, rows["pm_g4"]).endswith(study.MISS) == marked


# the command

def test_command_missing_sizes_file(tmp_path, capsys):
    assert command(["degeneration", str(tmp_path / "none.json"), "--runs", str(tmp_path / "runs")]) == 2
    assert "cannot read the sizes file" in capsys.readouterr().err


def test_command_garbled_sizes_file(tmp_path, capsys):
    code = command(["degeneration", str(CASES / "sizes_truncated.json"), "--runs", str(tmp_path / "runs")])
    assert code == 2
    assert "not valid JSON" in capsys.readouterr().err


def test_command_no_jobs(tmp_path, capsys):
    assert command(["degeneration", str(SIZES), "--jobs", "0", "--runs", str(tmp_path / "runs")]) == 2
    assert "--jobs 0" in capsys.readouterr().err


# the hand calculation against the benches at tt

@pytest.mark.ngspice
def test_capacitor_lift_against_loop_bench(tmp_path):
    tt = kit.find_corner(kit.corners_from_limits(LIMITS), "tt")
    sky130 = kit.Kit()
    levels = {}
    for form, leave_out in (("rc", ()), ("r", study.CAPACITORS)):
        cells = study.write_cells(SIZES, tmp_path / form / "cells", leave_out)
        outcome = benches.attempt("loop", tt, tmp_path / form / "loop", cells, sky130)
        assert outcome.error is None, outcome.error
        levels[form] = outcome.figures["loop_gain_100mhz_g4_db"][0]
    point = study.run_operating_point(tt, tmp_path / "pairs", study.write_cells(SIZES, tmp_path / "cells"), SIZES)
    lift = study.lift_db(*(point["g4", name] for name in ("gm", "gmb", "r", "c")), 100e6)
    bench_lift = levels["rc"] - levels["r"]
    # the capacitor lifts the loop gain by about 3 dB, so a lost capacitor or a factor of 2 on it shows
    assert 1.5 < lift < 4.5
    assert levels["r"] + lift == pytest.approx(levels["rc"], abs=study.HAND_BOUND_DB)
    assert bench_lift == pytest.approx(lift, abs=0.5)


def outcome_study(values):
    """A study of one setting whose loop and closed benches gave these figures for every form."""
    loop = benches.Outcome(
        figures={
            "pm_g4_deg": [values["pm_g4"]],
            "pm_g13_deg": [values["pm_g13"]],
            "pm_cm_deg": [values["pm_cm_g4"], values["pm_cm_g13"]],
        }
    )
    closed = benches.Outcome(figures={"bw_g4_mhz": [values["bw_g4"]], "bw_g13_mhz": [values["bw_g13"]]})
    setting = kit.find_corner(kit.corners_from_limits(LIMITS), "fs_hot")
    forms = {form: study.Form(form, [], SIZES, {("fs_hot", "loop"): loop, ("fs_hot", "closed"): closed}) for form in study.FORMS}
    return study.Study([setting], forms, None, {}, {}, {}, {})


@pytest.mark.parametrize("past", [False, True], ids=["at_limits", "past_limits"])
def test_misses_at_the_rows(past):
    step = -0.01 if past else 0.0
    values = {"pm_g4": 45 + step, "pm_g13": 60.0, "pm_cm_g4": 61.0, "pm_cm_g13": 45 + step, "bw_g4": 30 + step, "bw_g13": 20.0}
    found = study.misses(outcome_study(values), study.limit_rows(LIMITS))
    expected = ["pm_g4 at fs_hot (44.99 deg)", "bw_g4 at fs_hot (29.99 MHz)", "pm_cm in gain 13.04 at fs_hot (44.99 deg)"]
    expected = expected if past else []
    assert found == {form: expected for form in study.FORMS}


@pytest.mark.parametrize("order", ["wide_in_gain_4", "wide_in_gain_13"])
def test_common_mode_spread_is_the_largest(order):
    spreads = {"g4": (61.0, 61.3, 60.9), "g13": (59.8, 59.85, 59.9)}
    if order == "wide_in_gain_13":
        spreads = {"g4": spreads["g13"], "g13": spreads["g4"]}
    setting = kit.find_corner(kit.corners_from_limits(LIMITS), "tt")
    forms = {}
    for index, form in enumerate(study.FORMS):
        loop = benches.Outcome(figures={"pm_cm_deg": [spreads["g4"][index], spreads["g13"][index]]})
        forms[form] = study.Form(form, [], SIZES, {("tt", "loop"): loop, ("tt", "closed"): benches.Outcome(figures={})})
    text = study.common_mode_text(study.Study([setting], forms, None, {}, {}, {}, {}))
    assert "by 0.40 deg at most" in text[0]
