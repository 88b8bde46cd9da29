import math
import re
import sys
from pathlib import Path

import pytest

from geometrysizer import benches, kit, spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "line_driver.limits.toml"
MACROMODEL = ROOT / "tests" / "cases" / "loop_macromodel.spice"
CELL_NAMES = ("line_driver", "amp_core", "gain_network", "input_pairs", "feedback_array")

sys.path.insert(0, str(ROOT / "benches"))
import closed_post  # noqa: E402
import loop_post  # noqa: E402


@pytest.fixture(scope="module")
def tt():
    return kit.find_corner(kit.corners_from_limits(LIMITS), "tt")


# two-pole macromodel, worked by hand

def two_pole_margin(gain, first_pole_hz, second_pole_hz):
    """Unity crossover and phase margin of gain / ((1 + jf/f1)(1 + jf/f2))."""
    # |T| = 1 is a quadratic in f^2
    a = 1 / (first_pole_hz * second_pole_hz) ** 2
    b = 1 / first_pole_hz**2 + 1 / second_pole_hz**2
    c = 1 - gain**2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase = math.atan(crossover / first_pole_hz) + math.atan(crossover / second_pole_hz)
    return crossover, 180 - math.degrees(phase)


def parallel(*resistances):
    return 1 / sum(1 / resistance for resistance in resistances)


def macromodel_two_pole_loops():
    """{"": differential, "cm_": common mode}, each as (DC loop gain, (first pole, second pole)) of the macromodel deck."""
    # the values of tests/cases/loop_macromodel.spice
    gm1, r1, c1 = 1e-3, 100e3, 15.9e-12
    gm2 = 80e-3
    gmc, ry, cy = 1e-3, 100e3, 15.9e-12
    gm3 = 1.2e-3
    ro, co = 5e3, 1e-12
    rin, rf, rsense = 1e3, 4e3, 20e3
    rload, cload = 1e3, 1e-12

    # differential half circuit: the load's midpoint and the sense node are at ground
    beta = rin / (rin + rf)
    r_dm = parallel(ro, rload / 2, rsense, rin + rf)
    output_pole_dm = 1 / (2 * math.pi * r_dm * (co + cload))
    differential = (2 * gm1 * r1 * gm2 * r_dm * beta, (1 / (2 * math.pi * r1 * c1), output_pole_dm))

    # common-mode half circuit: no current flows in the load or the sense resistors
    r_cm = parallel(ro, rin + rf)
    output_pole_cm = 1 / (2 * math.pi * r_cm * (co + cload))
    common = (gmc * ry * gm3 * r_cm, (1 / (2 * math.pi * ry * cy), output_pole_cm))
    return {"": differential, "cm_": common}


def macromodel_loops():
    """(crossover, phase margin) of the differential and common-mode loops of the macromodel deck."""
    loops = macromodel_two_pole_loops()
    return two_pole_margin(loops[""][0], *loops[""][1]), two_pole_margin(loops["cm_"][0], *loops["cm_"][1])


def test_two_pole_formula_against_numbers():
    # A0 = 1000, poles at 1 kHz and 1 MHz: crossover 786.2 kHz, margin 180 - 89.93 - 38.17 = 51.90 deg
    crossover, margin = two_pole_margin(1000, 1e3, 1e6)
    assert crossover == pytest.approx(786.15e3, rel=1e-3)
    assert margin == pytest.approx(51.90, abs=0.02)


@pytest.mark.ngspice
def test_probe_on_macromodel_against_hand_values(tt, tmp_path):
    figures = benches.run("loop", tt, tmp_path, cells=[MACROMODEL])
    (fc_dm, pm_dm), (fc_cm, pm_cm) = macromodel_loops()
    # the two loops differ by 6.7 deg and a factor of 4.7 in crossover, so a swap shows
    assert pm_dm == pytest.approx(59.93, abs=0.05)
    assert pm_cm == pytest.approx(53.24, abs=0.05)
    for gain in ("g4", "g13"):
        assert figures[f"pm_{gain}_deg"][0] == pytest.approx(pm_dm, abs=1.0)
        assert figures[f"fc_{gain}_mhz"][0] == pytest.approx(fc_dm / 1e6, rel=0.01)
        assert figures[f"fc_cm_{gain}_mhz"][0] == pytest.approx(fc_cm / 1e6, rel=0.01)
        assert figures[f"crossings_{gain}"] == [1] and figures[f"crossings_cm_{gain}"] == [1]
    assert figures["pm_cm_deg"] == pytest.approx([pm_cm, pm_cm], abs=1.0)


@pytest.mark.ngspice
def test_macromodel_without_crossover_fails(tt, tmp_path):
    # the output transconductance at 1/2000 leaves a differential loop gain of 0.65 at most
    text = MACROMODEL.read_text()
    weak = re.sub(r"^(g2[pn] .*) 80m$", r"\1 40u", text, flags=re.MULTILINE)
    assert weak.count(" 40u\n") == 2
    cells = tmp_path / "weak.spice"
    cells.write_text(weak)
    with pytest.raises(spice.SpiceError, match="differential loop: the loop gain stays below unity"):
        benches.run("loop", tt, tmp_path / "run", cells=[cells])
    log = (tmp_path / "run" / "loop_post.log").read_text()
    assert "pm_cm_deg" in log
    assert "pm_g4_deg" not in log and "pm_g13_deg" not in log


# the driver at tt

def driver_cells(folder, miller_side_um=None):
    """The committed netlists, or copies with the Miller capacitors drawn at another side."""
    cells = [ROOT / "cells" / f"{name}.spice" for name in CELL_NAMES]
    if miller_side_um is None:
        return cells
    folder.mkdir(parents=True, exist_ok=True)
    copies = []
    for cell in cells:
        text = cell.read_text()
        if cell.stem == "amp_core":
            text, count = re.subn(
                r"^(xcc_[pn] \S+ \S+ sky130_fd_pr__cap_mim_m3_1) w=\S+ l=\S+$",
                rf"\1 w={miller_side_um} l={miller_side_um}",
                text,
                flags=re.MULTILINE,
            )
            assert count == 2
        copy = folder / cell.name
        copy.write_text(text)
        copies.append(copy)
    return copies


def run_both(tt, folder, cells):
    closed = benches.run("closed", tt, folder / "closed", cells=cells)
    loop = benches.run("loop", tt, folder / "loop", cells=cells)
    return closed, loop


@pytest.fixture(scope="module")
def driver_tt(tt, tmp_path_factory):
    folder = tmp_path_factory.mktemp("driver_tt")
    return folder, *run_both(tt, folder, driver_cells(folder))


@pytest.fixture(scope="module")
def quarter_miller_tt(tt, tmp_path_factory):
    # the Miller capacitors at a quarter of their area give a peaked closed-loop response
    folder = tmp_path_factory.mktemp("quarter_miller_tt")
    return folder, *run_both(tt, folder, driver_cells(folder / "cells", miller_side_um=5.415))


@pytest.mark.ngspice
@pytest.mark.parametrize("gain", ["g4", "g13"])
def test_joined_cells_match_whole_driver(driver_tt, gain):
    _, closed, loop = driver_tt
    assert loop[f"joined_gain_{gain}_db"][0] == pytest.approx(closed[f"gain_{gain}_db"][0], abs=0.1)
    assert loop[f"joined_bw_{gain}_mhz"][0] == pytest.approx(closed[f"bw_{gain}_mhz"][0], rel=0.05)


def peaking_check(folder, gain):
    """The probe's margin, the margin that the whole driver's response implies, and both peaks in dB.

    At the loop's unity crossover |T / (1 + T)| is 1 / (2 sin(PM / 2)) for any loop, so the
    whole driver's closed-loop level there, over its 100 kHz level, gives the margin back.
    """
    frequencies, gains = loop_post.read_loop(folder / "loop", gain, "dm")
    found = loop_post.margins(frequencies, gains)
    response = closed_post.read_response(folder / "closed" / f"closed_{gain}_ac.txt")
    reference = closed_post.level_at(response, closed_post.REFERENCE_HZ)
    level = closed_post.level_at(response, found["fc_hz"]) - reference
    implied = 2 * math.degrees(math.asin(1 / (2 * 10 ** (level / 20))))

    predicted = [(f, 20 * math.log10(abs(t / (1 + t)))) for f, t in zip(frequencies, gains)]
    predicted_reference = closed_post.level_at(predicted, closed_post.REFERENCE_HZ)
    predicted_peak = max(level for f, level in predicted if f >= closed_post.REFERENCE_HZ) - predicted_reference
    measured_peak = max(level for f, level in response if f >= closed_post.REFERENCE_HZ) - reference
    return found["pm_deg"], implied, predicted_peak, measured_peak


@pytest.mark.ngspice
@pytest.mark.parametrize("gain", ["g4", "g13"])
def test_probe_margin_against_driver_peaking(driver_tt, gain):
    folder, _, loop = driver_tt
    margin, implied, predicted_peak, measured_peak = peaking_check(folder, gain)
    assert margin == pytest.approx(loop[f"pm_{gain}_deg"][0], abs=1e-3)
    assert implied == pytest.approx(margin, abs=2.0)
    assert measured_peak == pytest.approx(predicted_peak, abs=0.3)


@pytest.mark.ngspice
@pytest.mark.parametrize("gain, least_peak_db", [("g4", 6.0), ("g13", 1.0)])
def test_probe_margin_against_peaking_with_quarter_miller(quarter_miller_tt, gain, least_peak_db):
    folder, _, loop = quarter_miller_tt
    margin, implied, predicted_peak, measured_peak = peaking_check(folder, gain)
    assert measured_peak > least_peak_db
    assert implied == pytest.approx(margin, abs=2.0)
    assert measured_peak == pytest.approx(predicted_peak, abs=0.3)


@pytest.mark.ngspice
def test_probe_levels_on_macromodel_against_hand_values(tt, tmp_path):
    figures = benches.run("loop", tt, tmp_path, cells=[MACROMODEL])
    for name, (dc_gain, poles) in macromodel_two_pole_loops().items():
        for frequency, label in ((5e6, "5mhz"), (100e6, "100mhz")):
            level = 20 * math.log10(dc_gain) - sum(10 * math.log10(1 + (frequency / pole) ** 2) for pole in poles)
            for gain in ("g4", "g13"):
                figure = f"loop_gain_{label}_{name}{gain}_db"
                assert figures[figure][0] == pytest.approx(level, abs=0.2), figure
