import pytest

from geometrysizer import benches, evaluate, kit, leaves, spice

from test_leaves import CELLS, LIMITS, SIZES

CORNERS = ("tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot")
ANGLES = ("pm_g4_deg", "pm_g13_deg", "pm_cm_deg")
SHARES = ("fc_g4_mhz", "fc_g13_mhz", "fc_cm_g4_mhz", "fc_cm_g13_mhz", "joined_gain_g4_db", "joined_gain_g13_db", "joined_bw_g4_mhz", "joined_bw_g13_mhz")


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    return {
        "schematic": leaves.given(CELLS),
        "extracted": leaves.prepare(SIZES, tmp_path_factory.mktemp("leaves")),
    }


def agree(full, trial):
    for name in ANGLES:
        assert len(trial[name]) == len(full[name])
        for short, whole in zip(trial[name], full[name]):
            assert short == pytest.approx(whole, abs=0.1), name
    for name in SHARES:
        assert trial[name][0] == pytest.approx(full[name][0], rel=0.005), name


@pytest.mark.ngspice
@pytest.mark.magic
@pytest.mark.signoff
@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_trial_deck_against_full_deck(views, view, corner_name, tmp_path):
    corner = kit.find_corner(kit.corners_from_limits(LIMITS), corner_name)
    full = benches.run("loop", corner, tmp_path / "full", leaves=views[view])
    trial = benches.run("loop", corner, tmp_path / "trial", leaves=views[view], trial=True)
    agree(full, trial)
    # the operating point of each gain is solved once from scratch, and every later one from it
    for gain in benches.TRIAL_GAINS:
        log = (tmp_path / "trial" / f"loop_{gain}.log").read_text()
        assert "gmin stepping" not in log


@pytest.mark.ngspice
def test_trial_samples_against_full_samples(tmp_path):
    # the second draw of a block starts from the first draw's operating point
    corner = evaluate.plan(LIMITS).corner
    full = evaluate.run_block((1001, 1002), corner, CELLS, tmp_path / "full")
    trial = evaluate.run_block((1001, 1002), corner, CELLS, tmp_path / "trial", trial=True)
    for seed in (1001, 1002):
        for name, _ in evaluate.FIGURES:
            tolerance = {"abs": 0.1} if name.startswith("pm") else {"rel": 0.005}
            assert trial[seed][name][0] == pytest.approx(full[seed][name][0], **tolerance), (seed, name)
        assert trial[seed]["vos_g13_mv"][0] == pytest.approx(full[seed]["vos_g13_mv"][0], abs=0.01)


def test_trial_deck_needs_its_sweep_and_gain_loop():
    control = ["foreach gain g4 g13", "  op", "  ac dec 10 1k 1g", "end"]
    with pytest.raises(spice.SpiceError, match="no full sweep"):
        benches.gain_control(control, "g4")
    with pytest.raises(spice.SpiceError, match="foreach gain g4 g13"):
        benches.operating_point_control(["op", "ac dec 40 1k 10g"])
    lines = benches.gain_control(["foreach gain g4 g13", "  op", "  ac dec 40 1k 10g", "end"], "g13")
    assert lines == ["foreach gain g13", "  op", "  ac dec 20 100k 400meg", "end"]


def test_operating_point_without_node_voltages_refused(tmp_path):
    (tmp_path / "nodes_g4.txt").write_text("* Intermediate Transient Solution\n")
    with pytest.raises(spice.SpiceError, match="holds no node voltage"):
        benches.nodesets(tmp_path, "g4")
    with pytest.raises(spice.SpiceError, match="no node voltages"):
        benches.nodesets(tmp_path, "g13")


def test_nodesets_from_node_voltages(tmp_path):
    (tmp_path / "nodes_g4.txt").write_text("* Recorded at simulation time: 0\n.ic v(xcore.dp) = 0.512\n.ic v(ap) = 0.6\n")
    path = benches.nodesets(tmp_path, "g4")
    assert path.read_text() == ".nodeset v(xcore.dp)=0.512\n.nodeset v(ap)=0.6\n"
