"""Readers of the files that the bench decks write, and the working-point rule of the closed, supply and loop posts."""

import math
import os
from pathlib import Path

GAINS = {"g4": "gain 4", "g13": "gain 13.04"}
# the operating point that both decks write for each gain
POINT = ("vcm_out_v", "supply_v", "idd_a")

# A block whose outputs rest further than this from VDD/2 is not at its working point. The
# common-mode loop of a working block holds its outputs well inside it at every corner.
COMMON_MODE_WINDOW_V = 0.1
# A block whose bias has not started can still rest at VDD/2 through its feedback network, so
# the supply current must reach this floor as well. The output stage alone draws about 0.35 mA
# at ss, -40 C and 1.08 V, and a block with its bias off draws about 0.06 mA.
MIN_SUPPLY_CURRENT_A = 0.3e-3


class DataError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def read_table(path):
    """Header and rows of a file that wrdata wrote with wr_singlescale and wr_vecnames."""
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
    if not rows:
        raise DataError(f"{path}: the file holds a header and no data")
    values = []
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise DataError(f"{path}: line {number} has {len(row)} columns, the header {len(header)}")
        try:
            numbers = [float(word) for word in row]
        except ValueError:
            raise DataError(f"{path}: line {number} is not a row of numbers: {' '.join(row)[:80]}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise DataError(f"{path}: line {number} holds a value that is not finite")
        values.append(numbers)
    return header, values


def read_point(path, names):
    """The named values of an operating point; the first column is the plot's scale."""
    header, rows = read_table(path)
    if header[1:] != list(names):
        raise DataError(f"{path}: columns {' '.join(header[1:])}, expected {' '.join(names)}")
    if len(rows) != 1:
        raise DataError(f"{path}: {len(rows)} rows, expected one operating point")
    return dict(zip(names, rows[0][1:]))


def working_point_problem(point):
    offset = point["vcm_out_v"] - point["supply_v"] / 2
    if abs(offset) > COMMON_MODE_WINDOW_V:
        return f"the output common mode is {point['vcm_out_v']:.4f} V, {1000 * offset:+.1f} mV from VDD/2"
    if point["idd_a"] < MIN_SUPPLY_CURRENT_A:
        return f"the supply current is {1000 * point['idd_a']:.4g} mA, under {1000 * MIN_SUPPLY_CURRENT_A:g} mA"
    return None
