* supply rejection of line_driver at 1 MHz, gain 4 and gain 13.04
xdut inp inn outp outn gain_hi vdd 0 line_driver
vvdd vdd 0 dc {vdd} ac 1
vinp inp 0 dc {vdd/2} ac 0
vinn inn 0 dc {vdd/2} ac 0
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
  set file = psrr_{$gain}_op.txt
  wrdata $file vcm_out_v supply_v idd_a

  * from vdd
  ac lin 1 1meg 1meg
  let vout = v(outp) - v(outn)
  let voutp = v(outp)
  let voutn = v(outn)
  set file = psrr_{$gain}_supply.txt
  wrdata $file vout voutp voutn

  * from the inputs
  alter @vvdd[acmag] = 0
  alter @vinp[acmag] = 0.5
  alter @vinn[acmag] = 0.5
  alter @vinn[acphase] = 180
  ac lin 1 1meg 1meg
  let vout = v(outp) - v(outn)
  set file = psrr_{$gain}_signal.txt
  wrdata $file vout
  alter @vvdd[acmag] = 1
  alter @vinp[acmag] = 0
  alter @vinn[acmag] = 0
end
.endc
.end
