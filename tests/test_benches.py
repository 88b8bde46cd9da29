import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from geometrysizer import benches, kit, spice
from posts import post_script, run_post

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "line_driver.limits.toml"
CLOSED_POST = ROOT / "benches" / "closed_post.py"
SUPPLY_POST = ROOT / "benches" / "supply_post.py"
FREQUENCIES = [1e4 * 10 ** (step / 40) for step in range(201)]
CELL_FILES = ("line_driver", "amp_core", "gain_network", "input_pairs", "feedback_array")
# a case sits this share of a limit inside or past it
MARGIN = 0.02


POSTS = {CLOSED_POST: post_script(CLOSED_POST), SUPPLY_POST: post_script(SUPPLY_POST)}
working_point = sys.modules["working_point"]


def window_v(script):
    return working_point.COMMON_MODE_WINDOW_V


def floor_a(script):
    return working_point.MIN_SUPPLY_CURRENT_A


def floor_text(script):
    return f"under {1000 * floor_a(script):g} mA"


@pytest.fixture(scope="module")
def tt():
    return kit.find_corner(kit.corners_from_limits(LIMITS), "tt")


# responses and the files that the decks write

def one_pole(pole_hz, gain=1.0):
    return lambda frequency: gain / complex(1, frequency / pole_hz)


def second_order(f0_hz, q):
    def response(frequency):
        x = frequency / f0_hz
        return 1 / complex(1 - x * x, x / q)

    return response


def bumps(pole_hz, centres):
    """A one-pole response times narrow bumps of the given heights in dB, centred in log frequency."""

    def response(frequency):
        level_db = sum(height * math.exp(-((math.log10(frequency / centre) / 0.1) ** 2)) for centre, height in centres)
        return one_pole(pole_hz)(frequency) * 10 ** (level_db / 20)

    return response


def one_pole_bandwidth(pole_hz):
    # -3 dB below the 100 kHz level, not below the DC level
    return pole_hz * math.sqrt(1 + 2 * (1e5 / pole_hz) ** 2)


def second_order_bandwidth(f0_hz, q):
    u100 = (1e5 / f0_hz) ** 2
    target = 2 * ((1 - u100) ** 2 + u100 / q**2)
    linear = 1 / q**2 - 2
    u = (-linear + math.sqrt(linear**2 - 4 * (1 - target))) / 2
    return f0_hz * math.sqrt(u)


def write_response(path, response, frequencies=FREQUENCIES):
    lines = [" frequency         vout              vout             "]
    for frequency in frequencies:
        value = response(frequency)
        lines.append(f" {frequency:.10e} {value.real: .10e} {value.imag: .10e} ")
    path.write_text("\n".join(lines) + "\n")


def write_point(path, names, values):
    lines = [" vdd " + " ".join(names), " 1.2000000000e+00 " + " ".join(f"{value: .10e}" for value in values)]
    path.write_text("\n".join(lines) + "\n")


def closed_data(folder, g4, g13, vcm=(0.6, 0.6), supply=1.2, idd_a=(1.1e-3, 1.1e-3)):
    for index, (gain, response) in enumerate((("g4", g4), ("g13", g13))):
        write_response(folder / f"closed_{gain}_ac.txt", response)
        write_point(
            folder / f"closed_{gain}_op.txt", ("vcm_out_v", "supply_v", "idd_a"), (vcm[index], supply, idd_a[index])
        )
    return folder


def supply_data(folder, idd_a=(1.1e-3, 1.1e-3), vcm=(0.6, 0.6), supply=1.2):
    for gain, current, level in (("g4", idd_a[0], vcm[0]), ("g13", idd_a[1], vcm[1])):
        write_point(folder / f"supply_{gain}_op.txt", ("vcm_out_v", "supply_v", "idd_a"), (level, supply, current))
    return folder


# bandwidth search

def test_bandwidth_after_peak(tmp_path):
    code, figures, messages = run_post(
        CLOSED_POST, closed_data(tmp_path, second_order(20e6, 1.5), second_order(8e6, 1.2))
    )
    assert code == 0, messages
    assert figures["bw_g4_mhz"][0] == pytest.approx(second_order_bandwidth(20e6, 1.5) / 1e6, rel=0.005)
    assert figures["bw_g13_mhz"][0] == pytest.approx(second_order_bandwidth(8e6, 1.2) / 1e6, rel=0.005)
    assert figures["gain_g4_db"][0] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize(
    "pole_g4_hz, pole_g13_hz",
    [(29.7e6, 9.9e6), (30.3e6, 10.1e6), (30.3e6, 9.9e6), (29.7e6, 10.1e6)],
    ids=["both_under", "both_over", "g4_over", "g13_over"],
)
def test_bandwidth_just_past_limit(tmp_path, pole_g4_hz, pole_g13_hz):
    code, figures, messages = run_post(
        CLOSED_POST, closed_data(tmp_path, one_pole(pole_g4_hz, 4), one_pole(pole_g13_hz, 13.04))
    )
    assert code == 0, messages
    bw_g4 = figures["bw_g4_mhz"][0]
    bw_g13 = figures["bw_g13_mhz"][0]
    assert bw_g4 == pytest.approx(one_pole_bandwidth(pole_g4_hz) / 1e6, rel=0.005)
    assert bw_g13 == pytest.approx(one_pole_bandwidth(pole_g13_hz) / 1e6, rel=0.005)
    # linear interpolation in dB reads a one-pole response low, towards failing
    assert bw_g4 < one_pole_bandwidth(pole_g4_hz) / 1e6 and bw_g13 < one_pole_bandwidth(pole_g13_hz) / 1e6
    assert (bw_g4 >= 30) == (pole_g4_hz > 30e6)
    assert (bw_g13 >= 10) == (pole_g13_hz > 10e6)
    assert figures["gain_g4_db"][0] == pytest.approx(20 * math.log10(4), abs=1e-3)
    assert figures["gain_g13_db"][0] == pytest.approx(20 * math.log10(13.04), abs=1e-3)


@pytest.mark.parametrize("heights", [(2, 4), (4, 2)], ids=["larger_second", "larger_first"])
def test_two_peaks_read_after_the_last(tmp_path, heights):
    centres = list(zip((1e6, 10e6), heights))
    code, figures, messages = run_post(CLOSED_POST, closed_data(tmp_path, bumps(60e6, centres), one_pole(20e6)))
    assert code == 0, messages
    assert figures["bw_g4_mhz"][0] == pytest.approx(one_pole_bandwidth(60e6) / 1e6, rel=0.005)


def test_dip_before_larger_peak_refused(tmp_path):
    # falls 4 dB at 3 MHz, then peaks 4 dB at 30 MHz
    response = bumps(300e6, [(3e6, -4), (30e6, 4)])
    code, figures, messages = run_post(CLOSED_POST, closed_data(tmp_path, response, one_pole(20e6)))
    assert code != 0
    assert "bw_g4_mhz" not in figures and "gain_g4_db" in figures
    assert "bandwidth is undefined" in messages


def test_dip_after_larger_peak_read_at_dip(tmp_path):
    # peaks 4 dB at 300 kHz, falls 4 dB at 3 MHz, then rises 1 dB at 30 MHz
    response = bumps(300e6, [(3e5, 4), (3e6, -4), (30e6, 1)])
    code, figures, messages = run_post(CLOSED_POST, closed_data(tmp_path, response, one_pole(20e6)))
    assert code == 0, messages
    assert 1.5 < figures["bw_g4_mhz"][0] < 3


def test_no_fall_in_sweep_gives_no_bandwidth(tmp_path):
    code, figures, messages = run_post(CLOSED_POST, closed_data(tmp_path, one_pole(20e6), one_pole(2e9)))
    assert code != 0
    assert "bw_g13_mhz" not in figures
    assert figures["bw_g4_mhz"] and figures["gain_g13_db"]
    assert "does not fall 3 dB" in messages


def test_100khz_between_points_interpolated(tmp_path):
    frequencies = [1e4 * 10 ** ((step + 0.5) / 40) for step in range(200)]
    closed_data(tmp_path, one_pole(20e6), one_pole(20e6))
    write_response(tmp_path / "closed_g4_ac.txt", one_pole(1e6, 4), frequencies)
    code, figures, messages = run_post(CLOSED_POST, tmp_path)
    assert code == 0, messages
    assert figures["gain_g4_db"][0] == pytest.approx(20 * math.log10(abs(one_pole(1e6, 4)(1e5))), abs=0.01)


# working point

EDGES = [(+1, False), (-1, False), (+1, True), (-1, True)]
EDGE_IDS = ["inside_high", "inside_low", "past_high", "past_low"]


def test_scripts_share_limits():
    assert POSTS[CLOSED_POST].working_point_problem is working_point.working_point_problem
    assert POSTS[SUPPLY_POST].working_point_problem is working_point.working_point_problem


@pytest.mark.parametrize("script", [CLOSED_POST, SUPPLY_POST])
def test_limits_between_dead_and_working_block(script):
    # a block with its bias off draws about 0.06 mA, and the first cut rests within 0.04 V of VDD/2
    assert 0.06e-3 < floor_a(script) < 1.0e-3
    assert 0.04 < window_v(script) < 0.6


def edge_offset(script, sign, past):
    return sign * window_v(script) * (1 + MARGIN if past else 1 - MARGIN)


@pytest.mark.parametrize("sign, past", EDGES, ids=EDGE_IDS)
def test_closed_working_point_window(tmp_path, sign, past):
    offset_v = edge_offset(CLOSED_POST, sign, past)
    code, figures, messages = run_post(
        CLOSED_POST, closed_data(tmp_path, one_pole(40e6), one_pole(20e6), vcm=(0.6 + offset_v, 0.6))
    )
    assert figures["gain_g4_db"] and figures["bw_g13_mhz"]
    if not past:
        assert code == 0, messages
        assert figures["bw_g4_mhz"]
    else:
        assert code != 0
        assert "bw_g4_mhz" not in figures
        assert f"gain 4: the output common mode is {0.6 + offset_v:.4f} V, {1000 * offset_v:+.1f} mV from VDD/2" in messages
        assert "not at its working point" in messages


@pytest.mark.parametrize("sign, past", EDGES, ids=EDGE_IDS)
def test_supply_working_point_window(tmp_path, sign, past):
    offset_v = edge_offset(SUPPLY_POST, sign, past)
    code, figures, messages = run_post(SUPPLY_POST, supply_data(tmp_path, (1.1e-3, 1.2e-3), vcm=(0.6, 0.6 + offset_v)))
    if not past:
        assert code == 0, messages
        assert figures["idd_ma"] == pytest.approx([1.1, 1.2])
    else:
        assert code != 0
        assert figures["idd_ma"] == pytest.approx([1.1])
        assert f"gain 13.04: the output common mode is {0.6 + offset_v:.4f} V, {1000 * offset_v:+.1f} mV from VDD/2" in messages
        assert "not at its working point" in messages


# the output common-mode error is a magnitude, so a level 30 mV under VDD/2 in one gain and
# 45 mV over it in the other reads 30 and 45 mV, each against its own gain's supply
@pytest.mark.parametrize("low, high", [(0.57, 0.645), (0.645, 0.57)], ids=["low_first", "high_first"])
def test_supply_common_mode_error(tmp_path, low, high):
    code, figures, messages = run_post(SUPPLY_POST, supply_data(tmp_path, vcm=(low, high)))
    assert code == 0, messages
    assert figures["vcm_error_mv"] == pytest.approx([abs(low - 0.6) * 1000, abs(high - 0.6) * 1000], abs=1e-3)


def test_supply_common_mode_error_follows_supply(tmp_path):
    # at 1.08 V the outputs should rest at 0.54 V, so 0.6 V is 60 mV off
    code, figures, messages = run_post(SUPPLY_POST, supply_data(tmp_path, vcm=(0.6, 0.54), supply=1.08))
    assert code == 0, messages
    assert figures["vcm_error_mv"] == pytest.approx([60.0, 0.0], abs=1e-3)


def test_supply_refused_gain_gives_no_common_mode_error(tmp_path):
    code, figures, _ = run_post(SUPPLY_POST, supply_data(tmp_path, (1.1e-3, 1.1e-3), vcm=(0.6, 0.75)))
    assert code != 0
    assert figures["vcm_error_mv"] == pytest.approx([0.0], abs=1e-3)


@pytest.mark.parametrize("script", [CLOSED_POST, SUPPLY_POST])
@pytest.mark.parametrize("inside", [True, False], ids=["inside_at_1v1", "past_at_1v1"])
def test_window_follows_supply(tmp_path, script, inside):
    # each level is inside the window about 0.6 V and past it about 0.55 V, or the other way
    window = window_v(script)
    level = 0.55 - 0.9 * window if inside else 0.55 + 1.1 * window
    assert (abs(level - 0.6) > window) == inside
    closed_data(tmp_path, one_pole(40e6), one_pole(20e6), vcm=(level, level), supply=1.1)
    supply_data(tmp_path, vcm=(level, level), supply=1.1)
    code, figures, messages = run_post(script, tmp_path)
    if inside:
        assert code == 0, messages
    else:
        assert code != 0
        assert "mV from VDD/2" in messages


@pytest.mark.parametrize("sign", [+1, -1], ids=["inside", "past"])
def test_supply_current_floor(tmp_path, sign):
    current_a = floor_a(SUPPLY_POST) * (1 + sign * MARGIN)
    code, figures, messages = run_post(SUPPLY_POST, supply_data(tmp_path, (1.1e-3, current_a)))
    if sign > 0:
        assert code == 0, messages
        assert figures["idd_ma"] == pytest.approx([1.1, 1000 * current_a])
    else:
        assert code != 0
        assert figures["idd_ma"] == pytest.approx([1.1])
        assert f"gain 13.04: the supply current is {1000 * current_a:.4g} mA, {floor_text(SUPPLY_POST)}" in messages


@pytest.mark.parametrize("current_a", [0.0, -1e-6], ids=["zero", "negative"])
def test_supply_no_current_fails(tmp_path, current_a):
    code, figures, messages = run_post(SUPPLY_POST, supply_data(tmp_path, (current_a, 1.1e-3)))
    assert code != 0
    assert figures["idd_ma"] == pytest.approx([1.1])
    assert f"gain 4: the supply current is {1000 * current_a:.4g} mA, {floor_text(SUPPLY_POST)}" in messages


@pytest.mark.parametrize("sign", [+1, -1], ids=["inside", "past"])
def test_closed_current_floor(tmp_path, sign):
    current_a = floor_a(CLOSED_POST) * (1 + sign * MARGIN)
    data = closed_data(tmp_path, one_pole(40e6), one_pole(20e6), idd_a=(current_a, 1.1e-3))
    code, figures, messages = run_post(CLOSED_POST, data)
    assert figures["gain_g4_db"] and figures["bw_g13_mhz"]
    if sign > 0:
        assert code == 0, messages
        assert figures["bw_g4_mhz"]
    else:
        assert code != 0
        assert "bw_g4_mhz" not in figures
        assert f"gain 4: the supply current is {1000 * current_a:.4g} mA, {floor_text(CLOSED_POST)}" in messages


# missing, empty and garbled files

GARBLED_RESPONSES = {
    "empty": "",
    "header_only": " frequency vout vout\n",
    "text_in_row": " frequency vout vout\n 1e4 0.3 0.0\n 1e5 abc 0.0\n 1e6 0.3 0.0\n",
    "short_row": " frequency vout vout\n 1e4 0.3 0.0\n 1e5 0.3\n 1e6 0.3 0.0\n",
    "nan": " frequency vout vout\n 1e4 0.3 0.0\n 1e5 nan 0.0\n 1e6 0.3 0.0\n",
    "magnitude_only": " frequency vout\n 1e4 0.3\n 1e5 0.3\n 1e6 0.3\n",
    "falling_frequency": " frequency vout vout\n 1e4 0.3 0.0\n 1e6 0.3 0.0\n 1e5 0.3 0.0\n",
    "sweep_above_100k": " frequency vout vout\n 2e5 0.3 0.0\n 1e6 0.3 0.0\n",
    "truncated": " frequency vout vout\n 1e4 0.3 0.0\n 1e5 0.3 0.",
}


@pytest.mark.parametrize("text", GARBLED_RESPONSES.values(), ids=GARBLED_RESPONSES.keys())
def test_closed_bad_response_fails(tmp_path, text):
    closed_data(tmp_path, one_pole(40e6), one_pole(20e6))
    (tmp_path / "closed_g13_ac.txt").write_text(text)
    code, figures, messages = run_post(CLOSED_POST, tmp_path)
    assert code != 0 and figures == {}
    assert "closed_g13_ac.txt" in messages


GARBLED_POINTS = {
    "empty": "",
    "header_only": " vdd vcm_out_v supply_v idd_a\n",
    "text_in_row": " vdd vcm_out_v supply_v idd_a\n 1.2 0.6 1.2e+00 1.1e-0x\n",
    "two_rows": " vdd vcm_out_v supply_v idd_a\n 1.2 0.6 1.2 1.1e-3\n 1.2 0.6 1.2 1.1e-3\n",
    "renamed": " vdd vcm_out_v supply_v i_a\n 1.2 0.6 1.2 1.1e-3\n",
    "inf": " vdd vcm_out_v supply_v idd_a\n 1.2 0.6 1.2 inf\n",
}


@pytest.mark.parametrize("text", GARBLED_POINTS.values(), ids=GARBLED_POINTS.keys())
def test_supply_bad_point_fails(tmp_path, text):
    supply_data(tmp_path)
    (tmp_path / "supply_g4_op.txt").write_text(text)
    code, figures, messages = run_post(SUPPLY_POST, tmp_path)
    assert code != 0 and figures == {}
    assert "supply_g4_op.txt" in messages


@pytest.mark.parametrize(
    "text",
    [GARBLED_POINTS["empty"], " vdd vcm_out_v supply_v idd_a\n 1.2 0.6 abc 1e-3\n", " vdd vcm_out_v supply_v\n 1.2 0.6 1.2\n"],
    ids=["empty", "garbled", "no_current"],
)
def test_closed_bad_point_fails(tmp_path, text):
    closed_data(tmp_path, one_pole(40e6), one_pole(20e6))
    (tmp_path / "closed_g4_op.txt").write_text(text)
    code, figures, messages = run_post(CLOSED_POST, tmp_path)
    assert code != 0 and figures == {}


@pytest.mark.parametrize(
    "script, name", [(CLOSED_POST, "closed_g4_ac.txt"), (CLOSED_POST, "closed_g13_op.txt"), (SUPPLY_POST, "supply_g13_op.txt")]
)
def test_missing_file_fails(tmp_path, script, name):
    closed_data(tmp_path, one_pole(40e6), one_pole(20e6))
    supply_data(tmp_path)
    (tmp_path / name).unlink()
    code, figures, messages = run_post(script, tmp_path)
    assert code != 0 and figures == {}
    assert name in messages


@pytest.mark.parametrize("script", [CLOSED_POST, SUPPLY_POST])
def test_no_run_folder_fails(script):
    code, figures, messages = run_post(script, None)
    assert code != 0 and figures == {}
    assert "SIGNOFF_DIR" in messages


# decks on stand-ins, through the tool's runner

@pytest.mark.ngspice
def test_divider_gain_through_runner(tt, cases, tmp_path):
    figures = benches.run("closed", tt, tmp_path / "closed", cells=[cases / "bench_divider.spice"])
    # each side: 1.5 kOhm || 500 Ohm of the load against 3 kOhm, a ratio of 1/9
    ratio_db = 20 * math.log10(375 / (3000 + 375))
    assert figures["gain_g4_db"][0] == pytest.approx(ratio_db, abs=0.01)
    assert figures["gain_g13_db"][0] == pytest.approx(ratio_db, abs=0.01)
    assert figures["vcm_out_v"] == pytest.approx([0.6, 0.6], abs=1e-6)
    # the 1 pF load against 3k || 1.5k || 500 Ohm
    pole_hz = 1 / (2 * math.pi * (1 / (1 / 3000 + 1 / 1500 + 1 / 500)) * 1e-12)
    assert figures["bw_g4_mhz"][0] == pytest.approx(one_pole_bandwidth(pole_hz) / 1e6, rel=0.005)


@pytest.mark.ngspice
def test_peaked_stand_in_through_runner(tt, cases, tmp_path):
    figures = benches.run("closed", tt, tmp_path / "closed", cells=[cases / "bench_peaked.spice"])
    # 1 uH into 9 pF and the 1 pF load, damped by 500 Ohm, each side
    inductance, capacitance, resistance = 1e-6, 10e-12, 500
    f0_hz = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    q = resistance * math.sqrt(capacitance / inductance)
    expected_mhz = second_order_bandwidth(f0_hz, q) / 1e6
    print(f"peaked stand-in: bw {figures['bw_g4_mhz'][0]:.4f} MHz, analytic {expected_mhz:.4f} MHz, Q {q:.3f}")
    assert figures["bw_g4_mhz"][0] == pytest.approx(expected_mhz, rel=0.005)
    assert figures["bw_g13_mhz"][0] == pytest.approx(expected_mhz, rel=0.005)
    assert figures["gain_g4_db"][0] == pytest.approx(0, abs=0.01)


@pytest.mark.ngspice
@pytest.mark.parametrize("bench, refused", [("closed", "bw_g4_mhz"), ("supply", "idd_ma")])
@pytest.mark.parametrize("stand_in", ["bench_dead.spice", "bench_unbiased.spice"], ids=["outputs_at_vss", "bias_off"])
def test_dead_block_fails(tt, cases, tmp_path, bench, refused, stand_in):
    if stand_in == "bench_dead.spice":
        problem = "mV from VDD/2"
    else:
        problem = f"supply current is .*{floor_text(ROOT / 'benches' / f'{bench}_post.py')}"
    folder = tmp_path / bench
    with pytest.raises(spice.SpiceError, match=rf"bench {bench}, corner tt, folder .*{problem}.*not at its working point"):
        benches.run(bench, tt, folder, cells=[cases / stand_in])
    post_log = (folder / f"{bench}_post.log").read_text()
    assert f"{refused} = " not in post_log
    if bench == "closed":
        assert "gain_g4_db = " in post_log


@pytest.mark.ngspice
def test_runner_error_names_bench_corner_folder(tt, cases, tmp_path):
    folder = tmp_path / "closed"
    with pytest.raises(spice.SpiceError, match=rf"bench closed, corner tt, folder {folder}: .*line_driver"):
        benches.run("closed", tt, folder, cells=[cases / "signoff_sf_cold" / "cells" / "probe.spice"])


def test_runner_missing_cell_fails(tt, tmp_path):
    with pytest.raises(spice.SpiceError, match="bench supply, corner tt, .*no cell netlist .*absent.spice"):
        benches.run("supply", tt, tmp_path / "supply", cells=[tmp_path / "absent.spice"])


@pytest.mark.ngspice
def test_runner_missing_figure_fails(tt, cases, tmp_path, monkeypatch):
    monkeypatch.setitem(benches.FIGURES, "supply", {**benches.FIGURES["supply"], "idd_off_ma": 2})
    with pytest.raises(spice.SpiceError, match="figure idd_off_ma printed 0 times"):
        benches.run("supply", tt, tmp_path / "supply", cells=[cases / "bench_divider.spice"])


# the driver's own cells

@pytest.mark.ngspice
def test_driver_at_tt(tt, tmp_path):
    closed = benches.run("closed", tt, tmp_path / "closed")
    supply = benches.run("supply", tt, tmp_path / "supply")
    print(f"closed at tt: {closed}")
    print(f"supply at tt: {supply}")
    assert closed["vcm_out_v"] == pytest.approx(supply["vcm_out_v"], abs=1e-6)


@pytest.mark.ngspice
@pytest.mark.signoff
def test_driver_matches_signoff(tt, cases, tmp_path):
    project = tmp_path / "project"
    (project / "signoff").mkdir(parents=True)
    (project / "cells").mkdir()
    shutil.copytree(ROOT / "benches", project / "benches")
    for name in CELL_FILES:
        shutil.copy(ROOT / "cells" / f"{name}.spice", project / "cells")
    shutil.copy(cases / "bench_signoff.toml", project / "signoff" / "benches.toml")

    for bench in ("closed", "supply"):
        process = subprocess.run(
            ["signoff", "sim", "signoff/benches.toml", bench, "--corner", "tt", "--schematic"],
            cwd=project,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
        )
        assert process.returncode == 0, process.stdout + process.stderr
        runs = list(project.glob(f"build/signoff/*/spec/{bench}/tt"))
        assert len(runs) == 1, process.stdout
        theirs = {}
        for log in ("run.log", "post.log"):
            text = (runs[0] / log).read_text()
            for name, values in spice.parse(runs[0] / log, text).items():
                theirs.setdefault(name, []).extend(values)

        ours = benches.run(bench, tt, tmp_path / bench)
        print(f"{bench} at tt, tool: {ours}")
        print(f"{bench} at tt, signoff: {theirs}")
        assert sorted(theirs) == sorted(ours)
        for name, values in ours.items():
            tolerance = {"abs": 0.01} if name.endswith("_db") else {"rel": 0.01}
            assert theirs[name] == pytest.approx(values, **tolerance), name
