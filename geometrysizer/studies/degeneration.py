"""The degeneration study: the input stage with its capacitor, without it, and resized without it to the same margin."""

import csv
import datetime
import importlib
import json
import math
import shlex
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import benches, crossings, kit, leaves, netlist, sizes, spice, topology

LIMITS = Path("signoff/line_driver.limits.toml")
RUNS = Path("build/runs/degeneration")
REPORT = Path("doc/degeneration.md")
PLOT_DATA = Path("doc/degeneration/bode_tt.csv")
COMMAND = "geometrysizer degeneration"

SETTINGS = ("tt", "fs_hot", "sf_cold", "sf_cold_1v08")
BENCHES = ("loop", "closed")
GAINS = {"g4": "4", "g13": "13.04"}
FORMS = {
    "rc": "resistor with the capacitor, as sized",
    "r": "resistor alone, the same sizes",
    "r_matched": "resistor alone, resized to the same margins at fs_hot",
}
CAPACITORS = ("cdeg4_p", "cdeg4_n", "cdeg13_p", "cdeg13_n")
PLOT_SETTING = "tt"
# every other point of the loop bench's 40 points a decade
PLOT_STRIDE = 2

# the resize: each gain's resistor alone is lengthened or shortened until its loop has the
# margin of the form with the capacitor at this setting
MATCH_SETTING = "fs_hot"
MATCHES = {"g4": ("pm_g4_deg", ("deg4_p", "deg4_n")), "g13": ("pm_g13_deg", ("deg13_p", "deg13_n"))}
TOLERANCE_DEG = 0.1
STEP_UM = 0.01
RESIZE_RUNS = 10
GROWTH = 1.5

# the hand calculation
HAND_SETTING = "tt"
HAND_FREQUENCIES_HZ = (5e6, 100e6)
HAND_BOUND_DB = 1.0
PAIRS = {"g4": ("m4p", "w_g4_um", "s4p", "t4", "cdeg4_p"), "g13": ("m13p", "w_g13_um", "s13p", "t13", "cdeg13_p")}
PAIR_MODEL = "m" + topology.NATIVE

OPERATING_POINT = [
    "xdut inp inn outp outn gain_hi vdd 0 line_driver",
    "vvdd vdd 0 dc {vdd}",
    "vinp inp 0 dc {vdd/2}",
    "vinn inn 0 dc {vdd/2}",
    "vgain gain_hi 0 dc 0",
    "rload outp outn 1k",
    "cloadp outp 0 1p",
    "cloadn outn 0 1p",
]


class StudyError(RuntimeError):
    pass


def post_module(name):
    """A post script of benches/, loaded for its readers; its main() runs only as __main__."""
    folder = str(benches.BENCHES)
    if folder not in sys.path:
        sys.path.insert(0, folder)
    return importlib.import_module(name)


# cells of each form

def write_cells(sizes_path, folder, leave_out=()):
    """Every cell written from a sizes file, with the named core capacitors left out."""
    try:
        data = sizes.load(sizes_path)
    except sizes.SizesError as error:
        raise StudyError(str(error)) from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    generator = COMMAND if not leave_out else f"{COMMAND}, without {' '.join(leave_out)}"
    paths = []
    for cell, writer in netlist.WRITERS.items():
        options = {"leave_out": leave_out} if cell == "amp_core" else {}
        try:
            text = writer(data, source=str(sizes_path), generator=generator, **options)
        except ValueError as error:
            raise StudyError(f"{sizes_path}: {error}") from None
        path = folder / f"{cell}.spice"
        path.write_text(text)
        paths.append(path)
    return paths


def drawn_cells(sizes_path, folder, leave_out=()):
    """The cells of a form as the benches see them: the drawn leaves extracted, with the allowance
    for the leaves not drawn yet, and amp_core written again with the named capacitors left out."""
    try:
        prepared = leaves.prepare(sizes_path, folder)
    except leaves.LeavesError as error:
        raise StudyError(str(error)) from None
    if leave_out:
        schematic = {path.stem: path for path in write_cells(sizes_path, Path(folder) / "without", leave_out)}
        for cell in prepared.cells:
            if cell.stem == "amp_core":
                cell.write_text(schematic["amp_core"].read_text())
    return prepared


def resized(data, length_um, names):
    """A copy of the sizes with the named degeneration resistors at another length."""
    copy = json.loads(json.dumps(data))
    for name in names:
        entry = copy["amp"]["resistors"].get(name)
        if entry is None:
            raise StudyError(f"the sizes file has no resistor {name}")
        entry["l_um"] = length_um
    return copy


# the resize to equal margin

@dataclass(frozen=True)
class Trial:
    length_um: float
    margin_deg: float


@dataclass(frozen=True)
class Resize:
    target_deg: float
    trials: tuple
    tolerance_deg: float
    bounded: bool = False

    @property
    def best(self):
        """The trial nearest the target, the first of equal ones."""
        return min(self.trials, key=lambda trial: abs(trial.margin_deg - self.target_deg))

    @property
    def reached(self):
        return abs(self.best.margin_deg - self.target_deg) <= self.tolerance_deg


def snap(length_um, step=STEP_UM):
    return round(round(length_um / step) * step, 6)


def resize(margin_of, target, start, low, high, tolerance=TOLERANCE_DEG, runs=RESIZE_RUNS, growth=GROWTH, step=STEP_UM):
    """The length whose margin lies within tolerance of the target.

    The margin must rise with the length, as it does when more degeneration lowers the crossover.
    From the start the length grows or shrinks by growth until the target is bracketed, and then
    the Illinois form of false position closes on it, every length on the grid of step. A target
    past a bound gives the bound, marked bounded; a bracket one step of the grid wide gives the
    nearest trial.
    """
    if not low <= start <= high:
        raise StudyError(f"the start {start:g} um lies outside {low:g} to {high:g} um")
    trials = []

    def residual(length):
        if len(trials) >= runs:
            tried = ", ".join(f"{trial.length_um:g} um {trial.margin_deg:.2f} deg" for trial in trials)
            raise StudyError(f"no length within {tolerance:g} deg of {target:.2f} deg after {runs} runs ({tried})")
        margin = margin_of(length)
        if isinstance(margin, bool) or not isinstance(margin, (int, float)) or not math.isfinite(margin):
            raise StudyError(f"the margin at {length:g} um is {margin!r}, not a finite number")
        trials.append(Trial(length, float(margin)))
        return margin - target

    def result(bounded=False):
        return Resize(target, tuple(trials), tolerance, bounded)

    near_length = snap(start, step)
    near = residual(near_length)
    if abs(near) <= tolerance:
        return result()

    # widen until the target is bracketed
    while True:
        length = near_length * growth if near < 0 else near_length / growth
        length = min(max(snap(length, step), low), high)
        if length == near_length:
            return result(bounded=True)
        value = residual(length)
        if abs(value) <= tolerance:
            return result()
        if (value < 0) != (near < 0):
            break
        if abs(value) >= abs(near):
            raise StudyError(
                f"the margin moves away from {target:.2f} deg from {near_length:g} um ({near + target:.2f} deg) "
                f"to {length:g} um ({value + target:.2f} deg), so it does not rise with the length"
            )
        near_length, near = length, value

    # Illinois false position between the two sides
    (low_length, low_value), (high_length, high_value) = sorted([(near_length, near), (length, value)])
    kept = None
    while True:
        length = snap(low_length - low_value * (high_length - low_length) / (high_value - low_value), step)
        # an estimate that snaps onto a side moves one step inside, so the bracket always narrows
        length = min(max(length, snap(low_length + step, step)), snap(high_length - step, step))
        if not low_length < length < high_length:
            return result()
        value = residual(length)
        if abs(value) <= tolerance:
            return result()
        if (value < 0) == (low_value < 0):
            low_length, low_value = length, value
            if kept == "high":
                high_value /= 2
            kept = "high"
        else:
            high_length, high_value = length, value
            if kept == "low":
                low_value /= 2
            kept = "low"


# readings of the benches' files

def peaking_db(response, reference_hz):
    """The largest level at or above the reference frequency over the level there, in dB.

    A response still rising at the end of the sweep has no peak inside it and is refused.
    """
    closed_post = post_module("closed_post")
    reference = closed_post.level_at(response, reference_hz)
    above = [(frequency, level) for frequency, level in response if frequency > reference_hz]
    if not above:
        raise StudyError(f"the sweep ends at {reference_hz:g} Hz, so it shows no peak")
    frequency, level = max(above, key=lambda point: point[1])
    if frequency == response[-1][0] and level > reference:
        raise StudyError(f"the response still rises at {frequency:g} Hz, the end of the sweep, so its peak is not inside it")
    return max(0.0, level - reference)


def bode_rows(frequencies, gains, stride=PLOT_STRIDE):
    """(frequency, level in dB, phase in deg) of a loop gain, at every stride-th point and the last."""
    loop_post = post_module("loop_post")
    if stride < 1:
        raise StudyError(f"a stride of {stride}; give at least 1")
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise StudyError(f"{len(frequencies)} frequencies and {len(gains)} loop gains; give two or more of each")
    phases = loop_post.unwrapped_phase(gains)
    keep = sorted(set(range(0, len(gains), stride)) | {len(gains) - 1})
    return [(frequencies[index], 20 * math.log10(abs(gains[index])), phases[index]) for index in keep]


def read_peaking(folder, gain, where):
    """The peaking of one gain from the file that the closed bench wrote in its run folder."""
    closed_post = post_module("closed_post")
    try:
        response = closed_post.read_response(Path(folder) / f"closed_{gain}_ac.txt")
        return peaking_db(response, closed_post.REFERENCE_HZ)
    except (closed_post.DataError, StudyError) as error:
        raise StudyError(f"{where}: peaking: {error}") from None


def read_bode(folder, gain, where):
    """Bode rows of the differential loop gain of one gain from the files that the loop bench wrote."""
    loop_post = post_module("loop_post")
    try:
        return bode_rows(*loop_post.read_loop(Path(folder), gain, "dm"))
    except (loop_post.DataError, StudyError) as error:
        raise StudyError(f"{where}: Bode data: {error}") from None


PLOT_COLUMNS = ["gain", "form", "frequency_hz", "level_db", "phase_deg"]


def write_plot_data(path, rows_by_key):
    """rows_by_key maps (gain, form) to Bode rows; one CSV row per point."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(PLOT_COLUMNS)
        for (gain, form), rows in rows_by_key.items():
            for frequency, level, phase in rows:
                writer.writerow([gain, form, f"{frequency:.6e}", f"{level:.4f}", f"{phase:.3f}"])


# the hand calculation

def transconductance(gm, gmb, resistance, capacitance, frequency):
    """Gm(f) = gm / (1 + (gm + gmb) Z / 2), Z the resistor between the sources parallel to the capacitor.

    The body of the native pair is at vss, so the source moves against it as well, which adds gmb
    to the feedback term.
    """
    if not resistance > 0 or capacitance < 0 or not gm > 0 or gmb < 0:
        raise StudyError(f"no transconductance for gm {gm:g} S, gmb {gmb:g} S, R {resistance:g} Ohm, C {capacitance:g} F")
    impedance = resistance / complex(1, 2 * math.pi * frequency * resistance * capacitance)
    return gm / (1 + (gm + gmb) * impedance / 2)


def doublet(gm, gmb, resistance, capacitance):
    """Zero and pole (Hz) that the capacitor brings into Gm(f)."""
    zero = 1 / (2 * math.pi * resistance * capacitance)
    return zero, zero * (1 + (gm + gmb) * resistance / 2)


def lift_db(gm, gmb, resistance, capacitance, frequency):
    """20 log10 |Gm with the capacitor / Gm without it|."""
    with_capacitor = transconductance(gm, gmb, resistance, capacitance, frequency)
    return 20 * math.log10(abs(with_capacitor / transconductance(gm, gmb, resistance, 0.0, frequency)))


def operating_point_body(cells, data, capacitors=True):
    """Deck lines that print each pair's gm, gmb and current, the resistor from its drop, and the capacitor."""
    pairs = data["input_pairs"]
    lines = [*(f".include {Path(cell).resolve()}" for cell in cells), *OPERATING_POINT, ".control", "let supply = @vvdd[dc]"]
    for gain, (device, width_key, source, tail, capacitor) in PAIRS.items():
        fingers = sizes.fingers(pairs, width_key)
        paths = [f"@m.xdut.xcore.xpairs.x{device}_{index}.{PAIR_MODEL}" for index in range(1, fingers + 1)]
        lines += [
            f"alter vgain dc = {'0' if gain == 'g4' else 'supply'}",
            "op",
            f"let gm_{gain}_s = " + " + ".join(f"{path}[gm]" for path in paths),
            f"let gmb_{gain}_s = " + " + ".join(f"{path}[gmbs]" for path in paths),
            f"let id_{gain}_a = " + " + ".join(f"{path}[id]" for path in paths),
            # each half carries its side's current from the source node to the common tail
            f"let r_{gain}_ohm = 2 * (v(xdut.xcore.{source}) - v(xdut.xcore.{tail})) / id_{gain}_a",
        ]
        if capacitors:
            # the two halves of the split capacitor lie in parallel between the sources
            lines.append(f"let c_{gain}_f = 2 * @c.xdut.xcore.x{capacitor}.c1[capacitance]")
        lines.append(f"print gm_{gain}_s gmb_{gain}_s id_{gain}_a r_{gain}_ohm" + (f" c_{gain}_f" if capacitors else ""))
    return lines + [".endc"]


def run_operating_point(setting, folder, cells, sizes_path, capacitors=True):
    try:
        data = sizes.load(sizes_path)
    except sizes.SizesError as error:
        raise StudyError(str(error)) from None
    if data["amp"]["tail"] != "common":
        raise StudyError("the resistor is read from its drop, which only a common tail gives")
    body = operating_point_body(cells, data, capacitors)
    text = spice.deck("input pairs at the operating point", kit.Kit().header(setting), body, temp=setting.temp, vdd=setting.vdd)
    try:
        result = spice.run(text, folder, name="pairs")
    except spice.SpiceError as error:
        raise StudyError(f"operating point at {setting.name}: {error}") from None
    values = {}
    for gain in GAINS:
        for name in ("gm", "gmb", "id", "r", "c") if capacitors else ("gm", "gmb", "id", "r"):
            unit = {"gm": "s", "gmb": "s", "id": "a", "r": "ohm", "c": "f"}[name]
            found = result.values(f"{name}_{gain}_{unit}")
            if len(found) != 1 or not found[0] > 0:
                raise StudyError(f"operating point at {setting.name}: {name}_{gain}_{unit} = {found}")
            values[gain, name] = found[0]
    return values


# the runs

@dataclass
class Form:
    name: str
    cells: list
    sizes_path: Path
    outcomes: dict = field(default_factory=dict)


def figure(outcome, name, index=0):
    """One figure of a bench outcome, or None where the bench failed or did not print it."""
    if outcome is None or outcome.error is not None:
        return None
    values = (outcome.figures or {}).get(name, [])
    return values[index] if index < len(values) else None


def chosen_settings(limits):
    by_name = {setting.name: setting for setting, _ in crossings.settings(limits, SETTINGS)}
    return [by_name[name] for name in SETTINGS]


def run_forms(forms, settings, runs, sky130, jobs, progress):
    tasks = [
        (bench, setting, runs / form.name / setting.name / bench, form.cells, sky130)
        for form in forms
        for setting in settings
        for bench in BENCHES
    ]
    outcomes = iter(spice.pool_map(benches.attempt, tasks, jobs=jobs, progress=progress))
    for form in forms:
        for setting in settings:
            for bench in BENCHES:
                form.outcomes[setting.name, bench] = next(outcomes)


def matched_form(base_path, runs, targets, setting, sky130):
    """The resistor-only form with each gain's resistor resized to its target margin, and the resizes."""
    try:
        current = sizes.load(base_path)
    except sizes.SizesError as error:
        raise StudyError(str(error)) from None
    folder = runs / "r_matched"
    found = {}
    for gain, (name, resistors) in MATCHES.items():

        def margin_of(length):
            trial = folder / f"trial_{gain}_{length:g}um"
            path = trial / "sizes.json"
            trial.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(resized(current, length, resistors), indent=1) + "\n")
            cells = drawn_cells(path, trial / "leaves", CAPACITORS)
            outcome = benches.attempt("loop", setting, trial / "loop", cells, sky130)
            value = figure(outcome, name)
            if value is None:
                raise StudyError(f"resize of {', '.join(resistors)} at {length:g} um: {outcome.error or f'no {name}'}")
            print(f"degeneration: {', '.join(resistors)} at {length:g} um: {name} {value:.2f} deg", file=sys.stderr)
            return value

        start = current["amp"]["resistors"][resistors[0]]["l_um"]
        found[gain] = resize(margin_of, targets[gain], start, *sizes.DRIVER_RESISTOR_L_UM)
        current = resized(current, found[gain].best.length_um, resistors)

    path = folder / "sizes.json"
    path.write_text(json.dumps(current, indent=1) + "\n")
    return Form("r_matched", drawn_cells(path, folder / "leaves", CAPACITORS), path), found


@dataclass
class Study:
    settings: list
    forms: dict
    resize: Resize
    point: dict
    peaking: dict
    bode: dict
    lengths: dict
    resistances: dict = field(default_factory=dict)


def run(sizes_path, runs=RUNS, limits=LIMITS, jobs=1, progress=None):
    sizes_path = Path(sizes_path)
    runs = Path(runs)
    settings = chosen_settings(limits)
    crossings.check_decks()
    sky130 = kit.Kit()
    for setting in settings:
        sky130.header(setting)
    by_name = {setting.name: setting for setting in settings}

    forms = {
        "rc": Form("rc", drawn_cells(sizes_path, runs / "rc" / "leaves"), sizes_path),
        "r": Form("r", drawn_cells(sizes_path, runs / "r" / "leaves", CAPACITORS), sizes_path),
    }
    run_forms(list(forms.values()), settings, runs, sky130, jobs, progress)
    point = run_operating_point(by_name[HAND_SETTING], runs / "pairs", write_cells(sizes_path, runs / "pairs_cells"), sizes_path)

    targets = {}
    for gain, (name, _) in MATCHES.items():
        targets[gain] = figure(forms["rc"].outcomes[MATCH_SETTING, "loop"], name)
        if targets[gain] is None:
            raise StudyError(f"the form with the capacitor gives no {name} at {MATCH_SETTING}, so there is no target")
    forms["r_matched"], found = matched_form(sizes_path, runs, targets, by_name[MATCH_SETTING], sky130)
    run_forms([forms["r_matched"]], settings, runs, sky130, jobs, progress)
    matched = forms["r_matched"]
    matched_point = run_operating_point(
        by_name[HAND_SETTING], runs / "pairs_matched", write_cells(matched.sizes_path, runs / "pairs_matched_cells", CAPACITORS),
        matched.sizes_path, False,
    )

    peaking = {}
    bode = {}
    for form in forms.values():
        for setting in settings:
            if form.outcomes[setting.name, "closed"].error is not None:
                continue
            for gain in GAINS:
                where = f"{form.name}, {setting.name}, gain {GAINS[gain]}"
                peaking[form.name, setting.name, gain] = read_peaking(runs / form.name / setting.name / "closed", gain, where)
        for gain in GAINS:
            where = f"{form.name}, {PLOT_SETTING}, gain {GAINS[gain]}"
            bode[gain, form.name] = read_bode(runs / form.name / PLOT_SETTING / "loop", gain, where)

    lengths = {}
    resistances = {}
    for name, form in forms.items():
        data = sizes.load(form.sizes_path)["amp"]["resistors"]
        for gain, (_, resistors) in MATCHES.items():
            lengths[name, gain] = data[resistors[0]]["l_um"]
            resistances[name, gain] = (matched_point if name == "r_matched" else point)[gain, "r"]
    return Study(settings, forms, found, point, peaking, bode, lengths, resistances)


# tables

MISS = " (miss)"


def dm_names(gain):
    return {
        "t5": (f"loop_gain_5mhz_{gain}_db", 0),
        "t100": (f"loop_gain_100mhz_{gain}_db", 0),
        "fc": (f"fc_{gain}_mhz", 0),
        "pm": (f"pm_{gain}_deg", 0),
        "gm": (f"gain_margin_{gain}_db", 0),
    }


def cm_names(gain):
    return {
        "t5": (f"loop_gain_5mhz_cm_{gain}_db", 0),
        "t100": (f"loop_gain_100mhz_cm_{gain}_db", 0),
        "fc": (f"fc_cm_{gain}_mhz", 0),
        "pm": ("pm_cm_deg", list(GAINS).index(gain)),
        "gm": (f"gain_margin_cm_{gain}_db", 0),
    }


def values_of(study, form, setting, gain):
    """Every figure of one form, setting and gain by short name; None where a bench gave none."""
    outcomes = study.forms[form].outcomes
    found = {}
    for prefix, names in (("", dm_names(gain)), ("cm_", cm_names(gain))):
        for key, (name, index) in names.items():
            found[prefix + key] = figure(outcomes[setting, "loop"], name, index)
    found["bw"] = figure(outcomes[setting, "closed"], f"bw_{gain}_mhz")
    found["peaking"] = study.peaking.get((form, setting, gain))
    return found


def least(entries):
    """The (value, label) with the least value, the first of equal ones; None values are skipped."""
    present = [entry for entry in entries if entry[0] is not None]
    if not present:
        return None
    return min(present, key=lambda entry: entry[0])


def greatest(entries):
    """The (value, label) with the greatest value, the first of equal ones; None values are skipped."""
    present = [entry for entry in entries if entry[0] is not None]
    if not present:
        return None
    return max(present, key=lambda entry: entry[0])


def text(value, digits=2, row=None):
    if value is None:
        return "none"
    mark = MISS if row is not None and row.margin(value) < 0 else ""
    return f"{value:.{digits}f}{mark}"


def limit_rows(limits):
    rows = {row.name: row for row in crossings.read_rows(limits, ("bw_g4", "bw_g13", "pm_g4", "pm_g13", "pm_cm"))}
    return rows


def differential_table(study, rows):
    lines = [
        "| Form | Setting | Gain | T at 5 MHz, dB | T at 100 MHz, dB | Crossover, MHz | Phase margin, deg | Gain margin, dB | Bandwidth, MHz | Peaking, dB |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for form in FORMS:
        for setting in study.settings:
            for gain, label in GAINS.items():
                found = values_of(study, form, setting.name, gain)
                lines.append(
                    f"| {form} | {setting.name} | {label} | {text(found['t5'])} | {text(found['t100'])} | {text(found['fc'])} "
                    f"| {text(found['pm'], 1, rows[f'pm_{gain}'])} | {text(found['gm'])} | {text(found['bw'], 2, rows[f'bw_{gain}'])} "
                    f"| {text(found['peaking'])} |"
                )
    return lines


def common_mode_table(study, rows):
    lines = [
        "| Form | Setting | Gain | T at 5 MHz, dB | T at 100 MHz, dB | Crossover, MHz | Phase margin, deg | Gain margin, dB |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for form in FORMS:
        for setting in study.settings:
            for gain, label in GAINS.items():
                found = values_of(study, form, setting.name, gain)
                lines.append(
                    f"| {form} | {setting.name} | {label} | {text(found['cm_t5'])} | {text(found['cm_t100'])} "
                    f"| {text(found['cm_fc'])} | {text(found['cm_pm'], 1, rows['pm_cm'])} | {text(found['cm_gm'])} |"
                )
    return lines


def misses(study, rows):
    """Per form, the rows of the limits file that its figures miss, each with its setting and value."""
    found = {}
    for form in FORMS:
        missed = []
        for setting in study.settings:
            for gain, label in GAINS.items():
                each = values_of(study, form, setting.name, gain)
                for row, key in ((rows[f"pm_{gain}"], "pm"), (rows["pm_cm"], "cm_pm"), (rows[f"bw_{gain}"], "bw")):
                    value = each[key]
                    if value is not None and row.margin(value) < 0:
                        where = f" in gain {label}" if row.name == "pm_cm" else ""
                        missed.append(f"{row.name}{where} at {setting.name} ({value:.2f} {row.unit})")
        found[form] = missed
    return found


def common_mode_text(study):
    """The sentence before the common-mode table, with the largest change of its margin between the forms."""
    spread = []
    for setting in study.settings:
        for gain in GAINS:
            margins = [values_of(study, form, setting.name, gain)["cm_pm"] for form in FORMS]
            if None not in margins:
                spread.append(max(margins) - min(margins))
    if not spread:
        return ["The common-mode loop:"]
    return [
        "The common-mode loop senses the outputs through its own pair, not through the input pairs, so the forms "
        f"change its phase margin by {max(spread):.2f} deg at most:"
    ]


def summary_table(study, rows):
    lines = [
        "| Form | Least pm_g4, deg | Least pm_g13, deg | Least pm_cm, deg | Least bw_g4, MHz | Least bw_g13, MHz | Greatest peaking, dB |",
        "|---|---|---|---|---|---|---|",
    ]

    def cell(found, row=None, digits=1):
        if found is None:
            return "none"
        value, where = found
        mark = MISS if row is not None and row.margin(value) < 0 else ""
        return f"{value:.{digits}f} at {where}{mark}"

    for form in FORMS:
        each = {
            (setting.name, gain): values_of(study, form, setting.name, gain) for setting in study.settings for gain in GAINS
        }
        pm = {gain: least([(each[s.name, gain]["pm"], s.name) for s in study.settings]) for gain in GAINS}
        bw = {gain: least([(each[s.name, gain]["bw"], s.name) for s in study.settings]) for gain in GAINS}
        pm_cm = least([(each[s.name, gain]["cm_pm"], f"{s.name}, gain {label}") for s in study.settings for gain, label in GAINS.items()])
        peak = greatest([(each[s.name, gain]["peaking"], f"{s.name}, gain {label}") for s in study.settings for gain, label in GAINS.items()])
        lines.append(
            f"| {form} | {cell(pm['g4'], rows['pm_g4'])} | {cell(pm['g13'], rows['pm_g13'])} | {cell(pm_cm, rows['pm_cm'])} "
            f"| {cell(bw['g4'], rows['bw_g4'], 2)} | {cell(bw['g13'], rows['bw_g13'], 2)} | {cell(peak, None, 2)} |"
        )
    return lines


def failures(study):
    lines = []
    for form in FORMS:
        for (setting, bench), outcome in study.forms[form].outcomes.items():
            if outcome.error is not None:
                lines.append(f"- {form}, {setting}, {bench}: {crossings.cell(outcome.error)}")
    return lines


def hand_rows(study):
    """Per gain: zero, pole, the lift by hand at each frequency, and the bench's loop gains of both forms."""
    found = {}
    for gain in GAINS:
        gm, gmb, resistance, capacitance = (study.point[gain, name] for name in ("gm", "gmb", "r", "c"))
        zero, pole = doublet(gm, gmb, resistance, capacitance)
        entry = {"gm": gm, "gmb": gmb, "r": resistance, "c": capacitance, "zero": zero, "pole": pole}
        for frequency in HAND_FREQUENCIES_HZ:
            label = f"{frequency / 1e6:g}"
            name = f"loop_gain_{label}mhz_{gain}_db"
            entry[f"lift_{label}"] = lift_db(gm, gmb, resistance, capacitance, frequency)
            entry[f"rc_{label}"] = figure(study.forms["rc"].outcomes[HAND_SETTING, "loop"], name)
            entry[f"r_{label}"] = figure(study.forms["r"].outcomes[HAND_SETTING, "loop"], name)
        found[gain] = entry
    return found


def hand_check(study):
    """The largest distance in dB between the loop gain with the capacitor by hand and by the bench, at 100 MHz."""
    distances = []
    for gain, entry in hand_rows(study).items():
        if entry["rc_100"] is None or entry["r_100"] is None:
            raise StudyError(f"gain {GAINS[gain]}: the loop bench gives no loop gain at 100 MHz at {HAND_SETTING}")
        distances.append(abs(entry["r_100"] + entry["lift_100"] - entry["rc_100"]))
    return max(distances)


# the page

def commit():
    """The checked-out commit, marked where the tool's sources differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=benches.ROOT, capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(
            ["git", "status", "--porcelain", "--", "geometrysizer", "benches", "cells", "design", "signoff"],
            cwd=benches.ROOT,
            capture_output=True,
            text=True,
            check=True,
        ).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return f"{head} with uncommitted changes" if changed else head


def signed(value, digits=1):
    return f"{value:+.{digits}f}"


def change_words(before, after, unit, digits=1):
    if before is None or after is None:
        return "not measured"
    return f"{before:.{digits}f} to {after:.{digits}f} {unit} ({signed(after - before, digits)})"


def setting_text(setting):
    return f"{setting.name} ({setting.describe()})"


def page(study, rows, command, date, revision):
    tt = {form: {gain: values_of(study, form, PLOT_SETTING, gain) for gain in GAINS} for form in FORMS}
    hand = hand_rows(study)
    lines = [
        "# Degeneration study",
        "",
        "Each native input pair of the driver is degenerated by a resistor between its sources, in two halves to the "
        "common tail, and the resistor is bridged by a split MIM capacitor (cdeg4 and cdeg13). With Z the resistor "
        "parallel to the capacitor, the pair's transconductance is Gm(f) = gm / (1 + (gm + gmb) Z(f) / 2). The body of "
        "the native pair is at vss, so gmb adds to the feedback of the moving source. The capacitor makes Gm rise "
        "from its degenerated value towards gm, with a zero at 1/(2 pi R C) and a pole at (1 + (gm + gmb) R / 2) times "
        "that frequency. 'Power-saving integrated line drivers for broadband home networks' (section 5.3.2, input "
        "stage and frequency compensation) compensates its BiCMOS preamplifier the same way, and its figure of the "
        "loop gain compares the compensations.",
        "",
        "The study compares three forms of the input stage at the same currents. R is the resistor between the "
        f"sources, read at {HAND_SETTING} from the drop of its two halves:",
        "",
        "| Form | Degeneration | Gain-4 halves | Gain-4 R, Ohm | Gain-13.04 halves | Gain-13.04 R, Ohm | Capacitors |",
        "|---|---|---|---|---|---|---|",
    ]
    for form, description in FORMS.items():
        capacitors = "cdeg4 and cdeg13, as sized" if form == "rc" else "none"
        lines.append(
            f"| {form} | {description} | l {study.lengths[form, 'g4']:g} um | {resistance_text(study, form, 'g4')} "
            f"| l {study.lengths[form, 'g13']:g} um | {resistance_text(study, form, 'g13')} | {capacitors} |"
        )
    lines += [
        "",
        "The tool resizes each gain's resistor of the form without the capacitor (both halves, res_high_po_5p73) until "
        f"the loop bench at {MATCH_SETTING} reads the phase margin of the form with the capacitor in that gain, within "
        f"{TOLERANCE_DEG:g} deg. The length grows or shrinks by a factor of {GROWTH:g} until the target is bracketed, "
        f"and false position (Illinois) closes on it on a grid of {STEP_UM:g} um. Gain 4 is resized first, and gain "
        "13.04 on its result:",
        "",
        "| Gain | Target, deg | Runs, length and margin | Result |",
        "|---|---|---|---|",
    ]
    for gain, label in GAINS.items():
        found = study.resize[gain]
        best = found.best
        trials = ", ".join(f"{trial.length_um:g} um {trial.margin_deg:.2f} deg" for trial in found.trials)
        if found.bounded:
            outcome = f"{best.length_um:g} um, {best.margin_deg:.2f} deg, at the bound of the length, so the target is not met"
        elif not found.reached:
            outcome = f"{best.length_um:g} um, {best.margin_deg:.2f} deg, the nearest on the grid"
        else:
            outcome = f"{best.length_um:g} um, {best.margin_deg:.2f} deg"
        lines.append(f"| {label} | {found.target_deg:.2f} | {trials} | {outcome} |")
    lines += [
        "",
        f"The operating point of the input pairs at {HAND_SETTING} is read on the form with the capacitor, which carries no "
        "DC, so the form without it has the same one. The resistor between the sources is read from the drop of its two "
        "halves and the capacitor from the kit's MIM model:",
        "",
        "| Gain | gm, mS | gmb, mS | R, Ohm | C, pF | Zero, MHz | Pole, MHz |",
        "|---|---|---|---|---|---|---|",
    ]
    for gain, label in GAINS.items():
        entry = hand[gain]
        lines.append(
            f"| {label} | {1e3 * entry['gm']:.3f} | {1e3 * entry['gmb']:.3f} | {entry['r']:.1f} | {1e12 * entry['c']:.3f} "
            f"| {entry['zero'] / 1e6:.1f} | {entry['pole'] / 1e6:.1f} |"
        )

    lines += [
        "",
        f"## Loop gain at {PLOT_SETTING}",
        "",
        f"The differential loop gain of the loop bench at {PLOT_SETTING}, in each gain:",
        "",
        "![Loop gain in gain 4](degeneration/bode_g4.png)",
        "",
        "![Loop gain in gain 13.04](degeneration/bode_g13.png)",
        "",
        "## Figures",
        "",
        "The loop bench (Tian probe) gives the loop gain T, its crossover and its phase and gain margins. The closed "
        "bench gives the bandwidth, and the study reads the peaking from the closed bench's response as the largest "
        "level above 100 kHz over the level at 100 kHz. A value marked (miss) is past its row of the limits file. "
        "A gain margin of none means that the phase does not pass -180 deg below 10 GHz.",
        "",
        *differential_table(study, rows),
        "",
        *common_mode_text(study),
        "",
        *common_mode_table(study, rows),
        "",
        "The least margins and bandwidths and the greatest peaking of each form over the four settings:",
        "",
        *summary_table(study, rows),
        "",
        "The rows of the limits file that each form misses at these settings:",
        "",
        "| Form | Missed rows |",
        "|---|---|",
        *(f"| {form} | {', '.join(missed) or 'none'} |" for form, missed in misses(study, rows).items()),
    ]
    failed = failures(study)
    if failed:
        lines += ["", "These bench runs gave no figures:", "", *failed]

    g4, g13 = ({form: tt[form][gain] for form in FORMS} for gain in GAINS)
    lines += [
        "",
        "## Comparison with the reference",
        "",
        "The reference reports that the resistor alone raised the phase margin of its preamplifier to 52 deg, and that "
        "the parallel capacitor lifted the loop gain at 100 MHz by about 1 dB and the bandwidth by about 150 MHz, at the "
        "cost of margin, down to 42 deg. The same change on this driver at tt, from the resistor alone to the resistor "
        "with the capacitor at the same sizes (form r to form rc):",
        "",
        "| Quantity | Reference | Gain 4 | Gain 13.04 |",
        "|---|---|---|---|",
        f"| phase margin | 52 to 42 deg | {change_words(g4['r']['pm'], g4['rc']['pm'], 'deg')} | {change_words(g13['r']['pm'], g13['rc']['pm'], 'deg')} |",
        f"| loop gain at 100 MHz | about +1 dB | {change_words(g4['r']['t100'], g4['rc']['t100'], 'dB', 2)} | {change_words(g13['r']['t100'], g13['rc']['t100'], 'dB', 2)} |",
        f"| crossover | | {change_words(g4['r']['fc'], g4['rc']['fc'], 'MHz')} | {change_words(g13['r']['fc'], g13['rc']['fc'], 'MHz')} |",
        f"| closed-loop bandwidth | about +150 MHz | {change_words(g4['r']['bw'], g4['rc']['bw'], 'MHz')} | {change_words(g13['r']['bw'], g13['rc']['bw'], 'MHz')} |",
        "",
        *reason(study, hand, g4, g13),
        "",
        *matched_comparison(study, rows),
        "",
        "## Hand calculation",
        "",
        "The rest of the loop is the same in the forms r and rc, so the capacitor multiplies the loop gain by "
        "Gm with the capacitor over Gm without it. The lift by hand is 20 log10 of that ratio from the operating "
        "point above, and the loop gain with the capacitor by hand is the bench's loop gain without it plus the lift:",
        "",
        "| Gain | Frequency | Lift by hand, dB | T without C, bench, dB | T with C by hand, dB | T with C, bench, dB | Difference, dB |",
        "|---|---|---|---|---|---|---|",
    ]
    for gain, label in GAINS.items():
        entry = hand[gain]
        for frequency in HAND_FREQUENCIES_HZ:
            key = f"{frequency / 1e6:g}"
            if entry[f"r_{key}"] is None or entry[f"rc_{key}"] is None:
                lines.append(f"| {label} | {key} MHz | {entry[f'lift_{key}']:.2f} | none | none | none | none |")
                continue
            predicted = entry[f"r_{key}"] + entry[f"lift_{key}"]
            lines.append(
                f"| {label} | {key} MHz | {entry[f'lift_{key}']:.2f} | {entry[f'r_{key}']:.2f} | {predicted:.2f} "
                f"| {entry[f'rc_{key}']:.2f} | {predicted - entry[f'rc_{key}']:+.2f} |"
            )
    distance = hand_check(study)
    verdict = "within" if distance <= HAND_BOUND_DB else "outside"
    lines += [
        "",
        f"At 100 MHz the hand figure lies {distance:.2f} dB from the bench at most, {verdict} the study's bound of "
        f"{HAND_BOUND_DB:g} dB.",
        "",
        "## Run",
        "",
        f"This page is written by `{COMMAND}` and was made by `{command}` on {date} at commit {revision}. Every "
        "figure comes from the loop and closed benches, run by the tool's runner on the cells that the study writes for "
        f"each form, without mismatch and with the runner's seed ({spice.SEED}). The drawn leaves of each form are "
        f"{study.forms['rc'].cells.describe() if isinstance(study.forms['rc'].cells, leaves.Leaves) else 'none'}, drawn and "
        "extracted from that form's sizes, and the leaves not drawn yet carry the allowance of the evaluation "
        "(First sizing, section Corners and crossings with the drawn leaves). The settings are "
        + ", ".join(setting_text(setting) for setting in study.settings)
        + f". The operating point of the pairs is a deck of the study's own at {HAND_SETTING}. The plots are drawn by "
        "`doc/degeneration/plot_bode.py` from `doc/degeneration/bode_tt.csv`, which the study writes.",
    ]
    return "\n".join(lines) + "\n"


def reason(study, hand, g4, g13):
    entry = hand["g4"]
    fc_rc, fc_r, pm_rc, pm_r = g4["rc"]["fc"], g4["r"]["fc"], g4["rc"]["pm"], g4["r"]["pm"]
    if None in (fc_rc, fc_r, pm_rc, pm_r):
        return ["A crossover or margin of gain 4 is missing at tt, so the reason is not worked out here."]
    crossover_hz = 1e6 * fc_rc
    lead = math.degrees(math.atan(crossover_hz / entry["zero"]) - math.atan(crossover_hz / entry["pole"]))
    if pm_rc > pm_r:
        effect = (
            "The lead outweighs the lag of the higher poles at the higher crossover, so here the capacitor raises "
            "the margin, where in the reference it lowered it."
        )
    else:
        effect = "The lag of the higher poles at the higher crossover outweighs the lead, so the capacitor lowers the margin, as in the reference."
    lines = [
        f"The reason lies in the positions of the zero and the pole. In gain 4 at tt the zero is at "
        f"{entry['zero'] / 1e6:.1f} MHz and the pole at {entry['pole'] / 1e6:.1f} MHz, "
        f"{entry['zero'] / crossover_hz:.2f} and {entry['pole'] / crossover_hz:.2f} times the crossover. Below the crossover the "
        f"capacitor adds little gain ({entry['lift_5']:.2f} dB at 5 MHz by hand), so the crossover moves only from "
        f"{fc_r:.1f} to {fc_rc:.1f} MHz, while the doublet adds {lead:.1f} deg of phase lead there. {effect} "
        f"Above the pole Gm approaches gm, at most 1 + (gm + gmb) R / 2 = {entry['pole'] / entry['zero']:.2f} times "
        f"(+{20 * math.log10(entry['pole'] / entry['zero']):.1f} dB) the degenerated value, and at 100 MHz the hand "
        f"calculation gives {entry['lift_100']:.2f} dB of it.",
        "",
        "The reference puts its zero at 111 MHz in its low gain and 211 MHz in its high gain (its table of the RC corner "
        "frequencies), for preamplifier crossovers aimed at 168 and 218 MHz, where its driver stage has turned 30 deg "
        "(sections 5.3.1 and 5.3.2). Its zero therefore lies below the crossover, so the capacitor raises the gain at "
        "and above the crossover, the bandwidth grows by about 150 MHz and less phase is left there. A bipolar pair also has gm = IC / UT, far above a MOS pair's at the same current, so the "
        "ratio 1 + gm R_E between its pole and zero is larger than the native pair's and its capacitor returns more of "
        "the gain that the resistor took.",
    ]
    g13_rc, g13_r = g13["rc"]["pm"], g13["r"]["pm"]
    if g13_rc is not None and g13_r is not None:
        lines += [
            "",
            f"In gain 13.04 the resistor is short, so the zero ({hand['g13']['zero'] / 1e6:.0f} MHz) and the pole "
            f"({hand['g13']['pole'] / 1e6:.0f} MHz) lie far above the crossover and close together, and the capacitor "
            f"moves the margin by {g13_rc - g13_r:+.1f} deg only.",
        ]
    return lines


def resistance_text(study, form, gain):
    value = study.resistances.get((form, gain))
    return f"{value:.0f}" if value is not None else "not read"


def matched_comparison(study, rows):
    tt = {form: {gain: values_of(study, form, PLOT_SETTING, gain) for gain in GAINS} for form in ("rc", "r_matched")}
    matched = {form: {gain: values_of(study, form, MATCH_SETTING, gain) for gain in GAINS} for form in ("rc", "r_matched")}
    lines = [
        f"At equal margins at {MATCH_SETTING} (pm_g4 {text(matched['rc']['g4']['pm'], 1)} and "
        f"{text(matched['r_matched']['g4']['pm'], 1)} deg, pm_g13 {text(matched['rc']['g13']['pm'], 1)} and "
        f"{text(matched['r_matched']['g13']['pm'], 1)} deg with and without the capacitor), the resistor alone grows "
        f"from {resistance_text(study, 'rc', 'g4')} to {resistance_text(study, 'r_matched', 'g4')} Ohm in gain 4 and "
        f"from {resistance_text(study, 'rc', 'g13')} to {resistance_text(study, 'r_matched', 'g13')} Ohm in gain 13.04. "
        "At tt this costs:",
        "",
        "| Quantity | rc, gain 4 | r_matched, gain 4 | rc, gain 13.04 | r_matched, gain 13.04 |",
        "|---|---|---|---|---|",
    ]
    quantities = (
        ("loop gain at 5 MHz, dB", "t5", 2, None),
        ("loop gain at 100 MHz, dB", "t100", 2, None),
        ("crossover, MHz", "fc", 2, None),
        ("phase margin, deg", "pm", 1, "pm"),
        ("bandwidth, MHz", "bw", 2, "bw"),
    )
    for label, key, digits, row in quantities:
        cells = []
        for gain in GAINS:
            limit = rows[f"{row}_{gain}"] if row else None
            cells += [text(tt[form][gain][key], digits, limit) for form in ("rc", "r_matched")]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


# command

def main(arguments):
    command = shlex.join([*COMMAND.split(), *arguments.command_line])
    try:
        if arguments.jobs < 1:
            raise StudyError(f"--jobs {arguments.jobs}: give at least 1")
        rows = limit_rows(arguments.limits)
        study = run(arguments.sizes, arguments.runs, arguments.limits, arguments.jobs, spice.print_progress("degeneration"))
        text_of_page = page(study, rows, command, datetime.date.today().isoformat(), commit())
    except (StudyError, crossings.CrossingsError, sizes.SizesError, kit.KitError, spice.SpiceError) as error:
        print(f"geometrysizer: {error}", file=sys.stderr)
        return 2

    report = Path(arguments.report)
    data = Path(arguments.plot_data)
    try:
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(text_of_page)
        write_plot_data(data, study.bode)
    except OSError as error:
        print(f"geometrysizer: cannot write the report ({error})", file=sys.stderr)
        return 2
    print(f"wrote {report} and {data}")
    return 0
