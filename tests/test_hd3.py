import math
from pathlib import Path

import pytest

from geometrysizer import benches, kit

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "line_driver.limits.toml"
CUBIC = ROOT / "tests" / "cases" / "cubic_driver.spice"

# the lines of the HD3 decks that the checks below change
TRAN = "tran 0.5n 4.6u 4u 0.5n"
RELTOL = "option reltol=1e-5"
RECORD = "wrdata hd3_tran.txt vout"


def corner(name):
    return kit.find_corner(kit.corners_from_limits(LIMITS), name)


def deck_copy(folder, bench, replacements):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{bench}.sp"
    path.write_text(text)
    return path


# a known cubic

def cubic_hd3_dbc(cubic, peak_v=0.3):
    """HD3 of y = x + cubic x^3 for x = peak_v sin(wt): the fundamental gains 3/4 cubic peak^3, the third 1/4 cubic peak^3."""
    fundamental = peak_v + 0.75 * cubic * peak_v**3
    third = 0.25 * cubic * peak_v**3
    return 20 * math.log10(third / fundamental)


def test_cubic_hand_values():
    # 0.25 and 0.025 put the two cases near -45 and -65 dBc
    assert cubic_hd3_dbc(0.25) == pytest.approx(-45.14, abs=0.01)
    assert cubic_hd3_dbc(0.025) == pytest.approx(-65.01, abs=0.01)


@pytest.mark.ngspice
@pytest.mark.parametrize("bench, cubic", [("hd3_g4", 0.25), ("hd3_g13", 0.025)])
def test_known_cubic_through_deck_and_post(tmp_path, bench, cubic):
    # the cubic sits behind a pole at 10 MHz, so the drive set from the AC point is checked too
    cells = tmp_path / "cubic.spice"
    cells.write_text(CUBIC.read_text().replace("cubic=0.25", f"cubic={cubic}"))
    figures = benches.run(bench, corner("tt"), tmp_path / "run", cells=[cells])
    assert figures["hd3_dbc"] == [pytest.approx(cubic_hd3_dbc(cubic), abs=0.1)]
    assert figures["vout_vpp"] == [pytest.approx(0.6 + 1.5 * cubic * 0.3**3, rel=1e-3)]


# the driver at sf_cold in gain 4, where the record settles last

@pytest.fixture(scope="module")
def deck_point(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hd3_sf_cold")
    deck = deck_copy(folder / "deck", "hd3_g4", [(RECORD, f"{RECORD}\nfourier 5meg vout")])
    figures = benches.run("hd3_g4", corner("sf_cold"), folder / "run", deck=deck)
    return folder / "run", figures


def fourier_hd3_dbc(log):
    # harmonic, frequency, magnitude, phase, normalised magnitude, normalised phase
    lines = log.split("Fourier analysis for vout:", 1)[1].splitlines()
    rows = [line.split() for line in lines[:20]]
    third = [row for row in rows if len(row) == 6 and row[0] == "3"]
    assert len(third) == 1 and float(third[0][1]) == 15e6
    return 20 * math.log10(float(third[0][4]))


@pytest.mark.ngspice
def test_against_ngspice_fourier(deck_point):
    folder, figures = deck_point
    reference = fourier_hd3_dbc((folder / "hd3_g4.log").read_text())
    assert figures["hd3_dbc"][0] == pytest.approx(reference, abs=0.5)


@pytest.mark.ngspice
def test_at_a_tenth_of_the_tolerance(deck_point, tmp_path):
    _, figures = deck_point
    deck = deck_copy(tmp_path / "deck", "hd3_g4", [(RELTOL, "option reltol=1e-6")])
    tight = benches.run("hd3_g4", corner("sf_cold"), tmp_path / "run", deck=deck)
    assert tight["hd3_dbc"][0] == pytest.approx(figures["hd3_dbc"][0], abs=1.0)


@pytest.mark.ngspice
def test_record_against_a_settled_one(deck_point, tmp_path):
    # 6 us of settling, 20 periods and half the step
    _, figures = deck_point
    deck = deck_copy(tmp_path / "deck", "hd3_g4", [(TRAN, "tran 0.25n 10u 6u 0.25n")])
    settled = benches.run("hd3_g4", corner("sf_cold"), tmp_path / "run", deck=deck)
    assert figures["hd3_dbc"][0] == pytest.approx(settled["hd3_dbc"][0], abs=0.2)


def test_decks_differ_only_in_gain():
    g4, g13 = ((ROOT / "benches" / f"{bench}.sp").read_text().splitlines() for bench in ("hd3_g4", "hd3_g13"))
    differences = [(a, b) for a, b in zip(g4, g13) if a != b]
    assert len(g4) == len(g13)
    assert differences == [
        (g4[0], g4[0].replace("gain 4", "gain 13.04")),
        ("vgain gain_hi 0 dc 0", "vgain gain_hi 0 dc {vdd}"),
    ]
