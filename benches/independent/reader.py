"""Figures of one mismatch sample from the files that closed.sp and loop.sp wrote, read without the tool's code."""

import math
from pathlib import Path

import numpy

GAINS = ("g4", "g13")
REFERENCE_HZ = 1e5
DROP_DB = 3.0
# the working point of a started block: outputs within 0.1 V of VDD/2 and at least 0.3 mA drawn
COMMON_MODE_WINDOW_V = 0.1
MIN_SUPPLY_A = 0.3e-3
# the closed and loop runs of one seed must rest at the same output common mode, or they drew
# different mismatch
SAME_DRAW_V = 1e-6
START_PHASE_DEG = 90.0


class ReadError(Exception):
    pass


def table(path):
    """Column names and a float array of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReadError(f"{path.name}: cannot read ({error.strerror})") from None
    if not text.endswith("\n"):
        raise ReadError(f"{path.name}: the file is empty or cut short")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ReadError(f"{path.name}: no data under the header")
    names = lines[0]
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise ReadError(f"{path.name}: line {number} has {len(words)} columns, the header {len(names)}")
    try:
        data = numpy.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise ReadError(f"{path.name}: a data line is not numbers") from None
    if not numpy.all(numpy.isfinite(data)):
        raise ReadError(f"{path.name}: a value is not finite")
    return names, data


def operating_point(path):
    names, data = table(path)
    wanted = ["vcm_out_v", "supply_v", "idd_a"]
    if names[1:] != wanted or len(data) != 1:
        raise ReadError(f"{Path(path).name}: expected one row of {' '.join(wanted)}")
    return dict(zip(wanted, data[0, 1:]))


def sweep(path, vectors):
    """Frequencies and complex values of the named vectors of an AC file."""
    names, data = table(path)
    expected = ["frequency"] + [name for name in vectors for _ in (0, 1)]
    if names != expected:
        raise ReadError(f"{Path(path).name}: columns {' '.join(names)}, expected {' '.join(expected)}")
    frequency = data[:, 0]
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise ReadError(f"{Path(path).name}: the frequencies do not rise")
    values = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(vectors)}
    return frequency, values


def working_point(point):
    """None for a block at its working point, else what is wrong."""
    away = point["vcm_out_v"] - point["supply_v"] / 2
    if abs(away) > COMMON_MODE_WINDOW_V:
        return f"outputs rest {1000 * away:+.1f} mV from VDD/2"
    if point["idd_a"] < MIN_SUPPLY_A:
        return f"supply current {1000 * point['idd_a']:.3f} mA"
    return None


def log_frequency_interpolate(frequency, values, at):
    return numpy.interp(numpy.log10(at), numpy.log10(frequency), values)


def gain_and_bandwidth(frequency, response):
    """Level at 100 kHz in dB and the -3 dB bandwidth in Hz.

    The bandwidth is the first fall 3 dB under the 100 kHz level past the highest level at or
    above 100 kHz. A dip under that line before the peak leaves it undefined.
    """
    if not frequency[0] <= REFERENCE_HZ <= frequency[-1]:
        raise ReadError("the sweep does not hold 100 kHz")
    if numpy.any(response == 0):
        raise ReadError("the response is zero at a point")
    level = 20 * numpy.log10(numpy.abs(response))
    reference = float(log_frequency_interpolate(frequency, level, REFERENCE_HZ))
    line = reference - DROP_DB

    after = frequency > REFERENCE_HZ
    f = numpy.concatenate(([REFERENCE_HZ], frequency[after]))
    g = numpy.concatenate(([reference], level[after]))
    top = int(numpy.argmax(g))
    if numpy.any(g[:top] < line):
        raise ReadError("the level dips 3 dB before its peak")
    below = numpy.nonzero(g[top:] < line)[0]
    if len(below) == 0:
        raise ReadError("the level never falls 3 dB")
    k = top + int(below[0])
    share = (g[k - 1] - line) / (g[k - 1] - g[k])
    bandwidth = 10 ** (math.log10(f[k - 1]) + share * math.log10(f[k] / f[k - 1]))
    return reference, bandwidth


def loop_gain(voltage, current):
    """Loop gain from the voltage and current injections, by 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)."""
    core_i = current["core_i"]
    if numpy.any(voltage["network_v"] == 0) or numpy.any(core_i == 1):
        raise ReadError("the probe sees no signal on its network side")
    voltage_ratio = -voltage["core_v"] / voltage["network_v"]
    current_ratio = core_i / (1 - core_i)
    if numpy.any(voltage_ratio == -1) or numpy.any(current_ratio == -1):
        raise ReadError("a return ratio of -1")
    inverse = 1 / (1 + voltage_ratio) + 1 / (1 + current_ratio)
    if numpy.any(inverse == 0):
        raise ReadError("the loop gain is unbounded at a point")
    return 1 / inverse - 1


def phase_margin(frequency, gain):
    """Least of 180 deg plus the phase at each unity crossing, the phase unwrapped from the first point."""
    if numpy.any(gain == 0):
        raise ReadError("the loop gain is zero at a point")
    level = 20 * numpy.log10(numpy.abs(gain))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    if abs(phase[0]) >= START_PHASE_DEG:
        raise ReadError(f"loop phase {phase[0]:.1f} deg at the first point")
    above = level >= 0
    edges = numpy.nonzero(above[:-1] != above[1:])[0]
    if len(edges) == 0:
        raise ReadError("the loop gain never crosses unity")
    share = level[edges] / (level[edges] - level[edges + 1])
    at_crossing = phase[edges] + share * (phase[edges + 1] - phase[edges])
    return float(numpy.min(180 + at_crossing))


def closed_figures(folder):
    folder = Path(folder)
    figures = {}
    for gain in GAINS:
        point = operating_point(folder / f"closed_{gain}_op.txt")
        problem = working_point(point)
        if problem:
            raise ReadError(f"closed, {gain}: {problem}")
        figures[f"vcm_{gain}_v"] = float(point["vcm_out_v"])
        frequency, values = sweep(folder / f"closed_{gain}_ac.txt", ["vout"])
        try:
            level, bandwidth = gain_and_bandwidth(frequency, values["vout"])
        except ReadError as error:
            raise ReadError(f"closed, {gain}: {error}") from None
        figures[f"gain_{gain}_db"] = level
        figures[f"bw_{gain}_mhz"] = bandwidth / 1e6
    return figures


def loop_figures(folder):
    folder = Path(folder)
    figures = {}
    for gain in GAINS:
        point = operating_point(folder / f"loop_{gain}_op.txt")
        problem = working_point(point)
        if problem:
            raise ReadError(f"loop, {gain}: {problem}")
        figures[f"vcm_{gain}_v"] = float(point["vcm_out_v"])
        for loop, name in (("dm", f"pm_{gain}_deg"), ("cm", f"pm_cm_{gain}_deg")):
            frequency, voltage = sweep(folder / f"loop_{gain}_{loop}_v.txt", ["core_v", "network_v"])
            current_frequency, current = sweep(folder / f"loop_{gain}_{loop}_i.txt", ["core_i"])
            if not numpy.array_equal(frequency, current_frequency):
                raise ReadError(f"loop, {gain}, {loop}: the two injections do not share their frequencies")
            try:
                figures[name] = phase_margin(frequency, loop_gain(voltage, current))
            except ReadError as error:
                raise ReadError(f"loop, {gain}, {loop}: {error}") from None
    return figures


def sample_figures(closed_folder, loop_folder):
    """The eight figures of one sample, from a closed run and a loop run of the same seed."""
    closed = closed_figures(closed_folder)
    loop = loop_figures(loop_folder)
    for gain in GAINS:
        apart = abs(closed[f"vcm_{gain}_v"] - loop[f"vcm_{gain}_v"])
        if apart > SAME_DRAW_V:
            raise ReadError(f"the closed and loop runs rest {1e6 * apart:.1f} uV apart in {gain}, so they drew different mismatch")
    names = ["gain_g4_db", "gain_g13_db", "bw_g4_mhz", "bw_g13_mhz", "pm_g4_deg", "pm_g13_deg", "pm_cm_g4_deg", "pm_cm_g13_deg"]
    merged = {**closed, **loop}
    return {name: merged[name] for name in names}
