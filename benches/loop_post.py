"""Phase margin, crossover and gain margin of the differential and common-mode loops, from the files that loop.sp wrote.

The loop gain comes from the two injections of Tian's method, as Middlebrook's combination
of the voltage and current return ratios, T = (Tv Ti - 1) / (Tv + Ti + 2), with
Tv = -v(core) / v(network) and Ti = i(core) / i(network). The injected current splits into the
core branch (through the voltage probe) and the network branch, so i(network) = 1 - i(core).

The phase margin at a unity crossing is 180 deg plus the phase of T there, the phase unwrapped
from the first point of the sweep, so a loop that is unstable at that crossing reads negative.
Where the loop gain crosses unity more than once the least margin is given, with the number of
crossings beside it. A loop gain that never crosses unity within the sweep gives no margin.
Each loop's |T| is also printed at 5 MHz and at 100 MHz.
"""

import math
import sys

from closed_post import REFERENCE_HZ, bandwidth, level_at, read_response
from working_point import GAINS, POINT, DataError, read_point, read_table, run_folder, working_point_problem

LOOPS = {"dm": "differential loop", "cm": "common-mode loop"}
# The phase of a negative-feedback loop gain is near 0 deg at the first point of the sweep. At the
# 19 settings of the crossing study it lies within 4 deg of 0 at 1 kHz in both loops.
START_PHASE_DEG = 90.0
# the loop gain is also printed at the HD3 fundamental and at the top of the band
LEVEL_FREQUENCIES_HZ = {"5mhz": 5e6, "100mhz": 100e6}


def read_complex(path, names):
    """Frequencies and the named complex vectors of a file that wrdata wrote with wr_singlescale."""
    header, rows = read_table(path)
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if header != expected:
        raise DataError(f"{path}: columns {' '.join(header)}, expected {' '.join(expected)}")
    frequencies = []
    vectors = {name: [] for name in names}
    for number, row in enumerate(rows, start=2):
        frequency = row[0]
        if frequency <= 0 or (frequencies and frequency <= frequencies[-1]):
            raise DataError(f"{path}: line {number}: frequency {frequency:g} Hz does not rise from the line before")
        frequencies.append(frequency)
        for index, name in enumerate(names):
            vectors[name].append(complex(row[1 + 2 * index], row[2 + 2 * index]))
    return frequencies, vectors


def loop_gain(voltage_run, current_run):
    """(frequencies, loop gain) from the voltage and the current injection runs of one loop."""
    frequencies, voltages = voltage_run
    current_frequencies, currents = current_run
    if frequencies != current_frequencies:
        raise DataError("the voltage and current injection runs do not share their frequencies")
    gains = []
    for frequency, core_v, network_v, core_i in zip(
        frequencies, voltages["core_v"], voltages["network_v"], currents["core_i"]
    ):
        if network_v == 0 or core_i == 1:
            raise DataError(f"the probe reads no signal on the network side at {frequency:g} Hz")
        voltage_ratio = -core_v / network_v
        current_ratio = core_i / (1 - core_i)
        denominator = voltage_ratio + current_ratio + 2
        if denominator == 0:
            raise DataError(f"the return ratios cancel at {frequency:g} Hz, so the loop gain is undefined")
        gains.append((voltage_ratio * current_ratio - 1) / denominator)
    return frequencies, gains


def unwrapped_phase(gains):
    """Phase of each gain in degrees, without jumps of 360 deg between neighbouring points."""
    phases = []
    for gain in gains:
        if gain == 0:
            raise DataError("the loop gain is zero at a point of the sweep")
        phase = math.degrees(math.atan2(gain.imag, gain.real))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def between(frequencies, values, index, share):
    """Frequency and each value a share of the way from point index to the next, linear in log frequency."""
    f1, f2 = frequencies[index], frequencies[index + 1]
    frequency = 10 ** (math.log10(f1) + share * (math.log10(f2) - math.log10(f1)))
    return frequency, [value[index] + share * (value[index + 1] - value[index]) for value in values]


def margins(frequencies, gains):
    """Phase margin, crossover and gain margin of a loop gain, with the number of unity crossings.

    Returns a dict: pm_deg (least over the unity crossings), fc_hz (where that least margin sits),
    crossings (how many there are), and gain_margin_db, the least of -|T| in dB where the phase
    passes -180 deg, or None where it never does within the sweep.
    """
    if len(gains) < 2:
        raise DataError("the sweep has fewer than two points")
    levels = [20 * math.log10(abs(gain)) if gain != 0 else -math.inf for gain in gains]
    phases = unwrapped_phase(gains)
    if abs(phases[0]) >= START_PHASE_DEG:
        raise DataError(
            f"the loop gain has a phase of {phases[0]:.1f} deg at {frequencies[0]:g} Hz, more than "
            f"{START_PHASE_DEG:g} deg from 0, so either the feedback is not negative or a pole lies below the "
            "sweep, and the phase cannot be referred to it"
        )

    crossings = []
    for index in range(len(gains) - 1):
        if (levels[index] >= 0) != (levels[index + 1] >= 0):
            share = levels[index] / (levels[index] - levels[index + 1])
            frequency, (phase,) = between(frequencies, (phases,), index, share)
            crossings.append((180 + phase, frequency))
    if not crossings:
        largest = max(range(len(levels)), key=levels.__getitem__)
        side = "above" if levels[0] >= 0 else "below"
        raise DataError(
            f"the loop gain stays {side} unity from {frequencies[0]:g} to {frequencies[-1]:g} Hz "
            f"(largest {levels[largest]:.2f} dB at {frequencies[largest]:g} Hz), so it has no crossover"
        )
    pm_deg, fc_hz = min(crossings)

    gain_margins = []
    for index in range(len(gains) - 1):
        if (phases[index] > -180) != (phases[index + 1] > -180):
            share = (phases[index] + 180) / (phases[index] - phases[index + 1])
            _, (level,) = between(frequencies, (levels,), index, share)
            gain_margins.append(-level)
    return {
        "pm_deg": pm_deg,
        "fc_hz": fc_hz,
        "crossings": len(crossings),
        "gain_margin_db": min(gain_margins) if gain_margins else None,
    }


def loop_level_db(frequencies, gains, frequency):
    """|T| in dB at a frequency, linear in log frequency between the points of the sweep."""
    for index in range(len(frequencies) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if low <= frequency <= high:
            if gains[index] == 0 or gains[index + 1] == 0:
                raise DataError(f"the loop gain is zero next to {frequency:g} Hz")
            first, second = (20 * math.log10(abs(gain)) for gain in gains[index:index + 2])
            share = math.log10(frequency / low) / math.log10(high / low)
            return first + share * (second - first)
    raise DataError(f"the sweep does not include {frequency:g} Hz")


def read_loop(folder, gain, loop):
    voltage_path = folder / f"loop_{gain}_{loop}_v.txt"
    current_path = folder / f"loop_{gain}_{loop}_i.txt"
    voltage_run = read_complex(voltage_path, ("core_v", "network_v"))
    current_run = read_complex(current_path, ("core_i",))
    try:
        return loop_gain(voltage_run, current_run)
    except DataError as error:
        raise DataError(f"{voltage_path.name} and {current_path.name}: {error}") from None


def figure_names(gain, loop):
    """Names of a loop's figures; the specification's common-mode row is pm_cm_deg for each gain."""
    if loop == "dm":
        return f"pm_{gain}_deg", f"fc_{gain}_mhz", f"gain_margin_{gain}_db", f"crossings_{gain}"
    return "pm_cm_deg", f"fc_cm_{gain}_mhz", f"gain_margin_cm_{gain}_db", f"crossings_cm_{gain}"


def level_names(gain, loop):
    """{name: frequency} of a loop's levels, as loop_gain_5mhz_g4_db or loop_gain_5mhz_cm_g4_db."""
    middle = "" if loop == "dm" else "cm_"
    return {f"loop_gain_{label}_{middle}{gain}_db": frequency for label, frequency in LEVEL_FREQUENCIES_HZ.items()}


def main():
    # every file is read before any figure is printed
    try:
        folder = run_folder()
        data = {
            gain: (
                read_point(folder / f"loop_{gain}_op.txt", POINT),
                read_response(folder / f"loop_{gain}_closed.txt"),
                {loop: read_loop(folder, gain, loop) for loop in LOOPS},
            )
            for gain in GAINS
        }
    except DataError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1

    refusals = []
    notes = []
    for gain, label in GAINS.items():
        point, response, loops = data[gain]
        problem = working_point_problem(point)
        if problem:
            refusals.append(f"{label}: {problem}, so the block is not at its working point and no loop figure is given")
            continue
        print(f"joined_gain_{gain}_db = {level_at(response, REFERENCE_HZ):.6f}")
        try:
            print(f"joined_bw_{gain}_mhz = {bandwidth(response) / 1e6:.6f}")
        except DataError as error:
            refusals.append(f"{label}: joined cells: no bandwidth: {error}")
        for loop, loop_label in LOOPS.items():
            pm_name, fc_name, margin_name, count_name = figure_names(gain, loop)
            try:
                found = margins(*loops[loop])
                levels = {name: loop_level_db(*loops[loop], frequency) for name, frequency in level_names(gain, loop).items()}
            except DataError as error:
                refusals.append(f"{label}, {loop_label}: {error}")
                continue
            print(f"{pm_name} = {found['pm_deg']:.4f}")
            print(f"{fc_name} = {found['fc_hz'] / 1e6:.6f}")
            print(f"{count_name} = {found['crossings']}")
            for name, level in levels.items():
                print(f"{name} = {level:.4f}")
            if found["crossings"] > 1:
                notes.append(
                    f"{label}, {loop_label}: the loop gain crosses unity {found['crossings']} times; "
                    f"the least margin is given, at {found['fc_hz'] / 1e6:.4g} MHz"
                )
            if found["gain_margin_db"] is None:
                notes.append(f"{label}, {loop_label}: the phase does not pass -180 deg within the sweep, so no gain margin")
            else:
                print(f"{margin_name} = {found['gain_margin_db']:.4f}")

    for message in notes + refusals:
        print(f"loop_post: {message}", file=sys.stderr)
    return 1 if refusals else 0


if __name__ == "__main__":
    sys.exit(main())
