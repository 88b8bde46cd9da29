import math
import tomllib
from pathlib import Path

import pytest

from posts import run_post as run_script
from test_loop_post import (
    CLOSED,
    GAINS,
    TWO_POLE,
    LoopGain,
    garble,
    loop_data,
    one_pole,
    one_pole_bandwidth,
    repeat_last_row,
    sign_changes,
    two_pole_margin_of,
    write_closed,
    write_loop,
    write_point,
)

ROOT = Path(__file__).resolve().parent.parent
YIELD_POST = ROOT / "benches" / "yield_post.py"
LIMITS = ROOT / "signoff" / "line_driver.limits.toml"
SPECS = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]}
FIGURES = ("gain_g4_db", "gain_g13_db", "bw_g4_mhz", "bw_g13_mhz", "pm_g4_deg", "pm_g13_deg", "pm_cm_g4_deg", "pm_cm_g13_deg")
# the yield row is judged at 1.08 V
SUPPLY_V = 1.08
OFFSETS_V = {"g4": 1.5e-3, "g13": -2.25e-3}
# a case sits this far inside or past a limit, in the unit of its figure
STEP = 0.03


# a sample of the loop deck with its offset files

def write_offset(path, offset_v):
    lines = [" xcore.dp          vos_out_v        ", f" 1.0257931678e+00 {offset_v: .10e} "]
    path.write_text("\n".join(lines) + "\n")


def sample(folder, vcm=(SUPPLY_V / 2, SUPPLY_V / 2), **settings):
    folder.mkdir(exist_ok=True)
    loop_data(folder, vcm=vcm, supply=SUPPLY_V, **settings)
    for gain, offset_v in OFFSETS_V.items():
        write_offset(folder / f"loop_{gain}_offset.txt", offset_v)
    return folder


def flat_closed(gain, bandwidth_hz):
    # flat, then falling 20 dB a decade from a corner six sweep points below the -3 dB point, so
    # the post's straight line between sweep points meets -3 dB exactly at bandwidth_hz
    corner = bandwidth_hz / 10 ** (3 / 20)
    return lambda frequency: complex(-gain * min(1, corner / frequency))


def margin_loop(key, margin_deg):
    # the two poles of the key, with the DC gain that puts the crossover where the phase is margin_deg - 180
    poles = TWO_POLE[key][1]
    shape = LoopGain(1, poles)
    (crossover,) = sign_changes(lambda frequency: shape.phase_deg(frequency) + 180 - margin_deg)
    return LoopGain(10 ** (-shape.level_db(crossover) / 20), poles)


def shaped(figure, value):
    """Settings of a sample whose figure reads value and whose other figures keep their defaults."""
    *name, _ = figure.split("_")
    gain = name[-1]
    if name[0] == "gain":
        return {"closed": {gain: flat_closed(10 ** (value / 20), {"g4": 40e6, "g13": 15e6}[gain])}}
    if name[0] == "bw":
        return {"closed": {gain: flat_closed({"g4": 4, "g13": 13.04}[gain], value * 1e6)}}
    loop = "cm" if "cm" in name else "dm"
    return {"loops": {(gain, loop): margin_loop((gain, loop), value)}}


# limits

def row_of(figure):
    return "pm_cm" if figure.startswith("pm_cm") else figure.rpartition("_")[0]


def margin_name(figure):
    name, _, unit = figure.rpartition("_")
    return f"{name}_margin_{unit}"


def hand_margin(figure, value):
    spec = SPECS[row_of(figure)]
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances)


def write_limits(folder, text):
    path = folder / "signoff" / "line_driver.limits.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def moved_limits(folder, row, key, value):
    lines = LIMITS.read_text().splitlines(keepends=True)
    start = lines.index(f'name = "{row}"\n')
    index = next(index for index in range(start, len(lines)) if lines[index].startswith(f"{key} = "))
    lines[index] = f"{key} = {value}\n"
    write_limits(folder, "".join(lines))


def run_post(folder, cwd=None):
    return run_script(YIELD_POST, folder, cwd=cwd)


# a clean sample

def test_clean_sample(tmp_path):
    code, figures, messages = run_post(sample(tmp_path))
    assert code == 0, messages
    names = [name for figure in FIGURES for name in (figure, margin_name(figure))]
    assert list(figures) == names + ["vos_g4_mv", "vos_g13_mv", "rows_pass"]

    expected = {}
    for gain in GAINS:
        expected[f"gain_{gain}_db"] = (20 * math.log10(abs(CLOSED[gain](1e5))), 1e-5)
        pole_hz = {"g4": 40e6, "g13": 15e6}[gain]
        expected[f"bw_{gain}_mhz"] = (one_pole_bandwidth(pole_hz) / 1e6, 0.005 * pole_hz / 1e6)
        expected[f"pm_{gain}_deg"] = (two_pole_margin_of((gain, "dm")), 0.01)
        expected[f"pm_cm_{gain}_deg"] = (two_pole_margin_of((gain, "cm")), 0.01)
    for figure, (value, tolerance) in expected.items():
        assert figures[figure] == [pytest.approx(value, abs=tolerance)], figure
        assert figures[margin_name(figure)] == [pytest.approx(hand_margin(figure, value), abs=tolerance)], figure
    for gain, offset_v in OFFSETS_V.items():
        assert figures[f"vos_{gain}_mv"] == [pytest.approx(1000 * offset_v, abs=1e-6)]
    assert figures["rows_pass"] == [1]


# each limit

EDGES = [
    ("gain_g4_db", "min"),
    ("gain_g4_db", "max"),
    ("gain_g13_db", "min"),
    ("gain_g13_db", "max"),
    ("bw_g4_mhz", "min"),
    ("bw_g13_mhz", "min"),
    ("pm_g4_deg", "min"),
    ("pm_g13_deg", "min"),
    ("pm_cm_g4_deg", "min"),
    ("pm_cm_g13_deg", "min"),
]


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
@pytest.mark.parametrize("figure, side", EDGES, ids=[f"{figure}-{side}" for figure, side in EDGES])
def test_limit_edges(tmp_path, figure, side, past):
    inward = 1 if side == "min" else -1
    value = SPECS[row_of(figure)][side] + inward * (-STEP if past else STEP)
    code, figures, messages = run_post(sample(tmp_path, **shaped(figure, value)))
    assert code == 0, messages
    assert figures[figure] == [pytest.approx(value, abs=0.01)]
    assert figures[margin_name(figure)] == [pytest.approx(-STEP if past else STEP, abs=0.01)]
    assert all(figures[margin_name(other)][0] > 0 for other in FIGURES if other != figure)
    assert figures["rows_pass"] == [0 if past else 1]


@pytest.mark.parametrize("side", ["min", "max"])
def test_limit_ends_included(tmp_path, side):
    # -4.0 is written and read back exactly, so the limit can equal the 100 kHz level to the last bit
    level_db = 20 * math.log10(4.0)
    moved_limits(tmp_path, "gain_g4", side, repr(level_db))
    folder = sample(tmp_path / "run", closed={"g4": flat_closed(4.0, 40e6)})
    code, figures, messages = run_post(folder, cwd=tmp_path)
    assert code == 0, messages
    assert figures["gain_g4_margin_db"] == [0]
    assert figures["rows_pass"] == [1]


MOVED = {
    "bw_g4": ("min", 41, "bw_g4_mhz", one_pole_bandwidth(40e6) / 1e6, 0.2),
    "gain_g13": ("max", 22.2, "gain_g13_db", 20 * math.log10(abs(CLOSED["g13"](1e5))), 1e-5),
    "pm_cm": ("min", 50, "pm_cm_g4_deg", two_pole_margin_of(("g4", "cm")), 0.01),
}


@pytest.mark.parametrize("row, key, limit, figure, value, tolerance", [(row, *rest) for row, rest in MOVED.items()], ids=MOVED.keys())
def test_limits_read_from_file(tmp_path, row, key, limit, figure, value, tolerance):
    moved_limits(tmp_path, row, key, limit)
    code, figures, messages = run_post(sample(tmp_path / "run"), cwd=tmp_path)
    assert code == 0, messages
    distance = value - limit if key == "min" else limit - value
    assert distance < -0.1
    assert figures[margin_name(figure)] == [pytest.approx(distance, abs=tolerance)]
    assert figures["rows_pass"] == [0]


# refused limits files

BAD_LIMITS = {
    "no_yield": "the limits file has no row yield",
    "other_figure": "row yield judges 'offset.vos_mv', not yield.rows_pass",
    "no_row": "the limits file has no row pm_g13",
    "row_figure": "row gain_g4 judges 'closed.gain_g13_db', not closed.gain_g4_db",
    "twice": "row bw_g4 is given 2 times",
    "text_limit": "row gain_g13: max = '22.81' is not a finite number",
    "nan_limit": "row pm_cm: min = nan is not a finite number",
    "no_limit": "row bw_g13 has neither min nor max",
    "garbled": "cannot read the limits file (",
    "absent": "cannot read the limits file (No such file or directory)",
}


@pytest.mark.parametrize("case, message", BAD_LIMITS.items(), ids=BAD_LIMITS.keys())
def test_bad_limits_refused(tmp_path, cases, case, message):
    if case != "absent":
        write_limits(tmp_path, (cases / f"yield_limits_{case}.toml").read_text())
    code, figures, messages = run_post(sample(tmp_path / "run"), cwd=tmp_path)
    assert code != 0 and figures == {}
    assert f"yield_post: signoff/line_driver.limits.toml: {message}" in messages


def test_undecodable_limits_refused(tmp_path):
    # a limits file saved as Latin-1 with a degree sign in a comment
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "line_driver.limits.toml").write_bytes(b"# margins in \xb0\n" + LIMITS.read_bytes())
    code, figures, messages = run_post(sample(tmp_path / "run"), cwd=tmp_path)
    assert code != 0 and figures == {}
    assert "yield_post: signoff/line_driver.limits.toml: cannot read the limits file" in messages


# refused samples

def point(gain, vcm, idd_a):
    return lambda folder: write_point(folder / f"loop_{gain}_op.txt", (vcm, SUPPLY_V, idd_a))


BAD_SAMPLES = {
    "missing_offset": (lambda folder: (folder / "loop_g13_offset.txt").unlink(), "loop_g13_offset.txt: cannot read the file"),
    "offset_two_rows": (garble("loop_g4_offset.txt", repeat_last_row), "loop_g4_offset.txt: expected one operating point of vos_out_v"),
    "offset_wrong_column": (
        garble("loop_g13_offset.txt", lambda text: text.replace("vos_out_v", "vcm_out_v")),
        "loop_g13_offset.txt: expected one operating point of vos_out_v",
    ),
    "missing_loop": (lambda folder: (folder / "loop_g4_cm_v.txt").unlink(), "loop_g4_cm_v.txt: cannot read the file"),
    "missing_closed": (lambda folder: (folder / "loop_g13_closed.txt").unlink(), "loop_g13_closed.txt: cannot read the file"),
    "common_mode_high": (
        point("g13", SUPPLY_V / 2 + 0.2, 1.1e-3),
        "gain 13.04: the output common mode is 0.7400 V, +200.0 mV from VDD/2, so the block is not at its working point",
    ),
    "common_mode_low": (
        point("g4", SUPPLY_V / 2 - 0.2, 1.1e-3),
        "gain 4: the output common mode is 0.3400 V, -200.0 mV from VDD/2, so the block is not at its working point",
    ),
    "bias_off": (point("g4", SUPPLY_V / 2, 0.06e-3), "gain 4: the supply current is 0.06 mA, under 0.3 mA, so the block is not"),
    "no_bandwidth": (
        lambda folder: write_closed(folder / "loop_g13_closed.txt", one_pole(13.04, 50e9)),
        "gain 13.04: no bandwidth: the gain does not fall 3 dB",
    ),
    "no_crossover": (
        lambda folder: write_loop(folder, "g4", "dm", LoopGain(0.8, (1e6,))),
        "gain 4, differential loop: the loop gain stays below unity",
    ),
}


@pytest.mark.parametrize("damage, message", BAD_SAMPLES.values(), ids=BAD_SAMPLES.keys())
def test_bad_sample_refused(tmp_path, damage, message):
    damage(sample(tmp_path))
    code, figures, messages = run_post(tmp_path)
    assert code != 0 and figures == {}
    assert message in messages


def test_no_run_folder_refused():
    code, figures, messages = run_post(None)
    assert code != 0 and figures == {}
    assert "yield_post: SIGNOFF_DIR is not set" in messages
