import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from geometrysizer import benches, kit, netlist, spice
from posts import post_script, run_post

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "line_driver.limits.toml"
POST = ROOT / "benches" / "startup_post.py"
FAULT = ROOT / "tests" / "faults" / "start_kick_off.patch"
SCRIPT = post_script(POST)
STEP_S = 20e-9
# working point of each gain: output common mode, supply, current and differential output
POINT = {"vcm_out_v": 0.612, "supply_v": 1.2, "idd_a": 1.02e-3, "vdiff_v": 0.0}
# a case sits this share of a band inside or past it
MARGIN = 0.05


def write_point(path, point=POINT):
    names = ("vcm_out_v", "supply_v", "idd_a", "vdiff_v")
    lines = [" xdut.xcore.dp " + " ".join(names), " 1.0e+00 " + " ".join(f"{point[name]: .10e}" for name in names)]
    path.write_text("\n".join(lines) + "\n")


def steady(time):
    return POINT["vcm_out_v"], POINT["vdiff_v"], POINT["idd_a"]


def settling(current_s=3e-6, common_mode_s=2e-6, differential_s=1e-6):
    """A record in which each quantity is far off until its own time and at its operating point after."""

    def record(time):
        vcm = POINT["vcm_out_v"] - (0.2 if time < common_mode_s else 0.0)
        vdiff = POINT["vdiff_v"] + (0.05 if time < differential_s else 0.0)
        idd = POINT["idd_a"] * (0.5 if time < current_s else 1.0)
        return vcm, vdiff, idd

    return record


def write_ramp(path, record, stop_s=11e-6, step_s=STEP_S):
    lines = [" time vcm_v vdiff_v idd_a"]
    count = round(stop_s / step_s)
    for index in range(count + 1):
        time = index * step_s
        vcm, vdiff, idd = record(time)
        lines.append(f" {time:.10e} {vcm: .10e} {vdiff: .10e} {idd: .10e}")
    path.write_text("\n".join(lines) + "\n")


def startup_data(folder, records=(None, None), points=(POINT, POINT)):
    for gain, record, point in zip(("g4", "g13"), records, points):
        write_point(folder / f"startup_{gain}_op.txt", point)
        write_ramp(folder / f"startup_{gain}_ramp.txt", record or settling())
    return folder


# settling time

def test_settles_at_the_latest_quantity(tmp_path):
    code, figures, messages = run_post(POST, startup_data(tmp_path))
    assert code == 0, messages
    # the current is the last inside, at 3 us, which is 2 us after the ramp
    assert figures["settle_us"] == pytest.approx([2.0, 2.0], abs=1e-9)


@pytest.mark.parametrize(
    "times, expected_us",
    [((4e-6, 2e-6, 1e-6), 3.0), ((2e-6, 4e-6, 1e-6), 3.0), ((2e-6, 1e-6, 4e-6), 3.0), ((1e-6, 1e-6, 1e-6), 0.0)],
    ids=["current_last", "common_mode_last", "differential_last", "settled_at_ramp_end"],
)
def test_latest_quantity_in_either_order(tmp_path, times, expected_us):
    record = settling(*times)
    code, figures, messages = run_post(POST, startup_data(tmp_path, records=(record, settling())))
    assert code == 0, messages
    assert figures["settle_us"] == pytest.approx([expected_us, 2.0], abs=1e-9)


def test_settles_and_leaves_again(tmp_path):
    # inside from 2 us, outside again from 6 to 7.5 us, so it settles 6.5 us after the ramp
    def record(time):
        vcm, vdiff, idd = settling(current_s=2e-6)(time)
        return (vcm - 0.05, vdiff, idd) if 6e-6 <= time < 7.5e-6 else (vcm, vdiff, idd)

    code, figures, messages = run_post(POST, startup_data(tmp_path, records=(record, settling())))
    assert code == 0, messages
    assert figures["settle_us"] == pytest.approx([6.5, 2.0], abs=1e-9)


def test_settles_and_leaves_for_good(tmp_path):
    def record(time):
        vcm, vdiff, idd = settling(current_s=2e-6)(time)
        return (vcm, vdiff, idd * 1.1) if time >= 9e-6 else (vcm, vdiff, idd)

    code, figures, messages = run_post(POST, startup_data(tmp_path, records=(settling(), record)))
    assert code != 0
    assert figures["settle_us"] == pytest.approx([2.0], abs=1e-9)
    assert "gain 13.04: the driver never settles: the supply current is 1.122 mA against 1.02 mA at 11 us" in messages


def test_never_settles(tmp_path):
    # a bias that stays off: the current rests near 5 uA
    def record(time):
        return POINT["vcm_out_v"], POINT["vdiff_v"], 5e-6

    code, figures, messages = run_post(POST, startup_data(tmp_path, records=(record, record)))
    assert code != 0 and figures == {}
    assert "gain 4: the driver never settles" in messages and "gain 13.04: the driver never settles" in messages


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
@pytest.mark.parametrize("quantity", ["current_high", "current_low", "common_mode", "differential"])
def test_band_edges(tmp_path, quantity, past):
    share = 1 + MARGIN if past else 1 - MARGIN
    offsets = {
        "current_high": (0.0, 0.0, SCRIPT.CURRENT_BAND * POINT["idd_a"]),
        "current_low": (0.0, 0.0, -SCRIPT.CURRENT_BAND * POINT["idd_a"]),
        "common_mode": (-SCRIPT.COMMON_MODE_BAND_V, 0.0, 0.0),
        "differential": (0.0, SCRIPT.DIFFERENTIAL_BAND_V, 0.0),
    }[quantity]

    def record(time):
        base = settling()(time)
        return tuple(value + share * offset for value, offset in zip(base, offsets)) if time >= 3e-6 else base

    code, figures, messages = run_post(POST, startup_data(tmp_path, records=(record, settling())))
    if past:
        assert code != 0
        assert figures["settle_us"] == pytest.approx([2.0], abs=1e-9)
        assert "gain 4: the driver never settles" in messages
    else:
        assert code == 0, messages
        assert figures["settle_us"] == pytest.approx([2.0, 2.0], abs=1e-9)


def test_bands_about_the_operating_point_not_vdd_half(tmp_path):
    # a working point 40 mV from VDD/2 is still the operating point that the ramp must reach
    point = dict(POINT, vcm_out_v=0.64, vdiff_v=0.003)

    def record(time):
        return 0.64, 0.003, POINT["idd_a"] if time >= 2e-6 else 0.0

    code, figures, messages = run_post(POST, startup_data(tmp_path, records=(record, settling()), points=(point, POINT)))
    assert code == 0, messages
    assert figures["settle_us"] == pytest.approx([1.0, 2.0], abs=1e-9)


# the working-point rule

@pytest.mark.parametrize(
    "change, message",
    [
        ({"idd_a": 0.25e-3}, "gain 13.04: the supply current is 0.25 mA, under 0.3 mA"),
        ({"vcm_out_v": 0.49}, "gain 13.04: the output common mode is 0.4900 V, -110.0 mV from VDD/2"),
    ],
    ids=["bias_off", "common_mode_off"],
)
def test_working_point_refused(tmp_path, change, message):
    point = dict(POINT, **change)

    def record(time):
        return point["vcm_out_v"], point["vdiff_v"], point["idd_a"]

    code, figures, messages = run_post(POST, startup_data(tmp_path, records=(settling(), record), points=(POINT, point)))
    assert code != 0
    assert figures["settle_us"] == pytest.approx([2.0], abs=1e-9)
    assert message in messages and "no settle_us is given" in messages


# missing, short and garbled files

def ramp_text(rows):
    return " time vcm_v vdiff_v idd_a\n" + "".join(f" {' '.join(rows_text)}\n" for rows_text in rows)


GARBLED_RAMPS = {
    "empty": "",
    "header_only": " time vcm_v vdiff_v idd_a\n",
    "text_in_row": ramp_text([["0", "0", "0", "0"], ["5e-6", "0.6", "abc", "1e-3"], ["1.1e-5", "0.612", "0", "1.02e-3"]]),
    "short_row": ramp_text([["0", "0", "0", "0"], ["5e-6", "0.6", "0"], ["1.1e-5", "0.612", "0", "1.02e-3"]]),
    "nan": ramp_text([["0", "0", "0", "0"], ["5e-6", "nan", "0", "1e-3"], ["1.1e-5", "0.612", "0", "1.02e-3"]]),
    "no_current": " time vcm_v vdiff_v\n 0 0 0\n 1.1e-5 0.612 0\n",
    "falling_time": ramp_text([["0", "0", "0", "0"], ["6e-6", "0.612", "0", "1.02e-3"], ["5e-6", "0.612", "0", "1.02e-3"], ["1.1e-5", "0.612", "0", "1.02e-3"]]),
    "starts_late": ramp_text([["2e-8", "0", "0", "0"], ["5e-6", "0.612", "0", "1.02e-3"], ["1.1e-5", "0.612", "0", "1.02e-3"]]),
    "ends_early": ramp_text([["0", "0", "0", "0"], ["5e-6", "0.612", "0", "1.02e-3"], ["1.0e-5", "0.612", "0", "1.02e-3"]]),
    "truncated": ramp_text([["0", "0", "0", "0"], ["1.1e-5", "0.612", "0", "1.02e-3"]])[:-4],
}


@pytest.mark.parametrize("text", GARBLED_RAMPS.values(), ids=GARBLED_RAMPS.keys())
def test_bad_ramp_fails(tmp_path, text):
    startup_data(tmp_path)
    (tmp_path / "startup_g13_ramp.txt").write_text(text)
    code, figures, messages = run_post(POST, tmp_path)
    assert code != 0 and figures == {}
    assert "startup_g13_ramp.txt" in messages


@pytest.mark.parametrize("name", ["startup_g4_op.txt", "startup_g13_ramp.txt"])
def test_missing_file_fails(tmp_path, name):
    startup_data(tmp_path)
    (tmp_path / name).unlink()
    code, figures, messages = run_post(POST, tmp_path)
    assert code != 0 and figures == {}
    assert name in messages


def test_garbled_point_fails(tmp_path):
    startup_data(tmp_path)
    (tmp_path / "startup_g4_op.txt").write_text(" xdut.xcore.dp vcm_out_v supply_v idd_a\n 1 0.6 1.2 1e-3\n")
    code, figures, messages = run_post(POST, tmp_path)
    assert code != 0 and figures == {}
    assert "expected vcm_out_v supply_v idd_a vdiff_v" in messages


# the deck on the driver

def start_kick_off_cells(tmp_path):
    """The cells written by a copy of the tool with the deliberate test bug of start_kick_off.patch."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "geometrysizer", copy / "geometrysizer")
    (copy / "design").mkdir()
    shutil.copy(ROOT / "design" / "sizes.json", copy / "design")
    subprocess.run(["patch", "-p1", "--batch", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)
    subprocess.run(
        [sys.executable, "-m", "geometrysizer", "netlist", "--sizes", "design/sizes.json", "--out", "cells"],
        cwd=copy, check=True, capture_output=True, env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(copy)},
    )
    return [copy / "cells" / f"{cell}.spice" for cell in netlist.CELLS]


def test_fault_first_line_says_deliberate_test_bug():
    assert FAULT.read_text().splitlines()[0].lower().startswith("deliberate test bug")


@pytest.mark.ngspice
def test_bench_fails_a_driver_whose_start_up_is_held_off(tmp_path):
    corner = kit.find_corner(kit.corners_from_limits(LIMITS), "sf_cold")
    cells = start_kick_off_cells(tmp_path)
    assert "xstart_kick vb_p vss vss vss" in (cells[1].parent / "amp_core.spice").read_text()
    with pytest.raises(spice.SpiceError, match="the driver never settles: the supply current is"):
        benches.run("startup", corner, tmp_path / "fault", cells=cells)


@pytest.mark.ngspice
def test_bench_settles_the_driver(tmp_path):
    corner = kit.find_corner(kit.corners_from_limits(LIMITS), "sf_cold")
    figures = benches.run("startup", corner, tmp_path / "startup")
    print(f"sf_cold: {figures}")
    assert len(figures["settle_us"]) == 2
    assert all(0 < value < 10 for value in figures["settle_us"])
