* one branch per kit device, for the corner comparisons
.subckt probe vdd vss
xn1 dn1 dn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
rn1 vdd dn1 20k
xp1 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
rp1 dp1 vss 20k
xn3 dn3 dn3 vss vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5
rn3 vdd dn3 20k
xr1 vdd dr1 vss sky130_fd_pr__res_high_po_1p41 l=20
rr1 dr1 vss 10k
xc1 dc1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
rc1 vdd dc1 10k
.ends probe
