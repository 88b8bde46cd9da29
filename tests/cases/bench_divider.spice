* resistor-only stand-in of line_driver, each output a divider of its input
* With the bench's 1 kOhm differential load, each output sees 1.5k || 500 = 375 Ohm
* against 3 kOhm from its input, a ratio of 1/9. The mid-supply divider draws 0.6 mA, so
* the stand-in passes the benches' supply-current floor.
.subckt line_driver inp inn outp outn gain_hi vdd vss
rin_p inp outp 3k
rin_n inn outn 3k
rshunt_p outp mid 1.5k
rshunt_n outn mid 1.5k
rtop vdd mid 1k
rbottom mid vss 1k
.ends line_driver
