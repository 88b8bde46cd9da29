* stand-in of line_driver with a second-order peak
* Each side is 1 uH in series into 9 pF plus the bench's 1 pF, damped by its 500 Ohm half
* of the load, so f0 is 50.3 MHz and Q is 1.58 (a peak of 4.4 dB). The 2 kOhm draws 0.6 mA,
* above the benches' supply-current floor.
.subckt line_driver inp inn outp outn gain_hi vdd vss
lseries_p inp outp 1u
lseries_n inn outn 1u
cshunt_p outp vss 9p
cshunt_n outn vss 9p
rsupply vdd vss 2k
.ends line_driver
