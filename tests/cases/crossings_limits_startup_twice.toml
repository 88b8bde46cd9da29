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
name = "hd3_g4"
figure = "hd3_g4.hd3_dbc"
max = -45
unit = "dBc"
about = "third harmonic at 5 MHz and 0.6 Vpp differential output by coherent FFT, gain 4"

[[spec]]
name = "hd3_g13"
figure = "hd3_g13.hd3_dbc"
max = -45
unit = "dBc"
about = "third harmonic at 5 MHz and 0.6 Vpp differential output by coherent FFT, gain 13.04"

[[spec]]
name = "idd"
figure = "supply.idd_ma"
max = 2.5
unit = "mA"
about = "quiescent supply current, each gain"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 10
unit = "us"
about = "settling after a 1 us supply ramp, each gain"


[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 10
unit = "us"
about = "settling after a 1 us supply ramp, each gain"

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

[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 10
samples = 40
statistic = "3sigma"
corners = ["tt"]
reason = "the specification states the offset spread at the typical process"
stretch = true
unit = "mV"
about = "differential output offset, 3 sigma over mismatch, each gain"

[[spec]]
name = "mtpr"
figure = "mtpr.mtpr_db"
min = 40
corners = ["tt"]
reason = "a stretch figure from a long transient, run at the typical corner to keep CI within its time"
stretch = true
unit = "dB"
about = "multitone power ratio from a notched coherent multitone, each gain"

[[spec]]
name = "noise"
figure = "noise.vn_out_uvrms"
max = 1000
stretch = true
unit = "uVrms"
about = "differential output noise integrated from 10 kHz to 100 MHz, each gain"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 40
samples = 40
corners = ["tt"]
reason = "differential supply rejection comes from mismatch, so it is judged on mismatch samples at the typical corner"
stretch = true
unit = "dB"
about = "supply rejection at 1 MHz referred to the differential output, every mismatch sample, each gain"
