import re

import pytest

from geometrysizer import benches, kit, spice

# the crossing study's passives at -40 C
COLD_LOW_SUPPLY = {
    "ss": "name=ss_cold_1v08,process=ss,temp=-40,vdd=1.08,res=high,cap=high",
    "sf": "name=sf_cold_1v08,process=sf,temp=-40,vdd=1.08,res=high,cap=high",
}
BENCH = """xdut inp inn outp outn gain_hi vdd 0 line_driver
vvdd vdd 0 dc {vdd}
vinp inp 0 dc {vdd/2}
vinn inn 0 dc {vdd/2}
vgain gain_hi 0 dc 0
rload outp outn 1k
cloadp outp 0 1p
cloadn outn 0 1p
.control
op
let vcm_out_v = (v(outp) + v(outn)) / 2
print vcm_out_v
.endc
"""
# a gmin stepping that completes is allowed, because the direct solve never converges from ngspice's own guess
STEPPING = re.compile(r"singular matrix|gmin stepping failed|source stepping", re.IGNORECASE)


@pytest.mark.ngspice
@pytest.mark.parametrize("gain_hi", ["0", "{vdd}"], ids=["gain4", "gain13"])
@pytest.mark.parametrize("process", COLD_LOW_SUPPLY)
def test_operating_point_without_source_stepping(tmp_path, process, gain_hi):
    corner = kit.parse_corner(COLD_LOW_SUPPLY[process])
    includes = [f".include {cell}" for cell in benches.CELLS]
    lines = includes + BENCH.replace("vgain gain_hi 0 dc 0", f"vgain gain_hi 0 dc {gain_hi}").splitlines()
    deck = spice.deck("operating point of line_driver", kit.Kit().header(corner), lines, temp=corner.temp, vdd=corner.vdd)
    result = spice.run(deck, tmp_path, name="op", expected=("vcm_out_v",))

    notes = [line.strip() for line in result.log.splitlines() if STEPPING.search(line)]
    assert not notes, f"{corner.describe()}: {' / '.join(notes)}"
