* closed-loop gain and bandwidth of line_driver in gain 4 and gain 13.04
xdut inp inn outp outn gain_hi vdd 0 line_driver
vvdd vdd 0 dc {vdd}
vinp inp 0 dc {vdd/2} ac 0.5
vinn inn 0 dc {vdd/2} ac 0.5 180
vgain gain_hi 0 dc 0
rload outp outn 1k
cloadp outp 0 1p
cloadn outn 0 1p

.control
set wr_singlescale
set wr_vecnames

* gain 4
op
let vcm_out_v = (v(outp) + v(outn)) / 2
let supply_v = v(vdd)
let idd_a = -i(vvdd)
print vcm_out_v
wrdata closed_g4_op.txt vcm_out_v supply_v idd_a
ac dec 40 10k 1g
let vout = v(outp) - v(outn)
wrdata closed_g4_ac.txt vout

* gain 13.04
let supply = @vvdd[dc]
alter vgain dc = supply
op
let vcm_out_v = (v(outp) + v(outn)) / 2
let supply_v = v(vdd)
let idd_a = -i(vvdd)
print vcm_out_v
wrdata closed_g13_op.txt vcm_out_v supply_v idd_a
ac dec 40 10k 1g
let vout = v(outp) - v(outn)
wrdata closed_g13_ac.txt vout
.endc
.end
