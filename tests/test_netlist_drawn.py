import re
from collections import defaultdict
from pathlib import Path

import pytest

from geometrysizer import kit, netlist, sizes, spice

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "line_driver.limits.toml"


def test_split_keeps_narrow_device_whole():
    assert netlist.split_native(100.0) == [100.0]


def test_split_200um_in_two():
    assert netlist.split_native(200.0) == [100.0, 100.0]


def test_split_just_past_limit():
    widths = netlist.split_native(100.5)
    assert len(widths) == 2 and sum(widths) == pytest.approx(100.5)


def test_split_250um_in_equal_thirds():
    widths = netlist.split_native(250.0)
    assert len(widths) == 3 and max(widths) <= 100.0
    assert widths[0] == pytest.approx(250.0 / 3)


def test_split_refuses_zero_width():
    with pytest.raises(ValueError):
        netlist.split_native(0.0)


def test_one_instance_past_limit_refused():
    with pytest.raises(ValueError, match="past the model"):
        netlist.native_line("m1", "d", "g", "s", "b", 100.5, 0.9)


def test_wide_native_repeated_without_m():
    lines = netlist.native_lines("m1", "d", "g", "s", "vss", 200.0, 0.9)
    assert len(lines) == 2
    assert all(" w=100 " in line for line in lines)
    assert not any(re.search(r"\bm\s*=", line) for line in lines)


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def test_input_pairs_fingers_and_dummies(cases):
    data = sizes.load(cases / "sizes_first_cut.json")
    text = netlist.input_pairs(data)
    assert ".subckt input_pairs ap an dp dn s4p s4n s13p s13n vss" in text
    width = defaultdict(float)
    for name, drain, gate, source, body, model, w, l, *junctions in instances(text):
        assert model == sizes.NATIVE_MODEL and body == "vss" and l == "l=0.9"
        assert [word.split("=")[0] for word in junctions] == ["ad", "as", "pd", "ps"]
        width[(drain, gate, source)] += float(w.removeprefix("w="))
    assert width == {
        ("dp", "ap", "s4p"): 20.0,
        ("dn", "an", "s4n"): 20.0,
        ("dp", "ap", "s13p"): 100.0,
        ("dn", "an", "s13n"): 100.0,
        ("vss", "vss", "vss"): 8 * 5.0,
    }
    assert "m=" not in text


def chains(text):
    links = defaultdict(list)
    for name, first, second, substrate, model, length in instances(text):
        assert substrate == "vss" and model == sizes.RESISTOR_MODEL
        links[first].append(second)
        links[second].append(first)
    return links


def units_between(links, start, end):
    """Units of the series chains from start that end at end, walked through two-link nodes."""
    found = []
    for first in links[start]:
        count, previous, node = 1, start, first
        while node != end and len(links[node]) == 2 and "_" in node:
            previous, node = node, next(n for n in links[node] if n != previous)
            count += 1
        if node == end:
            found.append(count)
    assert len(found) == 1, f"{len(found)} chains from {start} to {end}"
    return found[0]


def test_feedback_array_chains(cases):
    data = sizes.load(cases / "sizes_first_cut.json")
    text = netlist.feedback_array(data)
    links = chains(text)
    assert units_between(links, "inp", "ap") == 2
    assert units_between(links, "outn", "f13n") == 26
    assert units_between(links, "outp", "cms") == 20
    assert links["vss"].count("vss") == 2 * 2 * data["feedback_array"]["rows"]


def test_written_files_name_their_generator(cases, tmp_path):
    for path in netlist.write(cases / "sizes_first_cut.json", tmp_path):
        assert netlist.GENERATOR in path.read_text().splitlines()[0]


@pytest.mark.ngspice
def test_native_200um_simulates(tmp_path):
    corner = kit.find_corner(kit.corners_from_limits(LIMITS), "tt")
    header = kit.Kit().header(corner)

    def drain_current(body_lines, name):
        body = ["vd d 0 0.6", "vg g 0 0.6", *body_lines, ".control", "op", "let id_a = -i(vd)", "print id_a", ".endc"]
        text = spice.deck(f"native width {name}", header, body, temp=corner.temp, vdd=corner.vdd)
        return spice.run(text, tmp_path / name, expected=["id_a"]).one("id_a")

    split = drain_current(netlist.native_lines("m1", "d", "g", "0", "0", 200.0, 0.9), "split")
    one = drain_current([netlist.native_line("m1", "d", "g", "0", "0", 100.0, 0.9)], "one")
    assert split == pytest.approx(2 * one, rel=1e-6)
    assert one > 1e-6
