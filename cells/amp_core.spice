* amp_core, a hand-written first cut from the first-cut table of the architecture,
* kept until the sizing tool writes this netlist

.subckt amp_core ap an outp outn cms gain_hi vdd vss

* input pairs and tails
* Tails and sinks are whole multiples of their bias diode's finger, because a narrow
* lvt device carries about 15 % less current per um than a wide one.
xpairs ap an dp dn s4p s4n s13p s13n vss input_pairs
xtail4_p s4p g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 m=5
xtail4_n s4n g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 m=5
xtail13_p s13p g13 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 m=5
xtail13_n s13n g13 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 m=5

* gain 4 degeneration, 4 kOhm and 0.5 pF
xdeg4_0 s4p deg4_1 vss sky130_fd_pr__res_high_po_1p41 l=3.135
xdeg4_1 deg4_1 deg4_2 vss sky130_fd_pr__res_high_po_1p41 l=3.135
xdeg4_2 deg4_2 deg4_3 vss sky130_fd_pr__res_high_po_1p41 l=3.135
xdeg4_3 deg4_3 s4n vss sky130_fd_pr__res_high_po_1p41 l=3.135
xcdeg4_p s4p s4n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdeg4_n s4n s4p sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* gain 13 degeneration, 1 kOhm and 2 pF
xdeg13 s13p s13n vss sky130_fd_pr__res_high_po_1p41 l=3.135
xcdeg13_p s13p s13n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcdeg13_n s13n s13p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* tail select, the idle pair's tails are held off
xinv_p gain_lo gain_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xinv_n gain_lo gain_hi vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xpass4_n vb_tail gain_lo g4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xpass4_p vb_tail gain_hi g4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xoff4 g4 gain_hi vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xpass13_n vb_tail gain_hi g13 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xpass13_p vb_tail gain_lo g13 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xoff13 g13 gain_lo vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35

* folded cascode
* The p side folds at dn and drives outp, so a rise of ap lowers outp.
xfold_p dn vb_fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=2
xpcas_p o1p vb_pcas dn vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2
xncas_p o1p vb_ncas sink_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
xsink_p sink_p vb_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=6
xsteer_p sink_p vb_cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=4

xfold_n dp vb_fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=2
xpcas_n o1n vb_pcas dp vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2
xncas_n o1n vb_ncas sink_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
xsink_n sink_n vb_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=6
xsteer_n sink_n vb_cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=4

* output stage, p side
* Cab has its top plate on the pmos gate, so its bottom-plate parasitic loads o1 instead.
xnout_p outp o1p vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35
xpout_p outp gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35
xcab_p gate_p o1p sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xrab_p gate_p ref_p vss sky130_fd_pr__res_xhigh_po_0p35 l=67.8
xref_p ref_p ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xclassab_p ref_p vb_tail vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1

* output stage, n side
xnout_n outn o1n vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35
xpout_n outn gate_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35
xcab_n gate_n o1n sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xrab_n gate_n ref_n vss sky130_fd_pr__res_xhigh_po_0p35 l=67.8
xref_n ref_n ref_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xclassab_n ref_n vb_tail vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1

* miller compensation
xrz_p o1p zero_p vss sky130_fd_pr__res_high_po_1p41 l=2.26
xcc_p zero_p outp sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xrz_n o1n zero_n vss sky130_fd_pr__res_high_po_1p41 l=2.26
xcc_n zero_n outn sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2

* common-mode amplifier
* The sense device draws its current out of the steering diode's feed, so a high output
* common mode turns the steered part of the sinks down.
xcm_sense vb_cmfb cms cm_source vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
xcm_ref vdd vref cm_source vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
xcm_tail cm_source vb_tail vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 m=2
xcm_feed vb_cmfb vb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 m=2
xcm_out vb_cmfb vb_cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2

* constant-gm bias
xbeta_diode vb_n vb_n vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2
xbeta_wide vb_p vb_n beta_source vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 m=4
xbeta_res beta_source vss vss sky130_fd_pr__res_xhigh_po_1p41 l=4.1
xbeta_pdiode vb_p vb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2
xbeta_pmirror vb_n vb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2

* start-up
xstart_pull start vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xstart_sense start vb_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xstart_kick vb_p start vb_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1

* bias lines
* The fold and sink lines copy their device with its cascode, so each copy sits at the
* drain voltage of the device it biases.
xtail_feed vb_tail vb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2
xtail_diode vb_tail vb_tail vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1
xsink_feed vb_sink vb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2
xsink_replica sink_copy vb_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xsink_cascode vb_sink vb_ncas sink_copy vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xncas_feed vb_ncas vb_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2
xncas_diode vb_ncas vb_ncas ncas_source vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xncas_res ncas_source vss vss sky130_fd_pr__res_xhigh_po_0p35 l=7.4
xfold_pull vb_fold vb_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xfold_replica fold_copy vb_fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2
xfold_cascode vb_fold vb_pcas fold_copy vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2
xpcas_pull vb_pcas vb_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xpcas_diode vb_pcas vb_pcas pcas_source vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2
xpcas_res vdd pcas_source vss sky130_fd_pr__res_xhigh_po_0p35 l=7.25

* vdd/2 reference
xref_top vdd vref vss sky130_fd_pr__res_xhigh_po_0p35 l=16.3
xref_bottom vref vss vss sky130_fd_pr__res_xhigh_po_0p35 l=16.3
xref_cap vref vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends amp_core
