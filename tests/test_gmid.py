import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from geometrysizer import gmid, kit, spice
from geometrysizer.__main__ import main

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "line_driver.limits.toml"
FIXTURE = "gmid_nfet_01v8_lvt_tt.npz"
TT = kit.find_corner(kit.corners_from_limits(LIMITS), "tt")
NFET = gmid.DEVICES["nfet_01v8_lvt"]
NATIVE = gmid.DEVICES["nfet_03v3_nvt"]
ID = gmid.QUANTITIES.index("id")
VTH = gmid.QUANTITIES.index("vth")

AXES = {"vsb": (0.0, 0.1, 0.2), "vgs": (0.4, 0.5, 0.6), "vds": (0.3, 0.4, 0.5)}
ORDER = ("vsb", "vgs", "vds")
RISING = (1.0, 2.0, 5.0)
FALLING = (5.0, 2.0, 1.0)
# the second length holds the same profile raised by this much, so a wrong plane shows
PLANE_OFFSET = 10.0

# kit and physical figures for the weak-inversion estimate, in SI units
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
VACUUM_PERMITTIVITY = 8.8541878128e-12
OXIDE_RELATIVE = 3.9
SILICON_RELATIVE = 11.7
INTRINSIC_DENSITY = 1.45e16
# nlowvt_model bin of L 2 to 4 um and W 5 to 7 um in models_fet.spice
TOXE = 4.148e-9
NDEP = 1.7e23


@pytest.fixture(scope="module")
def fixture_table():
    return gmid.load(Path(__file__).resolve().parent / "cases" / FIXTURE)


def synthetic(axis, profile, device=NFET, lengths=(0.5, 4.0)):
    shape = (len(gmid.QUANTITIES), len(lengths), *(len(AXES[name]) for name in ORDER))
    data = np.ones(shape)
    along = [1, 1, 1]
    along[ORDER.index(axis)] = len(profile)
    values = np.reshape(profile, along)
    for plane in range(len(lengths)):
        data[VTH, plane] = values + plane * PLANE_OFFSET
        data[ID, plane] = np.exp(values + plane * PLANE_OFFSET)
    return gmid.Table(device, TT, lengths, *(AXES[name] for name in ORDER), data)


def query(table, length, axis, value):
    point = {name: AXES[name][1] for name in ORDER}
    point[axis] = value
    return table.lookup(length, point["vgs"], point["vds"], point["vsb"])


# grid cells

def test_bracket_picks_the_neighbours():
    axis = np.array(AXES["vgs"])

    (low, low_weight), (high, high_weight) = gmid.bracket(axis, 0.49, "vgs", NFET.name)
    assert (low, high) == (0, 1)
    assert (low_weight, high_weight) == (pytest.approx(0.1), pytest.approx(0.9))

    (low, low_weight), (high, high_weight) = gmid.bracket(axis, 0.51, "vgs", NFET.name)
    assert (low, high) == (1, 2)
    assert (low_weight, high_weight) == (pytest.approx(0.9), pytest.approx(0.1))


@pytest.mark.parametrize("axis", ORDER)
@pytest.mark.parametrize(
    "profile, step, expected",
    [
        (RISING, -0.01, 1.9),
        (RISING, 0.01, 2.3),
        (FALLING, -0.01, 2.3),
        (FALLING, 0.01, 1.9),
    ],
    ids=["rising_below", "rising_above", "falling_below", "falling_above"],
)
def test_lookup_uses_the_cell_on_each_side(axis, profile, step, expected):
    table = synthetic(axis, profile)
    point = query(table, 0.5, axis, AXES[axis][1] + step)

    assert point["vth"] == pytest.approx(expected, rel=1e-9)
    assert math.log(point["id"]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("axis", ORDER)
@pytest.mark.parametrize("profile", [RISING, FALLING], ids=["rising", "falling"])
def test_lookup_on_a_grid_point_returns_it(axis, profile):
    table = synthetic(axis, profile)
    for length, plane in ((0.5, 0), (4.0, 1)):
        for value, stored in zip(AXES[axis], profile):
            point = query(table, length, axis, value)
            assert point["vth"] == pytest.approx(stored + plane * PLANE_OFFSET, rel=1e-12)
            assert math.log(point["id"]) == pytest.approx(stored + plane * PLANE_OFFSET, rel=1e-12)


def test_lookup_on_an_axis_of_one_value():
    data = np.full((len(gmid.QUANTITIES), 1, 1, 2, 2), 2.0)
    table = gmid.Table(NFET, TT, (0.5,), (0.0,), (0.4, 0.5), (0.3, 0.4), data)

    point = table.lookup(0.5, 0.4, 0.3, 0.0)
    assert point["id"] == pytest.approx(2.0)
    assert point["vth"] == pytest.approx(2.0)


# range of a lookup

@pytest.mark.parametrize("name", ORDER)
@pytest.mark.parametrize("end", ["low", "high"])
def test_lookup_past_each_end_fails(fixture_table, name, end):
    axis = getattr(fixture_table, name)
    edge, outward = (axis[0], -1.0) if end == "low" else (axis[-1], 1.0)
    point = {"vsb": 0.0, "vgs": 0.6, "vds": 0.625}

    point[name] = edge + outward * 1e-6
    with pytest.raises(gmid.GmidError, match=f"{name} = .* is outside the table"):
        fixture_table.lookup(4.0, point["vgs"], point["vds"], point["vsb"])

    point[name] = edge - outward * 1e-6
    assert math.isfinite(fixture_table.lookup(4.0, point["vgs"], point["vds"], point["vsb"])["gm_id"])


def test_lookup_of_nan_fails(fixture_table):
    with pytest.raises(gmid.GmidError, match="vgs"):
        fixture_table.lookup(4.0, math.nan, 0.6)


def test_length_not_in_table_fails(fixture_table):
    with pytest.raises(gmid.GmidError, match=r"L = 1 um is not a table length \(0\.5, 4 um\)"):
        fixture_table.lookup(1.0, 0.6, 0.625)


@pytest.mark.parametrize("length", [0.45, 0.95])
def test_native_length_past_the_model_fails(length):
    with pytest.raises(gmid.GmidError, match=f"native L = {length:g} um"):
        gmid.check_native_length(length)
    with pytest.raises(gmid.GmidError, match=f"native L = {length:g} um"):
        NATIVE.instance(0, length)
    with pytest.raises(gmid.GmidError, match=f"native L = {length:g} um"):
        synthetic("vgs", RISING, device=NATIVE, lengths=(0.5, 0.9)).lookup(length, 0.5, 0.4)


@pytest.mark.parametrize("length", [0.5, 0.9])
def test_native_length_inside_the_model_passes(length):
    gmid.check_native_length(length)
    # the kit symbols' junctions of a 10 um finger: 0.29 * 10 um^2 and 2 * (10 + 0.29) um
    assert NATIVE.instance(0, length) == [f"xm0 d g 0 b {NATIVE.model} w=10 l={length:g} ad=2.9 as=2.9 pd=20.58 ps=20.58"]


# stored tables

def stored(cases):
    with np.load(cases / FIXTURE) as table:
        arrays = {key: table[key] for key in table.files}
    return arrays, json.loads(str(arrays.pop("meta")))


def write(path, arrays, meta):
    np.savez(path, meta=np.array(json.dumps(meta)), **arrays)


def spoil_quantities(arrays, meta):
    meta["quantities"] = meta["quantities"][:-1]


def spoil_current(arrays, meta):
    arrays["data"][ID, 1, 0, 0, 0] = 0.0


def spoil_corner(arrays, meta):
    del meta["corner"]


def spoil_axis(arrays, meta):
    arrays["vgs"] = arrays["vgs"][::-1].copy()


def spoil_width(arrays, meta):
    meta["w_um"] = 2 * meta["w_um"]


@pytest.mark.parametrize(
    "spoil, message",
    [
        pytest.param(spoil_quantities, r"gmid_spoiled\.npz: the table holds", id="quantities"),
        pytest.param(spoil_current, "drain current of zero", id="zero_current"),
        pytest.param(spoil_corner, None, id="no_corner"),
        pytest.param(spoil_axis, None, id="reversed_vgs"),
        pytest.param(spoil_width, None, id="other_width"),
    ],
)
def test_load_refuses_a_bad_table(cases, tmp_path, spoil, message):
    arrays, meta = stored(cases)
    spoil(arrays, meta)
    path = tmp_path / "gmid_spoiled.npz"
    write(path, arrays, meta)

    with pytest.raises(gmid.GmidError, match=message):
        gmid.load(path)


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(gmid.GmidError, match="gmid_absent.npz"):
        gmid.load(tmp_path / "gmid_absent.npz")


def test_load_refuses_random_bytes(tmp_path):
    path = tmp_path / "gmid_random.npz"
    path.write_bytes(np.random.default_rng(7).bytes(4096))

    with pytest.raises(gmid.GmidError, match="gmid_random.npz"):
        gmid.load(path)


def test_load_refuses_a_truncated_file(cases, tmp_path):
    text = (cases / FIXTURE).read_bytes()
    path = tmp_path / "gmid_truncated.npz"
    path.write_bytes(text[: len(text) // 2])

    with pytest.raises(gmid.GmidError, match="gmid_truncated.npz"):
        gmid.load(path)


def test_load_refuses_a_single_array(tmp_path):
    path = tmp_path / "gmid_array.npz"
    with path.open("wb") as handle:
        np.save(handle, np.ones(3))

    with pytest.raises(gmid.GmidError, match="gmid_array.npz"):
        gmid.load(path)


# weak inversion by hand

def within(estimate, value, tolerance=0.10):
    return abs(estimate - value) <= tolerance * value


def test_weak_inversion_gm_id_matches_hand_figure(fixture_table):
    assert (fixture_table.corner.process, fixture_table.corner.temp) == ("tt", 27.0)

    thermal = BOLTZMANN * (fixture_table.corner.temp + 273.15) / CHARGE
    oxide = OXIDE_RELATIVE * VACUUM_PERMITTIVITY / TOXE
    gamma = math.sqrt(2 * CHARGE * SILICON_RELATIVE * VACUUM_PERMITTIVITY * NDEP) / oxide
    fermi = thermal * math.log(NDEP / INTRINSIC_DENSITY)
    slope = 1 + gamma / (2 * math.sqrt(2 * fermi))
    estimate = 1 / (slope * thermal)
    assert slope == pytest.approx(1.15, abs=0.01)

    value = fixture_table.lookup(4.0, 0.0, 0.6, 0.0)["gm_id"]
    assert within(estimate, value), (estimate, value)

    # the comparison has to reject a factor of two either way
    assert not within(2 * estimate, value)
    assert not within(estimate / 2, value)


# summary and report

def entry(device="nfet_01v8_lvt", **errors):
    values = {name: [0.1, 0.3, 0.2] for name in gmid.CHECK_LIMITS}
    values.update(errors)
    return {"device": device, "corner": "tt", "points": 3, "errors": values}


def by_quantity(rows):
    return {row["quantity"]: row for row in rows}


@pytest.mark.parametrize("quantity", sorted(gmid.CHECK_LIMITS))
def test_error_past_its_bound_fails(quantity):
    limit = gmid.CHECK_LIMITS[quantity]

    rows = by_quantity(gmid.summarise([entry(**{quantity: [0.1, limit + 1e-6, 0.2]})]))
    assert not rows[quantity]["passed"]
    assert all(row["passed"] for name, row in rows.items() if name != quantity)

    rows = by_quantity(gmid.summarise([entry(**{quantity: [0.1, limit - 1e-6, 0.2]})]))
    assert all(row["passed"] for row in rows.values())


@pytest.mark.parametrize(
    "values, largest, median",
    [
        ([0.2, 0.5, 1.1], 1.1, 0.5),
        ([1.1, 0.5, 0.2], 1.1, 0.5),
        ([0.4, 1.6, 0.2, 1.0], 1.6, 0.7),
        ([1.0, 0.2, 1.6, 0.4], 1.6, 0.7),
    ],
)
def test_largest_and_median(values, largest, median):
    rows = gmid.summarise([entry(**{name: values for name in gmid.CHECK_LIMITS})])
    assert len(rows) == len(gmid.CHECK_LIMITS)
    for row in rows:
        assert row["largest"] == pytest.approx(largest)
        assert row["median"] == pytest.approx(median)


def test_entry_without_points_fails():
    with pytest.raises(gmid.GmidError, match="no points were checked for gm_gds"):
        gmid.summarise([entry(gm_gds=[])])


def test_summary_of_nothing_fails():
    with pytest.raises(gmid.GmidError):
        gmid.summarise([])


def test_error_of_nan_never_passes():
    try:
        rows = by_quantity(gmid.summarise([entry(gm_id=[0.1, math.nan, 0.2])]))
    except gmid.GmidError:
        return
    assert not rows["gm_id"]["passed"]


def test_report_marks_failures():
    rows = gmid.summarise([entry(gm_id=[0.1, 2.5, 0.2]), entry(device="pfet_01v8_lvt", gm_gds=[6.0, 0.1, 0.1])])
    text = gmid.report(rows, "geometrysizer check-tables", "today")
    table = [line for line in text.splitlines() if re.match(r"\| [np]fet_", line)]

    assert len(table) == 6
    failed = [line for line in table if line.endswith("| FAIL |")]
    assert len(failed) == 2
    assert failed[0].startswith("| nfet_01v8_lvt | tt | gm/ID |")
    assert failed[1].startswith("| pfet_01v8_lvt | tt | gm/gds |")
    assert "2 entries exceed their bound." in text
    assert "Every quantity" not in text


def test_report_of_a_pass():
    text = gmid.report(gmid.summarise([entry()]), "geometrysizer check-tables", "today")
    assert "FAIL" not in text
    assert "Every quantity is within its bound." in text


# sweeps against ngspice

def tiny(device, **changes):
    return dataclasses.replace(device, lengths=(0.5,), **changes)


def instance_lines(deck):
    return [line for line in deck.splitlines() if line.lower().startswith("x")]


@pytest.mark.ngspice
def test_wide_native_is_two_instances(tmp_path):
    grid = dict(vgs=(0.3, 0.9, 0.6), vds=(0.3, 0.9, 0.6), vsb=(0.0, 0.0, 0.1))
    wide = gmid.sweep(tiny(NATIVE, w_um=200.0, **grid), TT, tmp_path / "wide")
    narrow = gmid.sweep(tiny(NATIVE, w_um=100.0, **grid), TT, tmp_path / "narrow")

    lines = instance_lines((tmp_path / "wide" / "sweep.sp").read_text())
    assert len(lines) == 2
    assert len(instance_lines((tmp_path / "narrow" / "sweep.sp").read_text())) == 1
    widths = []
    for line in lines:
        assert not any(re.match(r"(m|mult)=", word, re.IGNORECASE) for word in line.split()), line
        widths.append(float(re.search(r"\bw=([0-9.eE+-]+)", line).group(1)))
    assert max(widths) <= 100.0
    assert sum(widths) == pytest.approx(200.0)

    for name in ("id", "gm", "gds"):
        np.testing.assert_allclose(wide.quantity(name), 2 * narrow.quantity(name), rtol=1e-6)
    np.testing.assert_allclose(
        wide.quantity("gm") / wide.quantity("id"), narrow.quantity("gm") / narrow.quantity("id"), rtol=1e-6
    )


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_sweep_matches_operating_points(tmp_path, name):
    device = tiny(gmid.DEVICES[name], vgs=(0.2, 1.0, 0.4), vds=(0.1, 0.9, 0.8), vsb=(0.0, 0.2, 0.2))
    table = gmid.sweep(device, TT, tmp_path / "sweep")
    assert list(table.vgs) == [0.2, 0.6, 1.0]
    assert list(table.vds) == [0.1, 0.9]
    assert list(table.vsb) == [0.0, 0.2]

    cells = [
        (i, j, k)
        for i in range(len(table.vsb))
        for j in range(len(table.vgs))
        for k in range(len(table.vds))
    ]
    points = [(0.5, float(table.vgs[j]), float(table.vds[k]), float(table.vsb[i])) for i, j, k in cells]
    text = gmid.operating_point_deck(device, TT, kit.Kit().header(TT), points)
    result = spice.run(text, tmp_path / "op", "op", expected=["op_id", "op_gm", "op_gds"])

    for quantity in ("id", "gm", "gds"):
        direct = result.values(f"op_{quantity}")
        assert len(direct) == len(cells)
        swept = [table.quantity(quantity)[0, i, j, k] for i, j, k in cells]
        np.testing.assert_allclose(swept, direct, rtol=1e-6, err_msg=quantity)

    # the same sign convention is in both decks, so the currents must also make physical sense
    current = {(vsb, vgs, vds): value for (_, vgs, vds, vsb), value in zip(points, result.values("op_id"))}
    assert current[0.0, 1.0, 0.9] > current[0.0, 0.6, 0.9] > current[0.0, 0.2, 0.9]
    assert current[0.0, 1.0, 0.9] > current[0.0, 1.0, 0.1]
    assert current[0.2, 0.6, 0.9] < current[0.0, 0.6, 0.9]
    # vgs and vds swapped would have read the off device
    assert current[0.0, 1.0, 0.1] > 10 * current[0.0, 0.2, 0.9]
    ordered = sorted(current.values())
    assert all(upper > 1.001 * lower for lower, upper in zip(ordered, ordered[1:]))


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_every_quantity_matches_its_operating_point(tmp_path, name):
    device = tiny(gmid.DEVICES[name], vgs=(0.5, 0.9, 0.4), vds=(0.3, 0.6, 0.3), vsb=(0.0, 0.2, 0.2))
    table = gmid.sweep(device, TT, tmp_path / "sweep")
    sign = device.polarity
    terminal = device.terminals(0, 0.5)[0]
    body = ["vd d 0 0", "vg g 0 0", "vb b 0 0", *device.instance(0, 0.5), ".control"]
    cells = [(0, 1, 0), (1, 0, 1)]
    for i, j, k in cells:
        body += [
            f"alter vg dc = {sign * table.vgs[j]:g}",
            f"alter vd dc = {sign * table.vds[k]:g}",
            f"alter vb dc = {-sign * table.vsb[i]:g}",
            "op",
        ]
        for quantity in gmid.QUANTITIES:
            body += [f"let op_{quantity} = {terminal}[{quantity}]", f"print op_{quantity}"]
    body.append(".endc")
    text = spice.deck("every quantity", kit.Kit().header(TT), body, temp=TT.temp, vdd=TT.vdd)
    result = spice.run(text, tmp_path / "op", "op")

    for quantity in gmid.QUANTITIES:
        direct = result.values(f"op_{quantity}")
        if quantity.startswith("c"):
            direct = [abs(value) for value in direct]
        swept = [table.quantity(quantity)[0, i, j, k] for i, j, k in cells]
        np.testing.assert_allclose(swept, direct, rtol=1e-6, err_msg=quantity)


@pytest.mark.ngspice
def test_ft_and_cgg_against_an_ac_run(tmp_path):
    # the gate is driven by an AC voltage and the drain is held by a source, so the ratio of the
    # drain and gate currents falls to one at fT, and the gate current sets Cgg at low frequency
    vgs, vds, length = 0.7, 0.6, 0.5
    device = tiny(NFET, vgs=(0.6, 0.8, 0.1), vds=(0.5, 0.7, 0.1), vsb=(0.0, 0.1, 0.1))
    point = gmid.sweep(device, TT, tmp_path / "sweep").lookup(length, vgs, vds, 0.0)

    body = [
        f"vg g 0 dc {vgs} ac 1",
        f"vd d 0 {vds}",
        *device.instance(0, length),
        ".control",
        "ac dec 200 1meg 100g",
        "let gain = mag(i(vd) / i(vg))",
        "meas ac ft_hz when gain=1",
        "let cgg_f = real(mag(i(vg)[0]) / (2 * pi * real(frequency[0])))",
        "print cgg_f",
        ".endc",
    ]
    text = spice.deck("fT by AC", kit.Kit().header(TT), body, temp=TT.temp, vdd=TT.vdd)
    result = spice.run(text, tmp_path / "ac", "ac", expected=["ft_hz", "cgg_f"])

    assert point["cgg"] == pytest.approx(result.one("cgg_f"), rel=0.02)
    # the drain current of the AC run also carries the drain charge's own response to the gate,
    # which lifts its crossing 10 to 15 percent above gm/(2 pi Cgg) at this point
    assert point["ft"] < result.one("ft_hz") < 1.2 * point["ft"]


# command line

def test_check_tables_without_corners_fails(cases, tmp_path, capsys):
    limits = cases / "gmid_limits_no_corner.toml"
    code = main(["check-tables", "--limits", str(limits), "--tables", str(tmp_path), "--runs", str(tmp_path)])

    assert code != 0
    assert re.search(r"gmid_limits_no_corner\.toml: no \[\[corner\]\] entries", capsys.readouterr().err)


def test_tables_with_unknown_corner_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    code = main(["tables", "--corner", "nokit", "--tables", str(tmp_path), "--runs", str(tmp_path)])

    assert code != 0
    assert "no corner 'nokit'" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
