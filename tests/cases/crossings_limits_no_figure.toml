# the project's rows, bw_g13 without its figure
kind = "analog"
kit = "sky130"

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
figure = "closed.bw_g4_mhz"
min = 30
unit = "MHz"
about = "-3 dB bandwidth, gain 4"

[[spec]]
name = "bw_g13"
min = 10
unit = "MHz"
about = "-3 dB bandwidth, gain 13.04"

[[spec]]
name = "idd"
figure = "supply.idd_ma"
max = 2.5
unit = "mA"
about = "quiescent supply current, each gain"
