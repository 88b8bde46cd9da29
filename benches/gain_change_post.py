"""Output common-mode excursion and settling after each gain change, from the files that gain_change.sp wrote."""

import math
import sys

from working_point import GAINS, POINT, DataError, read_point, read_table, run_folder, working_point_problem

# the deck's changes and stop time, s, and the gain selected after each change
CHANGES_S = (3e-6, 6e-6)
STOP_S = 9e-6
NEW_GAIN = ("g13", "g4")
RECORD = ("vcm_v", "vdiff_v")
SETTLE_BAND = 0.02
# the drive is set for 0.3 V peak in gain 13.04; a level further off than this is refused
PEAK_V = 0.3
LEVEL_TOLERANCE_DB = 0.5
PERIOD_S = 1e-6


def read_record(path):
    """Times, output common mode and differential output of one transient, checked to span the run."""
    header, rows = read_table(path)
    if header[1:] != list(RECORD):
        raise DataError(f"{path}: columns {' '.join(header[1:])}, expected {' '.join(RECORD)}")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise DataError(f"{path}: the times do not rise")
    if times[0] > 0 or times[-1] < STOP_S * (1 - 1e-9):
        raise DataError(f"{path}: the record runs from {1e6 * times[0]:g} to {1e6 * times[-1]:g} us, not from 0 to {1e6 * STOP_S:g} us")
    return times, [row[1] for row in rows], [row[2] for row in rows]


def interpolate(times, values, at):
    """Linear interpolation of a rising time series at the rising times of another."""
    result = []
    index = 0
    for time in at:
        while index < len(times) - 2 and times[index + 1] < time:
            index += 1
        start, end = times[index], times[index + 1]
        share = min(max((time - start) / (end - start), 0.0), 1.0)
        result.append(values[index] + share * (values[index + 1] - values[index]))
    return result


def window(times, start, end):
    return [index for index, time in enumerate(times) if start <= time < end]


def change_figures(changed, held, start, end):
    """Largest common-mode excursion in V and settling time in s after one change, or a reason for none."""
    times, vcm, vdiff = changed
    indices = window(times, start, end)
    reference_vcm = interpolate(held[0], held[1], [times[index] for index in indices])
    reference_diff = interpolate(held[0], held[2], [times[index] for index in indices])
    excursion = max(abs(vcm[index] - level) for index, level in zip(indices, reference_vcm))

    # the band is a share of the held sine's peak over the same window
    band = SETTLE_BAND * max(abs(value) for value in reference_diff)
    errors = [abs(vdiff[index] - level) for index, level in zip(indices, reference_diff)]
    last = max((position for position, error in enumerate(errors) if error > band), default=None)
    if last is None:
        return excursion, times[indices[0]] - start, None
    if last == len(indices) - 1:
        reason = f"the differential output is {1000 * errors[last]:.2f} mV from the held sine at {1e6 * times[indices[last]]:g} us, past {1000 * band:.2f} mV"
        return excursion, None, reason
    return excursion, times[indices[last + 1]] - start, None


def level_problem(held):
    """The gain-13.04 sine's peak over its last period, against the level the drive is set for."""
    times, _, vdiff = held
    peak = max(abs(vdiff[index]) for index in window(times, STOP_S - PERIOD_S, math.inf))
    error_db = 20 * math.log10(peak / PEAK_V) if peak > 0 else -math.inf
    if abs(error_db) > LEVEL_TOLERANCE_DB:
        return peak, f"the held gain-13.04 output peaks at {1000 * peak:.1f} mV, {error_db:+.2f} dB from {1000 * PEAK_V:g} mV"
    return peak, None


def main():
    try:
        folder = run_folder()
        points = {gain: read_point(folder / f"gain_change_{gain}_op.txt", POINT) for gain in GAINS}
        changed = read_record(folder / "gain_change_changed.txt")
        held = {gain: read_record(folder / f"gain_change_{gain}.txt") for gain in GAINS}
    except DataError as error:
        print(f"gain_change_post: {error}", file=sys.stderr)
        return 1

    refusals = [
        f"{label}: {problem}, so the block is not at its working point and no figure is given"
        for gain, label in GAINS.items()
        if (problem := working_point_problem(points[gain])) is not None
    ]
    peak, problem = level_problem(held["g13"])
    if problem is not None:
        refusals.append(f"{problem}, so the drive is wrong and no figure is given")
    if refusals:
        for message in refusals:
            print(f"gain_change_post: {message}", file=sys.stderr)
        return 1

    print(f"vout_vpp = {2 * peak:.4f}")
    ends = (*CHANGES_S[1:], STOP_S)
    results = [change_figures(changed, held[gain], start, end) for start, end, gain in zip(CHANGES_S, ends, NEW_GAIN)]
    for excursion, _, _ in results:
        print(f"cm_excursion_mv = {1000 * excursion:.3f}")
    for (_, settle, reason), gain in zip(results, NEW_GAIN):
        if settle is None:
            refusals.append(f"change to {GAINS[gain]}: the output never settles: {reason}")
            continue
        print(f"settle_us = {1e6 * settle:.4f}")

    for message in refusals:
        print(f"gain_change_post: {message}", file=sys.stderr)
    return 1 if refusals else 0


if __name__ == "__main__":
    sys.exit(main())
