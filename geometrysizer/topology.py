"""Every instance of the driver's cells with its terminals and kit model, read by the sizes reader and the netlist writer."""

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
# the wide body keeps the degeneration of a common tail, half the resistor a side, above the shortest body
DEGENERATION = "sky130_fd_pr__res_high_po_5p73"

# drain, gate, source and body of every transistor of amp_core; the tails depend on the arrangement
AMP_DEVICES = {
    # gain select: two NAND gates, so the newly selected pass device turns on before the other
    # turns off and the tail always has a path
    "select_inv_p": ("gain_lo", "gain_hi", "vdd", "vdd", PFET),
    "select_inv_n": ("gain_lo", "gain_hi", "vss", "vss", NFET),
    "select4_pa": ("select4", "gain_hi", "vdd", "vdd", PFET),
    "select4_pb": ("select4", "select13", "vdd", "vdd", PFET),
    "select4_na": ("select4", "gain_hi", "select4_stack", "vss", NFET),
    "select4_nb": ("select4_stack", "select13", "vss", "vss", NFET),
    "select13_pa": ("select13", "gain_lo", "vdd", "vdd", PFET),
    "select13_pb": ("select13", "select4", "vdd", "vdd", PFET),
    "select13_na": ("select13", "gain_lo", "select13_stack", "vss", NFET),
    "select13_nb": ("select13_stack", "select4", "vss", "vss", NFET),
    # The tail's gate takes vb_tail through an always-on device. Without it ngspice's gmin
    # stepping stalled at ss and sf, -40 C, 1.08 V, and source stepping then found a point with
    # beta_source runaway in the loop deck.
    "tail_filter": ("vb_tail", "vdd", "tail_gate", "vss", NFET),
    # folded cascode; the p side folds at dn and drives outp, so a rise of ap lowers outp
    "fold_p": ("dn", "vb_fold", "vdd", "vdd", PFET),
    "pcas_p": ("o1p", "vb_pcas", "dn", "vdd", PFET),
    "ncas_p": ("o1p", "vb_ncas", "sink_p", "vss", NFET),
    "sink_p": ("sink_p", "vb_sink", "vss", "vss", NFET),
    "steer_p": ("sink_p", "vb_cmfb", "vss", "vss", NFET),
    "fold_n": ("dp", "vb_fold", "vdd", "vdd", PFET),
    "pcas_n": ("o1n", "vb_pcas", "dp", "vdd", PFET),
    "ncas_n": ("o1n", "vb_ncas", "sink_n", "vss", NFET),
    "sink_n": ("sink_n", "vb_sink", "vss", "vss", NFET),
    "steer_n": ("sink_n", "vb_cmfb", "vss", "vss", NFET),
    # class-AB output stage
    "nout_p": ("outp", "o1p", "vss", "vss", NFET),
    "pout_p": ("outp", "gate_p", "vdd", "vdd", PFET),
    "ref_p": ("ref_p", "ref_p", "vdd", "vdd", PFET),
    "classab_p": ("ref_p", "vb_tail", "vss", "vss", NFET),
    "nout_n": ("outn", "o1n", "vss", "vss", NFET),
    "pout_n": ("outn", "gate_n", "vdd", "vdd", PFET),
    "ref_n": ("ref_n", "ref_n", "vdd", "vdd", PFET),
    "classab_n": ("ref_n", "vb_tail", "vss", "vss", NFET),
    # common-mode amplifier; the sense device draws its current out of the feed of a folded node,
    # and the rest flows through cm_cascode into the steering diode, so a high output common mode
    # turns the steered part of the sinks down. The folded node sits near vdd, so the sense device
    # stays saturated when cms rises. With its drain on the steering diode, a native pair, which
    # conducts at zero VGS, held the block with its outputs at vdd.
    "cm_sense": ("cm_fold", "cms", "cm_source", "vss", NATIVE),
    "cm_ref": ("vdd", "vref", "cm_source", "vss", NATIVE),
    "cm_tail": ("cm_source", "vb_tail", "vss", "vss", NFET),
    "cm_feed": ("cm_fold", "vb_p", "vdd", "vdd", PFET),
    "cm_cascode": ("vb_cmfb", "vb_pcas", "cm_fold", "vdd", PFET),
    "cm_out": ("vb_cmfb", "vb_cmfb", "vss", "vss", NFET),
    # constant-gm bias
    "beta_diode": ("vb_n", "vb_n", "vss", "vss", NFET),
    "beta_wide": ("vb_p", "vb_n", "beta_source", "vss", NFET),
    "beta_pdiode": ("vb_p", "vb_p", "vdd", "vdd", PFET),
    "beta_pmirror": ("vb_n", "vb_p", "vdd", "vdd", PFET),
    # start-up: the kick pulls vb_p down until the bias current lifts vb_n and the sense
    # device takes start low; it never joins vb_p to vb_n, which needs two gate voltages
    "start_pull": ("start", "vss", "vdd", "vdd", PFET),
    "start_sense": ("start", "vb_n", "vss", "vss", NFET),
    "start_kick": ("vb_p", "start", "vss", "vss", NFET),
    # bias lines; the fold and sink lines copy their device with its cascode, so each copy
    # sits at the drain voltage of the device it biases
    "tail_feed": ("vb_tail", "vb_p", "vdd", "vdd", PFET),
    "tail_diode": ("vb_tail", "vb_tail", "vss", "vss", NFET),
    "sink_feed": ("vb_sink", "vb_p", "vdd", "vdd", PFET),
    "sink_replica": ("sink_copy", "vb_sink", "vss", "vss", NFET),
    "sink_cascode": ("vb_sink", "vb_ncas", "sink_copy", "vss", NFET),
    "ncas_feed": ("vb_ncas", "vb_p", "vdd", "vdd", PFET),
    "ncas_diode": ("vb_ncas", "vb_ncas", "ncas_source", "vss", NFET),
    # the pulls from vb_n are cascoded, so their current does not follow the fold bias voltage
    "fold_pull": ("fold_pull_drain", "vb_n", "vss", "vss", NFET),
    "fold_pull_cascode": ("vb_fold", "vb_ncas", "fold_pull_drain", "vss", NFET),
    "fold_replica": ("fold_copy", "vb_fold", "vdd", "vdd", PFET),
    "fold_cascode": ("vb_fold", "vb_pcas", "fold_copy", "vdd", PFET),
    "pcas_pull": ("pcas_pull_drain", "vb_n", "vss", "vss", NFET),
    "pcas_pull_cascode": ("vb_pcas", "vb_ncas", "pcas_pull_drain", "vss", NFET),
    "pcas_diode": ("vb_pcas", "vb_pcas", "pcas_source", "vdd", PFET),
}
# One tail serves both pairs and stays biased from vb_tail, and a native pass device steers its
# current to the selected pair's sources. A switched tail gate drew its charge from vb_tail, which
# also biases the class-AB reference and the common-mode amplifier, and both outputs fell to
# ground for about 110 ns at each gain change.
SPLIT_TAILS = {
    "tail_p": ("tail_drain_p", "tail_gate", "vss", "vss", NFET),
    "tail_n": ("tail_drain_n", "tail_gate", "vss", "vss", NFET),
    "pass4_p": ("s4p", "select4", "tail_drain_p", "vss", NATIVE),
    "pass4_n": ("s4n", "select4", "tail_drain_n", "vss", NATIVE),
    "pass13_p": ("s13p", "select13", "tail_drain_p", "vss", NATIVE),
    "pass13_n": ("s13n", "select13", "tail_drain_n", "vss", NATIVE),
}
COMMON_TAILS = {
    "tail": ("tail_drain", "tail_gate", "vss", "vss", NFET),
    "pass4": ("t4", "select4", "tail_drain", "vss", NATIVE),
    "pass13": ("t13", "select13", "tail_drain", "vss", NATIVE),
}
# resistors: the two ends and the model; the body is vss
AMP_RESISTORS = {
    "rz_p": ("o1p", "zero_p", "sky130_fd_pr__res_high_po_1p41"),
    "rz_n": ("o1n", "zero_n", "sky130_fd_pr__res_high_po_1p41"),
    "rab_p": ("gate_p", "ref_p", "sky130_fd_pr__res_xhigh_po_0p35"),
    "rab_n": ("gate_n", "ref_n", "sky130_fd_pr__res_xhigh_po_0p35"),
    "beta_res": ("beta_source", "vss", "sky130_fd_pr__res_xhigh_po_1p41"),
    "ncas_res": ("ncas_source", "vss", "sky130_fd_pr__res_xhigh_po_0p35"),
    "pcas_res": ("vdd", "pcas_source", "sky130_fd_pr__res_xhigh_po_0p35"),
    "ref_top": ("vdd", "vref", "sky130_fd_pr__res_xhigh_po_0p35"),
    "ref_bottom": ("vref", "vss", "sky130_fd_pr__res_xhigh_po_0p35"),
}
SPLIT_DEGENERATION = {
    "deg4": ("s4p", "s4n", DEGENERATION),
    "deg13": ("s13p", "s13n", DEGENERATION),
}
COMMON_DEGENERATION = {
    "deg4_p": ("s4p", "t4", DEGENERATION),
    "deg4_n": ("s4n", "t4", DEGENERATION),
    "deg13_p": ("s13p", "t13", DEGENERATION),
    "deg13_n": ("s13n", "t13", DEGENERATION),
}
# MIM capacitors, top plate first
AMP_CAPACITORS = {
    # both halves of each degeneration capacitor, of opposite orientation
    "cdeg4_p": ("s4p", "s4n"),
    "cdeg4_n": ("s4n", "s4p"),
    "cdeg13_p": ("s13p", "s13n"),
    "cdeg13_n": ("s13n", "s13p"),
    # Cab has its top plate on the pmos gate, so its bottom-plate parasitic loads o1 instead
    "cab_p": ("gate_p", "o1p"),
    "cab_n": ("gate_n", "o1n"),
    "cc_p": ("zero_p", "outp"),
    "cc_n": ("zero_n", "outn"),
    "ref_cap": ("vref", "vss"),
}
NETWORK_DEVICES = {
    "select_inv_p": ("gain_lo", "gain_hi", "vdd", "vdd", PFET),
    "select_inv_n": ("gain_lo", "gain_hi", "vss", "vss", NFET),
    # feedback switches at the virtual ground
    "switch4_p": ("f4p", "gain_lo", "ap", "vss", NATIVE),
    "switch4_n": ("f4n", "gain_lo", "an", "vss", NATIVE),
    "switch13_p": ("f13p", "gain_hi", "ap", "vss", NATIVE),
    "switch13_n": ("f13n", "gain_hi", "an", "vss", NATIVE),
}
NETWORK_CAPACITORS = {
    "sense_cap_p": ("cms", "outp"),
    "sense_cap_n": ("cms", "outn"),
}
TAILS = ("split", "common")
FEEDBACK_RESISTORS = (
    ("rin_p", "inp", "ap", "rin"),
    ("rin_n", "inn", "an", "rin"),
    ("rf4_p", "outp", "f4p", "rf4"),
    ("rf4_n", "outn", "f4n", "rf4"),
    ("rf13_p", "outp", "f13p", "rf13"),
    ("rf13_n", "outn", "f13n", "rf13"),
    ("sense_p", "outp", "cms", "sense"),
    ("sense_n", "outn", "cms", "sense"),
)
PAIR_DEVICES = (
    ("m4p", "dp", "ap", "s4p", "w_g4_um"),
    ("m4n", "dn", "an", "s4n", "w_g4_um"),
    ("m13p", "dp", "ap", "s13p", "w_g13_um"),
    ("m13n", "dn", "an", "s13n", "w_g13_um"),
)


def tails(sizes):
    return SPLIT_TAILS if sizes["amp"]["tail"] == "split" else COMMON_TAILS


def degeneration(sizes):
    return SPLIT_DEGENERATION if sizes["amp"]["tail"] == "split" else COMMON_DEGENERATION


def expected_entries(sizes):
    """The names that the sizes file must give, per table, for its tail arrangement."""
    return {
        "amp.devices": {**AMP_DEVICES, **tails(sizes)},
        "amp.resistors": {**AMP_RESISTORS, **degeneration(sizes)},
        "amp.capacitors": AMP_CAPACITORS,
        "network.devices": NETWORK_DEVICES,
        "network.capacitors": NETWORK_CAPACITORS,
    }
