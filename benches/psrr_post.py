"""Supply rejection at 1 MHz of each gain, from the AC points that psrr.sp wrote."""

import math
import sys

from working_point import GAINS, POINT, DataError, read_point, read_table, run_folder, working_point_problem

FREQUENCY_HZ = 1e6


def read_point_ac(path, names):
    """{name: complex value} of a one-point AC file, whose columns are the real and imaginary part of each vector."""
    header, rows = read_table(path)
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if header != expected:
        raise DataError(f"{path}: columns {' '.join(header)}, expected {' '.join(expected)}")
    if len(rows) != 1:
        raise DataError(f"{path}: {len(rows)} rows, expected one AC point")
    frequency, *parts = rows[0]
    if not math.isclose(frequency, FREQUENCY_HZ, rel_tol=1e-6):
        raise DataError(f"{path}: the AC point is at {frequency:g} Hz, not {FREQUENCY_HZ:g} Hz")
    return {name: complex(parts[2 * index], parts[2 * index + 1]) for index, name in enumerate(names)}


def level_db(value):
    return 20 * math.log10(abs(value))


def rejection(supply, signal):
    """psrr_db, the differential gain over the differential supply gain, with the supply gains of the differential output and of each output.

    A gain of zero leaves a ratio undefined and raises a DataError.
    """
    outputs = ("voutp", "voutn")
    if all(supply[name] == 0 for name in outputs):
        raise DataError("neither output moves with the supply at 1 MHz, so the supply was not driven")
    if signal["vout"] == 0:
        raise DataError("the differential output does not move with the inputs at 1 MHz, so there is no gain to refer to")
    if supply["vout"] == 0:
        raise DataError(
            "the differential output does not move with the supply at 1 MHz, so the rejection is unbounded; "
            "a block with mismatch always shows some, so the run is suspect"
        )
    figures = {
        "psrr_db": level_db(signal["vout"]) - level_db(supply["vout"]),
        "supply_gain_db": level_db(supply["vout"]),
    }
    for name, label in zip(outputs, ("outp", "outn")):
        # a single output may be still when the other is not, and then it has no level in dB
        if supply[name] == 0:
            raise DataError(f"{label} does not move with the supply at 1 MHz while the other output does")
        figures[f"supply_gain_{label}_db"] = level_db(supply[name])
    return figures


def main():
    # every file is read before any figure is printed
    try:
        folder = run_folder()
        data = {
            gain: (
                read_point(folder / f"psrr_{gain}_op.txt", POINT),
                read_point_ac(folder / f"psrr_{gain}_supply.txt", ("vout", "voutp", "voutn")),
                read_point_ac(folder / f"psrr_{gain}_signal.txt", ("vout",)),
            )
            for gain in GAINS
        }
    except DataError as error:
        print(f"psrr_post: {error}", file=sys.stderr)
        return 1

    refusals = []
    for gain, label in GAINS.items():
        point, supply, signal = data[gain]
        problem = working_point_problem(point)
        if problem:
            refusals.append(f"{label}: {problem}, so the block is not at its working point and no psrr_db is given")
            continue
        try:
            figures = rejection(supply, signal)
        except DataError as error:
            refusals.append(f"{label}: no psrr_db: {error}")
            continue
        for name, value in figures.items():
            print(f"{name} = {value:.6f}")

    for message in refusals:
        print(f"psrr_post: {message}", file=sys.stderr)
    return 1 if refusals else 0


if __name__ == "__main__":
    sys.exit(main())
