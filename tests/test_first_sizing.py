import re
from pathlib import Path

import pytest

from geometrysizer import kit, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes.json"
COLD_LOW_SUPPLY = {
    "ss": "process=ss,temp=-40,vdd=1.08,res=high,cap=high",
    "sf": "process=sf,temp=-40,vdd=1.08,res=high,cap=high",
    "fs": "process=fs,temp=-40,vdd=1.08,res=low,cap=low",
}
# Every node starts at 0 V and vdd ramps in 1 us, and the working point is the operating point at full
# supply. Trapezoidal integration left the supply current ringing by about 2.5 percent after the
# ramp's end, so the ramp is integrated with Gear.
RAMP = """xdut inp inn outp outn gain_hi vdd 0 line_driver
vvdd vdd 0 dc {{vdd}} pwl 0 0 1u {{vdd}}
egain gain_hi 0 vdd 0 {gain}
einp inp 0 vdd 0 0.5
einn inn 0 vdd 0 0.5
rload outp outn 1k
cloadp outp 0 1p
cloadn outn 0 1p
.control
op
let op_idd = -i(vvdd)
let op_vbn = v(xdut.xcore.vb_n)
print op_idd op_vbn
option method=gear
tran 10n 11u 0 20n uic
let vcm = (v(outp) + v(outn)) / 2
meas tran end_vcm find vcm at=11u
meas tran end_idd find i(vvdd) at=11u
meas tran end_vbn find v(xdut.xcore.vb_n) at=11u
.endc
"""


def ramp(tmp_path, setting, gain, kick=True):
    corner = kit.parse_corner(setting)
    cells = tmp_path / "cells"
    netlist.write(SIZES, cells)
    if not kick:
        core = cells / "amp_core.spice"
        text, count = re.subn(r"^xstart_kick vb_p start ", "xstart_kick vb_p vss ", core.read_text(), flags=re.M)
        assert count == 1
        core.write_text(text)
    includes = [f".include {cells / f'{cell}.spice'}" for cell in netlist.CELLS]
    body = RAMP.format(gain=gain).splitlines()
    deck = spice.deck("start-up ramp of the first sizing", kit.Kit().header(corner) + includes, body, temp=corner.temp, vdd=corner.vdd)
    result = spice.run(deck, tmp_path / "run", name="ramp")
    return corner, {name: result.one(name) for name in ("op_idd", "op_vbn", "end_vcm", "end_idd", "end_vbn")}


@pytest.mark.ngspice
@pytest.mark.parametrize("gain", [0, 1], ids=["gain4", "gain13"])
@pytest.mark.parametrize("process", COLD_LOW_SUPPLY)
def test_bias_starts_cold_at_low_supply(tmp_path, process, gain):
    corner, figures = ramp(tmp_path, COLD_LOW_SUPPLY[process], gain)
    print(f"{corner.name} gain_hi={gain}: {figures}")
    # the source current is negative in ngspice's sense
    assert -figures["end_idd"] == pytest.approx(figures["op_idd"], rel=0.02)
    assert figures["end_vbn"] == pytest.approx(figures["op_vbn"], abs=0.01)
    assert abs(figures["end_vcm"] - corner.vdd / 2) < 0.05


@pytest.mark.ngspice
def test_ramp_catches_a_dead_start_up(tmp_path):
    corner, figures = ramp(tmp_path, COLD_LOW_SUPPLY["sf"], 0, kick=False)
    print(f"{corner.name} without the kick: {figures}")
    assert -figures["end_idd"] < 0.1e-3
