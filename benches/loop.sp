* loop gain of amp_core and gain_network joined through one probe per output, both gains
* Each output has a probe between the core output (ocp, ocn) and the load and network side
* (outp, outn): a voltage source in series and a current source into the network side. Tian's
* method takes the loop gain from one run with the voltage sources driven and one with the
* current sources driven. The two probes are driven in antiphase for the differential loop and
* in phase for the common-mode loop. With every probe source at zero the deck is line_driver,
* and the run from the inputs gives the joined cells' closed-loop response.
* The yield bench runs this same deck (yield.sp links here) with a post script of its own.
xcore ap an ocp ocn cms gain_hi vdd 0 amp_core
xnetwork inp inn ap an outp outn cms gain_hi vdd 0 gain_network
vvdd vdd 0 dc {vdd}
vinp inp 0 dc {vdd/2} ac 0
vinn inn 0 dc {vdd/2} ac 0
vgain gain_hi 0 dc 0
vprobep outp ocp dc 0 ac 0
vproben outn ocn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0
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
  set file = loop_{$gain}_op.txt
  wrdata $file vcm_out_v supply_v idd_a
  let vos_out_v = v(outp) - v(outn)
  set file = loop_{$gain}_offset.txt
  wrdata $file vos_out_v

  * closed loop from the inputs, every probe source at zero
  alter @vinp[acmag] = 0.5
  alter @vinn[acmag] = 0.5
  alter @vinn[acphase] = 180
  ac dec 40 1k 10g
  let vout = v(outp) - v(outn)
  set file = loop_{$gain}_closed.txt
  wrdata $file vout
  alter @vinp[acmag] = 0
  alter @vinn[acmag] = 0

  * differential loop, voltage injection
  alter @vprobep[acmag] = 0.5
  alter @vproben[acmag] = 0.5
  alter @vproben[acphase] = 180
  ac dec 40 1k 10g
  let core_v = v(ocp) - v(ocn)
  let network_v = v(outp) - v(outn)
  set file = loop_{$gain}_dm_v.txt
  wrdata $file core_v network_v
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0

  * differential loop, current injection
  alter @iprobep[acmag] = 0.5
  alter @iproben[acmag] = 0.5
  alter @iproben[acphase] = 180
  ac dec 40 1k 10g
  let core_i = i(vprobep) - i(vproben)
  set file = loop_{$gain}_dm_i.txt
  wrdata $file core_i

  * common-mode loop, current injection
  alter @iproben[acphase] = 0
  ac dec 40 1k 10g
  let core_i = (i(vprobep) + i(vproben))
  set file = loop_{$gain}_cm_i.txt
  wrdata $file core_i
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0

  * common-mode loop, voltage injection
  alter @vprobep[acmag] = 0.5
  alter @vproben[acmag] = 0.5
  alter @vproben[acphase] = 0
  ac dec 40 1k 10g
  let core_v = (v(ocp) + v(ocn)) / 2
  let network_v = (v(outp) + v(outn)) / 2
  set file = loop_{$gain}_cm_v.txt
  wrdata $file core_v network_v
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
end
.endc
.end
