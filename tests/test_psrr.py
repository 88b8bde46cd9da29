import cmath
import math
import sys

import pytest

from geometrysizer import benches, kit, spice
from posts import ROOT, post_script, run_post, write_point, write_rows

PSRR_POST = ROOT / "benches" / "psrr_post.py"
POST = post_script(PSRR_POST)
working_point = sys.modules["working_point"]
POINT = ("vcm_out_v", "supply_v", "idd_a")
# a case sits this share of a limit inside or past it
MARGIN = 0.02


def supply_file(path, vout, voutp, voutn, frequency=1e6):
    values = []
    for value in (vout, voutp, voutn):
        values += [value.real, value.imag]
    write_rows(path, ["frequency", "vout", "vout", "voutp", "voutp", "voutn", "voutn"], [[frequency, *values]])


def signal_file(path, vout, frequency=1e6):
    write_rows(path, ["frequency", "vout", "vout"], [[frequency, vout.real, vout.imag]])


def psrr_data(folder, gains=(4, 13.04), rejections_db=(60, 70), vcm=(0.6, 0.6), idd_a=(1.1e-3, 1.1e-3), single=(0.3, 0.31)):
    """Files of both gains: a differential gain, and a differential supply gain that many dB below it."""
    for index, gain in enumerate(("g4", "g13")):
        signal = -gains[index] * cmath.exp(-0.1j)
        supply = abs(signal) * 10 ** (-rejections_db[index] / 20) * cmath.exp(0.7j)
        write_point(folder / f"psrr_{gain}_op.txt", POINT, (vcm[index], 1.2, idd_a[index]))
        supply_file(folder / f"psrr_{gain}_supply.txt", supply, single[0] * cmath.exp(-0.3j), single[1] * cmath.exp(-0.35j))
        signal_file(folder / f"psrr_{gain}_signal.txt", signal)
    return folder


def test_figures(tmp_path):
    code, figures, messages = run_post(PSRR_POST, psrr_data(tmp_path, rejections_db=(61.5, 72.25)))
    assert code == 0, messages
    assert figures["psrr_db"] == pytest.approx([61.5, 72.25], abs=1e-6)
    assert figures["supply_gain_db"] == pytest.approx([20 * math.log10(4) - 61.5, 20 * math.log10(13.04) - 72.25], abs=1e-6)
    assert figures["supply_gain_outp_db"] == pytest.approx([20 * math.log10(0.3)] * 2, abs=1e-6)
    assert figures["supply_gain_outn_db"] == pytest.approx([20 * math.log10(0.31)] * 2, abs=1e-6)


@pytest.mark.parametrize("rejections_db", [(40 * (1 - MARGIN), 40 * (1 + MARGIN)), (40 * (1 + MARGIN), 40 * (1 - MARGIN))], ids=["g4_past", "g13_past"])
def test_rejection_just_past_limit(tmp_path, rejections_db):
    # the row's 40 dB is signoff's to judge; the post must print each side of it as it is
    code, figures, messages = run_post(PSRR_POST, psrr_data(tmp_path, rejections_db=rejections_db))
    assert code == 0, messages
    assert figures["psrr_db"] == pytest.approx(list(rejections_db), abs=1e-6)
    assert [value >= 40 for value in figures["psrr_db"]] == [value > 40 for value in rejections_db]


def test_zero_supply_gain_refused(tmp_path):
    psrr_data(tmp_path)
    supply_file(tmp_path / "psrr_g13_supply.txt", 0j, 0.3 + 0j, 0.3 + 0j)
    code, figures, messages = run_post(PSRR_POST, tmp_path)
    assert code != 0
    assert figures["psrr_db"] == pytest.approx([60])
    assert "gain 13.04: no psrr_db: the differential output does not move with the supply at 1 MHz, so the rejection is unbounded" in messages
    assert "Traceback" not in messages


@pytest.mark.parametrize(
    "supply, signal, message",
    [
        ((0j, 0j, 0j), -4 + 0j, "neither output moves with the supply"),
        ((1e-3 + 0j, 0.3 + 0j, 0j), -4 + 0j, "outn does not move with the supply"),
        ((1e-3 + 0j, 0.3 + 0j, 0.3 + 0j), 0j, "does not move with the inputs"),
    ],
    ids=["supply_not_driven", "one_output_still", "no_signal_gain"],
)
def test_zero_gains_refused(tmp_path, supply, signal, message):
    psrr_data(tmp_path)
    supply_file(tmp_path / "psrr_g4_supply.txt", *supply)
    signal_file(tmp_path / "psrr_g4_signal.txt", signal)
    code, figures, messages = run_post(PSRR_POST, tmp_path)
    assert code != 0
    assert figures["psrr_db"] == pytest.approx([70])
    assert f"gain 4: no psrr_db: " in messages and message in messages
    assert "Traceback" not in messages


@pytest.mark.parametrize("sign, past", [(+1, False), (-1, False), (+1, True), (-1, True)], ids=["inside_high", "inside_low", "past_high", "past_low"])
def test_working_point_window(tmp_path, sign, past):
    offset_v = sign * working_point.COMMON_MODE_WINDOW_V * (1 + MARGIN if past else 1 - MARGIN)
    code, figures, messages = run_post(PSRR_POST, psrr_data(tmp_path, vcm=(0.6, 0.6 + offset_v)))
    if not past:
        assert code == 0, messages
        assert len(figures["psrr_db"]) == 2
    else:
        assert code != 0
        assert figures["psrr_db"] == pytest.approx([60])
        assert f"gain 13.04: the output common mode is {0.6 + offset_v:.4f} V" in messages


@pytest.mark.parametrize("sign", [+1, -1], ids=["inside", "past"])
def test_supply_current_floor(tmp_path, sign):
    current_a = working_point.MIN_SUPPLY_CURRENT_A * (1 + sign * MARGIN)
    code, figures, messages = run_post(PSRR_POST, psrr_data(tmp_path, idd_a=(current_a, 1.1e-3)))
    if sign > 0:
        assert code == 0, messages
        assert len(figures["psrr_db"]) == 2
    else:
        assert code != 0
        assert figures["psrr_db"] == pytest.approx([70])
        assert f"gain 4: the supply current is {1000 * current_a:.4g} mA" in messages


GARBLED = {
    "empty": "",
    "header_only": " frequency vout vout voutp voutp voutn voutn\n",
    "text_in_row": " frequency vout vout voutp voutp voutn voutn\n 1e6 1e-3 0 0.3 abc 0.3 0\n",
    "magnitude_only": " frequency vout voutp voutn\n 1e6 1e-3 0.3 0.3\n",
    "wrong_frequency": " frequency vout vout voutp voutp voutn voutn\n 1.1e6 1e-3 0 0.3 0 0.3 0\n",
    "two_points": " frequency vout vout voutp voutp voutn voutn\n 1e6 1e-3 0 0.3 0 0.3 0\n 2e6 1e-3 0 0.3 0 0.3 0\n",
    "nan": " frequency vout vout voutp voutp voutn voutn\n 1e6 nan 0 0.3 0 0.3 0\n",
    "truncated": " frequency vout vout voutp voutp voutn voutn\n 1e6 1e-3 0 0.3 0 0.3",
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_supply_file_fails(tmp_path, text):
    psrr_data(tmp_path)
    (tmp_path / "psrr_g13_supply.txt").write_text(text)
    code, figures, messages = run_post(PSRR_POST, tmp_path)
    assert code != 0 and figures == {}
    assert "psrr_g13_supply.txt" in messages


@pytest.mark.parametrize("name", ["psrr_g4_op.txt", "psrr_g4_supply.txt", "psrr_g13_signal.txt"])
def test_missing_file_fails(tmp_path, name):
    psrr_data(tmp_path)
    (tmp_path / name).unlink()
    code, figures, messages = run_post(PSRR_POST, tmp_path)
    assert code != 0 and figures == {}
    assert name in messages


def test_no_run_folder_fails():
    code, figures, messages = run_post(PSRR_POST, None)
    assert code != 0 and figures == {}
    assert "SIGNOFF_DIR" in messages


# the deck on the driver's own cells

SINE_V = 0.02
TRANSIENT = [
    "xdut inp inn outp outn gain_hi vdd 0 line_driver",
    f"vvdd vdd 0 dc {{vdd}} sin({{vdd}} {SINE_V} 1meg)",
    "vinp inp 0 dc {vdd/2}",
    "vinn inn 0 dc {vdd/2}",
    "vgain gain_hi 0 dc 0",
    "rload outp outn 1k",
    "cloadp outp 0 1p",
    "cloadn outn 0 1p",
    # the differential output is about 0.1 mV on nodes at 0.6 V, so the solver must resolve it
    ".options reltol=1e-6 vntol=1e-10 abstol=1e-15",
    ".control",
    "set wr_singlescale",
    "set wr_vecnames",
    "tran 1n 5u 3u 1n",
    "linearize",
    "let vout = v(outp) - v(outn)",
    "let voutp = v(outp)",
    "wrdata sine.txt vout voutp",
    "let done = 1",
    "print done",
    ".endc",
]


@pytest.fixture(scope="module")
def tt():
    return kit.find_corner(kit.corners_from_limits(ROOT / "signoff" / "line_driver.limits.toml"), "tt")


def tone(times, values, frequency):
    """Amplitude of one tone over whole periods of a uniform record."""
    return 2 * abs(sum(value * cmath.exp(-2j * math.pi * frequency * time) for time, value in zip(times, values))) / len(values)


@pytest.mark.ngspice
def test_without_mismatch_reads_residue(tt, tmp_path):
    figures = benches.run("psrr", tt, tmp_path / "psrr")
    print(f"psrr at tt without mismatch: {figures}")
    assert min(figures["psrr_db"]) > 200


@pytest.mark.ngspice
def test_supply_gain_against_transient(tt, tmp_path):
    # one mismatch sample in gain 4, with 20 mV at 1 MHz on vdd, two whole periods after 3 us
    seed = 1
    figures = benches.run("psrr", tt, tmp_path / "psrr", seed=seed)
    header = kit.Kit().header(tt, mismatch=True)
    includes = [f".include {cell}" for cell in benches.CELLS]
    text = spice.deck("supply sine on line_driver", header, includes + TRANSIENT, temp=tt.temp, vdd=tt.vdd, seed=seed)
    spice.run(text, tmp_path / "sine", name="sine", expected=("done",))
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "sine" / "sine.txt").read_text().splitlines()[1:]]
    rows = rows[:2000]
    times = [row[0] for row in rows]
    differential_db = 20 * math.log10(tone(times, [row[1] for row in rows], 1e6) / SINE_V)
    single_db = 20 * math.log10(tone(times, [row[2] for row in rows], 1e6) / SINE_V)
    print(f"gain 4, seed {seed}: AC {figures['supply_gain_db'][0]:.3f} dB and {figures['supply_gain_outp_db'][0]:.3f} dB, "
          f"transient {differential_db:.3f} dB and {single_db:.3f} dB")
    assert differential_db == pytest.approx(figures["supply_gain_db"][0], abs=0.5)
    assert single_db == pytest.approx(figures["supply_gain_outp_db"][0], abs=0.1)
