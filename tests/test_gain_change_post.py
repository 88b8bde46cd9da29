import math
from pathlib import Path

import pytest

from posts import post_script, run_post

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "gain_change_post.py"
SCRIPT = post_script(POST)
STEP_S = 2e-9
FREQUENCY_HZ = 1e6
PEAK_V = {"g4": 0.3 * 4 / 13.04, "g13": 0.3}
VCM_V = 0.612
POINT = {"vcm_out_v": VCM_V, "supply_v": 1.2, "idd_a": 1.02e-3}


def one_step_late(values, expected_s):
    """The post reads the first point inside, so a settling time may err late by one step."""
    return len(values) == len(expected_s) and all(
        -1e-9 <= value - 1e6 * expected <= 1e6 * STEP_S + 1e-9 for value, expected in zip(values, expected_s)
    )


def sine(gain):
    return lambda time: PEAK_V[gain] * math.sin(2 * math.pi * FREQUENCY_HZ * time)


def held(gain):
    return lambda time: (VCM_V, sine(gain)(time))


def changed(dip_v=(0.0, 0.0), settle_s=(20e-9, 20e-9), error=(0.05, 0.05)):
    """A changed run: at each change the common mode dips by dip_v for 10 ns and the output differs
    from the new gain's sine by error (V) until settle_s after the change."""

    def record(time):
        if time < SCRIPT.CHANGES_S[0]:
            return VCM_V, sine("g4")(time)
        index = 0 if time < SCRIPT.CHANGES_S[1] else 1
        since = time - SCRIPT.CHANGES_S[index]
        gain = SCRIPT.NEW_GAIN[index]
        vcm = VCM_V - (dip_v[index] if since < 10e-9 else 0.0)
        vdiff = sine(gain)(time) + (error[index] if since < settle_s[index] else 0.0)
        return vcm, vdiff

    return record


def write_record(path, record, stop_s=9e-6, step_s=STEP_S):
    lines = [" time vcm_v vdiff_v"]
    for index in range(round(stop_s / step_s) + 1):
        time = index * step_s
        vcm, vdiff = record(time)
        lines.append(f" {time:.10e} {vcm: .10e} {vdiff: .10e}")
    path.write_text("\n".join(lines) + "\n")


def write_point(path, point):
    names = ("vcm_out_v", "supply_v", "idd_a")
    path.write_text(" v " + " ".join(names) + "\n 1.0 " + " ".join(f"{point[name]: .10e}" for name in names) + "\n")


def gain_change_data(folder, record=None, points=(POINT, POINT), held_g13=None):
    write_record(folder / "gain_change_changed.txt", record or changed())
    write_record(folder / "gain_change_g4.txt", held("g4"))
    write_record(folder / "gain_change_g13.txt", held_g13 or held("g13"))
    for gain, point in zip(("g4", "g13"), points):
        write_point(folder / f"gain_change_{gain}_op.txt", point)
    return folder


# excursion and settling

def test_figures_of_each_change(tmp_path):
    record = changed(dip_v=(0.08, 0.03), settle_s=(300e-9, 100e-9))
    code, figures, messages = run_post(POST, gain_change_data(tmp_path, record))
    assert code == 0, messages
    assert figures["cm_excursion_mv"] == pytest.approx([80.0, 30.0], abs=1e-6)
    assert one_step_late(figures["settle_us"], [300e-9, 100e-9]), figures["settle_us"]
    assert figures["vout_vpp"] == pytest.approx([0.6], rel=1e-4)


@pytest.mark.parametrize("dips, settles", [((0.03, 0.08), (100e-9, 300e-9)), ((0.08, 0.03), (300e-9, 100e-9))], ids=["second_larger", "first_larger"])
def test_each_change_keeps_its_own_figures(tmp_path, dips, settles):
    code, figures, messages = run_post(POST, gain_change_data(tmp_path, changed(dip_v=dips, settle_s=settles)))
    assert code == 0, messages
    assert figures["cm_excursion_mv"] == pytest.approx([1000 * dip for dip in dips], abs=1e-6)
    assert one_step_late(figures["settle_us"], settles), figures["settle_us"]


@pytest.mark.parametrize("index, past", [(0, False), (0, True), (1, False), (1, True)], ids=["g13_inside", "g13_past", "g4_inside", "g4_past"])
def test_settling_band_edge(tmp_path, index, past):
    # an error held for the whole window, just inside or past 2 percent of the new gain's peak
    gain = SCRIPT.NEW_GAIN[index]
    share = 1.02 if past else 0.98
    error = [0.0, 0.0]
    error[index] = share * SCRIPT.SETTLE_BAND * PEAK_V[gain]
    settle = [20e-9, 20e-9]
    settle[index] = 1.0
    code, figures, messages = run_post(POST, gain_change_data(tmp_path, changed(settle_s=settle, error=error)))
    if past:
        assert code != 0
        assert len(figures["settle_us"]) == 1
        assert f"change to {SCRIPT.GAINS[gain]}: the output never settles" in messages
    else:
        assert code == 0, messages
        assert figures["settle_us"] == pytest.approx([0.0, 0.0], abs=1e-9)


def test_never_settles(tmp_path):
    record = changed(settle_s=(1.0, 1.0), error=(0.05, 0.05))
    code, figures, messages = run_post(POST, gain_change_data(tmp_path, record))
    assert code != 0
    assert "settle_us" not in figures
    assert "change to gain 13.04: the output never settles" in messages
    assert "change to gain 4: the output never settles" in messages


def test_excursion_against_the_held_run(tmp_path):
    # a common mode that moves with the signal in both runs is no excursion
    def ripple(time):
        return 0.01 * math.sin(4 * math.pi * FREQUENCY_HZ * time)

    def record(time):
        vcm, vdiff = changed()(time)
        return vcm + ripple(time), vdiff

    gain_change_data(tmp_path, record)
    for gain in ("g4", "g13"):
        write_record(tmp_path / f"gain_change_{gain}.txt", lambda time, gain=gain: (VCM_V + ripple(time), sine(gain)(time)))
    code, figures, messages = run_post(POST, tmp_path)
    assert code == 0, messages
    assert figures["cm_excursion_mv"] == pytest.approx([0.0, 0.0], abs=1e-3)


# refusals

@pytest.mark.parametrize("gain, change", [("g4", {"idd_a": 0.2e-3}), ("g13", {"vcm_out_v": 0.45})], ids=["g4_bias_off", "g13_common_mode_off"])
def test_working_point_refused(tmp_path, gain, change):
    points = [POINT, POINT]
    points[0 if gain == "g4" else 1] = dict(POINT, **change)
    code, figures, messages = run_post(POST, gain_change_data(tmp_path, points=points))
    assert code != 0 and figures == {}
    assert "not at its working point" in messages


@pytest.mark.parametrize("share, refused", [(10 ** (0.45 / 20), False), (10 ** (0.55 / 20), True), (10 ** (-0.55 / 20), True)], ids=["inside", "high", "low"])
def test_drive_level(tmp_path, share, refused):
    code, figures, messages = run_post(POST, gain_change_data(tmp_path, held_g13=lambda time: (VCM_V, share * sine("g13")(time))))
    if refused:
        assert code != 0 and figures == {}
        assert "so the drive is wrong" in messages
    else:
        assert code == 0, messages


GARBLED = {
    "empty": "",
    "header_only": " time vcm_v vdiff_v\n",
    "text_in_row": " time vcm_v vdiff_v\n 0 0.6 0\n 5e-6 0.6 abc\n 9e-6 0.6 0\n",
    "short_row": " time vcm_v vdiff_v\n 0 0.6 0\n 5e-6 0.6\n 9e-6 0.6 0\n",
    "renamed": " time vcm vdiff_v\n 0 0.6 0\n 9e-6 0.6 0\n",
    "ends_early": " time vcm_v vdiff_v\n 0 0.6 0\n 8e-6 0.6 0\n",
    "falling_time": " time vcm_v vdiff_v\n 0 0.6 0\n 5e-6 0.6 0\n 4e-6 0.6 0\n 9e-6 0.6 0\n",
    "truncated": " time vcm_v vdiff_v\n 0 0.6 0\n 9e-6 0.6 0.",
}


@pytest.mark.parametrize("name", ["gain_change_changed.txt", "gain_change_g13.txt"])
@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_record_fails(tmp_path, name, text):
    gain_change_data(tmp_path)
    (tmp_path / name).write_text(text)
    code, figures, messages = run_post(POST, tmp_path)
    assert code != 0 and figures == {}
    assert name in messages


@pytest.mark.parametrize("name", ["gain_change_g4_op.txt", "gain_change_g4.txt"])
def test_missing_file_fails(tmp_path, name):
    gain_change_data(tmp_path)
    (tmp_path / name).unlink()
    code, figures, messages = run_post(POST, tmp_path)
    assert code != 0 and figures == {}
    assert name in messages
