import copy
import json

import pytest

from geometrysizer import sizes
from geometrysizer.__main__ import main


def first_cut(cases):
    return json.loads((cases / "sizes_first_cut.json").read_text())


def write(tmp_path, data):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    return path


def changed(data, key_path, value):
    data = copy.deepcopy(data)
    where = data
    *parents, last = key_path.split(".")
    for key in parents:
        where = where[key]
    if value is DELETE:
        del where[last]
    else:
        where[last] = value
    return data


DELETE = object()


def test_first_cut_reads(cases):
    data = sizes.load(cases / "sizes_first_cut.json")
    assert sizes.fingers(data["input_pairs"], "w_g13_um") == 20


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="cannot read"):
        sizes.load(tmp_path / "absent.json")


def test_truncated_file_fails(cases):
    with pytest.raises(sizes.SizesError, match="not valid JSON"):
        sizes.load(cases / "sizes_truncated.json")


def test_missing_section_fails(cases):
    with pytest.raises(sizes.SizesError, match="feedback_array is missing"):
        sizes.load(cases / "sizes_no_array.json")


@pytest.mark.parametrize(
    "key_path, value, message",
    [
        ("input_pairs.l_um", 0.499, "below 0.5"),
        ("input_pairs.l_um", 0.901, "above 0.9"),
        ("input_pairs.finger_w_um", 0.419, "below 0.42"),
        ("input_pairs.finger_w_um", 20.001, "above 20"),
        ("input_pairs.w_g4_um", 25.0, "positive even count"),
        ("input_pairs.w_g4_um", 21.0, "not a whole number"),
        ("input_pairs.rows", 3, "positive even count"),
        ("input_pairs.rows", 10, "equal rows"),
        ("input_pairs.rows", 16, "even count"),
        ("input_pairs.model", "nokit_nfet", "expected sky130_fd_pr__nfet_03v3_nvt"),
        ("input_pairs.l_um", "0.9", "not a finite number"),
        ("input_pairs.l_um", True, "not a finite number"),
        ("input_pairs.l_um", float("nan"), "not a finite number"),
        ("input_pairs.w_g13_um", DELETE, "w_g13_um is missing"),
        ("feedback_array.unit_w_um", 1.42, "1.41 um wide"),
        ("feedback_array.unit_l_um", 0.509, "below 0.51"),
        ("feedback_array.unit_l_um", 50.001, "above 50"),
        ("feedback_array.units.rin", 3, "positive even count"),
        ("feedback_array.units.sense", 0, "below 1"),
        ("feedback_array.units.trim", 2, "unknown entries trim"),
        ("feedback_array.rows", 6, "equal rows"),
        ("feedback_array.rows", 16, "equal rows"),
        ("feedback_array.units", [2, 8], "units is missing or is not an object"),
    ],
)
def test_value_past_limit_fails(cases, tmp_path, key_path, value, message):
    path = write(tmp_path, changed(first_cut(cases), key_path, value))
    with pytest.raises(sizes.SizesError, match=message):
        sizes.load(path)


@pytest.mark.parametrize(
    "key_path, value",
    [
        ("input_pairs.l_um", 0.5),
        ("input_pairs.l_um", 0.9),
        ("input_pairs.finger_w_um", 10.0),
        ("feedback_array.unit_l_um", 0.51),
        ("feedback_array.unit_l_um", 50.0),
        ("feedback_array.rows", 8),
    ],
)
def test_value_at_limit_reads(cases, tmp_path, key_path, value):
    sizes.load(write(tmp_path, changed(first_cut(cases), key_path, value)))


def test_command_reports_bad_file(cases, capsys):
    assert main(["check-sizes", "--sizes", str(cases / "sizes_truncated.json")]) == 2
    assert "not valid JSON" in capsys.readouterr().err


# the driver's amp and network tables

@pytest.mark.parametrize(
    "case, message",
    [
        ("no_amp", r"section amp is missing"),
        ("missing_device", r"amp\.devices has no entry for cm_tail$"),
        ("unknown_device", r"amp\.devices has unknown entries cm_spare$"),
        ("lvt_narrow", r"amp\.devices\.tail_p\.w_um = 0\.41 is below 0\.42"),
        ("native_short", r"amp\.devices\.cm_sense\.l_um = 0\.49 is below 0\.5"),
        ("native_long", r"amp\.devices\.cm_ref\.l_um = 0\.91 is above 0\.9"),
        ("native_wide", r"network\.devices\.switch4_p\.w_um = 100\.5 is above 100"),
        ("m_zero", r"amp\.devices\.sink_p\.m = 0 is not a whole number of at least 1"),
        ("m_fraction", r"amp\.devices\.steer_n\.m = 1\.5 is not a whole number of at least 1"),
        ("series_zero", r"amp\.resistors\.deg13\.series = 0 is not a whole number of at least 1"),
        ("mim_wide", r"amp\.capacitors\.cab_p\.w_um = 40\.5 is above 40"),
        ("tail_other", r"amp\.tail = 'other', expected one of split, common"),
    ],
)
def test_driver_case_fails(cases, case, message):
    path = cases / f"sizes_driver_{case}.json"
    with pytest.raises(sizes.SizesError, match=message) as error:
        sizes.load(path)
    assert str(error.value).startswith(f"{path}: ")


@pytest.mark.parametrize("case", ["common_tail", "native_250um"])
def test_driver_case_reads(cases, case):
    sizes.load(cases / f"sizes_driver_{case}.json")


@pytest.mark.parametrize(
    "key_path, value, message",
    [
        ("amp.devices.nout_p.w_um", 500.1, r"amp\.devices\.nout_p\.w_um = 500\.1 is above 500"),
        ("amp.devices.start_pull.l_um", 0.34, r"amp\.devices\.start_pull\.l_um = 0\.34 is below 0\.35"),
        ("amp.devices.start_pull.l_um", 50.1, r"amp\.devices\.start_pull\.l_um = 50\.1 is above 50"),
        ("network.devices.switch13_n.w_um", 0.41, r"network\.devices\.switch13_n\.w_um = 0\.41 is below 0\.42"),
        ("amp.resistors.rz_p.l_um", 0.5, r"amp\.resistors\.rz_p\.l_um = 0\.5 is below 0\.51"),
        ("amp.resistors.rab_n.l_um", 500.1, r"amp\.resistors\.rab_n\.l_um = 500\.1 is above 500"),
        ("amp.capacitors.cc_n.l_um", 1.99, r"amp\.capacitors\.cc_n\.l_um = 1\.99 is below 2"),
        ("amp.capacitors.ref_cap.l_um", 40.1, r"amp\.capacitors\.ref_cap\.l_um = 40\.1 is above 40"),
        ("network.capacitors.sense_cap_p.w_um", 40.1, r"network\.capacitors\.sense_cap_p\.w_um = 40\.1 is above 40"),
        ("amp.devices.cm_out.m", 2.0, r"amp\.devices\.cm_out\.m = 2\.0 is not a whole number"),
        ("amp.devices.cm_out.m", True, r"amp\.devices\.cm_out\.m = True is not a whole number"),
        ("amp.devices.cm_out.m", DELETE, r"amp\.devices\.cm_out\.m = None is not a whole number"),
        ("amp.devices.cm_out.w_um", "2", r"amp\.devices\.cm_out\.w_um = '2' is not a finite number"),
        ("amp.devices.cm_out.l_um", DELETE, r"amp\.devices\.cm_out\.l_um is missing"),
        ("amp.devices.cm_out", [2.0, 1.0, 2], r"amp\.devices\.cm_out is not an object"),
        ("amp.resistors.ref_top.series", -1, r"amp\.resistors\.ref_top\.series = -1 is not a whole number"),
        ("amp.resistors", DELETE, r"amp\.resistors is missing or is not an object"),
        ("network", DELETE, r"section network is missing"),
        ("network.devices.switch13_p", DELETE, r"network\.devices has no entry for switch13_p$"),
        ("network.capacitors.sense_cap_q", {"w_um": 6.9, "l_um": 6.9}, r"network\.capacitors has unknown entries sense_cap_q$"),
        ("amp.tail", DELETE, r"amp\.tail = None, expected one of split, common"),
        # a split arrangement with the common tails' names misses its own
        ("amp.tail", "common", r"amp\.devices has no entry for pass13, pass4, tail$"),
    ],
)
def test_driver_value_fails(cases, tmp_path, key_path, value, message):
    path = write(tmp_path, changed(first_cut(cases), key_path, value))
    with pytest.raises(sizes.SizesError, match=message):
        sizes.load(path)


@pytest.mark.parametrize(
    "key_path, value",
    [
        ("amp.devices.tail_p.w_um", 0.42),
        ("amp.devices.nout_p.w_um", 500.0),
        ("amp.devices.start_pull.l_um", 0.35),
        ("amp.devices.start_pull.l_um", 50.0),
        ("amp.devices.cm_sense.l_um", 0.5),
        ("amp.devices.cm_ref.l_um", 0.9),
        ("network.devices.switch4_p.w_um", 100.0),
        ("network.devices.switch13_n.w_um", 0.42),
        ("amp.devices.sink_p.m", 1),
        ("amp.resistors.deg13.series", 1),
        ("amp.resistors.rz_p.l_um", 0.51),
        ("amp.resistors.rab_n.l_um", 500.0),
        ("amp.capacitors.cab_p.w_um", 40.0),
        ("amp.capacitors.cc_n.l_um", 2.0),
    ],
)
def test_driver_value_at_limit_reads(cases, tmp_path, key_path, value):
    sizes.load(write(tmp_path, changed(first_cut(cases), key_path, value)))


@pytest.mark.parametrize(
    "key_path, value, message",
    [
        ("amp.devices.fold_p.nf", 2, r"amp\.devices\.fold_p has unknown keys nf"),
        ("amp.resistors.deg4.w_um", 1.41, r"amp\.resistors\.deg4 has unknown keys w_um"),
        ("network.resistors", {}, r"network has unknown tables resistors"),
    ],
    ids=["device_key", "resistor_key", "network_table"],
)
def test_driver_unknown_key_refused(cases, tmp_path, key_path, value, message):
    with pytest.raises(sizes.SizesError, match=message):
        sizes.load(write(tmp_path, changed(first_cut(cases), key_path, value)))
