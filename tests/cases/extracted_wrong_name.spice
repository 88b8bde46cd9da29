* input pairs under another name, as a stale extraction could leave it
.subckt input_pair ap an dp dn s4p s4n s13p s13n vss
X0 dp ap s4p vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9
C0 ap vss 1e-15
.ends
