import time
from pathlib import Path

import pytest

from geometrysizer import kit, spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "line_driver.limits.toml"
DIVIDER = ["r1 vdd a 1k", "r2 a 0 1k", "vdd vdd 0 dc 1.2"]
TT = kit.Corner("tt", "tt", 27, 1.2)


def control(*lines):
    return [".control", "op", *lines, ".endc", ".end"]


def run(tmp_path, body, header=(), name="run", seed=spice.SEED, **options):
    text = spice.deck(name, list(header), body, seed=seed)
    return spice.run(text, tmp_path / name, name=name, **options)


# ngspice errors and figures

@pytest.mark.ngspice
def test_ngspice_error_names_deck_and_line(tmp_path):
    body = DIVIDER + control("let x_v = v(nowhere) * 2", "print x_v")
    with pytest.raises(spice.SpiceError, match=r"bad_vector\.sp: log line \d+: .*v\(nowhere\)"):
        run(tmp_path, body, name="bad_vector")


@pytest.mark.ngspice
def test_expected_figure_missing_fails(tmp_path):
    body = DIVIDER + control("let x_v = v(a)", "print x_v")
    with pytest.raises(spice.SpiceError, match="no figure y_v"):
        run(tmp_path, body, expected=("x_v", "y_v"))


@pytest.mark.ngspice
def test_deck_without_figures_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="figure"):
        run(tmp_path, DIVIDER + control())


@pytest.mark.ngspice
@pytest.mark.parametrize(
    "lines, message",
    [
        (['echo "x_v = 1.2.3"'], r"cannot read figure line 'x_v = 1\.2\.3'"),
        (['echo "x_v = nan"'], "x_v"),
        (["let x_v = ln(v(a) - v(a))", "print x_v"], "x_v"),
    ],
    ids=["garbled", "nan", "minus_inf"],
)
def test_unreadable_figure_fails(tmp_path, lines, message):
    with pytest.raises(spice.SpiceError, match=message):
        run(tmp_path, DIVIDER + control(*lines))


def test_overflowing_figure_is_not_finite():
    with pytest.raises(spice.SpiceError, match="figure x_v is not finite"):
        spice.parse("x.sp", "x_v = 1e999\n")


@pytest.mark.ngspice
def test_native_past_its_longest_bin_fails(tmp_path):
    body = [
        "xn1 d d 0 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.95",
        "r1 vdd d 20k",
        "vdd vdd 0 dc 1.2",
        *control("let d_v = v(d)", "print d_v"),
    ]
    with pytest.raises(spice.SpiceError, match="could not find a valid modelname"):
        run(tmp_path, body, header=kit.Kit().header(TT))


# point limit

def sweep(points):
    return [f"dc v1 0 {points - 1} 1", "let n_points = length(v(a))", "print n_points"]


def ramp(analyses):
    return ["r1 a 0 1k", "v1 a 0 dc 0", ".control", *analyses, ".endc", ".end"]


@pytest.mark.ngspice
def test_sweep_at_point_limit_runs(tmp_path):
    # max_points is the most points an analysis may take, and ngspice's stop after N trips on the Nth point
    result = run(tmp_path, ramp(sweep(10)), max_points=10)
    assert result.one("n_points") == 10


@pytest.mark.ngspice
def test_sweep_past_point_limit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="reached the point limit"):
        run(tmp_path, ramp(sweep(11)), max_points=10)


@pytest.mark.ngspice
def test_point_limit_holds_after_reset(tmp_path):
    with pytest.raises(spice.SpiceError, match="reached the point limit"):
        run(tmp_path, ramp(spice.samples_loop([1], sweep(11))), max_points=10, seed=None)


# mismatch seeds

MISMATCH_BODY = ["xn1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "vd vdd d dc 0", "vg g 0 dc 0.6", "vdd vdd 0 dc {vdd}"]
DRAIN = ["op", "let id_n = i(vd)", "print id_n"]


def test_seed_option_with_setseed_refused(tmp_path):
    body = DIVIDER + [".control", *spice.samples_loop([1, 2], ["op"]), ".endc", ".end"]
    text = spice.deck("both seeds", [], body, seed=1)
    with pytest.raises(spice.SpiceError, match="setseed"):
        spice.run(text, tmp_path)


def test_samples_loop_without_seeds_fails():
    with pytest.raises(spice.SpiceError, match="no seeds"):
        spice.samples_loop([], DRAIN)


@pytest.mark.ngspice
def test_samples_loop_redraws_mismatch(tmp_path):
    corner = kit.find_corner(kit.corners_from_limits(LIMITS), "tt")
    header = kit.Kit().header(corner, mismatch=True)

    def run_deck(name, body, seed):
        text = spice.deck(name, header, body, temp=corner.temp, vdd=corner.vdd, seed=seed)
        return spice.run(text, tmp_path / name, expected=("id_n",))

    loop = run_deck("loop", MISMATCH_BODY + [".control", *spice.samples_loop([1, 2, 3], DRAIN), ".endc"], None)
    currents = loop.values("id_n")
    assert loop.values("sample") == [1, 2, 3]
    assert len(set(currents)) == 3

    for seed in (2, 3):
        single = run_deck(f"seed{seed}", MISMATCH_BODY + [".control", *DRAIN, ".endc"], seed)
        assert currents[seed - 1] == pytest.approx(single.one("id_n"), rel=1e-9)


# results, pool and tool

def test_figure_printed_twice_is_not_one():
    result = spice.Result(Path("twice.sp"), spice.parse("twice.sp", "x_v = 1\nx_v = 2\n"))
    assert result.values("x_v") == [1.0, 2.0]
    with pytest.raises(spice.SpiceError, match="x_v printed 2 times"):
        result.one("x_v")
    with pytest.raises(spice.SpiceError, match="no figure y_v"):
        result.one("y_v")


def finish(name, after, folder):
    folder = Path(folder)
    for _ in range(4000):
        if after is None or (folder / after).exists():
            break
        time.sleep(0.005)
    else:
        raise RuntimeError(f"{name}: {after} never finished")
    with open(folder / "order", "a") as order:
        order.write(f"{name}\n")
    (folder / name).touch()
    return name


@pytest.mark.parametrize("later_first", [True, False])
def test_pool_map_keeps_input_order(tmp_path, later_first):
    if later_first:
        tasks = [("first", "second", tmp_path), ("second", None, tmp_path)]
    else:
        tasks = [("first", None, tmp_path), ("second", "first", tmp_path)]

    assert spice.pool_map(finish, tasks, jobs=2) == ["first", "second"]
    finished = (tmp_path / "order").read_text().split()
    assert finished == (["second", "first"] if later_first else ["first", "second"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "NGSPICE", "ngspice-nowhere")
    with pytest.raises(spice.SpiceError, match="ngspice-nowhere is not on PATH"):
        run(tmp_path, DIVIDER + control())


# parsing alone

NGSPICE_LOG = """
Note: Compatibility modes selected: hs a
Circuit: * probe
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
No. of Data Rows : 1
@m.x1.m1[id] = 1e-6
v_out = 6.0000000000e-01
gain_db = -3.5
Note: Simulation executed from .control section
"""


def test_parse_reads_only_figure_lines():
    assert spice.parse("probe.sp", NGSPICE_LOG) == {"v_out": [0.6], "gain_db": [-3.5]}


def test_parse_reads_measure_with_its_positions():
    # ngspice's own format for max, avg and trig/targ measures
    log = "v_max               =  9.957562e-01 at=  7.000000e-09\n"
    assert spice.parse("meas.sp", log) == {"v_max": [0.9957562]}


def test_parse_stops_at_ngspice_error():
    log = NGSPICE_LOG + "Error: measure  v_never  when(WHEN) : out of interval\n"
    with pytest.raises(spice.SpiceError, match="v_never"):
        spice.parse("probe.sp", log)


def test_deck_keeps_supply_digits():
    text = spice.deck("supply", [], DIVIDER, vdd=1.2345678, temp=-40)
    assert ".param vdd=1.2345678\n" in text
    assert ".temp -40\n" in text


def test_per_sample_count_must_match_the_seeds():
    result = spice.Result(Path("loop.sp"), {"gain": [1.0, 2.0, 3.0]})
    assert result.per_sample("gain", [1, 2, 3]) == [1.0, 2.0, 3.0]
    with pytest.raises(spice.SpiceError, match="printed 3 times for 4 samples"):
        result.per_sample("gain", [1, 2, 3, 4])
    with pytest.raises(spice.SpiceError, match="printed 3 times for 2 samples"):
        result.per_sample("gain", [1, 2])
