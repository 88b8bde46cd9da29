import math
from pathlib import Path

import pytest

from geometrysizer import design, gmid, kit, spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "line_driver.limits.toml"
FIXTURE = ROOT / "tests" / "cases" / "gmid_nfet_01v8_lvt_tt.npz"
POLY = "sky130_fd_pr__res_high_po_1p41"
NARROW = "sky130_fd_pr__res_xhigh_po_0p35"
# made-up constants: end resistance and ohms per um, farads per um2 and per um of edge
CONSTANTS = {POLY: (300.0, 200.0), NARROW: (-200.0, 7000.0), "mim": (2e-15, 0.1e-15)}


@pytest.fixture(scope="module")
def table():
    return gmid.load(FIXTURE)


@pytest.fixture(scope="module")
def tt():
    return kit.find_corner(kit.corners_from_limits(LIMITS), "tt")


# resistors

@pytest.mark.parametrize(
    "ohms, model, expected",
    [
        # 300 + 200 x 5
        (1300.0, POLY, {"l_um": 5.0, "series": 1}),
        # the longest single body, 300 + 200 x 100
        (20300.0, POLY, {"l_um": 100.0, "series": 1}),
        # 100.1 um in one body is too long, so two of 300 + 200 x 49.3
        (20320.0, POLY, {"l_um": 49.3, "series": 2}),
        # 450 um in all, so five of 300 + 200 x 89.7
        (5 * (300.0 + 200.0 * 89.7), POLY, {"l_um": 89.7, "series": 5}),
        # the shortest body, 300 + 200 x 0.51
        (402.0, POLY, {"l_um": 0.51, "series": 1}),
        # a negative end resistance, as the kit's narrow xhigh_po gives: -200 + 7000 x 10
        (69800.0, NARROW, {"l_um": 10.0, "series": 1}),
    ],
)
def test_resistor(ohms, model, expected):
    assert design.resistor(ohms, model, CONSTANTS) == expected


@pytest.mark.parametrize("ohms", [401.0, 300.0])
def test_resistor_under_shortest_body_fails(ohms):
    with pytest.raises(design.DesignError, match=rf"{POLY} needs a body of .* under 0.51 um"):
        design.resistor(ohms, POLY, CONSTANTS)


@pytest.mark.parametrize("ohms", [0.0, -1000.0, float("nan")])
def test_resistor_without_value_fails(ohms):
    with pytest.raises(design.DesignError, match="cannot be drawn"):
        design.resistor(ohms, POLY, CONSTANTS)


def test_resistor_unknown_model_fails():
    with pytest.raises(design.DesignError, match="no measured constants"):
        design.resistor(1000.0, "nokit_res", CONSTANTS)


# MIM capacitors

def mim_farads(side_um):
    area, edge = CONSTANTS["mim"]
    return area * side_um**2 + edge * 4 * side_um


@pytest.mark.parametrize("side_um", [2.01, 10.0, 17.2, 39.99])
def test_capacitor(side_um):
    # 10 um: 2 fF/um2 x 100 um2 + 0.1 fF/um x 40 um = 204 fF
    assert design.capacitor(mim_farads(side_um), CONSTANTS) == {"w_um": side_um, "l_um": side_um}


def test_capacitor_hand_value():
    assert design.capacitor(204e-15, CONSTANTS) == {"w_um": 10.0, "l_um": 10.0}


@pytest.mark.parametrize("side_um", [1.99, 40.01])
def test_capacitor_past_side_fails(side_um):
    with pytest.raises(design.DesignError, match=r"MIM capacitor of .* fF needs a side of .* outside 2.0 to 40.0 um"):
        design.capacitor(mim_farads(side_um), CONSTANTS)


@pytest.mark.parametrize("farads", [0.0, -1e-15, math.nan])
def test_capacitor_garbled_value_fails(farads):
    with pytest.raises(ValueError):
        design.capacitor(farads, CONSTANTS)


# gate voltage from the gm/ID table

@pytest.mark.parametrize(
    "length, gm_id, vds, vsb",
    [(0.5, 20.0, 0.5, 0.0), (0.5, 8.0, 0.3, 0.1), (4.0, 25.0, 0.3, 0.0), (4.0, 12.0, 1.1, 0.1)],
)
def test_solve_vgs(table, length, gm_id, vds, vsb):
    point = design.solve_vgs(table, length, gm_id, vds, vsb)
    assert point["gm_id"] == pytest.approx(gm_id, rel=0.01)
    assert table.lookup(length, point["vgs"], vds, vsb)["gm_id"] == pytest.approx(gm_id, rel=0.01)


@pytest.mark.parametrize("length, gm_id", [(0.5, 40.0), (4.0, 40.0)])
def test_solve_vgs_above_weak_inversion_fails(table, length, gm_id):
    with pytest.raises(design.DesignError, match=rf"L={length:g} um cannot reach gm/ID = {gm_id:g}"):
        design.solve_vgs(table, length, gm_id, 0.5)


@pytest.mark.parametrize("length, gm_id", [(0.5, 1.0), (4.0, 1.0)])
def test_solve_vgs_below_table_fails(table, length, gm_id):
    # the table tops out at vgs 1.2 V with a gm/ID near 2 /V
    with pytest.raises(design.DesignError, match=rf"L={length:g} um cannot reach gm/ID = {gm_id:g}"):
        design.solve_vgs(table, length, gm_id, 0.5)


def test_solve_vgs_length_not_in_table_fails(table):
    with pytest.raises(gmid.GmidError, match="not a table length"):
        design.solve_vgs(table, 2.0, 15.0, 0.5)


@pytest.mark.parametrize(
    "length, density, vds, vsb",
    [(0.5, 1e-6, 0.5, 0.0), (0.5, 20e-6, 0.3, 0.1), (4.0, 0.2e-6, 0.3, 0.0), (4.0, 5e-6, 0.9, 0.1)],
)
def test_solve_vgs_for_density(table, length, density, vds, vsb):
    point = design.solve_vgs_for_density(table, length, density, vds, vsb)
    assert point["id_w"] == pytest.approx(density, rel=0.01)


@pytest.mark.parametrize("density", [1e-3, 1e-15, 0.0, -1e-6], ids=["above_table", "below_table", "zero", "negative"])
def test_solve_vgs_for_density_out_of_reach_fails(table, density):
    # the 0.5 um device carries 0.6 pA/um at vgs 0 and 96 uA/um at 1.2 V
    with pytest.raises(design.DesignError, match=r"L=0.5 um cannot carry"):
        design.solve_vgs_for_density(table, 0.5, density, 0.5)


# constants of the kit's passives

@pytest.mark.ngspice
def test_passive_constants_at_tt(tt, tmp_path):
    constants = design.passive_constants(tt, tmp_path / "passives")
    print(f"passive constants at tt: {constants}")
    assert set(constants) == {design.HIGH_PO, design.XHIGH_NARROW, design.XHIGH_WIDE, design.WIDE_PO, "mim"}
    for model in (design.HIGH_PO, design.XHIGH_NARROW, design.XHIGH_WIDE, design.WIDE_PO):
        assert constants[model][1] > 0, model
    end, per_um = constants[design.HIGH_PO]
    assert end + per_um * 3.14 == pytest.approx(1001.0, rel=0.01)
    area, edge = constants["mim"]
    assert area * 100 + edge * 40 == pytest.approx(206e-15, rel=0.01)


@pytest.mark.ngspice
def test_passive_constants_predict_other_sizes(tt, tmp_path):
    # sizes that passive_constants does not measure, run on their own
    constants = design.passive_constants(tt, tmp_path / "passives")
    body = [
        "vr0 r0 0 dc 1",
        f"xr0 r0 0 0 {design.HIGH_PO} l=2.26",
        "vr1 r1 0 dc 1",
        f"xr1 r1 0 0 {design.XHIGH_NARROW} l=67.8",
        "vc0 c0 0 dc 0 ac 1",
        "xc0 c0 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5",
        ".control",
        "op",
        "let r0 = -1/i(vr0)",
        "let r1 = -1/i(vr1)",
        "print r0 r1",
        "ac lin 1 1meg 1meg",
        "let c0 = -imag(i(vc0))/(2*pi*1e6)",
        "print c0",
        ".endc",
    ]
    text = spice.deck("passives at other sizes", kit.Kit().header(tt), body, temp=tt.temp)
    result = spice.run(text, tmp_path / "check", name="check")
    for name, model, length in (("r0", design.HIGH_PO, 2.26), ("r1", design.XHIGH_NARROW, 67.8)):
        end, per_um = constants[model]
        assert end + per_um * length == pytest.approx(result.one(name), rel=0.01), model
    area, edge = constants["mim"]
    assert area * 31.5**2 + edge * 4 * 31.5 == pytest.approx(result.one("c0"), rel=0.01)
