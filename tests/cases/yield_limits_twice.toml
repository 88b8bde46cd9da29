# the yield row and the rows it covers, bw_g4 given twice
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
name = "bw_g4"
figure = "closed.bw_g4_mhz"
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
name = "pm_g4"
figure = "loop.pm_g4_deg"
min = 45
unit = "deg"
about = "differential loop phase margin by a probe, gain 4"

[[spec]]
name = "pm_g13"
figure = "loop.pm_g13_deg"
min = 45
unit = "deg"
about = "differential loop phase margin by a probe, gain 13.04"

[[spec]]
name = "pm_cm"
figure = "loop.pm_cm_deg"
min = 45
unit = "deg"
about = "common-mode loop phase margin by a probe, each gain"

[[spec]]
name = "yield"
figure = "yield.rows_pass"
min = 0.95
samples = 40
statistic = "mean"
at = {vdd = 1.08}
corners = ["tt"]
reason = "the specification states the Monte Carlo yield at the typical process and 1.08 V"
about = "share of mismatch samples that meet the gain, bandwidth and phase-margin rows of both gains at 1.08 V"
