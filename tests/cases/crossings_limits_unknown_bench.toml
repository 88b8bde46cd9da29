# the corners and rows of the project's limits file, bw_g4 read from a bench the study does not run
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.2
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.2
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.2
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "gain_g4"
figure = "closed.gain_g4_db"
min = 11.54
max = 12.54
unit = "dB"
about = "closed-loop gain at 100 kHz, gain 4"

[[spec]]
name = "gain_g13"
figure = "closed.gain_g13_db"
min = 21.81
max = 22.81
unit = "dB"
about = "closed-loop gain at 100 kHz, gain 13.04"

[[spec]]
name = "bw_g4"
figure = "hd3_g4.bw_g4_mhz"
min = 30
unit = "MHz"
about = "-3 dB bandwidth, gain 4"

[[spec]]
name = "bw_g13"
figure = "closed.bw_g13_mhz"
min = 10
unit = "MHz"
about = "-3 dB bandwidth, gain 13.04"

[[spec]]
name = "idd"
figure = "supply.idd_ma"
max = 2.5
unit = "mA"
about = "quiescent supply current, each gain"
