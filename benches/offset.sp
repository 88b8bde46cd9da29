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
  let vos_out_v = v(outp) - v(outn)
  print vcm_out_v
  set file = offset_{$gain}_op.txt
  wrdata $file vcm_out_v supply_v idd_a vos_out_v
end
.endc
.end
