* gain change of line_driver under a 1 MHz sine, against the same sine in each held gain
.param drive = {0.3 / 13.04}
xdut inp inn outp outn gain_hi vdd 0 line_driver
vvdd vdd 0 dc {vdd}
vinp inp 0 dc {vdd/2} sin({vdd/2} {drive/2} 1meg)
vinn inn 0 dc {vdd/2} sin({vdd/2} {-drive/2} 1meg)
* gain_hi is toggle times the first gain plus vdd times the second
vtoggle toggle 0 dc 0 pwl(0 0 3u 0 3.01u {vdd} 6u {vdd} 6.01u 0)
etoggle gain_hi held toggle 0 1
eheld held 0 vdd 0 0
rload outp outn 1k
cloadp outp 0 1p
cloadn outn 0 1p

.control
set wr_singlescale
set wr_vecnames

* gain 4, changed to gain 13.04 at 3 us and back at 6 us
op
let vcm_out_v = (v(outp) + v(outn)) / 2
let supply_v = v(vdd)
let idd_a = -i(vvdd)
print vcm_out_v
wrdata gain_change_g4_op.txt vcm_out_v supply_v idd_a
tran 1n 9u 0 2n
let vcm_v = (v(outp) + v(outn)) / 2
let vdiff_v = v(outp) - v(outn)
wrdata gain_change_changed.txt vcm_v vdiff_v

* gain 4 held
alter etoggle gain = 0
tran 1n 9u 0 2n
let vcm_v = (v(outp) + v(outn)) / 2
let vdiff_v = v(outp) - v(outn)
wrdata gain_change_g4.txt vcm_v vdiff_v

* gain 13.04 held
alter eheld gain = 1
op
let vcm_out_v = (v(outp) + v(outn)) / 2
let supply_v = v(vdd)
let idd_a = -i(vvdd)
print vcm_out_v
wrdata gain_change_g13_op.txt vcm_out_v supply_v idd_a
tran 1n 9u 0 2n
let vcm_v = (v(outp) + v(outn)) / 2
let vdiff_v = v(outp) - v(outn)
wrdata gain_change_g13.txt vcm_v vdiff_v
.endc
.end
