import sys

import pytest

from geometrysizer import benches, kit, spice
from posts import ROOT, post_script, run_post, write_point

OFFSET_POST = ROOT / "benches" / "offset_post.py"
POST = post_script(OFFSET_POST)
working_point = sys.modules["working_point"]
POINT = ("vcm_out_v", "supply_v", "idd_a", "vos_out_v")
MARGIN = 0.02


def offset_data(folder, vos_v=(3e-3, -40e-3), vcm=(0.6, 0.6), idd_a=(1.1e-3, 1.1e-3)):
    for index, gain in enumerate(("g4", "g13")):
        write_point(folder / f"offset_{gain}_op.txt", POINT, (vcm[index], 1.2, idd_a[index], vos_v[index]))
    return folder


@pytest.mark.parametrize("vos_v", [(3e-3, -40e-3), (-40e-3, 3e-3)], ids=["larger_g13", "larger_g4"])
def test_both_gains_and_judged_gain(tmp_path, vos_v):
    code, figures, messages = run_post(OFFSET_POST, offset_data(tmp_path, vos_v))
    assert code == 0, messages
    assert figures["vos_g4_mv"] == pytest.approx([1000 * vos_v[0]])
    assert figures["vos_g13_mv"] == pytest.approx([1000 * vos_v[1]])
    # signoff's statistic takes one value a sample, which is always gain 13.04's
    assert figures["vos_mv"] == pytest.approx([1000 * vos_v[1]])


@pytest.mark.parametrize("sign", [+1, -1], ids=["positive", "negative"])
def test_offset_just_past_limit(tmp_path, sign):
    # the row's 10 mV is signoff's to judge on the spread; a sample just past it reads as it is, in mV and signed
    vos_v = sign * 10e-3 * (1 + MARGIN)
    code, figures, messages = run_post(OFFSET_POST, offset_data(tmp_path, (vos_v, vos_v)))
    assert code == 0, messages
    assert figures["vos_mv"] == pytest.approx([1000 * vos_v], abs=1e-6)
    assert abs(figures["vos_mv"][0]) > 10


@pytest.mark.parametrize("sign, past", [(+1, False), (-1, False), (+1, True), (-1, True)], ids=["inside_high", "inside_low", "past_high", "past_low"])
def test_working_point_window(tmp_path, sign, past):
    offset_v = sign * working_point.COMMON_MODE_WINDOW_V * (1 + MARGIN if past else 1 - MARGIN)
    code, figures, messages = run_post(OFFSET_POST, offset_data(tmp_path, vcm=(0.6 + offset_v, 0.6)))
    if not past:
        assert code == 0, messages
        assert len(figures["vos_mv"]) == 1
    else:
        # a sample with either gain off its working point gives no figure, so signoff counts it failed
        assert code != 0 and figures == {}
        assert f"gain 4: the output common mode is {0.6 + offset_v:.4f} V" in messages


@pytest.mark.parametrize("sign", [+1, -1], ids=["inside", "past"])
def test_supply_current_floor(tmp_path, sign):
    current_a = working_point.MIN_SUPPLY_CURRENT_A * (1 + sign * MARGIN)
    code, figures, messages = run_post(OFFSET_POST, offset_data(tmp_path, idd_a=(1.1e-3, current_a)))
    if sign > 0:
        assert code == 0, messages
    else:
        assert code != 0 and figures == {}
        assert f"gain 13.04: the supply current is {1000 * current_a:.4g} mA" in messages


GARBLED = {
    "empty": "",
    "header_only": " vdd vcm_out_v supply_v idd_a vos_out_v\n",
    "text_in_row": " vdd vcm_out_v supply_v idd_a vos_out_v\n 1.2 0.6 1.2 1.1e-3 4e-3x\n",
    "no_offset": " vdd vcm_out_v supply_v idd_a\n 1.2 0.6 1.2 1.1e-3\n",
    "two_rows": " vdd vcm_out_v supply_v idd_a vos_out_v\n 1.2 0.6 1.2 1.1e-3 4e-3\n 1.2 0.6 1.2 1.1e-3 4e-3\n",
    "nan": " vdd vcm_out_v supply_v idd_a vos_out_v\n 1.2 0.6 1.2 1.1e-3 nan\n",
    "truncated": " vdd vcm_out_v supply_v idd_a vos_out_v\n 1.2 0.6 1.2 1.1e-3 4e",
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_file_fails(tmp_path, text):
    offset_data(tmp_path)
    (tmp_path / "offset_g4_op.txt").write_text(text)
    code, figures, messages = run_post(OFFSET_POST, tmp_path)
    assert code != 0 and figures == {}
    assert "offset_g4_op.txt" in messages


def test_missing_file_fails(tmp_path):
    offset_data(tmp_path)
    (tmp_path / "offset_g13_op.txt").unlink()
    code, figures, messages = run_post(OFFSET_POST, tmp_path)
    assert code != 0 and figures == {}
    assert "offset_g13_op.txt" in messages


def test_no_run_folder_fails():
    code, figures, messages = run_post(OFFSET_POST, None)
    assert code != 0 and figures == {}
    assert "SIGNOFF_DIR" in messages


# the deck on the driver's own cells

REST = [
    "xdut inp inn outp outn gain_hi vdd 0 line_driver",
    "vvdd vdd 0 dc {vdd}",
    # a 10 mV, 20 ns kick at 0.5 us, after which the block must come back to the same rest
    "vinp inp 0 dc {vdd/2} pulse({vdd/2} {vdd/2+0.01} 0.5u 1n 1n 20n 1)",
    "vinn inn 0 dc {vdd/2}",
    "vgain gain_hi 0 dc {vdd}",
    "rload outp outn 1k",
    "cloadp outp 0 1p",
    "cloadn outn 0 1p",
    ".control",
    "set wr_singlescale",
    "set wr_vecnames",
    "tran 5n 8u 6u 5n",
    "linearize",
    "let vout = v(outp) - v(outn)",
    "wrdata rest.txt vout",
    "let done = 1",
    "print done",
    ".endc",
]


@pytest.fixture(scope="module")
def tt():
    return kit.find_corner(kit.corners_from_limits(ROOT / "signoff" / "line_driver.limits.toml"), "tt")


@pytest.mark.ngspice
def test_offset_against_transient_at_rest(tt, tmp_path):
    # one mismatch sample in gain 13.04, whose offset is about 47 mV, read from 6 to 8 us of a transient
    seed = 1
    figures = benches.run("offset", tt, tmp_path / "offset", seed=seed)
    header = kit.Kit().header(tt, mismatch=True)
    includes = [f".include {cell}" for cell in benches.CELLS]
    text = spice.deck("line_driver at rest", header, includes + REST, temp=tt.temp, vdd=tt.vdd, seed=seed)
    spice.run(text, tmp_path / "rest", name="rest", expected=("done",))
    values = [float(line.split()[1]) for line in (tmp_path / "rest" / "rest.txt").read_text().splitlines()[1:]]
    settled_mv = 1000 * sum(values) / len(values)
    drift_mv = 1000 * (max(values) - min(values))
    print(f"gain 13.04, seed {seed}: operating point {figures['vos_g13_mv'][0]:.4f} mV, transient {settled_mv:.4f} mV, drift {drift_mv:.4f} mV")
    assert abs(figures["vos_g13_mv"][0]) > 5
    assert settled_mv == pytest.approx(figures["vos_g13_mv"][0], rel=0.01)
    assert drift_mv < 0.01 * abs(settled_mv)
