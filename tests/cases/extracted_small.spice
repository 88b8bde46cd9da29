* three capacitors of a made-up extraction, summed by hand in test_leaves.py
.subckt input_pairs ap an dp dn s4p s4n s13p s13n vss
X0 dp ap s4p vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9
Cw0 an ap 2.0e-14
Cw1 ap vss 1.5e-14
Cw2 ap net_inner 5.0e-15
Cw3 vss ap 1.0e-15
.ends
