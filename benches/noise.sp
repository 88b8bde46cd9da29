* output noise of line_driver from 10 kHz to 100 MHz, gain 4 and gain 13.04
* vinp only names the input that ngspice asks for; every figure is at the differential output
xdut inp inn outp outn gain_hi vdd 0 line_driver
vvdd vdd 0 dc {vdd}
vinp inp 0 dc {vdd/2} ac 1
vinn inn 0 dc {vdd/2}
vgain gain_hi 0 dc 0
rload outp outn 1k
cloadp outp 0 1p
cloadn outn 0 1p

.control
set wr_singlescale
set wr_vecnames
let supply = @vvdd[dc]

foreach gain g4 g13
  strcmp other $gain g4
  if $other = 0
    alter vgain dc = 0
  else
    alter vgain dc = supply
  end

  op
  let vcm_out_v = (v(outp) + v(outn)) / 2
  let supply_v = v(vdd)
  let idd_a = -i(vvdd)
  print vcm_out_v
  set file = noise_{$gain}_op.txt
  wrdata $file vcm_out_v supply_v idd_a

  * the summary count of 1 makes ngspice keep every device's share of the total
  noise v(outp,outn) vinp dec 20 10k 100meg 1
  set file = noise_{$gain}_total.txt
  wrdata $file all
  setplot previous
  set file = noise_{$gain}_spectrum.txt
  wrdata $file onoise_spectrum
end
.endc
.end
