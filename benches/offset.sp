* differential output offset of line_driver with both inputs at VDD/2, gain 4 and gain 13.04
xdut inp inn outp outn gain_hi vdd 0 line_driver
vvdd vdd 0 dc {vdd}
vinp inp 0 dc {vdd/2}
vinn inn 0 dc {vdd/2}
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
let vos_out_v = v(outp) - v(outn)
print vcm_out_v
wrdata offset_g4_op.txt vcm_out_v supply_v idd_a vos_out_v

* gain 13.04
let supply = @vvdd[dc]
alter vgain dc = supply
op
let vcm_out_v = (v(outp) + v(outn)) / 2
let supply_v = v(vdd)
let idd_a = -i(vvdd)
let vos_out_v = v(outp) - v(outn)
print vcm_out_v
wrdata offset_g13_op.txt vcm_out_v supply_v idd_a vos_out_v
.endc
.end
