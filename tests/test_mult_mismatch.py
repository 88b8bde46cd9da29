import statistics
from pathlib import Path

import pytest

from geometrysizer import kit, netlist, spice

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "line_driver.limits.toml"
MODEL = "sky130_fd_pr__nfet_01v8_lvt"
WIDTH_UM = 1.0
LENGTH_UM = 0.5
SEEDS = tuple(range(1, 201))
BIAS = ["vsupply supply 0 dc 0.9", "vd supply d dc 0", "vg g 0 dc 0.6"]
DRAIN = ["op", "let id_total = i(vd)", "print id_total"]


def drain_currents(folder, name, devices):
    corner = kit.find_corner(kit.corners_from_limits(LIMITS), "tt")
    body = BIAS + devices + [".control", *spice.samples_loop(SEEDS, DRAIN), ".endc"]
    text = spice.deck(name, kit.Kit().header(corner, mismatch=True), body, temp=corner.temp, seed=None)
    return spice.run(text, folder / name, name=name).per_sample("id_total", SEEDS)


def test_writer_gives_mult_with_m():
    words = netlist.kit_transistor("n", "d", "g", "0", "0", MODEL, WIDTH_UM, LENGTH_UM, 4).split()
    assert "m=4" in words and "mult=4" in words


@pytest.mark.ngspice
def test_mult_spread_matches_four_instances(tmp_path):
    one = netlist.kit_transistor("n", "d", "g", "0", "0", MODEL, WIDTH_UM, LENGTH_UM, 4)
    four = [netlist.kit_transistor(f"n{index}", "d", "g", "0", "0", MODEL, WIDTH_UM, LENGTH_UM, 1) for index in range(1, 5)]
    # the faulty form, written by hand so that a change to the writer cannot mend it
    bare = f"xn d g 0 0 {MODEL} w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4"

    currents = {
        "mult": drain_currents(tmp_path, "mult", [one]),
        "four": drain_currents(tmp_path, "four", four),
        "bare": drain_currents(tmp_path, "bare", [bare]),
    }
    mean = {name: statistics.mean(values) for name, values in currents.items()}
    sigma = {name: statistics.stdev(values) for name, values in currents.items()}
    for name in currents:
        print(f"{name}: mean {mean[name] * 1e6:.3f} uA, sigma {sigma[name] * 1e6:.3f} uA")

    # The log of a sample sigma has a standard error of 1/sqrt(2 (n - 1)), so the log of the
    # ratio of two has 1/sqrt(n - 1) = 0.071 at n = 200. At 99.9 % two-sided (3.29 of these)
    # the ratio lies within exp(+-0.233), 0.79 to 1.26, which is the F-test bound F(199, 199).
    assert 0.79 < sigma["mult"] / sigma["four"] < 1.26
    error = (sigma["mult"] ** 2 / len(SEEDS) + sigma["four"] ** 2 / len(SEEDS)) ** 0.5
    assert abs(mean["mult"] - mean["four"]) < 4 * error

    # one draw scaled for a single finger: twice the sigma of four fingers
    assert 1.6 < sigma["bare"] / sigma["mult"] < 2.5
