* line_driver with a known cubic transfer y = x + cubic x^3 behind a one-pole filter, for the HD3 and MTPR post scripts
.subckt line_driver inp inn outp outn gain_hi vdd vss
.param gain=4 cubic=0.25
* ideal differential output before the cubic, through a pole at 10 MHz
bdrive raw vss v = gain * (v(inp) - v(inn))
rpole raw x 1k
cpole x vss 15.915p
* the cubic, split about VDD/2
bp outp vss v = v(vdd) / 2 + (v(x) + cubic * v(x) ^ 3) / 2
bn outn vss v = v(vdd) / 2 - (v(x) + cubic * v(x) ^ 3) / 2
* 1 mA of supply current, so the working-point rule sees a live block
rsupply vdd vss 1.2k
.ends line_driver
