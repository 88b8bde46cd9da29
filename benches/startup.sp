* start-up of line_driver from a 1 us supply ramp in gain 4 and gain 13.04
xdut inp inn outp outn gain_hi vdd 0 line_driver
vvdd vdd 0 dc {vdd} pwl 0 0 1u {vdd}
einp inp 0 vdd 0 0.5
einn inn 0 vdd 0 0.5
egain gain_hi 0 vdd 0 0
rload outp outn 1k
cloadp outp 0 1p
cloadn outn 0 1p

.control
set wr_singlescale
set wr_vecnames
* the trapezoidal rule left the supply current ringing by about 2.5 percent after the ramp
option method=gear

* gain 4
op
let vcm_out_v = (v(outp) + v(outn)) / 2
let supply_v = v(vdd)
let idd_a = -i(vvdd)
let vdiff_v = v(outp) - v(outn)
print vcm_out_v
wrdata startup_g4_op.txt vcm_out_v supply_v idd_a vdiff_v
tran 10n 11u 0 10n uic
let vcm_v = (v(outp) + v(outn)) / 2
let vdiff_v = v(outp) - v(outn)
let idd_a = -i(vvdd)
wrdata startup_g4_ramp.txt vcm_v vdiff_v idd_a

* gain 13.04, gain_hi following vdd
alter egain gain = 1
op
let vcm_out_v = (v(outp) + v(outn)) / 2
let supply_v = v(vdd)
let idd_a = -i(vvdd)
let vdiff_v = v(outp) - v(outn)
print vcm_out_v
wrdata startup_g13_op.txt vcm_out_v supply_v idd_a vdiff_v
tran 10n 11u 0 10n uic
let vcm_v = (v(outp) + v(outn)) / 2
let vdiff_v = v(outp) - v(outn)
let idd_a = -i(vvdd)
wrdata startup_g13_ramp.txt vcm_v vdiff_v idd_a
.endc
.end
