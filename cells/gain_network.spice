* gain_network, a hand-written first cut from the first-cut table of the architecture,
* kept until the sizing tool writes this netlist

.subckt gain_network inp inn ap an outp outn cms gain_hi vdd vss

xarray inp inn ap an outp outn f4p f4n f13p f13n cms vss feedback_array

* gain select
xinv_p gain_lo gain_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xinv_n gain_lo gain_hi vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35

* feedback switches at the virtual ground
xswitch4_p f4p gain_lo ap vss sky130_fd_pr__nfet_03v3_nvt w=50 l=0.5
xswitch4_n f4n gain_lo an vss sky130_fd_pr__nfet_03v3_nvt w=50 l=0.5
xswitch13_p f13p gain_hi ap vss sky130_fd_pr__nfet_03v3_nvt w=50 l=0.5
xswitch13_n f13n gain_hi an vss sky130_fd_pr__nfet_03v3_nvt w=50 l=0.5

* sense bypass
xsense_p cms outp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xsense_n cms outn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

.ends gain_network
