* line_driver, a hand-written first cut from the first-cut table of the architecture,
* kept until the sizing tool writes this netlist

.subckt line_driver inp inn outp outn gain_hi vdd vss
xcore ap an outp outn cms gain_hi vdd vss amp_core
xnetwork inp inn ap an outp outn cms gain_hi vdd vss gain_network
.ends line_driver
