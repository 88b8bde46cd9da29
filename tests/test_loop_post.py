import cmath
import math
import shutil
import sys
from pathlib import Path

import pytest

from posts import post_script, run_post as run_script

ROOT = Path(__file__).resolve().parent.parent
LOOP_POST = ROOT / "benches" / "loop_post.py"
# the deck's sweep, ac dec 40 1k 10g
FREQUENCIES = [1e3 * 10 ** (step / 40) for step in range(281)]
GAINS = ("g4", "g13")
LABELS = {"g4": "gain 4", "g13": "gain 13.04", "dm": "differential loop", "cm": "common-mode loop"}
# a case sits this share of a limit inside or past it
MARGIN = 0.02


loop_post = post_script(LOOP_POST)
working_point = sys.modules["working_point"]


# loop gains with known margins

class LoopGain:
    """A loop gain dc_gain / prod(1 + jf/fp), turned by rotation_deg and shaped by bumps that are
    Gaussian in log frequency: (centre in Hz, height in dB or deg, width in decades)."""

    def __init__(self, dc_gain, poles_hz, level_bumps=(), phase_bumps=(), rotation_deg=0.0):
        self.dc_gain = dc_gain
        self.poles_hz = poles_hz
        self.level_bumps = level_bumps
        self.phase_bumps = phase_bumps
        self.rotation_deg = rotation_deg

    def level_db(self, frequency):
        level = 20 * math.log10(self.dc_gain) - sum(10 * math.log10(1 + (frequency / pole) ** 2) for pole in self.poles_hz)
        return level + bump_sum(self.level_bumps, frequency)

    def phase_deg(self, frequency):
        phase = self.rotation_deg - sum(math.degrees(math.atan(frequency / pole)) for pole in self.poles_hz)
        return phase + bump_sum(self.phase_bumps, frequency)

    def __call__(self, frequency):
        return 10 ** (self.level_db(frequency) / 20) * cmath.exp(1j * math.radians(self.phase_deg(frequency)))


def bump_sum(bumps, frequency):
    return sum(height * math.exp(-((math.log10(frequency / centre) / width) ** 2)) for centre, height, width in bumps)


def two_pole_crossover(dc_gain, pole1_hz, pole2_hz):
    # |T| = 1 is a quadratic in f^2
    a, b = pole1_hz**2, pole2_hz**2
    linear = 1 / a + 1 / b
    return math.sqrt((-linear + math.sqrt(linear**2 + 4 * (dc_gain**2 - 1) / (a * b))) * a * b / 2)


def two_pole_margin(dc_gain, pole1_hz, pole2_hz):
    crossover = two_pole_crossover(dc_gain, pole1_hz, pole2_hz)
    return 180 - math.degrees(math.atan(crossover / pole1_hz)) - math.degrees(math.atan(crossover / pole2_hz))


def three_pole_phase_crossover(poles_hz):
    # the imaginary part of (1 + jf/f1)(1 + jf/f2)(1 + jf/f3) vanishes there
    f1, f2, f3 = poles_hz
    return math.sqrt(f1 * f2 + f1 * f3 + f2 * f3)


def sign_changes(function, per_decade=400):
    """Every frequency of the sweep's span where function changes sign, by bisection in log frequency."""
    low, high = FREQUENCIES[0], FREQUENCIES[-1]
    count = round(per_decade * math.log10(high / low))
    grid = [low * (high / low) ** (step / count) for step in range(count + 1)]
    found = []
    for first, second in zip(grid, grid[1:]):
        if (function(first) >= 0) != (function(second) >= 0):
            for _ in range(60):
                middle = math.sqrt(first * second)
                if (function(middle) >= 0) == (function(first) >= 0):
                    first = middle
                else:
                    second = middle
            found.append(first)
    return found


def expected_margins(loop):
    """(phase margin, crossover) at every unity crossing and -|T| in dB at every pass through -180 deg."""
    crossings = [(180 + loop.phase_deg(frequency), frequency) for frequency in sign_changes(loop.level_db)]
    gain_margins = [-loop.level_db(frequency) for frequency in sign_changes(lambda frequency: loop.phase_deg(frequency) + 180)]
    return crossings, gain_margins


def one_pole(gain, pole_hz):
    # the block inverts, as the deck's closed run shows
    return lambda frequency: -gain / complex(1, frequency / pole_hz)


def one_pole_bandwidth(pole_hz):
    # -3 dB below the 100 kHz level, not below the DC level
    return pole_hz * math.sqrt(1 + 2 * (1e5 / pole_hz) ** 2)


TWO_POLE = {
    ("g4", "dm"): (1000, (10e3, 60e6)),
    ("g4", "cm"): (300, (30e3, 8e6)),
    ("g13", "dm"): (700, (20e3, 25e6)),
    ("g13", "cm"): (400, (15e3, 12e6)),
}
LOOPS = {key: LoopGain(*value) for key, value in TWO_POLE.items()}


def two_pole_margin_of(key):
    dc_gain, poles = TWO_POLE[key]
    return two_pole_margin(dc_gain, *poles)


CLOSED = {"g4": one_pole(4, 40e6), "g13": one_pole(13.04, 15e6)}
# current return ratios of order one, a different one for each loop
SMALL_CURRENT_RATIOS = {
    ("g4", "dm"): lambda frequency: complex(1.2, -0.9) / complex(1, frequency / 30e6),
    ("g4", "cm"): lambda frequency: complex(0.8, 0.5),
    ("g13", "dm"): lambda frequency: complex(2.0, -1.5) / complex(1, frequency / 80e6),
    ("g13", "cm"): lambda frequency: complex(0.6, -0.3),
}


# the files that loop.sp writes

def write_table(path, names, rows):
    header = " " + "".join(f"{name:<18}" for name in ["frequency"] + [name for name in names for _ in range(2)])
    lines = [header]
    for frequency, *values in rows:
        lines.append(f" {frequency:.10e} " + " ".join(f"{value: .10e}" for value in values) + " ")
    path.write_text("\n".join(lines) + "\n")


def write_loop(folder, gain, loop, loop_gain, current_ratio=lambda frequency: 50.0, frequencies=FREQUENCIES):
    # the voltage return ratio that gives loop_gain with this current return ratio,
    # from 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti)
    voltage_rows, current_rows = [], []
    for frequency in frequencies:
        total = loop_gain(frequency)
        current = complex(current_ratio(frequency))
        voltage = 1 / (1 / (1 + total) - 1 / (1 + current)) - 1
        core_v = -voltage
        core_i = current / (1 + current)
        voltage_rows.append((frequency, core_v.real, core_v.imag, 1.0, 0.0))
        current_rows.append((frequency, core_i.real, core_i.imag))
    write_table(folder / f"loop_{gain}_{loop}_v.txt", ("core_v", "network_v"), voltage_rows)
    write_table(folder / f"loop_{gain}_{loop}_i.txt", ("core_i",), current_rows)


def write_point(path, values):
    lines = [
        " xcore.dp          vcm_out_v         supply_v          idd_a            ",
        " 1.0257931678e+00 " + " ".join(f"{value: .10e}" for value in values) + " ",
    ]
    path.write_text("\n".join(lines) + "\n")


def write_closed(path, response):
    lines = [" frequency         vout              vout             "]
    for frequency in FREQUENCIES:
        value = response(frequency)
        lines.append(f" {frequency:.10e} {value.real: .10e} {value.imag: .10e} ")
    path.write_text("\n".join(lines) + "\n")


def loop_data(folder, loops=None, current_ratios=None, closed=None, vcm=(0.6, 0.6), supply=1.2, idd_a=(1.1e-3, 1.1e-3)):
    loops = {**LOOPS, **(loops or {})}
    closed = {**CLOSED, **(closed or {})}
    for index, gain in enumerate(GAINS):
        write_point(folder / f"loop_{gain}_op.txt", (vcm[index], supply, idd_a[index]))
        write_closed(folder / f"loop_{gain}_closed.txt", closed[gain])
        for loop in ("dm", "cm"):
            ratio = (current_ratios or {}).get((gain, loop), lambda frequency: 50.0)
            write_loop(folder, gain, loop, loops[gain, loop], ratio)
    return folder


def run_post(folder):
    return run_script(LOOP_POST, folder)


def figure_name(gain, loop, kind):
    if loop == "dm":
        names = {"pm": f"pm_{gain}_deg", "fc": f"fc_{gain}_mhz", "count": f"crossings_{gain}", "gm": f"gain_margin_{gain}_db"}
    else:
        names = {"pm": "pm_cm_deg", "fc": f"fc_cm_{gain}_mhz", "count": f"crossings_cm_{gain}", "gm": f"gain_margin_cm_{gain}_db"}
    return names[kind]


def figure(figures, gain, loop, kind):
    """The value of one loop's figure; pm_cm_deg is printed for gain 4 and then for gain 13.04."""
    values = figures[figure_name(gain, loop, kind)]
    if figure_name(gain, loop, kind) == "pm_cm_deg":
        assert len(values) == 2
        return values[GAINS.index(gain)]
    assert len(values) == 1
    return values[0]


def loop_figures(figures, gain, loop):
    """Names of the crossover, count and gain-margin figures that one loop printed."""
    names = [figure_name(gain, loop, kind) for kind in ("fc", "count", "gm")]
    return [name for name in names if name in figures]


# margins of two- and three-pole loops

def test_two_pole_margins(tmp_path):
    code, figures, messages = run_post(loop_data(tmp_path))
    assert code == 0, messages
    for (gain, loop), (dc_gain, poles) in TWO_POLE.items():
        assert figure(figures, gain, loop, "pm") == pytest.approx(two_pole_margin(dc_gain, *poles), abs=0.1), (gain, loop)
        crossover_mhz = two_pole_crossover(dc_gain, *poles) / 1e6
        assert figure(figures, gain, loop, "fc") == pytest.approx(crossover_mhz, rel=0.005), (gain, loop)
        assert figure(figures, gain, loop, "count") == 1
        # two poles never take the phase past -180 deg
        assert figure_name(gain, loop, "gm") not in figures
        assert f"{LABELS[gain]}, {LABELS[loop]}: the phase does not pass -180 deg" in messages


def test_three_pole_gain_margin(tmp_path):
    poles = {("g13", "dm"): (20e3, 25e6, 150e6), ("g4", "cm"): (30e3, 8e6, 60e6)}
    loops = {key: LoopGain(TWO_POLE[key][0], value) for key, value in poles.items()}
    code, figures, messages = run_post(loop_data(tmp_path, loops))
    assert code == 0, messages
    for key, loop in loops.items():
        phase_crossover = three_pole_phase_crossover(loop.poles_hz)
        assert figure(figures, *key, "gm") == pytest.approx(-loop.level_db(phase_crossover), abs=0.1), key
        (margin, crossover), = expected_margins(loop)[0]
        assert figure(figures, *key, "pm") == pytest.approx(margin, abs=0.1), key
        assert figure(figures, *key, "fc") == pytest.approx(crossover / 1e6, rel=0.005), key
    # the two gain margins differ, so a swap between the loops shows
    assert abs(figure(figures, "g13", "dm", "gm") - figure(figures, "g4", "cm", "gm")) > 1
    assert figure_name("g4", "dm", "gm") not in figures


def test_small_current_ratio(tmp_path):
    code, figures, messages = run_post(loop_data(tmp_path, current_ratios=SMALL_CURRENT_RATIOS))
    assert code == 0, messages
    for (gain, loop), (dc_gain, poles) in TWO_POLE.items():
        crossover = two_pole_crossover(dc_gain, *poles)
        # the voltage return ratio alone is far from unity at the crossover, so T = Tv would fail here
        current = SMALL_CURRENT_RATIOS[gain, loop](crossover)
        total = LOOPS[gain, loop](crossover)
        voltage = 1 / (1 / (1 + total) - 1 / (1 + current)) - 1
        assert abs(abs(voltage) - 1) > 0.1
        assert figure(figures, gain, loop, "pm") == pytest.approx(two_pole_margin(dc_gain, *poles), abs=0.1), (gain, loop)
        assert figure(figures, gain, loop, "fc") == pytest.approx(crossover / 1e6, rel=0.005), (gain, loop)


# loops without a crossover

@pytest.mark.parametrize(
    "gain, loop, loop_gain, side",
    [
        ("g4", "dm", LoopGain(0.8, (1e6,)), "below"),
        ("g13", "cm", LoopGain(1e6, (1e5,)), "above"),
    ],
    ids=["below_unity", "above_unity"],
)
def test_no_crossover_refused(tmp_path, gain, loop, loop_gain, side):
    code, figures, messages = run_post(loop_data(tmp_path, {(gain, loop): loop_gain}))
    assert code != 0
    assert f"{LABELS[gain]}, {LABELS[loop]}: the loop gain stays {side} unity" in messages
    assert loop_figures(figures, gain, loop) == []
    if loop == "dm":
        assert figure_name(gain, loop, "pm") not in figures
    else:
        # only the other gain's common-mode margin is printed
        other = "g4" if gain == "g13" else "g13"
        assert figures["pm_cm_deg"] == pytest.approx([two_pole_margin_of((other, "cm"))], abs=0.1)
    assert figure(figures, "g13", "dm", "pm") == pytest.approx(two_pole_margin_of(("g13", "dm")), abs=0.1)


@pytest.mark.parametrize("sign", [-1, +1], ids=["just_under", "just_over"])
def test_unity_edge(tmp_path, sign):
    dc_gain = 1 + sign * MARGIN
    code, figures, messages = run_post(loop_data(tmp_path, {("g4", "dm"): LoopGain(dc_gain, (1e6,))}))
    if sign < 0:
        assert code != 0
        assert "gain 4, differential loop: the loop gain stays below unity" in messages
        assert "pm_g4_deg" not in figures
    else:
        assert code == 0, messages
        crossover = 1e6 * math.sqrt(dc_gain**2 - 1)
        assert figures["pm_g4_deg"][0] == pytest.approx(180 - math.degrees(math.atan(crossover / 1e6)), abs=0.1)
        assert figures["fc_g4_mhz"][0] == pytest.approx(crossover / 1e6, rel=0.005)


# several crossings

# falls through unity near 10 MHz, rises back above it on a 12 dB bump at 30 MHz and falls again
RESONANT = LoopGain(100, (100e3, 100e6), level_bumps=((30e6, 12, 0.15),))
MULTIPLE_CROSSINGS = {
    "last_worse": RESONANT,
    # 40 deg more lag about the first crossing
    "first_worse": LoopGain(100, (100e3, 100e6), level_bumps=((30e6, 12, 0.15),), phase_bumps=((8e6, -40, 0.2),)),
}


@pytest.mark.parametrize("loop_gain", MULTIPLE_CROSSINGS.values(), ids=MULTIPLE_CROSSINGS.keys())
def test_least_margin_of_three_crossings(tmp_path, loop_gain):
    crossings, _ = expected_margins(loop_gain)
    assert len(crossings) == 3
    least = min(crossings)
    assert sorted(margin for margin, _ in crossings)[1] - least[0] > 5
    code, figures, messages = run_post(loop_data(tmp_path, {("g13", "dm"): loop_gain}))
    assert code == 0, messages
    assert figures["pm_g13_deg"][0] == pytest.approx(least[0], abs=0.1)
    assert figures["fc_g13_mhz"][0] == pytest.approx(least[1] / 1e6, rel=0.005)
    assert figures["crossings_g13"] == [3]
    assert "gain 13.04, differential loop: the loop gain crosses unity 3 times" in messages


# the phase dips under -180 deg about 300 MHz and comes back
PHASE_DIP = ((300e6, -40, 0.3),)
TWO_PASSES = {
    "first_worse": LoopGain(100, (100e3, 100e6), phase_bumps=PHASE_DIP),
    # 30 dB more level about the second pass
    "last_worse": LoopGain(100, (100e3, 100e6), level_bumps=((800e6, 30, 0.25),), phase_bumps=PHASE_DIP),
}


@pytest.mark.parametrize("loop_gain", TWO_PASSES.values(), ids=TWO_PASSES.keys())
def test_least_gain_margin_of_two_passes(tmp_path, loop_gain):
    crossings, gain_margins = expected_margins(loop_gain)
    assert len(crossings) == 1 and len(gain_margins) == 2
    assert abs(gain_margins[0] - gain_margins[1]) > 3
    code, figures, messages = run_post(loop_data(tmp_path, {("g4", "cm"): loop_gain}))
    assert code == 0, messages
    assert figures["gain_margin_cm_g4_db"][0] == pytest.approx(min(gain_margins), abs=0.1)
    assert figures["pm_cm_deg"][0] == pytest.approx(crossings[0][0], abs=0.1)


# unstable loops

def test_unstable_loop_reads_negative(tmp_path):
    loop_gain = LoopGain(10000, (10e3, 5e6, 20e6))
    (expected, crossover), = expected_margins(loop_gain)[0]
    assert -90 < expected < -5
    code, figures, messages = run_post(loop_data(tmp_path, {("g4", "dm"): loop_gain}))
    assert code == 0, messages
    assert figures["pm_g4_deg"][0] == pytest.approx(expected, abs=0.1)
    assert figures["fc_g4_mhz"][0] == pytest.approx(crossover / 1e6, rel=0.005)
    phase_crossover = three_pole_phase_crossover(loop_gain.poles_hz)
    assert figures["gain_margin_g4_db"][0] == pytest.approx(-loop_gain.level_db(phase_crossover), abs=0.1)
    assert figures["gain_margin_g4_db"][0] < 0


@pytest.mark.parametrize("margin_deg", [0.5, -0.5], ids=["just_stable", "just_unstable"])
def test_margin_sign_about_zero(tmp_path, margin_deg):
    # the crossover is put where the three poles take the phase to margin_deg - 180
    poles = (10e3, 5e6, 20e6)
    shape = LoopGain(1, poles)
    crossover = sign_changes(lambda frequency: shape.phase_deg(frequency) + 180 - margin_deg)[0]
    loop_gain = LoopGain(10 ** (-shape.level_db(crossover) / 20), poles)
    code, figures, messages = run_post(loop_data(tmp_path, {("g4", "dm"): loop_gain}))
    assert code == 0, messages
    assert figures["pm_g4_deg"][0] == pytest.approx(margin_deg, abs=0.1)
    assert figures["fc_g4_mhz"][0] == pytest.approx(crossover / 1e6, rel=0.005)


# positive feedback

def test_positive_feedback_refused(tmp_path):
    loop_gain = LoopGain(1000, (10e3, 60e6), rotation_deg=180)
    code, figures, messages = run_post(loop_data(tmp_path, {("g13", "dm"): loop_gain}))
    assert code != 0
    assert "gain 13.04, differential loop: the loop gain has a phase of" in messages
    assert "not negative" in messages
    assert "pm_g13_deg" not in figures and loop_figures(figures, "g13", "dm") == []
    assert figures["pm_g4_deg"]


@pytest.mark.parametrize("sign", [+1, -1], ids=["leading", "lagging"])
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_start_phase_limit(tmp_path, sign, past):
    limit = loop_post.START_PHASE_DEG
    # the poles take a few millidegrees at the first point
    rotation = sign * limit * (1 + MARGIN if past else 1 - MARGIN)
    loop_gain = LoopGain(10, (10e6, 1e9), rotation_deg=rotation)
    assert abs(abs(loop_gain.phase_deg(FREQUENCIES[0])) - limit) > 0.5 * MARGIN * limit
    code, figures, messages = run_post(loop_data(tmp_path, {("g4", "cm"): loop_gain}))
    if past:
        assert code != 0
        assert "gain 4, common-mode loop: the loop gain has a phase of" in messages
        assert figures["pm_cm_deg"] == pytest.approx([two_pole_margin_of(("g13", "cm"))], abs=0.1)
    else:
        assert code == 0, messages
        assert len(figures["pm_cm_deg"]) == 2


@pytest.mark.parametrize("positive", [False, True], ids=["negative_pole_at_start", "positive_pole_at_start"])
def test_start_phase_bounds(tmp_path, positive):
    # a pole at the first point takes 45 deg, and the limit must still tell the two signs apart there
    loop_gain = LoopGain(1e4, (1e3, 60e6), rotation_deg=180 if positive else 0)
    code, figures, messages = run_post(loop_data(tmp_path, {("g13", "dm"): loop_gain}))
    if positive:
        assert code != 0
        assert "gain 13.04, differential loop: the loop gain has a phase of 135.0 deg" in messages
        assert "pm_g13_deg" not in figures
    else:
        assert code == 0, messages
        assert figures["pm_g13_deg"][0] == pytest.approx(two_pole_margin(1e4, 1e3, 60e6), abs=0.1)


# missing and garbled files

def garble(name, change):
    def apply(folder):
        path = folder / name
        path.write_text(change(path.read_text()))

    return apply


def swap_rows(first, second):
    def change(text):
        lines = text.splitlines(keepends=True)
        lines[first], lines[second] = lines[second], lines[first]
        return "".join(lines)

    return change


def replace_word(line, column, word):
    def change(text):
        lines = text.splitlines(keepends=True)
        words = lines[line].split()
        words[column : column + 1] = [word] if word else []
        lines[line] = " " + " ".join(words) + " \n"
        return "".join(lines)

    return change


def new_header(words):
    return lambda text: " " + " ".join(words) + "\n" + text.split("\n", 1)[1]


def repeat_last_row(text):
    return text + text.splitlines(keepends=True)[-1]


def current_run_on(frequencies):
    """Rewrites the current run of the gain-13.04 differential loop on other frequencies."""

    def apply(folder):
        other = folder / "other"
        other.mkdir()
        write_loop(other, "g13", "dm", LOOPS["g13", "dm"], frequencies=frequencies)
        shutil.copy(other / "loop_g13_dm_i.txt", folder / "loop_g13_dm_i.txt")

    return apply


# a tenth of a step later, and a decade short
SHIFTED_SWEEP = current_run_on([frequency * 10 ** (0.1 / 40) for frequency in FREQUENCIES])
SHORT_SWEEP = current_run_on(FREQUENCIES[:-40])


BAD_FILES = {
    "missing_current": (lambda folder: (folder / "loop_g13_cm_i.txt").unlink(), "loop_g13_cm_i.txt"),
    "missing_voltage": (lambda folder: (folder / "loop_g4_dm_v.txt").unlink(), "loop_g4_dm_v.txt"),
    "missing_point": (lambda folder: (folder / "loop_g13_op.txt").unlink(), "loop_g13_op.txt"),
    "missing_closed": (lambda folder: (folder / "loop_g4_closed.txt").unlink(), "loop_g4_closed.txt"),
    "empty": (garble("loop_g4_dm_v.txt", lambda text: ""), "loop_g4_dm_v.txt: the file is empty"),
    "header_only": (garble("loop_g4_cm_i.txt", lambda text: text.split("\n", 1)[0] + "\n"), "loop_g4_cm_i.txt: the file holds a header and no data"),
    "cut_in_row": (garble("loop_g13_cm_v.txt", lambda text: text[:-20]), "loop_g13_cm_v.txt: the last line is cut short"),
    "no_last_newline": (garble("loop_g13_dm_i.txt", lambda text: text.rstrip("\n")), "loop_g13_dm_i.txt: the last line is cut short"),
    "voltage_names_swapped": (
        garble("loop_g4_dm_v.txt", new_header(("frequency", "network_v", "network_v", "core_v", "core_v"))),
        "loop_g4_dm_v.txt: columns frequency network_v",
    ),
    "voltage_without_network": (
        garble("loop_g4_cm_v.txt", lambda text: "".join(" ".join(line.split()[:3]) + "\n" for line in text.splitlines())),
        "loop_g4_cm_v.txt: columns frequency core_v core_v, expected",
    ),
    "current_renamed": (garble("loop_g13_cm_i.txt", lambda text: text.replace("core_i", "vout  ")), "loop_g13_cm_i.txt: columns frequency vout vout"),
    "point_renamed": (garble("loop_g4_op.txt", lambda text: text.replace("idd_a", "i_a  ")), "loop_g4_op.txt: columns"),
    "closed_magnitude_only": (
        garble("loop_g13_closed.txt", lambda text: "".join(" ".join(line.split()[:2]) + "\n" for line in text.splitlines())),
        "loop_g13_closed.txt: columns frequency vout",
    ),
    "text_in_row": (garble("loop_g4_dm_i.txt", replace_word(100, 1, "abc")), "loop_g4_dm_i.txt: line 101 is not a row of numbers"),
    "nan": (garble("loop_g13_dm_v.txt", replace_word(50, 3, "nan")), "loop_g13_dm_v.txt: line 51 holds a value that is not finite"),
    "short_row": (garble("loop_g13_cm_v.txt", replace_word(7, 4, None)), "loop_g13_cm_v.txt: line 8 has 4 columns, the header 5"),
    "falling_frequency": (garble("loop_g4_cm_v.txt", swap_rows(120, 121)), "loop_g4_cm_v.txt: line 122: frequency"),
    "repeated_frequency": (garble("loop_g13_dm_i.txt", repeat_last_row), "loop_g13_dm_i.txt: line 283: frequency"),
    "closed_falling_frequency": (garble("loop_g4_closed.txt", swap_rows(10, 11)), "loop_g4_closed.txt: line 12: frequency"),
    "point_two_rows": (garble("loop_g13_op.txt", repeat_last_row), "loop_g13_op.txt: 2 rows"),
    "short_current_sweep": (SHORT_SWEEP, "loop_g13_dm_v.txt and loop_g13_dm_i.txt: the voltage and current injection runs do not share"),
}


@pytest.mark.parametrize("damage, message", BAD_FILES.values(), ids=BAD_FILES.keys())
def test_bad_file_fails(tmp_path, damage, message):
    damage(loop_data(tmp_path))
    code, figures, messages = run_post(tmp_path)
    assert code != 0 and figures == {}
    assert message in messages


def test_no_run_folder_fails():
    code, figures, messages = run_post(None)
    assert code != 0 and figures == {}
    assert "SIGNOFF_DIR" in messages


# values that the Tian combination cannot use

def set_row(name, line, values):
    def change(text):
        lines = text.splitlines(keepends=True)
        frequency = lines[line].split()[0]
        lines[line] = f" {frequency} " + " ".join(f"{value: .10e}" for value in values) + " \n"
        return "".join(lines)

    return garble(name, change)


def cancelling_ratios(folder):
    # Tv = -3 and Ti = 1 make Tv + Ti + 2 vanish
    set_row("loop_g13_dm_v.txt", 60, (3.0, 0.0, 1.0, 0.0))(folder)
    set_row("loop_g13_dm_i.txt", 60, (0.5, 0.0))(folder)


UNUSABLE = {
    "network_side_zero": (set_row("loop_g13_dm_v.txt", 60, (-5.0, 0.0, 0.0, 0.0)), "the probe reads no signal on the network side"),
    "current_all_in_core": (set_row("loop_g13_dm_i.txt", 60, (1.0, 0.0)), "the probe reads no signal on the network side"),
    "ratios_cancel": (cancelling_ratios, "the return ratios cancel"),
    "shifted_sweeps": (SHIFTED_SWEEP, "the voltage and current injection runs do not share their frequencies"),
}


@pytest.mark.parametrize("damage, message", UNUSABLE.values(), ids=UNUSABLE.keys())
def test_unusable_ratios_fail(tmp_path, damage, message):
    damage(loop_data(tmp_path))
    code, figures, messages = run_post(tmp_path)
    assert code != 0 and figures == {}
    assert f"loop_g13_dm_v.txt and loop_g13_dm_i.txt: {message}" in messages


def test_zero_loop_gain_refused(tmp_path):
    # Tv = Ti = 1 make T zero
    loop_data(tmp_path)
    set_row("loop_g4_dm_v.txt", 60, (-1.0, 0.0, 1.0, 0.0))(tmp_path)
    set_row("loop_g4_dm_i.txt", 60, (0.5, 0.0))(tmp_path)
    code, figures, messages = run_post(tmp_path)
    assert code != 0
    assert "gain 4, differential loop: the loop gain is zero" in messages
    assert "pm_g4_deg" not in figures and figures["pm_g13_deg"]


def test_one_point_sweep_refused(tmp_path):
    loop_data(tmp_path)
    write_loop(tmp_path, "g4", "cm", LOOPS["g4", "cm"], frequencies=FREQUENCIES[:1])
    code, figures, messages = run_post(tmp_path)
    assert code != 0
    assert "gain 4, common-mode loop: the sweep has fewer than two points" in messages
    assert len(figures["pm_cm_deg"]) == 1 and "fc_cm_g4_mhz" not in figures


# working point

GAIN_FIGURES = ("joined_gain_{}_db", "joined_bw_{}_mhz", "pm_{}_deg", "fc_{}_mhz", "crossings_{}", "fc_cm_{}_mhz", "crossings_cm_{}")


def dead_point(kind, past):
    window = working_point.COMMON_MODE_WINDOW_V
    scale = 1 + MARGIN if past else 1 - MARGIN
    if kind == "high":
        return {"vcm": (0.6 + window * scale, 0.6)}, "g4", "the output common mode is"
    if kind == "low":
        return {"vcm": (0.6, 0.6 - window * scale)}, "g13", "the output common mode is"
    scale = 1 - MARGIN if past else 1 + MARGIN
    return {"idd_a": (working_point.MIN_SUPPLY_CURRENT_A * scale, 1.1e-3)}, "g4", "the supply current is"


@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
@pytest.mark.parametrize("kind", ["high", "low", "current"])
def test_working_point_edges(tmp_path, kind, past):
    settings, gain, problem = dead_point(kind, past)
    other = "g13" if gain == "g4" else "g4"
    code, figures, messages = run_post(loop_data(tmp_path, **settings))
    for name in GAIN_FIGURES:
        assert name.format(other) in figures
    if not past:
        assert code == 0, messages
        assert all(name.format(gain) in figures for name in GAIN_FIGURES)
        return
    assert code != 0
    assert f"{LABELS[gain]}: {problem}" in messages and "no loop figure is given" in messages
    assert not any(name.format(gain) in figures for name in GAIN_FIGURES)
    assert figures["pm_cm_deg"] == pytest.approx([two_pole_margin_of((other, "cm"))], abs=0.1)


@pytest.mark.parametrize("offset_v", [0.2, -0.2], ids=["high", "low"])
def test_dead_common_mode_refused(tmp_path, offset_v):
    code, figures, messages = run_post(loop_data(tmp_path, vcm=(0.6, 0.6 + offset_v)))
    assert code != 0
    assert f"gain 13.04: the output common mode is {0.6 + offset_v:.4f} V, {1000 * offset_v:+.1f} mV from VDD/2" in messages
    assert not any(name.format("g13") in figures for name in GAIN_FIGURES)
    assert figures["pm_g4_deg"] and len(figures["pm_cm_deg"]) == 1


def test_bias_off_refused(tmp_path):
    # a block with its bias off draws about 0.06 mA and can still rest at VDD/2
    code, figures, messages = run_post(loop_data(tmp_path, idd_a=(0.06e-3, 1.1e-3)))
    assert code != 0
    assert "gain 4: the supply current is 0.06 mA" in messages
    assert not any(name.format("g4") in figures for name in GAIN_FIGURES)


# joined closed-loop gain and bandwidth

def test_joined_gain_and_bandwidth(tmp_path):
    closed = {"g4": one_pole(4, 30e6), "g13": one_pole(13.04, 10e6)}
    code, figures, messages = run_post(loop_data(tmp_path, closed=closed))
    assert code == 0, messages
    for gain, (level, pole_hz) in {"g4": (4, 30e6), "g13": (13.04, 10e6)}.items():
        expected_db = 20 * math.log10(abs(one_pole(level, pole_hz)(1e5)))
        assert figures[f"joined_gain_{gain}_db"][0] == pytest.approx(expected_db, abs=0.01)
        assert figures[f"joined_bw_{gain}_mhz"][0] == pytest.approx(one_pole_bandwidth(pole_hz) / 1e6, rel=0.005)


def test_joined_response_without_fall(tmp_path):
    code, figures, messages = run_post(loop_data(tmp_path, closed={"g13": one_pole(13.04, 50e9)}))
    assert code != 0
    assert "gain 13.04: joined cells: no bandwidth" in messages
    assert "joined_bw_g13_mhz" not in figures
    assert figures["joined_gain_g13_db"] and figures["pm_g13_deg"] and len(figures["pm_cm_deg"]) == 2


# loop gain at 5 MHz and 100 MHz

LEVEL_NAMES = {
    ("g4", "dm"): ("loop_gain_5mhz_g4_db", "loop_gain_100mhz_g4_db"),
    ("g13", "dm"): ("loop_gain_5mhz_g13_db", "loop_gain_100mhz_g13_db"),
    ("g4", "cm"): ("loop_gain_5mhz_cm_g4_db", "loop_gain_100mhz_cm_g4_db"),
    ("g13", "cm"): ("loop_gain_5mhz_cm_g13_db", "loop_gain_100mhz_cm_g13_db"),
}


def test_loop_gain_levels(tmp_path):
    # the gain-13.04 common-mode loop gets a second pole of its own, so that no two loops meet at 100 MHz
    loops = {**LOOPS, ("g13", "cm"): LoopGain(400, (15e3, 30e6))}
    code, figures, messages = run_post(loop_data(tmp_path, loops))
    assert code == 0, messages
    for key, names in LEVEL_NAMES.items():
        for name, frequency in zip(names, (5e6, 100e6)):
            assert figures[name] == pytest.approx([loops[key].level_db(frequency)], abs=0.01), name
    # the four loops differ by more than 1 dB at each frequency, so a swap shows
    for frequency in (5e6, 100e6):
        levels = sorted(loops[key].level_db(frequency) for key in LEVEL_NAMES)
        assert min(b - a for a, b in zip(levels, levels[1:])) > 1


def test_loop_gain_level_between_points(tmp_path):
    # 5 MHz lies between two points of the sweep, where the level is read linear in log frequency
    assert 5e6 not in FREQUENCIES
    shape = LoopGain(1000, (10e3, 60e6))
    code, figures, messages = run_post(loop_data(tmp_path, {("g4", "dm"): shape}))
    assert code == 0, messages
    assert figures["loop_gain_5mhz_g4_db"][0] == pytest.approx(shape.level_db(5e6), abs=0.005)


@pytest.mark.parametrize("past", [False, True], ids=["ends_at_100mhz", "ends_below_100mhz"])
def test_loop_gain_level_at_sweep_end(tmp_path, past):
    sweep = FREQUENCIES[:201]
    assert sweep[-1] == 100e6
    if past:
        sweep = sweep[:-1] + [100e6 * (1 - MARGIN / 100)]
    loop_data(tmp_path)
    write_loop(tmp_path, "g13", "dm", LOOPS["g13", "dm"], frequencies=sweep)
    code, figures, messages = run_post(tmp_path)
    if past:
        assert code != 0
        assert "gain 13.04, differential loop: the sweep does not include 1e+08 Hz" in messages
        assert "loop_gain_100mhz_g13_db" not in figures and "pm_g13_deg" not in figures
        assert figures["loop_gain_100mhz_g4_db"]
    else:
        assert code == 0, messages
        assert figures["loop_gain_100mhz_g13_db"][0] == pytest.approx(LOOPS["g13", "dm"].level_db(100e6), abs=0.01)
