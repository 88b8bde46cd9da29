* multitone power ratio of line_driver, 19 tones from 2 to 24 MHz with 6, 11, 16, 21 MHz notched, both gains
* written by benches/multitone.py; edit that script and run it again, never this file
xdut inp inn outp outn gain_hi vdd 0 line_driver
vvdd vdd 0 dc {vdd}
vgain gain_hi 0 dc 0
vcm cm 0 dc {vdd/2}
einp inp cm tone 0 0.5
einn inn cm tone 0 -0.5
rload outp outn 1k
cloadp outp 0 1p
cloadn outn 0 1p

* the tones in series, below them the source of the AC points
vac n0 0 dc 0 ac 1
vt2 n1 n0 dc 0 sin(0 0 2meg)
vt3 n2 n1 dc 0 sin(0 0 3meg)
vt4 n3 n2 dc 0 sin(0 0 4meg)
vt5 n4 n3 dc 0 sin(0 0 5meg)
vt7 n5 n4 dc 0 sin(0 0 7meg)
vt8 n6 n5 dc 0 sin(0 0 8meg)
vt9 n7 n6 dc 0 sin(0 0 9meg)
vt10 n8 n7 dc 0 sin(0 0 10meg)
vt12 n9 n8 dc 0 sin(0 0 12meg)
vt13 n10 n9 dc 0 sin(0 0 13meg)
vt14 n11 n10 dc 0 sin(0 0 14meg)
vt15 n12 n11 dc 0 sin(0 0 15meg)
vt17 n13 n12 dc 0 sin(0 0 17meg)
vt18 n14 n13 dc 0 sin(0 0 18meg)
vt19 n15 n14 dc 0 sin(0 0 19meg)
vt20 n16 n15 dc 0 sin(0 0 20meg)
vt22 n17 n16 dc 0 sin(0 0 22meg)
vt23 n18 n17 dc 0 sin(0 0 23meg)
vt24 tone n18 dc 0 sin(0 0 24meg)

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-05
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
  set file = mtpr_{$gain}_op.txt
  wrdata $file vcm_out_v supply_v idd_a

  * each input tone is the output tone over the closed-loop response
  ac lin 23 2meg 24meg
  let response = v(outp) - v(outn)
  let scale = 0.0356894328 / mag(response)
  let shift = 90 - 180 / pi * ph(response)
  let amplitude = scale[0]
  let phase = 48.3711 + shift[0]
  alter @vt2[sin] = [ 0 $&amplitude 2meg 0 0 $&phase ]
  let amplitude = scale[1]
  let phase = 305.0761 + shift[1]
  alter @vt3[sin] = [ 0 $&amplitude 3meg 0 0 $&phase ]
  let amplitude = scale[2]
  let phase = 274.9589 + shift[2]
  alter @vt4[sin] = [ 0 $&amplitude 4meg 0 0 $&phase ]
  let amplitude = scale[3]
  let phase = 91.8248 + shift[3]
  alter @vt5[sin] = [ 0 $&amplitude 5meg 0 0 $&phase ]
  let amplitude = scale[5]
  let phase = 178.3566 + shift[5]
  alter @vt7[sin] = [ 0 $&amplitude 7meg 0 0 $&phase ]
  let amplitude = scale[6]
  let phase = 161.8168 + shift[6]
  alter @vt8[sin] = [ 0 $&amplitude 8meg 0 0 $&phase ]
  let amplitude = scale[7]
  let phase = 234.5735 + shift[7]
  alter @vt9[sin] = [ 0 $&amplitude 9meg 0 0 $&phase ]
  let amplitude = scale[8]
  let phase = 283.9404 + shift[8]
  alter @vt10[sin] = [ 0 $&amplitude 10meg 0 0 $&phase ]
  let amplitude = scale[10]
  let phase = 33.7895 + shift[10]
  alter @vt12[sin] = [ 0 $&amplitude 12meg 0 0 $&phase ]
  let amplitude = scale[11]
  let phase = 10.2051 + shift[11]
  alter @vt13[sin] = [ 0 $&amplitude 13meg 0 0 $&phase ]
  let amplitude = scale[12]
  let phase = 300.8754 + shift[12]
  alter @vt14[sin] = [ 0 $&amplitude 14meg 0 0 $&phase ]
  let amplitude = scale[13]
  let phase = 155.7961 + shift[13]
  alter @vt15[sin] = [ 0 $&amplitude 15meg 0 0 $&phase ]
  let amplitude = scale[15]
  let phase = 274.4208 + shift[15]
  alter @vt17[sin] = [ 0 $&amplitude 17meg 0 0 $&phase ]
  let amplitude = scale[16]
  let phase = 0.7582 + shift[16]
  alter @vt18[sin] = [ 0 $&amplitude 18meg 0 0 $&phase ]
  let amplitude = scale[17]
  let phase = 160.3394 + shift[17]
  alter @vt19[sin] = [ 0 $&amplitude 19meg 0 0 $&phase ]
  let amplitude = scale[18]
  let phase = 259.7544 + shift[18]
  alter @vt20[sin] = [ 0 $&amplitude 20meg 0 0 $&phase ]
  let amplitude = scale[20]
  let phase = 82.3544 + shift[20]
  alter @vt22[sin] = [ 0 $&amplitude 22meg 0 0 $&phase ]
  let amplitude = scale[21]
  let phase = 340.2975 + shift[21]
  alter @vt23[sin] = [ 0 $&amplitude 23meg 0 0 $&phase ]
  let amplitude = scale[22]
  let phase = 324.5139 + shift[22]
  alter @vt24[sin] = [ 0 $&amplitude 24meg 0 0 $&phase ]

  tran 5e-10 5e-06 4e-06 5e-10
  linearize v(outp) v(outn)
  let vout = v(outp) - v(outn)
  set file = mtpr_{$gain}_tran.txt
  wrdata $file vout
end
.endc
.end
