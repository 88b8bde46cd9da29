import datetime
import re
import subprocess
import sys
from pathlib import Path

import pytest

from geometrysizer import crossings, kit
from geometrysizer.__main__ import main

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "line_driver.limits.toml"
FIRST_CUT = ROOT / "tests" / "cases" / "sizes_first_cut.json"
FAILURE = "bench closed, corner tt, folder /x/closed: closed_post.py exited with 1: gain 4: off | gain 13.04: off"

# name: process, temperature, supply, passives, one of the limits file's corners
EXPECTED_SETTINGS = {
    "tt": ("tt", 27, 1.2, "nominal", True),
    "ss_hot": ("ss", 125, 1.2, "high", True),
    "ff_cold": ("ff", -40, 1.2, "low", True),
    "sf_cold": ("sf", -40, 1.2, "high", True),
    "fs_hot": ("fs", 125, 1.2, "low", True),
    "tt_1v08": ("tt", 27, 1.08, "nominal", False),
    "ss_cold_1v08": ("ss", -40, 1.08, "high", False),
    "sf_cold_1v08": ("sf", -40, 1.08, "high", False),
    "fs_cold_1v08": ("fs", -40, 1.08, "low", False),
    "sf_hot_1v08": ("sf", 125, 1.08, "high", False),
    "ff_hot_1v08": ("ff", 125, 1.08, "low", False),
    "fs_hot_1v08": ("fs", 125, 1.08, "low", False),
    "ff_cold_high": ("ff", -40, 1.2, "high", False),
    "ss_hot_low": ("ss", 125, 1.2, "low", False),
    "tt_1v32": ("tt", 27, 1.32, "nominal", False),
    "ff_cold_1v32": ("ff", -40, 1.32, "low", False),
    "fs_hot_1v32": ("fs", 125, 1.32, "low", False),
    "sf_cold_1v32": ("sf", -40, 1.32, "high", False),
    "ss_hot_1v32": ("ss", 125, 1.32, "high", False),
}


@pytest.fixture(scope="module")
def rows():
    return crossings.read_rows(LIMITS)


def row_named(rows, name):
    return next(row for row in rows if row.name == name)


# outcomes of the two benches

def closed(gain_g4=12.0, gain_g13=22.3, bw_g4=40.0, bw_g13=15.0, vcm=(0.6, 0.6)):
    figures = {
        "gain_g4_db": [gain_g4],
        "gain_g13_db": [gain_g13],
        "bw_g4_mhz": [bw_g4],
        "bw_g13_mhz": [bw_g13],
        "vcm_out_v": list(vcm),
    }
    return crossings.Outcome(figures=figures)


def supply(idd=(1.1, 1.1), vcm=(0.6, 0.6)):
    return crossings.Outcome(figures={"idd_ma": list(idd), "vcm_out_v": list(vcm)})


def loop(pm_g4=60.0, pm_g13=70.0, pm_cm=(65.0, 66.0), vcm=(0.6, 0.6)):
    figures = {"pm_g4_deg": [pm_g4], "pm_g13_deg": [pm_g13], "pm_cm_deg": list(pm_cm), "vcm_out_v": list(vcm)}
    return crossings.Outcome(figures=figures)


def result(rows, name="tt", corner=True, vdd=1.2, closed_outcome=None, supply_outcome=None, loop_outcome=None):
    setting = kit.Corner(name, "tt", 27.0, vdd)
    outcomes = {
        "closed": closed_outcome or closed(),
        "supply": supply_outcome or supply(),
        "loop": loop_outcome or loop(),
    }
    return crossings.assess(setting, corner, outcomes, rows)


def table_line(lines, name):
    found = [line for line in lines if line.startswith(f"| {name} |")]
    assert len(found) == 1, lines
    return found[0]


# settings

def test_setting_table_holds_nineteen_settings():
    chosen = crossings.settings(LIMITS)
    assert [setting.name for setting, _ in chosen] == list(EXPECTED_SETTINGS)
    for setting, corner in chosen:
        process, temp, vdd, passives, is_corner = EXPECTED_SETTINGS[setting.name]
        assert (setting.process, setting.temp, setting.vdd) == (process, temp, vdd), setting
        assert (setting.res, setting.cap) == (passives, passives), setting
        assert corner == is_corner, setting
    supplies = [setting.vdd for setting, _ in chosen]
    assert (supplies.count(1.2), supplies.count(1.08), supplies.count(1.32)) == (7, 7, 5)
    assert len(crossings.SETTINGS) == 19


def test_chosen_settings_keep_table_order():
    chosen = crossings.settings(LIMITS, ["sf_cold_1v32", "tt"])
    assert [setting.name for setting, _ in chosen] == ["tt", "sf_cold_1v32"]


def test_unknown_setting_fails():
    with pytest.raises(crossings.CrossingsError, match="no setting tt_1v5; the settings are tt, ss_hot"):
        crossings.settings(LIMITS, ["tt", "tt_1v5"])


def test_setting_from_missing_corner_fails(cases):
    # the limits file without corners names none of the settings' source corners
    with pytest.raises(kit.KitError, match="no \\[\\[corner\\]\\] entries"):
        crossings.settings(cases / "crossings_limits_no_figure.toml")


# limits

def test_rows_read_from_limits_file(rows):
    assert [row.name for row in rows] == list(crossings.ROWS)
    assert [(row.bench, row.figure) for row in rows] == [
        ("closed", "gain_g4_db"),
        ("closed", "gain_g13_db"),
        ("closed", "bw_g4_mhz"),
        ("closed", "bw_g13_mhz"),
        ("supply", "idd_ma"),
        ("loop", "pm_g4_deg"),
        ("loop", "pm_g13_deg"),
        ("loop", "pm_cm_deg"),
    ]
    sides = [(row.minimum is not None, row.maximum is not None) for row in rows]
    assert sides == [(True, True), (True, True), (True, False), (True, False), (False, True)] + [(True, False)] * 3


@pytest.mark.parametrize(
    "case, message",
    [
        ("crossings_limits_no_idd.toml", "has no row idd"),
        ("crossings_limits_no_figure.toml", "row bw_g13 has no figure"),
        ("crossings_limits_bare_figure.toml", "row idd: figure 'idd_ma' is not of the form bench.figure"),
        ("crossings_limits_unknown_bench.toml", "row bw_g4: unknown bench 'hd3_g4'"),
        ("crossings_limits_no_limit.toml", "row bw_g4 has neither min nor max"),
        ("crossings_limits_text_limit.toml", "row idd: max = '2.5' is not a finite number"),
        ("crossings_limits_twice.toml", "row gain_g13 is given 2 times"),
        ("crossings_limits_garbled.toml", "not valid TOML"),
        ("crossings_limits_absent.toml", "cannot read the limits file"),
    ],
)
def test_bad_limits_file_fails(cases, case, message):
    with pytest.raises(crossings.CrossingsError, match=re.escape(message)):
        crossings.read_rows(cases / case)


# limits of each row

LIMIT_EDGES = [
    ("gain_g4", "minimum"),
    ("gain_g4", "maximum"),
    ("gain_g13", "minimum"),
    ("gain_g13", "maximum"),
    ("bw_g4", "minimum"),
    ("bw_g13", "minimum"),
    ("idd", "maximum"),
]


@pytest.mark.parametrize("name, side", LIMIT_EDGES)
@pytest.mark.parametrize("step, misses", [(1e-3, True), (-1e-3, False), (0.0, False)], ids=["past", "inside", "at"])
def test_value_near_limit(rows, name, side, step, misses):
    row = row_named(rows, name)
    limit = getattr(row, side)
    value = limit - step if side == "minimum" else limit + step
    outcome = crossings.Outcome(figures={row.figure: [value]})
    entry = crossings.judge(row, {row.bench: outcome})
    assert entry.missed is misses
    assert crossings.values_text(entry, row.unit).endswith(crossings.MISS) is misses


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("offset, misses", [(0.051, True), (0.049, False)], ids=["past", "inside"])
def test_common_mode_target(rows, vdd, sign, offset, misses):
    vcm = vdd / 2 + sign * offset
    judged = result(rows, vdd=vdd, closed_outcome=closed(vcm=(0.5 * vdd, vcm)))
    assert judged.common_mode.missed is misses
    assert crossings.verdict(judged) == ("pass, output common mode off target" if misses else "pass")


def test_one_gain_past_idd_limit_is_marked(rows):
    judged = result(rows, supply_outcome=supply(idd=(1.1, 2.501)))
    line = table_line(crossings.setting_table([judged], rows), "tt")
    assert "1.100 / 2.501 (miss)" in line
    assert crossings.verdict(judged) == "miss: idd"


# worst corner

def two_corners(rows, key, outcomes, order):
    outcomes = outcomes[::-1] if order else outcomes
    return [result(rows, name=name, **{key: outcome}) for name, outcome in zip(("ss_hot", "ff_cold"), outcomes)]


@pytest.mark.parametrize("order", [0, 1], ids=["first", "second"])
def test_worst_of_min_row(rows, order):
    results = two_corners(rows, "closed_outcome", [closed(bw_g4=35.0), closed(bw_g4=31.0)], order)
    picked, entry = crossings.worst(results, "bw_g4")
    assert entry.values == (31.0,)
    assert picked.setting.name == ("ff_cold", "ss_hot")[order]


@pytest.mark.parametrize("order", [0, 1], ids=["first", "second"])
def test_worst_of_max_row(rows, order):
    results = two_corners(rows, "supply_outcome", [supply(idd=(1.0, 1.1)), supply(idd=(1.2, 2.0))], order)
    picked, entry = crossings.worst(results, "idd")
    assert entry.values[entry.worst] == 2.0
    assert picked.setting.name == ("ff_cold", "ss_hot")[order]
    line = table_line(crossings.worst_table(results, rows), "idd")
    assert f"| {picked.setting.name} | 2.000 (gain 13.04) |" in line


@pytest.mark.parametrize("values, gain", [((2.0, 1.2), "gain 4"), ((1.2, 2.0), "gain 13.04")])
def test_worst_gain_within_corner(rows, values, gain):
    results = [result(rows, name="fs_hot", supply_outcome=supply(idd=values))]
    line = table_line(crossings.worst_table(results, rows), "idd")
    assert f"| fs_hot | 2.000 ({gain}) |" in line


@pytest.mark.parametrize("order", [0, 1], ids=["first", "second"])
def test_worst_of_two_sided_row_by_nearer_limit(rows, order):
    # 11.60 is nearer the minimum than 12.50, but 12.50 is nearer its own limit, the maximum
    row = row_named(rows, "gain_g4")
    low, high = row.minimum + 0.06, row.maximum - 0.04
    results = two_corners(rows, "closed_outcome", [closed(gain_g4=low), closed(gain_g4=high)], order)
    picked, entry = crossings.worst(results, "gain_g4")
    assert entry.values == (high,)
    assert entry.margin == pytest.approx(0.04)
    assert picked.setting.name == ("ff_cold", "ss_hot")[order]


@pytest.mark.parametrize("order", [0, 1], ids=["first", "second"])
def test_worst_of_common_mode(rows, order):
    results = two_corners(rows, "closed_outcome", [closed(vcm=(0.63, 0.6)), closed(vcm=(0.6, 0.58))], order)
    picked, entry = crossings.worst(results, crossings.COMMON_MODE)
    assert entry.values[entry.worst] == 0.63
    assert picked.setting.name == ("ss_hot", "ff_cold")[order]


def test_worst_ignores_crossings(rows):
    results = [
        result(rows, name="tt", closed_outcome=closed(bw_g4=40.0)),
        result(rows, name="sf_cold_1v08", corner=False, closed_outcome=closed(bw_g4=5.0)),
    ]
    picked, entry = crossings.worst(results, "bw_g4")
    assert picked.setting.name == "tt"
    assert entry.values == (40.0,)


def test_worst_without_corners_is_not_run(rows):
    results = [result(rows, name="tt_1v08", corner=False)]
    line = table_line(crossings.worst_table(results, rows), "gain_g4")
    assert line.endswith("| not run | not run | not run |")


# failed runs

def test_failed_bench_shown_as_failed(rows):
    judged = result(rows, closed_outcome=crossings.Outcome(error=FAILURE))
    for name in ("gain_g4", "gain_g13", "bw_g4", "bw_g13"):
        assert judged.entries[name].failed
        assert not judged.entries[name].missed
    assert judged.common_mode.failed
    assert not judged.entries["idd"].failed

    text = crossings.verdict(judged)
    assert text == f"failed: {FAILURE}"
    line = table_line(crossings.setting_table([judged], rows), "tt")
    cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
    assert cells[2:6] == ["failed"] * 4
    assert cells[7:10] == ["60.0", "70.0", "65.0 / 66.0"]
    assert cells[10] == "failed"
    assert cells[11].startswith("failed: bench closed")
    # the runner's " | " is escaped, so the message stays in one cell
    assert "off \\| gain 13.04" in cells[11]
    assert not re.search(r"\bpass\b", line)


def test_supply_failure_fails_setting(rows):
    judged = result(rows, supply_outcome=crossings.Outcome(error="bench supply, corner tt: no idd_ma"))
    assert crossings.verdict(judged) == "failed: bench supply, corner tt: no idd_ma"
    assert crossings.values_text(judged.entries["idd"], "mA") == "failed"


def test_both_failures_listed(rows):
    judged = result(
        rows,
        closed_outcome=crossings.Outcome(error="closed broke"),
        supply_outcome=crossings.Outcome(error="supply broke"),
    )
    assert crossings.verdict(judged) == "failed: closed broke; supply broke"


@pytest.mark.parametrize("order", [0, 1], ids=["first", "second"])
def test_failed_corner_is_worst(rows, order):
    # a miss still has a number, a failed bench has none, so the failed corner is the worst
    results = two_corners(rows, "closed_outcome", [closed(bw_g4=5.0), crossings.Outcome(error=FAILURE)], order)
    picked, entry = crossings.worst(results, "bw_g4")
    assert entry.failed
    assert picked.setting.name == ("ff_cold", "ss_hot")[order]
    line = table_line(crossings.worst_table(results, rows), "bw_g4")
    assert line.endswith(f"| {picked.setting.name} | failed | none |")


def test_missing_figure_fails(rows):
    figures = dict(closed().figures)
    del figures["bw_g13_mhz"]
    judged = result(rows, closed_outcome=crossings.Outcome(figures=figures))
    assert judged.entries["bw_g13"].failed
    assert crossings.verdict(judged) == "failed: bench closed gave no figure bw_g13_mhz"


def test_missing_bench_fails(rows):
    setting = kit.Corner("tt", "tt", 27.0, 1.2)
    judged = crossings.assess(setting, True, {"closed": closed()}, rows)
    assert crossings.verdict(judged) == "failed: bench supply was not run; bench loop was not run"


def test_loop_failure_fails_only_its_rows(rows):
    judged = result(rows, loop_outcome=crossings.Outcome(error="bench loop, corner tt: no crossover"))
    assert crossings.verdict(judged) == "failed: bench loop, corner tt: no crossover"
    assert all(judged.entries[name].failed for name in ("pm_g4", "pm_g13", "pm_cm"))
    assert not any(judged.entries[name].failed for name in ("gain_g4", "bw_g13", "idd"))


def test_low_phase_margin_is_a_miss(rows):
    judged = result(rows, loop_outcome=loop(pm_cm=(46.0, 44.9)))
    assert crossings.verdict(judged) == "miss: pm_cm"
    assert judged.entries["pm_cm"].worst == 1
    judged = result(rows, loop_outcome=loop(pm_cm=(44.9, 46.0)))
    assert judged.entries["pm_cm"].worst == 0


def test_clean_setting_passes(rows):
    judged = result(rows)
    assert crossings.verdict(judged) == "pass"
    line = table_line(crossings.setting_table([judged], rows), "tt")
    assert crossings.MISS not in line
    assert line.endswith("| pass |")


def test_report_names_command_and_date(rows):
    today = datetime.date.today().isoformat()
    page = crossings.report([result(rows)], rows, "geometrysizer crossings design/sizes.json --jobs 3", today)
    assert f"`geometrysizer crossings design/sizes.json --jobs 3` on {today}" in page
    assert "| tt | tt, 1.2 V, 27 C, nominal passives |" in page


# the startup row, run at a few settings only

def startup(settle=(2.0, 3.0)):
    return crossings.Outcome(figures={"settle_us": list(settle), "vcm_out_v": [0.6, 0.6]})


@pytest.fixture(scope="module")
def startup_row():
    return crossings.startup_row(LIMITS)


def started(rows, startup_row, outcome, name="tt", corner=True):
    setting = kit.Corner(name, "tt", 27.0, 1.2)
    outcomes = {"closed": closed(), "supply": supply(), "loop": loop(), "startup": outcome}
    return crossings.assess(setting, corner, outcomes, rows, startup_row)


def test_startup_row_from_limits_file(startup_row):
    assert (startup_row.bench, startup_row.figure, startup_row.minimum, startup_row.maximum) == ("startup", "settle_us", None, 10.0)
    assert startup_row.limit_text() == "at most 10 us"


@pytest.mark.parametrize(
    "case, message",
    [
        ("crossings_limits_no_startup.toml", "gives the row startup 0 times, expected once"),
        ("crossings_limits_startup_twice.toml", "gives the row startup 2 times, expected once"),
        ("crossings_limits_startup_other_bench.toml", "row startup: unknown bench 'supply'"),
    ],
)
def test_bad_startup_row_fails(cases, case, message):
    with pytest.raises(crossings.CrossingsError, match=re.escape(message)):
        crossings.startup_row(cases / case)


def test_startup_settings_are_settings():
    names = [name for name, _, _ in crossings.SETTINGS]
    assert set(crossings.STARTUP_SETTINGS) <= set(names)
    assert {"ss_cold_1v08", "sf_cold_1v08", "tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot"} == set(crossings.STARTUP_SETTINGS)


@pytest.mark.parametrize("settle, misses", [((9.9, 2.0), False), ((2.0, 10.1), True), ((10.0, 10.0), False)], ids=["inside", "past", "at"])
def test_startup_limit(rows, startup_row, settle, misses):
    judged = started(rows, startup_row, startup(settle))
    assert judged.startup.missed is misses
    assert crossings.verdict(judged) == ("miss: startup" if misses else "pass")
    line = table_line(crossings.setting_table([judged], rows, startup_row), "tt")
    assert crossings.values_text(judged.startup, "us") in line


def test_startup_not_run_is_neither_pass_nor_fail(rows, startup_row):
    judged = result(rows, name="tt_1v08", corner=False)
    judged_with_row = crossings.assess(judged.setting, False, judged.outcomes, rows, startup_row)
    assert not judged_with_row.startup.run and not judged_with_row.startup.failed
    assert crossings.verdict(judged_with_row) == "pass"
    line = table_line(crossings.setting_table([judged_with_row], rows, startup_row), "tt_1v08")
    assert "| not run |" in line


def test_startup_failure_fails_setting(rows, startup_row):
    message = "bench startup, corner sf_cold_1v08: startup_post.py exited with 1: gain 4: the driver never settles"
    judged = started(rows, startup_row, crossings.Outcome(error=message), name="sf_cold_1v08", corner=False)
    assert judged.startup.failed
    assert crossings.verdict(judged) == f"failed: {message}"


@pytest.mark.parametrize("order", [0, 1], ids=["first", "second"])
def test_worst_startup_over_corners_where_it_ran(rows, startup_row, order):
    outcomes = [startup((2.0, 6.5)), startup((7.0, 1.0))]
    outcomes = outcomes[::-1] if order else outcomes
    results = [started(rows, startup_row, outcome, name=name) for name, outcome in zip(("ss_hot", "sf_cold"), outcomes)]
    results.append(result(rows, name="fs_hot"))
    picked, entry = crossings.worst(results, "startup")
    assert entry.values[entry.worst] == 7.0
    assert picked.setting.name == ("sf_cold", "ss_hot")[order]
    line = table_line(crossings.worst_table(results, rows, startup_row), "startup")
    assert f"| {picked.setting.name} | 7.00 (gain 4) | 3.00 us |" in line


def test_startup_without_runs_is_not_run_in_worst_table(rows, startup_row):
    line = table_line(crossings.worst_table([result(rows)], rows, startup_row), "startup")
    assert line.endswith("| not run | not run | not run |")


# the command's own errors

def run_command(arguments, capsys):
    status = main(["crossings", *arguments])
    return status, capsys.readouterr()


def test_command_missing_sizes_file(tmp_path, capsys):
    status, output = run_command([str(tmp_path / "absent.json"), "--runs", str(tmp_path / "runs")], capsys)
    assert status == 2
    assert "cannot read the sizes file" in output.err
    assert output.out == ""


def test_command_garbled_sizes_file(cases, tmp_path, capsys):
    status, output = run_command([str(cases / "sizes_truncated.json"), "--runs", str(tmp_path / "runs")], capsys)
    assert status == 2
    assert "sizes_truncated.json" in output.err


@pytest.mark.parametrize(
    "case, message",
    [("crossings_limits_no_idd.toml", "has no row idd"), ("crossings_limits_unknown_bench.toml", "unknown bench 'hd3_g4'")],
)
def test_command_bad_limits(cases, tmp_path, capsys, case, message):
    status, output = run_command(
        [str(FIRST_CUT), "--limits", str(cases / case), "--runs", str(tmp_path / "runs")], capsys
    )
    assert status == 2
    assert message in output.err


def test_command_missing_deck(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(crossings.benches, "BENCHES", tmp_path / "benches")
    status, output = run_command([str(FIRST_CUT), "--runs", str(tmp_path / "runs")], capsys)
    assert status == 2
    assert "unknown bench closed" in output.err


def test_command_unknown_setting(tmp_path, capsys):
    status, output = run_command([str(FIRST_CUT), "--setting", "tt_1v5", "--runs", str(tmp_path / "runs")], capsys)
    assert status == 2
    assert "no setting tt_1v5" in output.err


def test_command_no_jobs(tmp_path, capsys):
    status, output = run_command([str(FIRST_CUT), "--jobs", "0", "--runs", str(tmp_path / "runs")], capsys)
    assert status == 2
    assert "--jobs 0" in output.err


# the real command on the first cut

@pytest.mark.ngspice
def test_command_runs_tt(tmp_path):
    report = tmp_path / "crossings.md"
    arguments = [
        "crossings",
        str(FIRST_CUT),
        "--setting",
        "tt",
        "--jobs",
        "1",
        "--runs",
        str(tmp_path / "runs"),
        "--report",
        str(report),
    ]
    process = subprocess.run(
        [sys.executable, "-m", "geometrysizer", *arguments],
        cwd=ROOT,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
    )
    print(process.stdout, process.stderr)
    assert process.returncode == 0, process.stderr
    assert "crossings: 4/4" in process.stderr

    line = table_line(process.stdout.splitlines(), "tt")
    cells = [cell.strip() for cell in line.split("|")[1:-1]]
    assert len(cells) == 13
    number = r"-?\d+\.\d+(?: \(miss\))?"
    for text in cells[2:6] + cells[7:9]:
        assert re.fullmatch(number, text), line
    for text in (cells[6], cells[9], cells[10], cells[11]):
        assert re.fullmatch(rf"{number} / {number}", text), line
    assert cells[12] == "pass" or cells[12].startswith("miss: ") or cells[12] == "pass, output common mode off target", line

    page = report.read_text()
    command = "geometrysizer crossings " + " ".join(arguments[1:])
    assert f"`{command}` on {datetime.date.today().isoformat()}" in page
    assert line in page


# mismatch samples at the fast hot crossing

@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_mismatch_report_by_hand(order):
    setting = kit.Corner("fs_hot_1v32", "fs", 125.0, 1.32, "low", "low")
    row = crossings.Row("pm_g4", "loop", "pm_g4_deg", 45.0, None, "deg")
    values = dict(list({9601: 44.99, 9602: 46.0, 9603: 45.0, 9604: 44.1}.items())[::order])
    text = crossings.mismatch_report(setting, row, values)
    assert "least 44.10 deg (seed 9604), greatest 46.00 deg" in text
    # 45.00 is on the limit and passes; 44.99 is just past it
    assert "under at least 45 deg: 2 of 4 (9604 44.10, 9601 44.99)" in text
