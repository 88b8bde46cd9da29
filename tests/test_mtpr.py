import cmath
import itertools
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from geometrysizer import benches, kit, spice
from posts import post_script, run_post

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "line_driver.limits.toml"
MTPR_POST = ROOT / "benches" / "mtpr_post.py"
CUBIC = ROOT / "tests" / "cases" / "cubic_driver.spice"

sys.path.insert(0, str(ROOT / "benches"))
import multitone  # noqa: E402
import spectrum  # noqa: E402

mtpr_post = post_script(MTPR_POST)

STEP_S = 0.5e-9
PERIOD_S = 1e-6


def write_point(path, values):
    lines = [" vdd vcm_out_v supply_v idd_a", " 1.2000000000e+00 " + " ".join(f"{value: .10e}" for value in values)]
    path.write_text("\n".join(lines) + "\n")


def multitone_wave(scale=1.0, notches=None):
    """The designed output, times scale, with cosines of the given peak amplitudes in notched bins."""
    amplitude = scale * multitone.tone_amplitude()
    notches = notches or {}

    def wave(time):
        value = amplitude * multitone.unit_sum(time)
        return value + sum(level * math.cos(2 * math.pi * k * 1e6 * time) for k, level in notches.items())

    return wave


def write_record(path, wave, periods=1, start=4e-6, span=None):
    span = periods * PERIOD_S if span is None else span
    count = round(span / STEP_S)
    lines = [" time              vout             "]
    for n in range(count + 1):
        time = start + n * STEP_S
        lines.append(f" {time:.10e} {wave(time): .10e} ")
    path.write_text("\n".join(lines) + "\n")


def mtpr_data(folder, g4, g13=None, point=(0.6, 1.2, 1.1e-3), **record):
    for gain, wave in (("g4", g4), ("g13", g13 or g4)):
        write_point(folder / f"mtpr_{gain}_op.txt", point)
        write_record(folder / f"mtpr_{gain}_tran.txt", wave, **record)
    return folder


def expected_mtpr(notches):
    tone_power = multitone.tone_amplitude() ** 2 / 2
    return 10 * math.log10(tone_power / (max(notches.values()) ** 2 / 2))


# the generator

def test_committed_deck_is_the_generators():
    assert (ROOT / "benches" / "mtpr.sp").read_text() == multitone.deck()


def test_tones_and_notches():
    bins = multitone.tone_bins()
    assert len(bins) == 19 and bins[0] == 2 and bins[-1] == 24
    assert not set(bins) & set(multitone.NOTCHES)
    phases = multitone.phases_deg()
    assert len(phases) == 19 and all(0 <= phase < 360 for phase in phases)
    assert len(set(phases)) == 19


def test_unit_peak_against_dense_grid():
    time = np.arange(400_000) * PERIOD_S / 400_000
    total = sum(
        np.cos(2 * np.pi * k * 1e6 * time + np.radians(phase))
        for k, phase in zip(multitone.tone_bins(), multitone.phases_deg())
    )
    assert multitone.unit_peak() == pytest.approx(np.max(np.abs(total)), rel=2e-5)
    # the designed sum of 19 unit tones has an rms of sqrt(19 / 2)
    assert np.sqrt(np.mean(total**2)) == pytest.approx(math.sqrt(19 / 2), rel=1e-9)


# the post script on known records

def test_known_notch_levels(tmp_path):
    notches = {6: 1e-4, 11: 3e-4, 16: 2e-4, 21: 5e-5}
    code, figures, messages = run_post(MTPR_POST, mtpr_data(tmp_path, multitone_wave(notches=notches)))
    assert code == 0, messages
    assert figures["mtpr_db"] == [pytest.approx(expected_mtpr(notches), abs=1e-3)] * 2
    assert figures["worst_notch_mhz"] == [11, 11]
    assert figures["vout_vpk_mv"][0] == pytest.approx(300, rel=2e-3)
    assert figures["crest_factor"][0] == pytest.approx(multitone.unit_peak() / math.sqrt(19 / 2), rel=3e-3)


@pytest.mark.parametrize("order", [(6, 21), (21, 6)])
def test_worst_notch_in_either_order(tmp_path, order):
    notches = {order[0]: 4e-4, order[1]: 1e-4, 11: 5e-5, 16: 5e-5}
    code, figures, messages = run_post(MTPR_POST, mtpr_data(tmp_path, multitone_wave(notches=notches)))
    assert code == 0, messages
    assert figures["worst_notch_mhz"] == [order[0]] * 2
    assert figures["mtpr_db"] == [pytest.approx(expected_mtpr(notches), abs=1e-3)] * 2


def test_gains_read_apart(tmp_path):
    g4 = {6: 1e-4, 11: 1e-4, 16: 1e-4, 21: 1e-3}
    g13 = {6: 1e-3, 11: 1e-4, 16: 1e-4, 21: 1e-4}
    folder = mtpr_data(tmp_path, multitone_wave(notches=g4), multitone_wave(notches=g13))
    code, figures, messages = run_post(MTPR_POST, folder)
    assert code == 0, messages
    assert figures["worst_notch_mhz"] == [21, 6]


@pytest.mark.parametrize("scale_db, passes", [(-0.19, True), (-0.21, False), (0.19, True), (0.21, False), (-6.02, False)])
def test_level_window_edges(tmp_path, scale_db, passes):
    notches = {6: 1e-4, 11: 1e-4, 16: 1e-4, 21: 1e-4}
    folder = mtpr_data(tmp_path, multitone_wave(10 ** (scale_db / 20), notches))
    code, figures, messages = run_post(MTPR_POST, folder)
    if passes:
        assert code == 0, messages
        assert len(figures["mtpr_db"]) == 2
    else:
        assert code != 0
        assert "mtpr_db" not in figures
        assert "from its design value" in messages
        assert len(figures["vout_vrms_mv"]) == 2


def test_record_of_no_whole_period_refused(tmp_path):
    folder = mtpr_data(tmp_path, multitone_wave(notches={6: 1e-4}), span=0.9 * PERIOD_S)
    code, figures, messages = run_post(MTPR_POST, folder)
    assert code != 0
    assert figures == {}
    assert "not a whole number" in messages


@pytest.mark.parametrize("name", ["mtpr_g4_tran.txt", "mtpr_g13_tran.txt", "mtpr_g13_op.txt"])
def test_missing_file_refused(tmp_path, name):
    folder = mtpr_data(tmp_path, multitone_wave(notches={6: 1e-4}))
    (folder / name).unlink()
    code, figures, messages = run_post(MTPR_POST, folder)
    assert code != 0
    assert figures == {}
    assert name in messages


def test_garbled_record_refused(tmp_path):
    folder = mtpr_data(tmp_path, multitone_wave(notches={6: 1e-4}))
    path = folder / "mtpr_g4_tran.txt"
    lines = path.read_text().splitlines()
    lines[50] = " 4.0245e-06 --"
    path.write_text("\n".join(lines) + "\n")
    code, figures, messages = run_post(MTPR_POST, folder)
    assert code != 0
    assert figures == {}
    assert "not a row of numbers" in messages


def test_block_off_its_working_point_refused(tmp_path):
    folder = mtpr_data(tmp_path, multitone_wave(notches={6: 1e-4}), point=(0.6, 1.2, 0.05e-3))
    code, figures, messages = run_post(MTPR_POST, folder)
    assert code != 0
    assert "mtpr_db" not in figures
    assert "supply current" in messages


# a known cubic through the deck and the post script

def cubic_spectrum(cubic):
    """Output powers in V^2 of y = x + cubic x^3 for the designed multitone x, by every product of three tones."""
    amplitude = multitone.tone_amplitude()
    signed = []
    for k, phase in zip(multitone.tone_bins(), multitone.phases_deg()):
        signed.append((k, amplitude / 2 * cmath.exp(1j * math.radians(phase))))
        signed.append((-k, amplitude / 2 * cmath.exp(-1j * math.radians(phase))))
    lines = {k: coefficient for k, coefficient in signed if k > 0}
    for (k1, c1), (k2, c2), (k3, c3) in itertools.product(signed, repeat=3):
        if k1 + k2 + k3 > 0:
            lines[k1 + k2 + k3] = lines.get(k1 + k2 + k3, 0) + cubic * c1 * c2 * c3
    return {k: 2 * abs(value) ** 2 for k, value in lines.items()}


@pytest.mark.ngspice
def test_cubic_intermodulation_in_notched_bin(tmp_path):
    cubic = 0.25
    cells = tmp_path / "cubic.spice"
    cells.write_text(CUBIC.read_text().replace("cubic=0.25", f"cubic={cubic}"))
    tt = kit.find_corner(kit.corners_from_limits(LIMITS), "tt")
    figures = benches.run("mtpr", tt, tmp_path / "run", cells=[cells])

    powers = cubic_spectrum(cubic)
    notches = {k: powers[k] for k in multitone.NOTCHES}
    worst = max(notches, key=notches.get)
    mean_tone = sum(powers[k] for k in multitone.tone_bins()) / len(multitone.tone_bins())
    # the worst bin stands clear of the next, so the comparison is of one notched bin
    assert sorted(notches.values())[-1] > 1.5 * sorted(notches.values())[-2]
    assert figures["worst_notch_mhz"] == [worst, worst]
    assert figures["mtpr_db"] == [pytest.approx(10 * math.log10(mean_tone / notches[worst]), abs=0.1)] * 2


# the driver at tt, gain 13.04 only

def gain_13_mtpr(folder, reltol):
    """mtpr_db of gain 13.04 from a copy of the deck that runs that gain alone."""
    text = (ROOT / "benches" / "mtpr.sp").read_text()
    for old, new in (("foreach gain g4 g13", "foreach gain g13"), ("option reltol=1e-05", f"option reltol={reltol:g}")):
        assert text.count(old) == 1
        text = text.replace(old, new)
    folder.mkdir(parents=True)
    deck = folder / "mtpr.sp"
    deck.write_text(text)
    tt = kit.find_corner(kit.corners_from_limits(LIMITS), "tt")
    title, *body = text.splitlines()
    includes = [f".include {cell}" for cell in benches.CELLS]
    spice.run(spice.deck(title[1:].strip(), kit.Kit().header(tt), includes + body, temp=tt.temp, vdd=tt.vdd), folder / "run", name="mtpr")
    samples, periods = spectrum.read_record(folder / "run" / "mtpr_g13_tran.txt", PERIOD_S)
    tones, notches, _, _ = mtpr_post.spectrum_figures(samples, periods)
    return 10 * math.log10(sum(tones.values()) / len(tones) / max(notches.values()))


@pytest.mark.ngspice
def test_at_a_tenth_of_the_tolerance(tmp_path):
    assert gain_13_mtpr(tmp_path / "tight", 1e-6) == pytest.approx(gain_13_mtpr(tmp_path / "deck", 1e-5), abs=1.0)
