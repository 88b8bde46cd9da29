* third harmonic of line_driver at 5 MHz and 0.6 Vpp differential output, gain 13.04
xdut inp inn outp outn gain_hi vdd 0 line_driver
vvdd vdd 0 dc {vdd}
vinp inp 0 dc {vdd/2} ac 0.5 sin({vdd/2} 0 5meg)
vinn inn 0 dc {vdd/2} ac 0.5 180 sin({vdd/2} 0 5meg)
vgain gain_hi 0 dc {vdd}
rload outp outn 1k
cloadp outp 0 1p
cloadn outn 0 1p

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-5

op
let vcm_out_v = (v(outp) + v(outn)) / 2
let supply_v = v(vdd)
let idd_a = -i(vvdd)
print vcm_out_v
wrdata hd3_op.txt vcm_out_v supply_v idd_a

* drive for 0.3 V peak of differential output, from the closed-loop gain at 5 MHz
ac lin 1 5meg 5meg
let gain_5mhz = mag(v(outp) - v(outn))
print gain_5mhz
let common = @vvdd[dc] / 2
let drive = 0.15 / gain_5mhz
let drive_n = -drive
alter @vinp[sin] = [ $&common $&drive 5meg ]
alter @vinn[sin] = [ $&common $&drive_n 5meg ]

* the record starts once the PMOS output gates have settled through Rab at sf_cold
tran 0.5n 4.6u 4u 0.5n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata hd3_tran.txt vout
.endc
.end
