import shutil
import subprocess
from pathlib import Path

import pytest

from geometrysizer import kit, spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "line_driver.limits.toml"
FIGURES = ("v_nlvt", "v_plvt", "v_native", "v_res", "v_cap")


@pytest.fixture(scope="module")
def sky130():
    return kit.Kit()


def project_corner(name):
    return kit.find_corner(kit.corners_from_limits(LIMITS), name)


def probe_body(project):
    bench = (project / "benches" / "op.sp").read_text().splitlines()
    return [f".include {project / 'cells' / 'probe.spice'}", *bench[1:]]


def run_probe(folder, header, corner, project):
    text = spice.deck("kit probe", header, probe_body(project), temp=corner.temp, vdd=corner.vdd)
    return spice.run(text, folder, expected=FIGURES).figures


def file_names(header):
    return [Path(line.split(None, 1)[1]).name for line in header if line.startswith(".include")]


# operating points against the kit's own composition

@pytest.mark.ngspice
def test_tt_include_list_matches_lib(sky130, cases, tmp_path):
    corner = project_corner("tt")
    project = cases / "signoff_sf_cold"
    listed = run_probe(tmp_path / "listed", sky130.header(corner), corner, project)
    loaded = run_probe(tmp_path / "loaded", [f".lib {sky130.library} tt"], corner, project)

    for name in FIGURES:
        assert listed[name] == pytest.approx(loaded[name], rel=1e-6), name


def test_probe_corner_is_the_projects(cases):
    probe = kit.corners_from_limits(cases / "signoff_sf_cold" / "signoff" / "probe.toml")
    assert probe == [project_corner("sf_cold")]


@pytest.mark.ngspice
@pytest.mark.signoff
def test_sf_cold_matches_signoff(sky130, cases, tmp_path):
    project = tmp_path / "project"
    shutil.copytree(cases / "signoff_sf_cold", project)
    process = subprocess.run(
        ["signoff", "sim", "signoff/probe.toml", "op", "--corner", "sf_cold", "--schematic"],
        cwd=project,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
    )
    assert process.returncode == 0, process.stdout + process.stderr
    logs = list(project.glob("build/signoff/*/spec/op/sf_cold/run.log"))
    assert len(logs) == 1, process.stdout
    theirs = spice.parse(logs[0], logs[0].read_text(), FIGURES)

    corner = project_corner("sf_cold")
    ours = run_probe(tmp_path / "tool", sky130.header(corner), corner, project)

    for name in FIGURES:
        assert ours[name] == pytest.approx(theirs[name], rel=1e-6), name


# bad inputs

def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.Kit("nokit")


def test_missing_section_fails(sky130):
    with pytest.raises(kit.KitError, match="no section 'tt_nokit'"):
        sky130.includes("tt_nokit")


def test_corner_not_in_limits_fails():
    with pytest.raises(kit.KitError, match="no corner 'sf_hot'"):
        project_corner("sf_hot")


def test_missing_model_file_fails(sky130, tmp_path):
    folder = tmp_path / "sky130A" / kit.LIBRARY.parent
    folder.mkdir(parents=True)
    shutil.copy(sky130.library, folder)
    for entry in sky130.folder.iterdir():
        if entry.name not in (kit.LIBRARY.name, "rescap"):
            (folder / entry.name).symlink_to(entry)
    (folder / "rescap").mkdir()
    for entry in (sky130.folder / "rescap").iterdir():
        if entry.name != "res_high__cap_high__lin.spice":
            (folder / "rescap" / entry.name).symlink_to(entry)
    fake = kit.Kit(root=tmp_path)

    fake.header(project_corner("tt"))
    with pytest.raises(kit.KitError, match=r"rescap/res_high__cap_high__lin\.spice is missing"):
        fake.header(project_corner("sf_cold"))


@pytest.mark.parametrize(
    "name, message",
    [
        ("kit_limits_absent.toml", "cannot read the limits file"),
        ("kit_limits_garbled.toml", "not valid TOML"),
        ("kit_limits_no_corner.toml", r"no \[\[corner\]\] entries"),
        ("kit_limits_no_process.toml", r"a \[\[corner\]\] has no process"),
        ("kit_limits_temp_text.toml", "kit_limits_temp_text.toml"),
    ],
)
def test_bad_limits_file_fails(cases, name, message):
    with pytest.raises(kit.KitError, match=message):
        kit.corners_from_limits(cases / name)


def test_limits_file_not_utf8_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_bytes(b"# margins in \xb0\n")
    with pytest.raises(kit.KitError, match="not UTF-8 text"):
        kit.read_limits(path)


def test_signoff_spelling_of_nominal_reads(cases):
    # signoff spells the nominal passives "typ" and refuses "nominal"
    corner = kit.corners_from_limits(cases / "kit_limits_typ.toml")[0]
    assert (corner.res, corner.cap) == ("nominal", "nominal")


def test_parse_corner_reads():
    corner = kit.parse_corner("process=sf, temp=-40, vdd=1.08")
    assert corner == kit.Corner("sf_-40C_1.08V", "sf", -40.0, 1.08)

    corner = kit.parse_corner("name=sf_low,process=sf,temp=-40,vdd=1.08,res=high,cap=high")
    assert corner == kit.Corner("sf_low", "sf", -40.0, 1.08, "high", "high")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "cannot read ''"),
        ("process=sf temp=-40 vdd=1.08", "temp= is missing"),
        ("process=sf,temp=-40,vdd=1.08,speed=fast", "cannot read 'speed=fast'"),
        ("process=sf,temp=-40", "vdd= is missing"),
        ("temp=-40,vdd=1.08", "process= is missing"),
        ("process=sf,temp=cold,vdd=1.08", "must be numbers"),
        ("process=sf,temp=nan,vdd=1.08", "temp"),
        ("process=xx,temp=-40,vdd=1.08", "process 'xx'"),
        ("process=sf,temp=-40,vdd=1.08,res=high", "no rescap file"),
        ("process=sf,process=ff,temp=-40,vdd=1.08", "process"),
    ],
)
def test_parse_corner_refuses(text, message):
    with pytest.raises(kit.KitError, match=message):
        kit.parse_corner(text)


@pytest.mark.parametrize(
    "res, cap, message",
    [
        ("high", "nominal", "no rescap file for res high with cap nominal"),
        ("nominal", "low", "no rescap file for res nominal with cap low"),
        ("typical", "typical", "res 'typical'"),
        ("high", "hot", "cap 'hot'"),
    ],
)
def test_corner_refuses_passives(res, cap, message):
    with pytest.raises(kit.KitError, match=message):
        kit.Corner("x", "sf", -40, 1.2, res, cap)


# passives swap

@pytest.mark.parametrize(
    "res, cap, parameters, rescap",
    [
        ("high", "high", ["res_high", "cap_high"], "res_high__cap_high"),
        ("low", "low", ["res_low", "cap_low"], "res_low__cap_low"),
        ("nominal", "nominal", ["res_nom", "cap_nom"], "res_typical__cap_typical"),
        ("high", "low", ["res_high", "cap_low"], "res_high__cap_low"),
    ],
)
def test_header_swaps_passives(sky130, res, cap, parameters, rescap):
    corner = kit.Corner("x", "ss", 125, 1.2, res, cap)
    for mismatch in (False, True):
        names = file_names(sky130.header(corner, mismatch=mismatch))
        assert [name for name in names if name.startswith(("parameters_res", "parameters_cap"))] == [
            f"parameters_{word}.spice" for word in parameters
        ]
        assert [name for name in names if name.startswith("res_")] == [f"{rescap}.spice", f"{rescap}__lin.spice"]
        assert "parameters_fet_ss.spice" in names


def test_mismatch_header_switches_mismatch_on(sky130):
    corner = project_corner("sf_cold")
    assert ".param MC_MM_SWITCH=1" in sky130.header(corner, mismatch=True)
    assert ".param MC_MM_SWITCH=0" in sky130.header(corner)
    assert ".param MC_MM_SWITCH=1" not in sky130.header(corner)
