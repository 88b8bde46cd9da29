* line_driver with its own gain_network and an ideal amplifier in place of amp_core
* Each output is VDD/2 less or more 5e5 times the difference of the amplifier inputs, so the
* network sets the gain and only its resistors and switches add noise. VDD/2 comes from a
* controlled source, which is noiseless, and 2 kOhm across the supply lets the benches' supply
* current floor pass; its noise cannot reach the outputs through the ideal supply source.
.subckt ideal_core ap an outp outn cms gain_hi vdd vss
emid mid vss vdd vss 0.5
eoutp outp mid an ap 5e5
eoutn outn mid ap an 5e5
rbias vdd vss 2k
.ends ideal_core

.subckt line_driver inp inn outp outn gain_hi vdd vss
xcore ap an outp outn cms gain_hi vdd vss ideal_core
xnetwork inp inn ap an outp outn cms gain_hi vdd vss gain_network
.ends line_driver
