"""Settling time of each gain after the supply ramp, from the files that startup.sp wrote."""

import sys

from working_point import GAINS, POINT, DataError, read_point, read_table, run_folder, working_point_problem

# the deck's ramp and stop time, s
RAMP_END_S = 1e-6
STOP_S = 11e-6
# bands about the operating point at full supply
CURRENT_BAND = 0.02
COMMON_MODE_BAND_V = 0.02
DIFFERENTIAL_BAND_V = 0.005
OPERATING_POINT = (*POINT, "vdiff_v")
RAMP = ("vcm_v", "vdiff_v", "idd_a")


def read_ramp(path):
    """Rows of time, output common mode, differential output and supply current, checked to span the run."""
    header, rows = read_table(path)
    if header[1:] != list(RAMP):
        raise DataError(f"{path}: columns {' '.join(header[1:])}, expected {' '.join(RAMP)}")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise DataError(f"{path}: the times do not rise")
    # with uic ngspice writes no point at zero time, so the first one falls in the first step
    if times[0] > 0.01 * RAMP_END_S or times[-1] < STOP_S * (1 - 1e-9):
        raise DataError(f"{path}: the record runs from {1e6 * times[0]:g} to {1e6 * times[-1]:g} us, not from 0 to {1e6 * STOP_S:g} us")
    if not any(time > RAMP_END_S for time in times):
        raise DataError(f"{path}: no point after the end of the ramp")
    return rows


def outside(point, row):
    """The quantities of one row that lie outside their bands, as text."""
    _, vcm, vdiff, idd = row
    found = []
    if abs(idd - point["idd_a"]) > CURRENT_BAND * point["idd_a"]:
        found.append(f"the supply current is {1000 * idd:.4g} mA against {1000 * point['idd_a']:.4g} mA")
    if abs(vcm - point["vcm_out_v"]) > COMMON_MODE_BAND_V:
        found.append(f"the output common mode is {1000 * (vcm - point['vcm_out_v']):+.1f} mV from its operating point")
    if abs(vdiff - point["vdiff_v"]) > DIFFERENTIAL_BAND_V:
        found.append(f"the differential output is {1000 * (vdiff - point['vdiff_v']):+.1f} mV from its operating point")
    return found


def settle_time(point, rows):
    """Time from the end of the ramp to the first point after which every quantity stays in its band.

    Gives the time and None, or None and the reason when the record ends outside a band. The time
    is read at the first point inside, not interpolated, so it errs late by at most one step.
    """
    after = [row for row in rows if row[0] >= RAMP_END_S]
    last = None
    for index, row in enumerate(after):
        if outside(point, row):
            last = index
    if last is None:
        return after[0][0] - RAMP_END_S, None
    if last == len(after) - 1:
        return None, "; ".join(outside(point, after[-1])) + f" at {1e6 * after[-1][0]:g} us"
    return after[last + 1][0] - RAMP_END_S, None


def main():
    try:
        folder = run_folder()
        points = {gain: read_point(folder / f"startup_{gain}_op.txt", OPERATING_POINT) for gain in GAINS}
        ramps = {gain: read_ramp(folder / f"startup_{gain}_ramp.txt") for gain in GAINS}
    except DataError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    refusals = []
    for gain, label in GAINS.items():
        problem = working_point_problem(points[gain])
        if problem is not None:
            refusals.append(f"{label}: {problem}, so the block is not at its working point and no settle_us is given")
            continue
        settle, reason = settle_time(points[gain], ramps[gain])
        if settle is None:
            refusals.append(f"{label}: the driver never settles: {reason}")
            continue
        print(f"settle_us = {1e6 * settle:.4f}")

    for message in refusals:
        print(f"startup_post: {message}", file=sys.stderr)
    return 1 if refusals else 0


if __name__ == "__main__":
    sys.exit(main())
