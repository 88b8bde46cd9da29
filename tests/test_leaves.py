import math
import shutil
import subprocess
from pathlib import Path

import pytest

from geometrysizer import benches, kit, leaves

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes.json"
LIMITS = ROOT / "signoff" / "line_driver.limits.toml"
CELLS = [ROOT / "cells" / f"{name}.spice" for name in ("line_driver", "amp_core", "gain_network", "input_pairs", "feedback_array")]
DRAWN = ("input_pairs", "feedback_array")


def subcircuits():
    found = {}
    for cell in CELLS:
        found.update(leaves.read_subcircuits(cell))
    return found


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return leaves.prepare(SIZES, tmp_path_factory.mktemp("leaves"))


# the drawn leaves

def test_generators_found():
    assert leaves.drawn_leaves() == DRAWN


def test_finger_count():
    cells = subcircuits()
    # fold_n: m=4 of 160.18 um, each in 9 fingers of at most 20 um; nout_p: m=8 of 11.18 um
    assert leaves.fingers(cells["amp_core"].devices["fold_n"]) == 36
    assert leaves.fingers(cells["amp_core"].devices["nout_p"]) == 8
    assert leaves.fingers(cells["gain_network"].devices["switch4_p"]) == 5


def test_extracted_totals_by_hand(cases):
    pairs = leaves.capacitances(cases / "extracted_small.spice")
    totals = leaves.named(pairs, ("ap", "an", "vss"))
    # ap: 20 + 15 + 5 + 1 fF; ap to vss from both orders, 15 + 1 fF
    assert totals["ap", "total"] == pytest.approx(41.0)
    assert totals["ap", "vss"] == pytest.approx(16.0)
    assert totals["an", "ap"] == pytest.approx(20.0)
    assert ("ap", "net_inner") not in totals


@pytest.mark.parametrize(
    "case, message",
    [("extracted_wrong_name.spice", "holds .subckt input_pair, expected input_pairs"), ("extracted_wrong_ports.spice", "differ from")],
    ids=["name", "ports"],
)
def test_extracted_netlist_unlike_leaf_refused(cases, case, message):
    with pytest.raises(leaves.LeavesError, match=message):
        leaves.check_extracted("input_pairs", cases / case, ROOT / "cells" / "input_pairs.spice")


def test_missing_generator_stops(tmp_path):
    empty = tmp_path / "generators"
    empty.mkdir()
    with pytest.raises(leaves.LeavesError, match="leaf input_pairs: no generator"):
        leaves.prepare(SIZES, tmp_path / "run", leaves=("input_pairs",), generators=empty)


@pytest.mark.magic
@pytest.mark.signoff
def test_failed_extraction_stops(tmp_path):
    folder = tmp_path / "run"
    leaves.write_cells(SIZES, folder / "cells")
    leaves.draw("input_pairs", SIZES, folder)
    # the schematic one finger short of the drawing, so the match fails
    schematic = folder / "cells" / "input_pairs.spice"
    lines = schematic.read_text().splitlines()
    schematic.write_text("\n".join(line for line in lines if not line.startswith("xm4p_1 ")) + "\n")
    with pytest.raises(leaves.LeavesError, match="leaf input_pairs: extraction failed .*does not match"):
        leaves.extract(("input_pairs",), folder)


@pytest.mark.magic
@pytest.mark.signoff
def test_extraction_matches_signoff_extract(extracted):
    # the evaluation's own configuration against the project's, within 2 percent on every named net and pair
    process = subprocess.run(
        ["signoff", "extract", "signoff/line_driver.toml", *DRAWN], cwd=ROOT, capture_output=True, text=True
    )
    assert process.returncode == 0, process.stdout + process.stderr
    for leaf in DRAWN:
        ports = leaves.read_subcircuits(ROOT / "cells" / f"{leaf}.spice")[leaf].ports
        project = leaves.named(leaves.capacitances(ROOT / "build" / "extracted" / f"{leaf}.spice"), ports)
        own = extracted.capacitance[leaf]
        assert set(own) == set(project)
        for key, value in project.items():
            assert own[key] == pytest.approx(value, rel=0.02, abs=0.01), (leaf, key)


@pytest.mark.magic
@pytest.mark.signoff
def test_extracted_leaves_in_place(extracted):
    assert extracted.extracted == DRAWN
    names = [Path(cell).name for cell in extracted.cells]
    assert names == [cell.name for cell in CELLS]
    for leaf in DRAWN:
        path = next(Path(cell) for cell in extracted.cells if Path(cell).stem == leaf)
        assert path.parent.name == "extracted" and "extracted by Magic" in path.read_text().splitlines()[0]
    # the allowance stays out of every cell
    for cell in extracted.cells:
        assert "callow" not in Path(cell).read_text()
    text = leaves.report(extracted)
    assert "extracted leaves: input_pairs, feedback_array" in text and "amp_core.dp-vss" in text


# the allowance

def entry(**changes):
    fields = dict(cell="amp_core", net="dp", other="vss", devices=("fold_n", "pcas_n"), leaf="input_pairs", drawn=("dp", "vss"))
    fields.update(changes)
    return leaves.Allowance(**fields)


def test_allowance_by_hand():
    # 48 fingers on dp in the drawn leaf holding 9.6 fF to vss; fold_n 36 and pcas_n 28 fingers
    pairs = {"input_pairs": {("dp", "vss"): 9.6}}
    fingers = {("input_pairs", "dp"): 48}
    (found,) = leaves.allowance([entry()], subcircuits(), pairs, fingers)
    assert found.fingers == 64
    assert found.value_ff == pytest.approx(9.6 / 48 * 64)


def test_drawn_fingers_of_a_net():
    counts = leaves.leaf_fingers(subcircuits(), "input_pairs")
    # 24 fingers of each pair on each side
    assert counts["input_pairs", "ap"] == 48 and counts["input_pairs", "s4p"] == 24


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"value_ff": -1.0}, "is not a number of at least 0"),
        ({"value_ff": "30f"}, "is not a number of at least 0"),
        ({"value_ff": math.nan}, "is not a number of at least 0"),
        ({"net": "o1x"}, "has no net 'o1x'"),
        ({"other": "inp"}, "has no net 'inp'"),
        ({"devices": ("fold_x",)}, "has no device fold_x"),
        ({"cell": "switches"}, "there is no cell switches"),
    ],
    ids=["negative", "text", "nan", "net", "other_net", "device", "cell"],
)
def test_allowance_entry_refused(changes, message):
    pairs = {"input_pairs": {("dp", "vss"): 9.6}}
    with pytest.raises(leaves.LeavesError, match=message):
        leaves.allowance([entry(**changes)], subcircuits(), pairs, {("input_pairs", "dp"): 48})


def test_allowance_table_names_real_nets():
    leaves.allowance(leaves.ALLOWANCE, subcircuits(), {"input_pairs": {}}, {("input_pairs", net): 24 for net in ("ap", "an", "dp", "dn", "s4p", "s4n")})


def test_allowance_nodes_of_each_bench():
    entries = [
        leaves.Allowance("amp_core", "dp", "vss", (), "input_pairs", ("dp", "vss"), 10.0),
        leaves.Allowance("amp_core", "outp", "outn", (), "input_pairs", ("dp", "dn"), 5.0),
        leaves.Allowance("gain_network", "ap", "an", (), "input_pairs", ("ap", "an"), 2.0),
    ]
    loop = leaves.allowance_lines(entries, subcircuits(), (benches.BENCHES / "loop.sp").read_text().splitlines())
    closed = leaves.allowance_lines(entries, subcircuits(), (benches.BENCHES / "closed.sp").read_text().splitlines())
    assert loop[1:] == ["callow0 xcore.dp 0 10f", "callow1 ocp ocn 5f", "callow2 ap an 2f"]
    assert closed[1:] == ["callow0 xdut.xcore.dp 0 10f", "callow1 outp outn 5f", "callow2 xdut.ap xdut.an 2f"]


@pytest.mark.ngspice
def test_allowance_loads_its_node(tmp_path):
    # 1 nF from the hidden middle of a divider to ground puts a pole at 1 / (2 pi 500 Ohm 1 nF) = 318.3 kHz
    divider = tmp_path / "divider.spice"
    divider.write_text(".subckt divider top bottom\nrupper top middle 1k\nrlower middle bottom 1k\n.ends\n")
    body = ["xdut in 0 divider", "vin in 0 dc 0 ac 1", ".control", "ac lin 1 318.31k 318.31k", "let level = vm(xdut.middle)", "print level", ".endc"]
    cells = leaves.Leaves(tmp_path, (divider,), (), {}, (leaves.Allowance("divider", "middle", "vss", (), "none", ("a", "b"), 1e6),), leaves.read_subcircuits(divider))
    from geometrysizer import spice

    text = spice.deck("allowance", cells.header(body), [f".include {divider}", *body])
    level = spice.run(text, tmp_path / "run").one("level")
    assert level == pytest.approx(0.5 / math.sqrt(2), rel=1e-3)


# the swap is real

@pytest.mark.ngspice
@pytest.mark.magic
@pytest.mark.signoff
def test_extracted_leaves_lower_pm_g4_at_fs_hot(extracted, tmp_path):
    corner = kit.find_corner(kit.corners_from_limits(LIMITS), "fs_hot")
    schematic = benches.run("loop", corner, tmp_path / "schematic", cells=CELLS)
    drawn = benches.run("loop", corner, tmp_path / "extracted", leaves=extracted)
    # 48.16 deg on the schematic and 45.02 deg with the two leaves alone extracted
    assert drawn["pm_g4_deg"][0] < schematic["pm_g4_deg"][0] - 2.0


@pytest.mark.magic
@pytest.mark.signoff
def test_parallel_evaluations_keep_their_own_leaves(tmp_path):
    from concurrent.futures import ProcessPoolExecutor

    folders = [tmp_path / "first", tmp_path / "second"]
    with ProcessPoolExecutor(max_workers=2) as executor:
        found = list(executor.map(leaves.prepare, [SIZES, SIZES], folders))
    for cells, folder in zip(found, folders):
        for leaf in DRAWN:
            assert (folder / "layout" / leaf / f"{leaf}.gds").is_file()
            extracted = folder / "build" / "extracted" / f"{leaf}.spice"
            assert extracted in [Path(cell) for cell in cells.cells]
    assert found[0].capacitance == found[1].capacitance


@pytest.mark.magic
def test_failed_drawing_stops(tmp_path):
    generators = tmp_path / "generators"
    generators.mkdir()
    # a generator that stops before it writes the cell
    (generators / "input_pairs.tcl").write_text('puts "no sizes for input_pairs"\nquit -noprompt\n')
    with pytest.raises(leaves.LeavesError, match="leaf input_pairs: drawing failed .*no sizes for input_pairs"):
        leaves.prepare(SIZES, tmp_path / "run", leaves=("input_pairs",), generators=generators)


def test_garbled_capacitor_refused(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt input_pairs ap an\nCw0 ap an 2.0e-14x\n.ends\n")
    with pytest.raises(leaves.LeavesError, match="cannot read the capacitor"):
        leaves.capacitances(path)


def test_unclosed_subcircuit_refused(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt input_pairs ap an\nCw0 ap an 2.0e-14\n")
    with pytest.raises(leaves.LeavesError, match="has no .ends"):
        leaves.read_subcircuits(path)
