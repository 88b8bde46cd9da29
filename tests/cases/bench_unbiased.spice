* stand-in of line_driver whose bias has not started
* Only the feedback network is left, 2 kOhm in and both 8 kOhm and 26.09 kOhm back, without
* switches. The outputs rest at VDD/2 through it, so only the 60 uA drawn by the VDD/2
* reference shows that the block is dead.
.subckt line_driver inp inn outp outn gain_hi vdd vss
rin_p inp ap 2k
rin_n inn an 2k
rf4_p ap outp 8k
rf4_n an outn 8k
rf13_p ap outp 26.09k
rf13_n an outn 26.09k
rtop vdd vref 10k
rbottom vref vss 10k
.ends line_driver
