import math
import sys

import pytest

from geometrysizer import benches, evaluate, kit, sizes, spice
from posts import ROOT, post_script, run_post, write_point, write_rows

NOISE_POST = ROOT / "benches" / "noise_post.py"
POST = post_script(NOISE_POST)
working_point = sys.modules["working_point"]
POINT = ("vcm_out_v", "supply_v", "idd_a")
FREQUENCIES = [1e4 * 10 ** (step / 20) for step in range(81)]
MARGIN = 0.02
DEVICE = "onoise_total.m.xdut.xcore.xfold_p.msky130_fd_pr__pfet_01v8_lvt"


def white(density):
    return lambda frequency: density


def flicker(corner_hz, density):
    return lambda frequency: density * math.sqrt(1 + corner_hz / frequency)


def flicker_total(corner_hz, density, start=1e4, stop=1e8):
    return math.sqrt(density**2 * ((stop - start) + corner_hz * math.log(stop / start)))


def write_totals(path, total, shares):
    names = ["onoise_total", "inoise_total", *shares]
    values = [total, total / 4, *shares.values()]
    path.write_text(" " + " ".join(names) + "\n " + " ".join(f"{value: .10e}" for value in values) + " \n")


def noise_data(folder, spectra=(white(80e-9), white(110e-9)), totals=None, vcm=(0.6, 0.6), idd_a=(1.1e-3, 1.1e-3), frequencies=FREQUENCIES):
    for index, gain in enumerate(("g4", "g13")):
        write_point(folder / f"noise_{gain}_op.txt", POINT, (vcm[index], 1.2, idd_a[index]))
        write_rows(folder / f"noise_{gain}_spectrum.txt", ["frequency", "onoise_spectrum"], [[f, spectra[index](f)] for f in frequencies])
        if totals is None:
            total = math.sqrt(POST.power_law_integral([(f, spectra[index](f)) for f in frequencies]))
        else:
            total = totals[index]
        write_totals(folder / f"noise_{gain}_total.txt", total, {DEVICE: total / 2, DEVICE + ".id": total / 3})
    return folder


def test_white_noise(tmp_path):
    code, figures, messages = run_post(NOISE_POST, noise_data(tmp_path, totals=(80e-9 * math.sqrt(1e8 - 1e4), 110e-9 * math.sqrt(1e8 - 1e4))))
    assert code == 0, messages
    assert figures["vn_out_uvrms"] == pytest.approx([80e-3 * math.sqrt(1e8 - 1e4), 110e-3 * math.sqrt(1e8 - 1e4)], rel=1e-6)
    assert figures["vn_1mhz_nv"] == pytest.approx([80, 110], rel=1e-6)


def test_integral_of_flicker_and_white_noise():
    # a 1/f corner at 300 kHz, as the block's spectrum has near 10 kHz, against the sum worked by hand
    spectrum = [(f, flicker(3e5, 100e-9)(f)) for f in FREQUENCIES]
    assert math.sqrt(POST.power_law_integral(spectrum)) == pytest.approx(flicker_total(3e5, 100e-9), rel=1e-3)


def test_spot_between_points(tmp_path):
    frequencies = [1e4 * 10 ** ((step + 0.5) / 20) for step in range(80)]
    frequencies = [1e4] + frequencies[:-1] + [1e8]
    code, figures, messages = run_post(NOISE_POST, noise_data(tmp_path, spectra=(flicker(3e5, 100e-9), white(1e-7)), frequencies=frequencies))
    assert code == 0, messages
    assert figures["vn_1mhz_nv"][0] == pytest.approx(1e9 * flicker(3e5, 100e-9)(1e6), rel=1e-3)


@pytest.mark.parametrize("sign", [+1, -1], ids=["past", "inside"])
def test_total_just_past_limit(tmp_path, sign):
    # the row's 1000 uVrms is signoff's to judge; the post prints each side of it as it is
    density = 1000e-6 * (1 + sign * MARGIN) / math.sqrt(1e8 - 1e4)
    code, figures, messages = run_post(NOISE_POST, noise_data(tmp_path, spectra=(white(80e-9), white(density))))
    assert code == 0, messages
    assert figures["vn_out_uvrms"][1] == pytest.approx(1000 * (1 + sign * MARGIN), rel=1e-6)
    assert (figures["vn_out_uvrms"][1] > 1000) == (sign > 0)


@pytest.mark.parametrize("share", [-1e-6, float("nan")], ids=["negative", "nan"])
def test_negative_device_noise_refused(tmp_path, share):
    noise_data(tmp_path)
    total = 110e-9 * math.sqrt(1e8 - 1e4)
    write_totals(tmp_path / "noise_g13_total.txt", total, {DEVICE: total / 2, DEVICE + ".id": share})
    code, figures, messages = run_post(NOISE_POST, tmp_path)
    assert code != 0
    assert len(figures["vn_out_uvrms"]) == 1
    assert f"gain 13.04: no vn_out_uvrms: 1 noise sources read negative or not a number ({DEVICE}.id)" in messages


@pytest.mark.parametrize("ratio, refused", [(1 + 0.5 * POST.AGREEMENT, False), (1 + 2 * POST.AGREEMENT, True), (1 - 2 * POST.AGREEMENT, True)], ids=["close", "high", "low"])
def test_total_against_spectrum(tmp_path, ratio, refused):
    total = 80e-9 * math.sqrt(1e8 - 1e4)
    code, figures, messages = run_post(NOISE_POST, noise_data(tmp_path, totals=(ratio * total, 110e-9 * math.sqrt(1e8 - 1e4))))
    if refused:
        assert code != 0
        assert len(figures["vn_out_uvrms"]) == 1
        assert "gain 4: no vn_out_uvrms: the spectrum integrates to" in messages
    else:
        assert code == 0, messages
        assert figures["vn_out_uvrms"][0] == pytest.approx(1e6 * ratio * total)


@pytest.mark.parametrize("frequencies", [FREQUENCIES[:-1], FREQUENCIES[1:]], ids=["stops_early", "starts_late"])
def test_short_spectrum_refused(tmp_path, frequencies):
    noise_data(tmp_path)
    write_rows(tmp_path / "noise_g4_spectrum.txt", ["frequency", "onoise_spectrum"], [[f, 80e-9] for f in frequencies])
    code, figures, messages = run_post(NOISE_POST, tmp_path)
    assert code != 0 and figures == {}
    assert "noise_g4_spectrum.txt: the spectrum runs from" in messages


@pytest.mark.parametrize("sign, past", [(+1, False), (-1, False), (+1, True), (-1, True)], ids=["inside_high", "inside_low", "past_high", "past_low"])
def test_working_point_window(tmp_path, sign, past):
    offset_v = sign * working_point.COMMON_MODE_WINDOW_V * (1 + MARGIN if past else 1 - MARGIN)
    code, figures, messages = run_post(NOISE_POST, noise_data(tmp_path, vcm=(0.6 + offset_v, 0.6)))
    if not past:
        assert code == 0, messages
        assert len(figures["vn_out_uvrms"]) == 2
    else:
        assert code != 0
        assert len(figures["vn_out_uvrms"]) == 1
        assert f"gain 4: the output common mode is {0.6 + offset_v:.4f} V" in messages


@pytest.mark.parametrize("sign", [+1, -1], ids=["inside", "past"])
def test_supply_current_floor(tmp_path, sign):
    current_a = working_point.MIN_SUPPLY_CURRENT_A * (1 + sign * MARGIN)
    code, figures, messages = run_post(NOISE_POST, noise_data(tmp_path, idd_a=(1.1e-3, current_a)))
    if sign > 0:
        assert code == 0, messages
    else:
        assert code != 0
        assert len(figures["vn_out_uvrms"]) == 1
        assert f"gain 13.04: the supply current is {1000 * current_a:.4g} mA" in messages


GARBLED_SPECTRA = {
    "empty": "",
    "header_only": " frequency onoise_spectrum\n",
    "text_in_row": " frequency onoise_spectrum\n 1e4 1e-7\n 1e6 abc\n 1e8 1e-7\n",
    "renamed": " frequency inoise_spectrum\n 1e4 1e-7\n 1e8 1e-7\n",
    "falling_frequency": " frequency onoise_spectrum\n 1e4 1e-7\n 1e7 1e-7\n 1e6 1e-7\n 1e8 1e-7\n",
    "zero_density": " frequency onoise_spectrum\n 1e4 1e-7\n 1e6 0\n 1e8 1e-7\n",
    "nan": " frequency onoise_spectrum\n 1e4 1e-7\n 1e6 nan\n 1e8 1e-7\n",
    "truncated": " frequency onoise_spectrum\n 1e4 1e-7\n 1e8 1e-",
}


@pytest.mark.parametrize("text", GARBLED_SPECTRA.values(), ids=GARBLED_SPECTRA.keys())
def test_garbled_spectrum_fails(tmp_path, text):
    noise_data(tmp_path)
    (tmp_path / "noise_g13_spectrum.txt").write_text(text)
    code, figures, messages = run_post(NOISE_POST, tmp_path)
    assert code != 0 and figures == {}
    assert "noise_g13_spectrum.txt" in messages


GARBLED_TOTALS = {
    "empty": "",
    "names_only": " onoise_total inoise_total\n",
    "no_total": " inoise_total onoise_total.r.x1\n 1e-3 1e-3\n",
    "short_row": " onoise_total inoise_total\n 1e-3\n",
    "text": " onoise_total inoise_total\n 1e-3 x\n",
    "truncated": " onoise_total inoise_total\n 1e-3 1e-3",
}


@pytest.mark.parametrize("text", GARBLED_TOTALS.values(), ids=GARBLED_TOTALS.keys())
def test_garbled_totals_fail(tmp_path, text):
    noise_data(tmp_path)
    (tmp_path / "noise_g4_total.txt").write_text(text)
    code, figures, messages = run_post(NOISE_POST, tmp_path)
    assert code != 0 and figures == {}
    assert "noise_g4_total.txt" in messages


@pytest.mark.parametrize("name", ["noise_g4_op.txt", "noise_g13_spectrum.txt", "noise_g4_total.txt"])
def test_missing_file_fails(tmp_path, name):
    noise_data(tmp_path)
    (tmp_path / name).unlink()
    code, figures, messages = run_post(NOISE_POST, tmp_path)
    assert code != 0 and figures == {}
    assert name in messages


def test_no_run_folder_fails():
    code, figures, messages = run_post(NOISE_POST, None)
    assert code != 0 and figures == {}
    assert "SIGNOFF_DIR" in messages


# the deck on stand-ins and on the driver's own cells

BOLTZMANN = 1.380649e-23
NETWORK_CELLS = [ROOT / "cells" / "feedback_array.spice", ROOT / "cells" / "gain_network.spice"]
# gain 13.04 at tt; the two noise runs step 10 kHz from 10 kHz, so they share every point to 0.95 MHz
SPOT_DECK = [
    ".control",
    "let supply = @vvdd[dc]",
    "alter vgain dc = supply",
    "op",
    "noise v(outp,outn) vinp lin 95 10k 0.95meg",
    "let below_uvrms = 1e6 * onoise_total",
    "print below_uvrms",
    "noise v(outp,outn) vinp lin 105 10k 1.05meg",
    "let above_uvrms = 1e6 * onoise_total",
    "print above_uvrms",
    ".endc",
]


@pytest.fixture(scope="module")
def tt():
    return kit.find_corner(kit.corners_from_limits(ROOT / "signoff" / "line_driver.limits.toml"), "tt")


def network_density(rf_ohm, rin_ohm, temp_c):
    """Differential output noise density of an inverting stage per side, with an ideal amplifier.

    Rin's noise reaches the output with the gain Rf/Rin and Rf's with unity, on each side.
    """
    four_kt = 4 * BOLTZMANN * (temp_c + 273.15)
    per_side = four_kt * rin_ohm * (rf_ohm / rin_ohm) ** 2 + four_kt * rf_ohm
    return math.sqrt(2 * per_side)


@pytest.mark.ngspice
def test_network_alone_against_hand(tt, cases, tmp_path):
    # 500 Ohm units as sized: Rin of 4, Rf4 of 16 and Rf13 of 54 units
    units = sizes.load(ROOT / "design" / "sizes.json")["feedback_array"]["units"]
    unit_ohm = 500.0
    figures = benches.run("noise", tt, tmp_path / "noise", cells=NETWORK_CELLS + [cases / "noise_ideal_amplifier.spice"])
    for index, name in enumerate(("rf4", "rf13")):
        density = network_density(units[name] * unit_ohm, units["rin"] * unit_ohm, tt.temp)
        print(f"{name}: hand {1e9 * density:.2f} nV/sqrt(Hz), bench {figures['vn_1mhz_nv'][index]:.2f}; "
              f"hand {1e6 * density * math.sqrt(1e8 - 1e4):.1f} uVrms, bench {figures['vn_out_uvrms'][index]:.1f}")
        # the feedback switch in series with Rf adds about 1 percent in gain 4
        assert figures["vn_1mhz_nv"][index] == pytest.approx(1e9 * density, rel=0.02)
        assert figures["vn_out_uvrms"][index] == pytest.approx(1e6 * density * math.sqrt(1e8 - 1e4), rel=0.02)


@pytest.mark.ngspice
def test_spot_noise_against_derivative_of_integral(tt, tmp_path):
    figures = benches.run("noise", tt, tmp_path / "noise")
    _, circuit, _ = evaluate.split_deck(ROOT / "benches" / "noise.sp")
    includes = [f".include {cell}" for cell in benches.CELLS]
    text = spice.deck("noise either side of 1 MHz", kit.Kit().header(tt), includes + circuit + SPOT_DECK, temp=tt.temp, vdd=tt.vdd)
    result = spice.run(text, tmp_path / "spot", name="spot", expected=("below_uvrms", "above_uvrms"))
    below, above = result.one("below_uvrms") * 1e-6, result.one("above_uvrms") * 1e-6
    derivative_nv = 1e9 * math.sqrt((above**2 - below**2) / 1e5)
    print(f"gain 13.04 at tt: spectrum {figures['vn_1mhz_nv'][1]:.3f} nV/sqrt(Hz), derivative {derivative_nv:.3f}")
    assert derivative_nv == pytest.approx(figures["vn_1mhz_nv"][1], rel=0.01)
