* dead stand-in of line_driver, its outputs held near vss
* A little of the input still reaches the outputs, and a leak draws 1.2 uA from vdd, so a
* bench that ignores the working point would print a small gain and a small current.
.subckt line_driver inp inn outp outn gain_hi vdd vss
rin_p inp outp 10k
rin_n inn outn 10k
rpull_p outp vss 100
rpull_n outn vss 100
rleak vdd vss 1meg
.ends line_driver
