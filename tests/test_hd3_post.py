import math
from pathlib import Path

import pytest

from posts import run_post

ROOT = Path(__file__).resolve().parent.parent
HD3_POST = ROOT / "benches" / "hd3_post.py"

PERIOD_S = 200e-9
STEP_S = 0.5e-9


def sine_with_third(amplitude_v, hd3_dbc, phase_deg=30.0):
    third = amplitude_v * 10 ** (hd3_dbc / 20)
    omega = 2 * math.pi / PERIOD_S

    def wave(time):
        return amplitude_v * math.sin(omega * time) + third * math.sin(3 * omega * time + math.radians(phase_deg))

    return wave


def write_record(path, wave, periods=5, step=STEP_S, start=4e-6, span=None):
    """A record as linearize and wrdata write it: the last point lies one record after the first."""
    span = periods * PERIOD_S if span is None else span
    count = round(span / step)
    lines = [" time              vout             "]
    for n in range(count + 1):
        time = start + n * step
        lines.append(f" {time:.10e} {wave(time): .10e} ")
    path.write_text("\n".join(lines) + "\n")


def write_point(path, names, values):
    lines = [" vdd " + " ".join(names), " 1.2000000000e+00 " + " ".join(f"{value: .10e}" for value in values)]
    path.write_text("\n".join(lines) + "\n")


def hd3_data(folder, wave, vcm=0.6, idd_a=1.1e-3, **record):
    write_point(folder / "hd3_op.txt", ("vcm_out_v", "supply_v", "idd_a"), (vcm, 1.2, idd_a))
    write_record(folder / "hd3_tran.txt", wave, **record)
    return folder


# figures of known records

@pytest.mark.parametrize("hd3_dbc", [-45.0, -65.0])
def test_known_third_harmonic(tmp_path, hd3_dbc):
    code, figures, messages = run_post(HD3_POST, hd3_data(tmp_path, sine_with_third(0.3, hd3_dbc)))
    assert code == 0, messages
    assert figures["hd3_dbc"] == [pytest.approx(hd3_dbc, abs=1e-3)]
    assert figures["vout_vpp"] == [pytest.approx(0.6, rel=1e-5)]


def test_second_and_fifth_harmonics_stay_out(tmp_path):
    omega = 2 * math.pi / PERIOD_S
    base = sine_with_third(0.3, -60.0)

    def wave(time):
        return base(time) + 0.01 * math.sin(2 * omega * time) + 0.01 * math.cos(5 * omega * time) + 0.05

    code, figures, messages = run_post(HD3_POST, hd3_data(tmp_path, wave))
    assert code == 0, messages
    assert figures["hd3_dbc"] == [pytest.approx(-60.0, abs=1e-3)]


@pytest.mark.parametrize("periods", [1, 3, 20])
def test_any_whole_number_of_periods(tmp_path, periods):
    code, figures, messages = run_post(HD3_POST, hd3_data(tmp_path, sine_with_third(0.3, -50.0), periods=periods))
    assert code == 0, messages
    assert figures["hd3_dbc"] == [pytest.approx(-50.0, abs=1e-3)]


# the level of the fundamental

@pytest.mark.parametrize("level_db, passes", [(-0.19, True), (-0.21, False), (0.19, True), (0.21, False)])
def test_level_window_edges(tmp_path, level_db, passes):
    amplitude = 0.3 * 10 ** (level_db / 20)
    code, figures, messages = run_post(HD3_POST, hd3_data(tmp_path, sine_with_third(amplitude, -50.0)))
    assert figures["vout_vpp"] == [pytest.approx(2 * amplitude, rel=1e-5)]
    if passes:
        assert code == 0, messages
        assert figures["hd3_dbc"] == [pytest.approx(-50.0, abs=1e-3)]
    else:
        assert code != 0
        assert "hd3_dbc" not in figures
        assert ("under 0.6 Vpp" if level_db < 0 else "over 0.6 Vpp") in messages


def test_clipped_output_refused(tmp_path):
    # a sine of 0.3 V peak clipped at 0.24 V loses about 0.9 dB of its fundamental
    wave = sine_with_third(0.3, -200.0)
    code, figures, messages = run_post(HD3_POST, hd3_data(tmp_path, lambda time: max(-0.24, min(0.24, wave(time)))))
    assert code != 0
    assert "hd3_dbc" not in figures
    assert "clipped or compressed" in messages


@pytest.mark.parametrize("amplitude", [0.0, 1e-4])
def test_absent_fundamental_refused(tmp_path, amplitude):
    omega = 2 * math.pi / PERIOD_S

    def wave(time):
        return amplitude * math.sin(omega * time) + 1e-5 * math.sin(3 * omega * time)

    code, figures, messages = run_post(HD3_POST, hd3_data(tmp_path, wave))
    assert code != 0
    assert "hd3_dbc" not in figures
    assert "no fundamental" in messages or "no signal" in messages


def test_pure_sine_without_third_refused(tmp_path):
    code, figures, messages = run_post(HD3_POST, hd3_data(tmp_path, sine_with_third(0.3, -300.0)))
    assert code != 0
    assert figures["vout_vpp"] == [pytest.approx(0.6, rel=1e-5)]
    assert "hd3_dbc" not in figures
    assert "no distortion" in messages


# the record

@pytest.mark.parametrize("span_periods", [4.5, 5.01, 0.5])
def test_record_of_no_whole_number_of_periods_refused(tmp_path, span_periods):
    folder = hd3_data(tmp_path, sine_with_third(0.3, -50.0), span=span_periods * PERIOD_S)
    code, figures, messages = run_post(HD3_POST, folder)
    assert code != 0
    assert figures == {}
    assert "not a whole number" in messages


def test_record_off_uniform_grid_refused(tmp_path):
    folder = hd3_data(tmp_path, sine_with_third(0.3, -50.0))
    path = folder / "hd3_tran.txt"
    lines = path.read_text().splitlines()
    time, value = lines[100].split()
    lines[100] = f" {float(time) + 0.2 * STEP_S:.10e} {value} "
    path.write_text("\n".join(lines) + "\n")
    code, figures, messages = run_post(HD3_POST, folder)
    assert code != 0
    assert "off the uniform grid" in messages


def test_too_few_samples_a_period_refused(tmp_path):
    folder = hd3_data(tmp_path, sine_with_third(0.3, -50.0), step=PERIOD_S / 20)
    code, figures, messages = run_post(HD3_POST, folder)
    assert code != 0
    assert "samples a period" in messages


@pytest.mark.parametrize("name", ["hd3_tran.txt", "hd3_op.txt"])
def test_missing_file_refused(tmp_path, name):
    folder = hd3_data(tmp_path, sine_with_third(0.3, -50.0))
    (folder / name).unlink()
    code, figures, messages = run_post(HD3_POST, folder)
    assert code != 0
    assert figures == {}
    assert name in messages and "cannot read" in messages


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        (" time vout\n", "no data"),
        (" time vout\n 4e-6 0.1\n 4.0005e-6 nonsense\n", "not a row of numbers"),
        (" time vout vout\n 4e-6 0.1 0.2\n", "columns"),
        (" frequency vout\n 4e-6 0.1\n 4.0005e-6 0.1\n 4.001e-6 0.1\n", "columns"),
    ],
)
def test_garbled_record_refused(tmp_path, text, message):
    folder = hd3_data(tmp_path, sine_with_third(0.3, -50.0))
    (folder / "hd3_tran.txt").write_text(text)
    code, figures, messages = run_post(HD3_POST, folder)
    assert code != 0
    assert figures == {}
    assert message in messages


def test_record_cut_short_refused(tmp_path):
    folder = hd3_data(tmp_path, sine_with_third(0.3, -50.0))
    path = folder / "hd3_tran.txt"
    path.write_text(path.read_text()[:-30])
    code, figures, messages = run_post(HD3_POST, folder)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("vcm, idd_a, message", [(0.71, 1.1e-3, "from VDD/2"), (0.6, 0.06e-3, "supply current")])
def test_block_off_its_working_point_refused(tmp_path, vcm, idd_a, message):
    folder = hd3_data(tmp_path, sine_with_third(0.3, -50.0), vcm=vcm, idd_a=idd_a)
    code, figures, messages = run_post(HD3_POST, folder)
    assert code != 0
    assert "hd3_dbc" not in figures
    assert message in messages

