"""Quiescent supply current of each gain, from the files that supply.sp wrote."""

import math
import os
import sys
from pathlib import Path

GAINS = {"g4": "gain 4", "g13": "gain 13.04"}
NAMES = ("vcm_out_v", "supply_v", "idd_a")
# A block whose outputs rest further than this from VDD/2 is not at its working point. The
# common-mode loop of a working block holds its outputs well inside it at every corner.
COMMON_MODE_WINDOW_V = 0.1
# A block whose bias has not started can still rest at VDD/2 through its feedback network, so
# the supply current must reach this floor as well. The output stage alone draws about 0.35 mA
# at ss, -40 C and 1.08 V, and a block with its bias off draws about 0.06 mA.
MIN_SUPPLY_CURRENT_A = 0.3e-3


class DataError(Exception):
    pass


def read_point(path):
    """The named values of an operating point that wrdata wrote with wr_singlescale and wr_vecnames."""
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot read the file ({error.strerror})") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path}: the file is empty")
    # wrdata ends every row with a newline, so a file without one was cut short
    if not text.endswith("\n"):
        raise DataError(f"{path}: the last line is cut short")
    header, *rows = lines
    # the first column is the plot's scale
    if header[1:] != list(NAMES):
        raise DataError(f"{path}: columns {' '.join(header[1:])}, expected {' '.join(NAMES)}")
    if len(rows) != 1 or len(rows[0]) != len(header):
        raise DataError(f"{path}: expected one row of {len(header)} numbers after the header")
    try:
        values = [float(word) for word in rows[0]]
    except ValueError:
        raise DataError(f"{path}: line 2 is not a row of numbers: {' '.join(rows[0])[:80]}") from None
    if not all(math.isfinite(value) for value in values):
        raise DataError(f"{path}: line 2 holds a value that is not finite")
    return dict(zip(NAMES, values[1:]))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("supply_post: SIGNOFF_DIR is not set, so there is no run folder to read", file=sys.stderr)
        return 1
    folder = Path(folder)

    try:
        points = {gain: read_point(folder / f"supply_{gain}_op.txt") for gain in GAINS}
    except DataError as error:
        print(f"supply_post: {error}", file=sys.stderr)
        return 1

    # a dead block draws little current, so a refused gain prints no idd_ma at all
    refusals = []
    for gain, label in GAINS.items():
        point = points[gain]
        offset = point["vcm_out_v"] - point["supply_v"] / 2
        if abs(offset) > COMMON_MODE_WINDOW_V:
            problem = f"the output common mode is {point['vcm_out_v']:.4f} V, {1000 * offset:+.1f} mV from VDD/2"
        elif point["idd_a"] < MIN_SUPPLY_CURRENT_A:
            problem = f"the supply current is under {1000 * MIN_SUPPLY_CURRENT_A:g} mA"
        else:
            print(f"idd_ma = {1000 * point['idd_a']:.6f}")
            continue
        refusals.append(
            f"{label}: {problem}, so the block is not at its working point and no idd_ma is given "
            f"(it draws {1000 * point['idd_a']:.4g} mA)"
        )

    for message in refusals:
        print(f"supply_post: {message}", file=sys.stderr)
    return 1 if refusals else 0


if __name__ == "__main__":
    sys.exit(main())
