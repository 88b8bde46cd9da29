"""First sizing of the line driver from the targets and the tool's gm/ID tables."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import gmid, kit, netlist, spice, topology
from . import sizes as sizes_file

GENERATOR = "python3 -m geometrysizer design"

# targets at tt and 1.2 V unless named otherwise
TARGETS = {
    # the architecture's 250 MHz costs the gain-4 loop its margin at the fast hot corners; 180 MHz
    # keeps 45.9 deg there, but leaves 29.8 MHz of bandwidth at sf, -40 C, 1.08 V, under the row
    "gbw_g4_hz": 180e6,
    "gbw_g13_hz": 600e6,
    "open_loop_db": 55.0,
    "open_loop_low_db": 50.0,
    # The first cut crossed at 79 MHz with Cc at 0.15 pF, read with a voltage injection at cms. Its
    # short steering mirror puts this loop's second pole well above the first cut's, so 55 deg is kept
    # at a crossover only 2.4 dB lower.
    "cm_crossover_hz": 60e6,
    "output_current_a": 350e-6,
    "bias_current_a": 10e-6,
    "pair_current_a": 50e-6,
    "cascode_current_a": 50e-6,
    # share of the NMOS sink current that the common-mode loop steers at balance
    "steered_share": 0.4,
    "rin_ohm": 2000.0,
    "sense_ohm": 20000.0,
    "reference_current_a": 5e-6,
    # the bias generator's PMOS diode at sf_cold, 1.08 V and 0.69 of the tt current
    "pmos_diode_vsg_sf_cold_v": 0.78,
    "sf_cold_bias_factor": 0.69,
}
SUPPLY_LOW = 1.08
GAIN_LOW, GAIN_HIGH = 4.0, 13.04
LOAD_OHM = 500.0
LOAD_F = 1e-12
CAB_F = 2e-12
# Rab Cab of 0.5 us lets the PMOS gates settle well inside the start-up row's 10 us; at 1 us the
# supply current took 12 us to reach 2 % at sf_cold
RAB_OHM = 250e3
CC_MIN_F = 50e-15
MILLER_ZERO_RATIO = 6.0
# The degeneration zero sits near the crossover: lower, it lifts the loop gain at the hot corners
# and costs margin there; higher, it gives up bandwidth at sf, -40 C, 1.08 V.
DEGENERATION_ZERO_RATIO = 1.4
# The pass devices steer the tail between the pairs. They are native, because an LVT device with
# its source near 0.45 V would be left little gate drive at sf, -40 C and 1.08 V. Two fingers of
# 20 um drop 3 to 13 mV at the tail current. At L 0.9 um the idle pair sat further off and kept
# 0.8 deg more of pm_g4 at fs_hot, but the slower select edges moved the output common mode 25 to 37 mV
# more at a gain change.
PASS_FINGER_W_UM = 20.0
PASS_L_UM = 0.5
# the NMOS share of the 0.3 mA signal peak at 5 MHz, where Cab drives the PMOS as well
SIGNAL_SHARE_A = 150e-6
# two MIM halves of 2 pF each are the most the degeneration capacitor is given
DEGENERATION_C_MAX_F = 4e-12
# Capacitance at o1 beside Cc, in Miller terms: overlap and junction charges that the tables do not
# hold. A voltage injection at the amplifier inputs read 0.30 pF in all, Cc of 84 fF included, on an
# earlier sizing. That probe reads the margin 4 to 6 deg high, so the figure is a rough one.
O1_PARASITIC_F = 0.2e-12
# the first cut's common-mode pair
FIRST_CUT_CM = {"w_um": 10.0, "l_um": 0.9}

HIGH_PO = "sky130_fd_pr__res_high_po_1p41"
XHIGH_NARROW = "sky130_fd_pr__res_xhigh_po_0p35"
XHIGH_WIDE = "sky130_fd_pr__res_xhigh_po_1p41"
WIDE_PO = "sky130_fd_pr__res_high_po_5p73"
# longest single resistor body the writer draws; longer ones are split into equal units in series
BODY_MAX_UM = 100.0


class DesignError(ValueError):
    pass


@dataclass
class Choice:
    quantity: str
    value: float
    unit: str
    equation: str
    point: str = ""


def passive_constants(corner, folder):
    """Resistance per um and end resistance of each resistor model, and the MIM capacitance per area and edge."""
    lines = []
    lengths = {HIGH_PO: (3.0, 10.0), XHIGH_NARROW: (10.0, 50.0), XHIGH_WIDE: (10.0, 50.0), WIDE_PO: (3.0, 10.0)}
    for index, (model, pair) in enumerate(lengths.items()):
        for which, length in enumerate(pair):
            lines += [f"vr{index}{which} r{index}{which} 0 dc 1", f"xr{index}{which} r{index}{which} 0 0 {model} l={length:g}"]
    lines += [
        "vc0 c0 0 dc 0 ac 1",
        "xc0 c0 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "vc1 c1 0 dc 0 ac 1",
        "xc1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20",
        ".control",
        "op",
    ]
    for index in range(len(lengths)):
        for which in range(2):
            lines.append(f"let r{index}{which} = -1/i(vr{index}{which})")
            lines.append(f"print r{index}{which}")
    lines += ["ac lin 1 1meg 1meg", "let c0 = -imag(i(vc0))/(2*pi*1e6)", "let c1 = -imag(i(vc1))/(2*pi*1e6)", "print c0 c1", ".endc"]
    text = spice.deck("passive constants", kit.Kit().header(corner), lines, temp=corner.temp)
    result = spice.run(text, folder, name="passives")
    constants = {}
    for index, (model, (short, long)) in enumerate(lengths.items()):
        low, high = result.one(f"r{index}0"), result.one(f"r{index}1")
        per_um = (high - low) / (long - short)
        constants[model] = (low - per_um * short, per_um)
    small, large = result.one("c0"), result.one("c1")
    # C = area * a + perimeter * p for squares of 10 and 20 um
    area = (large - 2 * small) / 200.0
    edge = (small - 100.0 * area) / 40.0
    constants["mim"] = (area, edge)
    return constants


def bisect_vgs(table, length, quantity, target, vds, vsb, what):
    """The gate voltage at which quantity, rising or falling with vgs, equals target."""
    low, high = float(table.vgs[0]), float(table.vgs[-1])
    ends = (table.lookup(length, low, vds, vsb)[quantity], table.lookup(length, high, vds, vsb)[quantity])
    rising = ends[1] > ends[0]
    if not min(ends) <= target <= max(ends):
        raise DesignError(
            f"{table.device.name} L={length:g} um cannot {what} at {table.corner.name}"
            f" (the table spans {min(ends):.3g} to {max(ends):.3g})"
        )
    for _ in range(50):
        middle = (low + high) / 2
        if (table.lookup(length, middle, vds, vsb)[quantity] < target) == rising:
            low = middle
        else:
            high = middle
    vgs = high if rising else low
    point = table.lookup(length, vgs, vds, vsb)
    point["vgs"] = vgs
    return point


def solve_vgs(table, length, gm_id, vds, vsb=0.0):
    """The gate voltage at which the device has the given gm/ID, which falls as vgs rises."""
    return bisect_vgs(table, length, "gm_id", gm_id, vds, vsb, f"reach gm/ID = {gm_id:g} /V")


def solve_vgs_for_density(table, length, density, vds, vsb=0.0):
    """The gate voltage at which the device carries density amperes per um."""
    return bisect_vgs(table, length, "id_w", density, vds, vsb, f"carry {density:.4g} A/um")


MISMATCH_SEEDS = tuple(range(1, 41))


def mismatch_spread(corner, folder, tail_width, tail_count, vgs_tail, pair_width, pair_current):
    """Sigma of the current difference of two tails and of the gate-voltage difference of two pair devices, over 40 samples."""
    lines = [
        "vgt gt 0 dc {:.6g}".format(vgs_tail),
        "vdt d 0 dc 0.42",
        netlist.kit_transistor("ta", "d", "gt", "0", "0", topology.NFET, tail_width, 2.0, tail_count),
        netlist.kit_transistor("tb", "d", "gt", "0", "0", topology.NFET, tail_width, 2.0, tail_count),
        "vdp dp 0 dc 0.9",
        "vgp gp 0 dc 0.6",
        f"ia sa 0 dc {pair_current:.6g}",
        f"ib sb 0 dc {pair_current:.6g}",
        *netlist.native_lines("pa", "dp", "gp", "sa", "0", pair_width, 0.9),
        *netlist.native_lines("pb", "dp", "gp", "sb", "0", pair_width, 0.9),
        ".control",
        *spice.samples_loop(
            MISMATCH_SEEDS,
            ["op", "let tail_difference = @m.xta.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xtb.msky130_fd_pr__nfet_01v8_lvt[id]",
             "let pair_difference = v(sa) - v(sb)", "print tail_difference pair_difference"],
        ),
        ".endc",
    ]
    text = spice.deck("tail and pair mismatch", kit.Kit().header(corner, mismatch=True), lines, temp=corner.temp, seed=None)
    result = spice.run(text, folder, name="mismatch")
    tails = result.per_sample("tail_difference", MISMATCH_SEEDS)
    pairs = result.per_sample("pair_difference", MISMATCH_SEEDS)

    def sigma(values):
        mean = sum(values) / len(values)
        return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))

    return sigma(tails), sigma(pairs)


def device(width, length, m=1):
    return {"w_um": round(width, 2), "l_um": length, "m": int(m)}


def resistor(value, model, constants):
    if model not in constants:
        raise DesignError(f"no measured constants for the resistor model {model}")
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"a resistor of {value} Ohm cannot be drawn")
    end, per_um = constants[model]
    total = (value - end) / per_um
    series = max(1, math.ceil(total / BODY_MAX_UM))
    length = (value / series - end) / per_um
    low = sizes_file.DRIVER_RESISTOR_L_UM[0]
    if length < low:
        raise DesignError(f"{value:.4g} Ohm of {model} needs a body of {length:.3g} um, under {low} um")
    return {"l_um": round(length, 2), "series": series}


def capacitor(value, constants):
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"a MIM capacitor of {value} F cannot be drawn")
    area, edge = constants["mim"]
    side = (-4 * edge + math.sqrt(16 * edge**2 + 4 * area * value)) / (2 * area)
    low, high = sizes_file.MIM_SIDE_UM
    if not low <= side <= high:
        raise DesignError(f"a MIM capacitor of {value * 1e15:.4g} fF needs a side of {side:.3g} um, outside {low} to {high} um")
    return {"w_um": round(side, 2), "l_um": round(side, 2)}


def parallel(*values):
    return 1.0 / sum(1.0 / value for value in values)


class Designer:
    def __init__(self, tables_folder, runs_folder, limits="signoff/line_driver.limits.toml"):
        corners = kit.corners_from_limits(limits)
        self.corners = {corner.name: corner for corner in corners}
        self.tables = {}
        for name in ("tt", "sf_cold", "fs_hot"):
            for device_name, info in gmid.DEVICES.items():
                self.tables[name, device_name] = gmid.load(gmid.table_path(tables_folder, self.corners[name], info))
        self.runs = Path(runs_folder)
        self.constants = passive_constants(self.corners["tt"], self.runs / "passives")
        self.choices = []

    def table(self, device_name, corner="tt"):
        return self.tables[corner, device_name]

    def note(self, quantity, value, unit, equation, point=""):
        self.choices.append(Choice(quantity, value, unit, equation, point))
        return value

    def size(self):
        targets = TARGETS
        nfet, pfet, native = (self.table(name) for name in ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"))
        devices, resistors, capacitors = {}, {}, {}
        bias = targets["bias_current_a"]
        pair = targets["pair_current_a"]
        cascode = targets["cascode_current_a"]
        output = targets["output_current_a"]

        # bias generator
        diode = solve_vgs(nfet, 2.0, 20.0, 0.5)
        w_diode = bias / diode["id_w"]
        self.note("beta_diode W", w_diode, "um", "W = I_b / (ID/W), weak inversion so the branch fits 1.08 V", "nfet L 2 um, gm/ID 20, tt")
        wide = solve_vgs_for_density(nfet, 2.0, bias / (4 * w_diode), 0.3)
        beta_res = (diode["vgs"] - wide["vgs"]) / bias
        self.note("beta_res", beta_res, "Ohm", "R = (VGS(I_b, W) - VGS(I_b, 4W)) / I_b", f"VGS {diode['vgs']:.3f} and {wide['vgs']:.3f} V, tt")
        devices["beta_diode"] = device(w_diode / 2, 2.0, 2)
        devices["beta_wide"] = device(w_diode / 2, 2.0, 8)
        resistors["beta_res"] = resistor(beta_res, XHIGH_WIDE, self.constants)

        # every PMOS bias diode and feed shares one unit, sized for its gate voltage at sf_cold and 1.08 V
        cold = self.table("pfet_01v8_lvt", "sf_cold")
        vsg = targets["pmos_diode_vsg_sf_cold_v"]
        cold_point = cold.lookup(2.0, vsg, vsg)
        w_pmos_unit = targets["sf_cold_bias_factor"] * bias / cold_point["id_w"]
        self.note(
            "PMOS bias unit W",
            w_pmos_unit,
            "um",
            "W = 0.69 I_b / (ID/W at VSG), so the diode needs no more than VSG at sf_cold",
            f"pfet L 2 um, VSG {vsg} V, sf_cold",
        )
        pmos_unit = lambda count: device(w_pmos_unit, 2.0, count)  # noqa: E731
        devices["beta_pdiode"] = pmos_unit(1)
        devices["beta_pmirror"] = pmos_unit(1)

        # start-up: the pull-up is far weaker than the sense device at the working point
        devices["start_pull"] = device(0.42, 20.0)
        devices["start_sense"] = device(w_diode / 2, 2.0)
        devices["start_kick"] = device(1.0, 1.0)
        self.note(
            "start_sense W",
            w_diode / 2,
            "um",
            "W = beta_diode W / 2, so at vb_n it sinks about I_b / 2, far more than the pull-up of W 0.42 um and L 20 um",
            "nfet L 2 um, tt",
        )

        # NMOS current-source unit at I_b, moderate inversion so VDS,sat stays under 0.15 V at fs_hot
        source = solve_vgs(nfet, 2.0, 14.0, 0.3)
        w_nmos_unit = bias / source["id_w"]
        self.note("NMOS source unit W", w_nmos_unit, "um", "W = I_b / (ID/W), L 2 um keeps the mirror error from unequal VDS near 2 %", "nfet L 2 um, gm/ID 14, tt")
        nmos_unit = lambda count: device(w_nmos_unit, 2.0, count)  # noqa: E731

        devices["tail_feed"] = pmos_unit(1)
        devices["tail_diode"] = nmos_unit(1)
        tail_count = round(pair / bias)
        self.note("tail current", tail_count * bias, "A", "tail = round(I_pair / I_b) units", "")

        # input pairs
        pairs = self.input_pairs(native, pair)

        # folded cascode
        fold_current = pair + cascode
        fold = solve_vgs(pfet, 2.0, 12.0, 0.2)
        w_fold = fold_current / fold["id_w"]
        self.note("fold W", w_fold, "um", "W = (I_pair + I_cascode) / (ID/W)", "pfet L 2 um, gm/ID 12, VSD 0.2 V, tt")
        pcas = solve_vgs(pfet, 2.0, 14.0, 0.3)
        w_pcas = cascode / pcas["id_w"]
        self.w_pcas = w_pcas
        self.note("pcas W", w_pcas, "um", "W = I_cascode / (ID/W)", "pfet L 2 um, gm/ID 14, tt")
        ncas = solve_vgs(nfet, 0.5, 14.0, 0.3)
        w_ncas = cascode / ncas["id_w"]
        self.note("ncas W", w_ncas, "um", "W = I_cascode / (ID/W)", "nfet L 0.5 um, gm/ID 14, tt")
        for side in "pn":
            devices[f"fold_{side}"] = device(w_fold / 4, 2.0, 4)
            devices[f"pcas_{side}"] = device(w_pcas / 2, 2.0, 2)
            devices[f"ncas_{side}"] = device(w_ncas, 0.5)

        # fold bias: an NMOS from vb_n pulls I_b through a copy of the fold source and its cascode. The
        # pull's own cascode holds its drain near 0.2 V, not at the diode's VGS, so its width comes
        # from the table at both.
        pull_vds = 0.2
        pull_ratio = nfet.lookup(2.0, diode["vgs"], diode["vgs"])["id_w"] / nfet.lookup(2.0, diode["vgs"], pull_vds)["id_w"]
        self.note("fold_pull W", w_diode * pull_ratio, "um", "W = W_diode ID/W(VDS = VGS) / ID/W(VDS = 0.2 V)", f"nfet L 2 um, VGS {diode['vgs']:.3f} V, tt")
        devices["fold_pull"] = device(w_diode * pull_ratio / 2, 2.0, 2)
        devices["fold_pull_cascode"] = device(w_ncas * bias / cascode, 0.5)
        devices["fold_replica"] = device(w_fold * bias / fold_current, 2.0)
        devices["fold_cascode"] = device(w_pcas * bias / cascode, 2.0)
        # pcas bias: the fold source keeps V_R across it
        devices["pcas_pull"] = device(w_diode * pull_ratio / 2, 2.0, 2)
        devices["pcas_pull_cascode"] = device(w_ncas * bias / cascode, 0.5)
        devices["pcas_diode"] = device(w_pcas * bias / cascode, 2.0)
        fold_margin = 0.2
        resistors["pcas_res"] = resistor(fold_margin / bias, XHIGH_NARROW, self.constants)
        self.note("pcas_res", fold_margin / bias, "Ohm", "R = V_SD(fold) / I_b", f"V_SD(fold) {fold_margin} V")
        # sink and ncas bias
        devices["sink_feed"] = pmos_unit(1)
        devices["sink_replica"] = nmos_unit(1)
        devices["sink_cascode"] = device(w_ncas * bias / cascode, 0.5)
        devices["ncas_feed"] = pmos_unit(1)
        devices["ncas_diode"] = device(w_ncas * bias / cascode, 0.5)
        sink_margin = 0.2
        resistors["ncas_res"] = resistor(sink_margin / bias, XHIGH_NARROW, self.constants)
        self.note("ncas_res", sink_margin / bias, "Ohm", "R = V_DS(sink) / I_b", f"V_DS(sink) {sink_margin} V")

        # output stage
        nout = solve_vgs(nfet, 0.35, 16.0, 0.6)
        w_nout = output / nout["id_w"]
        self.note("nout W", w_nout, "um", "W = I_out / (ID/W), moderate inversion keeps o1 low at 1.08 V", f"nfet L 0.35 um, gm/ID 16, VGS {nout['vgs']:.3f} V, tt")
        pout = solve_vgs(pfet, 0.35, 10.0, 0.6)
        w_pout = output / pout["id_w"]
        self.note("pout W", w_pout, "um", "W = I_out / (ID/W)", "pfet L 0.35 um, gm/ID 10, tt")
        reference_units = 2
        ratio = output / (reference_units * bias)
        self.note("class-AB mirror ratio", ratio, "", "N = I_out / (2 I_b), the class-AB bias device is two NMOS units", "")
        for side in "pn":
            devices[f"nout_{side}"] = device(w_nout / 8, 0.35, 8)
            devices[f"pout_{side}"] = device(w_pout / 8, 0.35, 8)
            devices[f"ref_{side}"] = device(w_pout / ratio, 0.35)
            devices[f"classab_{side}"] = nmos_unit(reference_units)
            resistors[f"rab_{side}"] = resistor(RAB_OHM, XHIGH_NARROW, self.constants)
            capacitors[f"cab_{side}"] = capacitor(CAB_F, self.constants)
        stage = self.output_stage(nfet, pfet, w_nout, w_pout, output)
        gain_stage = stage["gain"]
        self.note(
            "output stage gain",
            gain_stage,
            "V/V",
            "A2 = (gm_n + gm_p Cab / (Cab + C_gs,p)) R_L, Cab drives the PMOS above 1/(2 pi Rab Cab)",
            f"R_L 500 Ohm a side, divider {stage['divider']:.2f}",
        )

        # common-mode amplifier; its transconductance and the common-mode crossover set Cc
        steering, steered, g_cm = self.common_mode(native, bias, devices, nmos_unit, pmos_unit)
        crossover = targets["cm_crossover_hz"]
        cc = g_cm / (2 * math.pi * crossover) - O1_PARASITIC_F
        if cc < CC_MIN_F:
            raise DesignError(f"the common-mode loop needs only {cc * 1e15:.0f} fF of Cc, under {CC_MIN_F * 1e15:.0f} fF")
        c_eff = cc + O1_PARASITIC_F
        # without the resistive load the output pole of the two-stage Miller loop is the common mode's
        c_o1 = stage["c_o1"]
        pole = stage["gm"] * cc / (2 * math.pi * (c_o1 * LOAD_F + cc * (c_o1 + LOAD_F)))
        self.note(
            "common-mode output pole",
            pole,
            "Hz",
            "f = gm Cc / (2 pi (C_o1 C_L + Cc (C_o1 + C_L))), gm = gm_n + gm_p Cab / (Cab + C_gs,p)",
            f"C_o1 {c_o1 * 1e15:.0f} fF from the output devices, C_L 1 pF",
        )
        self.note(
            "Cc",
            cc,
            "F",
            "Cc = G_cm / (2 pi f_cm) - C_par, so Cc follows the common-mode loop, the loop with the least margin",
            f"G_cm {g_cm * 1e3:.3f} mS, f_cm {crossover / 1e6:.1f} MHz, C_par {O1_PARASITIC_F * 1e15:.0f} fF",
        )
        # the left half-plane zero gives the gain-4 loop its margin at the fast hot corners
        crossover4 = targets["gbw_g4_hz"] / (1 + GAIN_LOW)
        rz = 1 / stage["gm"] + 1 / (2 * math.pi * cc * MILLER_ZERO_RATIO * crossover4)
        self.note(
            "Rz",
            rz,
            "Ohm",
            "Rz = 1 / (gm_n + gm_p) + 1 / (2 pi Cc 6 f_c4), the Miller zero at six times the gain-4 crossover",
            f"f_c4 {crossover4 / 1e6:.0f} MHz",
        )
        for side in "pn":
            capacitors[f"cc_{side}"] = capacitor(cc, self.constants)
            resistors[f"rz_{side}"] = resistor(rz, HIGH_PO, self.constants)

        # both pairs and their degeneration from the gain-bandwidth targets at this Cc
        self.degeneration(pairs, c_eff, gain_stage, resistors, capacitors, devices, tail_count, nmos_unit)

        sink_ratio = (cascode - steered) / bias
        self.note("sink", sink_ratio, "I_b", "I_sink = I_cascode - K I_cm / 2, the rest of the NMOS current is steered", f"steered {steered * 1e6:.1f} uA at balance")
        # the steering devices sit at the sink's VDS and their diode at its VGS, so the ratio is set from the table at both
        steer = solve_vgs(nfet, 0.5, 14.0, 0.2)
        w_steer_unit = bias / steer["id_w"]
        at_sink = nfet.lookup(0.5, steer["vgs"], 0.2)["id_w"]
        at_diode = nfet.lookup(0.5, steer["vgs"], steer["vgs"])["id_w"]
        w_steer = steering * w_steer_unit * at_diode / at_sink
        self.note("steering W", w_steer, "um", "W = K W_diode ID/W(VDS = VGS) / ID/W(VDS = 0.2 V)", f"nfet L 0.5 um, gm/ID 14, K {steering:.2f}, tt")
        devices["cm_out"] = device(w_steer_unit, 0.5)
        for side in "pn":
            count = math.ceil(sink_ratio)
            devices[f"sink_{side}"] = device(w_nmos_unit * sink_ratio / count, 2.0, count)
            devices[f"steer_{side}"] = device(w_steer / 2, 0.5, 2)

        # gain select
        devices["select_inv_p"] = device(2.0, 0.35)
        devices["select_inv_n"] = device(1.0, 0.35)
        for gain in ("4", "13"):
            for half in "ab":
                devices[f"select{gain}_p{half}"] = device(2.0, 0.35)
                devices[f"select{gain}_n{half}"] = device(2.0, 0.35)
        # as wide as the NMOS of the old select gate
        devices["tail_filter"] = device(5.0, 0.35, 16)

        # vdd/2 reference
        half = SUPPLY_LOW / 2 / targets["reference_current_a"]
        resistors["ref_top"] = resistor(half, XHIGH_NARROW, self.constants)
        resistors["ref_bottom"] = resistor(half, XHIGH_NARROW, self.constants)
        capacitors["ref_cap"] = capacitor(2e-12, self.constants)

        network, array = self.network(pairs)
        self.open_loop_gain(pairs, fold, pcas, ncas, nout, w_fold, w_pcas, w_ncas, w_nout, w_nmos_unit, sink_ratio, w_steer)
        self.offset_rule(array)
        self.headroom(w_nout, w_pcas, w_ncas, w_diode)
        amp = {"tail": pairs["tail"], "devices": devices, "resistors": resistors, "capacitors": capacitors}
        return {
            "source": f"written by '{GENERATOR}' from the targets and the gm/ID tables; edit the tool, not this file",
            "input_pairs": pairs["sizes"],
            "feedback_array": array,
            "amp": amp,
            "network": network,
        }

    def input_pairs(self, native, pair):
        vsb = 0.4
        finger = 5.0
        point13 = solve_vgs(native, 0.9, 20.0, 0.4, vsb)
        w13 = pair / point13["id_w"]
        fingers13 = 2 * max(1, round(w13 / finger / 2))
        w13 = fingers13 * finger
        self.note("gain-13 pair W", w13, "um", "W = I_pair / (ID/W), rounded to an even count of 5 um fingers", f"native L 0.9 um, gm/ID 20, VSB {vsb} V, tt; the gain-4 pair is the same")
        gm13 = point13["gm_id"] * pair
        sizes = {"model": sizes_file.NATIVE_MODEL, "l_um": 0.9, "finger_w_um": finger, "w_g13_um": w13}
        return {"sizes": sizes, "gm13_device": gm13, "native": native, "vsb": vsb, "current": pair, "tail": "split"}

    def degeneration(self, pairs, c_eff, gain_stage, resistors, capacitors, devices, tail_count, nmos_unit):
        targets = TARGETS
        end, per_um = self.constants[WIDE_PO]
        shortest = end + per_um * sizes_file.DRIVER_RESISTOR_L_UM[0]
        native, vsb, current = pairs["native"], pairs["vsb"], pairs["current"]
        finger = pairs["sizes"]["finger_w_um"]
        sizes = pairs["sizes"]
        # Gm = 2 pi GBW C_eff (1 + A2) / A2 for each gain; a pair that cannot reach it keeps the shortest resistor
        values = {}
        for gain, closed in (("4", GAIN_LOW), ("13", GAIN_HIGH)):
            target = targets[f"gbw_g{gain}_hz"]
            wanted = 2 * math.pi * target * c_eff * (1 + gain_stage) / gain_stage
            width = sizes["w_g13_um"]
            point = solve_vgs_for_density(native, 0.9, current / width, 0.4, vsb)
            gm = point["gm_id"] * current
            r = max(2 * (gm / wanted - 1) / gm, shortest) if gm > wanted else shortest
            transconductance = gm / (1 + gm * r / 2)
            gbw = transconductance * gain_stage / (1 + gain_stage) / (2 * math.pi * c_eff)
            crossover = gbw / (1 + closed)
            c = min(1 / (2 * math.pi * r * DEGENERATION_ZERO_RATIO * crossover), DEGENERATION_C_MAX_F)
            values[gain] = (r, c)
            self.note(
                f"deg{gain}",
                r,
                "Ohm",
                "R = 2 (gm / Gm - 1) / gm, from Gm = gm / (1 + gm R/2) = 2 pi GBW C_eff (1 + A2) / A2, at least the shortest body",
                f"gm {gm * 1e3:.3f} mS, Gm wanted {wanted * 1e3:.3f} mS, C_eff {c_eff * 1e15:.0f} fF",
            )
            self.note(f"GBW{gain}", gbw, "Hz", "GBW = Gm A2 / ((1 + A2) 2 pi C_eff)", f"target {target / 1e6:.0f} MHz")
            self.note(f"cdeg{gain}", c, "F", "C = 1 / (2 pi R 1.4 f_c), the zero at 1.4 times the crossover, at most 4 pF", f"f_c {crossover / 1e6:.1f} MHz")
        sizes["w_g4_um"] = sizes["w_g13_um"]

        # the tails sit at the pair's source, about 0.42 V, and their diode at its own VGS
        unit = nmos_unit(1)
        nfet = self.table("nfet_01v8_lvt")
        vgs = solve_vgs_for_density(nfet, 2.0, TARGETS["bias_current_a"] / unit["w_um"], 0.3)["vgs"]
        tail_ratio = nfet.lookup(2.0, vgs, vgs)["id_w"] / nfet.lookup(2.0, vgs, 0.42)["id_w"]
        self.note("tail W", unit["w_um"] * tail_ratio * tail_count, "um", "W = n W_unit ID/W(VDS = VGS) / ID/W(VDS = 0.42 V)", f"nfet L 2 um, VGS {vgs:.3f} V, tt")

        # Split tails put their current difference through the degeneration resistor, R/2 of it
        # on each side, and a common tail does not but drops I R/2 at each source. The common tail
        # is taken when the tail term adds more than a tenth to the pair's own offset.
        self.sigma_tail, self.sigma_pair = sigma_tail, sigma_pair = mismatch_spread(
            self.corners["tt"], self.runs / "mismatch", unit["w_um"] * tail_ratio, tail_count, vgs, sizes["w_g13_um"], current
        )
        r4 = values["4"][0]
        tail_term = r4 / 2 * sigma_tail
        added = math.sqrt(1 + (tail_term / sigma_pair) ** 2) - 1
        pairs["tail"] = "split" if added < 0.1 else "common"
        self.note(
            "tail arrangement",
            added,
            "",
            f"{pairs['tail']} tails: the tail term R4/2 sigma(dI) = {tail_term * 1e3:.2f} mV adds {added:.1%} to the pair's {sigma_pair * 1e3:.2f} mV; a common tail drops {current * r4 / 2 * 1e3:.0f} mV",
            f"40 mismatch samples at tt, sigma(dI) {sigma_tail * 1e6:.3f} uA",
        )

        # one tail serves both pairs, through a native pass device at the selected pair's sources
        if pairs["tail"] == "split":
            for side in "pn":
                devices[f"tail_{side}"] = device(unit["w_um"] * tail_ratio, 2.0, tail_count)
                for gain in values:
                    devices[f"pass{gain}_{side}"] = device(PASS_FINGER_W_UM, PASS_L_UM, 1)
        else:
            devices["tail"] = device(unit["w_um"] * tail_ratio, 2.0, 2 * tail_count)
            for gain in values:
                devices[f"pass{gain}"] = device(PASS_FINGER_W_UM, PASS_L_UM, 2)
        for gain, (r, c) in values.items():
            if pairs["tail"] == "split":
                resistors[f"deg{gain}"] = resistor(r, WIDE_PO, self.constants)
            else:
                # half the resistor in each source, no shorter than the shortest body
                resistors[f"deg{gain}_p"] = resistor(max(r / 2, shortest), WIDE_PO, self.constants)
                resistors[f"deg{gain}_n"] = resistor(max(r / 2, shortest), WIDE_PO, self.constants)
            # two capacitors of opposite orientation make up each degeneration capacitor
            capacitors[f"cdeg{gain}_p"] = capacitors[f"cdeg{gain}_n"] = capacitor(c / 2, self.constants)
        fingers = 4 * round(sizes["w_g13_um"] / finger)
        sizes["rows"] = next(rows for rows in (4, 2, 6, 8) if fingers % rows == 0 and (fingers // rows) % 2 == 0)

    def open_loop_gain(self, pairs, fold, pcas, ncas, nout, w_fold, w_pcas, w_ncas, w_nout, w_unit, sink_ratio, w_steer):
        """DC open-loop gain in gain 13.04 from the conductances of the folded cascode and the output device at tt."""
        nfet, native = self.table("nfet_01v8_lvt"), self.table("nfet_03v3_nvt")
        per_um = 1.0 / gmid.DEVICES["nfet_01v8_lvt"].w_um
        native_per_um = 1.0 / gmid.DEVICES["nfet_03v3_nvt"].w_um
        width = pairs["sizes"]["w_g13_um"]
        pair = native.lookup(0.9, solve_vgs_for_density(native, 0.9, pairs["current"] / width, 0.4, 0.4)["vgs"], 0.4, 0.4)
        g_pair = pair["gds"] * width * native_per_um
        g_fold = fold["gds"] * w_fold * per_um
        up = pcas["gm"] / pcas["gds"] / (g_fold + g_pair)
        sink = solve_vgs_for_density(nfet, 2.0, TARGETS["bias_current_a"] / w_unit, 0.2)
        steer = solve_vgs(nfet, 0.5, 14.0, 0.2)
        g_sink = sink["gds"] * w_unit * sink_ratio * per_um + steer["gds"] * w_steer * per_um
        down = ncas["gm"] / ncas["gds"] / g_sink
        r_o1 = parallel(up, down)
        g_out = nout["gds"] * w_nout * per_um
        stage2 = nout["gm"] * w_nout * per_um * parallel(LOAD_OHM, 1.0 / g_out)
        gm13 = pairs["gm13_device"]
        gain = gm13 * r_o1 * stage2
        self.note(
            "open-loop gain, DC",
            20 * math.log10(gain),
            "dB",
            "A0 = gm13 (R_up || R_down) gm_n (R_L || r_o,n), R_up = gm/gds(pcas) / (gds_fold + gds_pair), R_down = gm/gds(ncas) / (gds_sink + gds_steer)",
            f"R_up {up / 1e3:.0f} kOhm, R_down {down / 1e3:.0f} kOhm, second stage {stage2:.2f} V/V, tt, target {TARGETS['open_loop_db']:g} dB",
        )

    def offset_rule(self, array):
        """The output current at sf_cold against the 3-sigma offset current plus the NMOS share of the signal peak."""
        ratio = array["units"]["rf13"] / array["units"]["rin"]
        offset = 3 * self.sigma_pair * (1 + ratio)
        needed = offset / (2 * LOAD_OHM) + SIGNAL_SHARE_A
        available = TARGETS["sf_cold_bias_factor"] * TARGETS["output_current_a"]
        self.note(
            "offset rule at sf_cold",
            available - needed,
            "A",
            "spare = 0.69 I_out - (3 sigma_pair (1 + Rf13 / Rin) / 1 kOhm + 150 uA), counting the pair's own mismatch only",
            f"3-sigma output offset {offset * 1e3:.1f} mV in gain 13.04, {needed * 1e6:.0f} uA needed, {available * 1e6:.0f} uA by the bias factor",
        )

    def headroom(self, w_nout, w_pcas, w_ncas, w_diode):
        """The narrow branches at sf_cold and 1.08 V, from the sf_cold tables at 0.69 of the tt currents."""
        factor, supply = TARGETS["sf_cold_bias_factor"], SUPPLY_LOW
        nfet, pfet = self.table("nfet_01v8_lvt", "sf_cold"), self.table("pfet_01v8_lvt", "sf_cold")
        output = solve_vgs_for_density(nfet, 0.35, factor * TARGETS["output_current_a"] / w_nout, 0.5)
        pcas = solve_vgs_for_density(pfet, 2.0, factor * TARGETS["cascode_current_a"] / w_pcas, 0.3)
        ncas = solve_vgs_for_density(nfet, 0.5, factor * TARGETS["cascode_current_a"] / w_ncas, 0.3)
        wide = solve_vgs_for_density(nfet, 2.0, factor * TARGETS["bias_current_a"] / (4 * w_diode), 0.3)
        # the fold and sink keep V_R of their bias resistors, which scales with the current and the resistor
        margin = 0.2 * factor * 1.15
        upper = supply - margin - pcas["vdsat"] - output["vgs"]
        lower = output["vgs"] - margin - ncas["vdsat"]
        self.note(
            "o1 window at sf_cold, 1.08 V",
            min(upper, lower),
            "V",
            "o1 = VGS,nout; spare above = VDD - V_R - VDS,sat(pcas) - o1, below = o1 - V_R - VDS,sat(ncas)",
            f"o1 {output['vgs']:.3f} V, spare above {upper:.3f} V and below {lower:.3f} V",
        )
        branch = TARGETS["pmos_diode_vsg_sf_cold_v"] + wide["vdsat"] + 0.05
        self.note(
            "bias branch at sf_cold, 1.08 V",
            supply - branch,
            "V",
            "spare = VDD - VSG(PMOS diode) - VDS,sat(beta_wide) - V_R, V_R about 50 mV",
            f"VSG {TARGETS['pmos_diode_vsg_sf_cold_v']} V, VDS,sat {wide['vdsat']:.3f} V",
        )

    def output_stage(self, nfet, pfet, w_nout, w_pout, current):
        """Gain, transconductance and the capacitances that the output devices put on o1 and across Cc."""
        per_um = 1.0 / gmid.DEVICES["nfet_01v8_lvt"].w_um
        n = solve_vgs_for_density(nfet, 0.35, current / w_nout, 0.6)
        p = solve_vgs_for_density(pfet, 0.35, current / w_pout, 0.6)
        c_gs_n = w_nout * n["cgs"] * per_um
        c_gs_p = w_pout * p["cgs"] * per_um
        divider = CAB_F / (CAB_F + c_gs_p)
        gm = n["gm"] * w_nout / gmid.DEVICES["nfet_01v8_lvt"].w_um + divider * p["gm"] * w_pout / gmid.DEVICES["pfet_01v8_lvt"].w_um
        return {
            "gm": gm,
            "gain": gm * LOAD_OHM,
            "divider": divider,
            "c_gs_n": c_gs_n,
            "c_o1": c_gs_n + CAB_F * c_gs_p / (CAB_F + c_gs_p),
            "c_par": (w_nout * n["cgd"] + divider * w_pout * p["cgd"]) * per_um,
        }

    def common_mode(self, native, bias, devices, nmos_unit, pmos_unit):
        """Steering gain K from the common-mode GBW target; returns K and the steered current at balance."""
        targets = TARGETS
        first = FIRST_CUT_CM
        tail_units = 2
        current = tail_units * bias / 2
        w_pair = first["w_um"]
        point = solve_vgs_for_density(native, first["l_um"], current / w_pair, 0.4, 0.4)
        gm = point["gm_id"] * current
        # the steered share must stay near 40 %, because with K near 0.6 the sinks alone outrun the
        # cascodes at sf_cold and the block rests with its outputs at vdd
        steering = 2 * targets["steered_share"] * TARGETS["cascode_current_a"] / (tail_units * bias)
        g_cm = steering * gm / 2
        self.note(
            "steering gain K",
            steering,
            "",
            "K = 2 x 0.4 I_cascode / I_cm, from the steering range, and G_cm = K gm / 2",
            f"native W {w_pair:g} um, L {first['l_um']:g} um, gm {gm * 1e3:.3f} mS at {current * 1e6:.0f} uA",
        )
        # The folding cascode is short, so the pole at its source stays far past the crossover;
        # one at the density of the main cascode put 1.7 pF there and cost 50 deg of margin.
        pfet = self.table("pfet_01v8_lvt")
        fold = solve_vgs(pfet, 0.35, 12.0, 0.3)
        self.note("cm_cascode W", current / fold["id_w"], "um", "W = (I_cm / 2) / (ID/W)", "pfet L 0.35 um, gm/ID 12, tt")
        devices["cm_cascode"] = device(current / fold["id_w"], 0.35)
        devices["cm_sense"] = device(w_pair, first["l_um"])
        devices["cm_ref"] = device(w_pair, first["l_um"])
        devices["cm_tail"] = nmos_unit(tail_units)
        devices["cm_feed"] = pmos_unit(tail_units)
        return steering, steering * current, g_cm

    def network(self, pairs):
        targets = TARGETS
        end, per_um = self.constants[HIGH_PO]
        rin_units = 4
        unit_ohm = targets["rin_ohm"] / rin_units
        unit_l = (unit_ohm - end) / per_um
        rf4 = round(GAIN_LOW * rin_units / 2) * 2
        # gain-13.04 trim: centre the gain between the open-loop gain at tt and at the 1.08 V target
        best = None
        for rf13 in range(2 * round(GAIN_HIGH * rin_units / 2) - 4, 2 * round(GAIN_HIGH * rin_units / 2) + 6, 2):
            ideal = rf13 / rin_units
            gains = []
            for open_db in (targets["open_loop_db"], targets["open_loop_low_db"]):
                loop = 10 ** (open_db / 20) / (1 + ideal)
                gains.append(20 * math.log10(ideal * loop / (1 + loop)))
            centre = (21.81 + 22.81) / 2
            error = max(abs(gain - centre) for gain in gains)
            if best is None or error < best[0]:
                best = (error, rf13, gains)
        rf13 = best[1]
        self.note("Rf13 units", rf13, "", "the even count that keeps the gain nearest 22.31 dB at 55 dB and 50 dB open-loop gain", f"{best[2][0]:.2f} and {best[2][1]:.2f} dB")
        sense = 2 * round(targets["sense_ohm"] / unit_ohm / 2)
        side = rin_units + rf4 + rf13 + sense
        rows = next(count for count in (4, 6, 2, 8) if side % count == 0)
        array = {
            "model": sizes_file.RESISTOR_MODEL,
            "unit_w_um": sizes_file.RESISTOR_W_UM,
            "unit_l_um": round(unit_l, 2),
            "units": {"rin": rin_units, "rf4": rf4, "rf13": rf13, "sense": sense},
            "rows": rows,
        }
        devices = {
            "select_inv_p": device(2.0, 0.35),
            "select_inv_n": device(1.0, 0.35),
        }
        # The off switch sees VGS = -VDD/2. At L 0.5 um it leaked enough at 125 C and 1.08 V to take
        # 1.9 dB off gain 13.04, so the switches take the longest native length.
        for name in ("switch4_p", "switch4_n", "switch13_p", "switch13_n"):
            devices[name] = device(100.0, 0.9)
        capacitors = {"sense_cap_p": capacitor(0.1e-12, self.constants), "sense_cap_n": capacitor(0.1e-12, self.constants)}
        return {"devices": devices, "capacitors": capacitors}, array


def write(tables_folder, runs_folder, out_path, limits="signoff/line_driver.limits.toml"):
    designer = Designer(tables_folder, runs_folder, limits)
    sizes = designer.size()
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(json.dumps(sizes, indent=2) + "\n")
    sizes_file.load(out_path)
    return designer.choices
