"""Gain at 100 kHz and -3 dB bandwidth of each gain, from the files that closed.sp wrote."""

import math
import os
import sys
from pathlib import Path

GAINS = {"g4": "gain 4", "g13": "gain 13.04"}
REFERENCE_HZ = 1e5
DROP_DB = 3.0
# A block whose outputs rest further than this from VDD/2 is not at its working point. The
# common-mode loop of a working block holds its outputs well inside it at every corner.
COMMON_MODE_WINDOW_V = 0.1
# A block whose bias has not started can still rest at VDD/2 through its feedback network, so
# the supply current must reach this floor as well. The output stage alone draws about 0.35 mA
# at ss, -40 C and 1.08 V, and a block with its bias off draws about 0.06 mA.
MIN_SUPPLY_CURRENT_A = 0.3e-3


class DataError(Exception):
    pass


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


def read_response(path):
    """(frequency, gain in dB) of v(outp) - v(outn), rising in frequency."""
    header, rows = read_table(path)
    if header != ["frequency", "vout", "vout"]:
        raise DataError(f"{path}: columns {' '.join(header)}, expected frequency and vout as real and imaginary parts")
    response = []
    for number, (frequency, real, imaginary) in enumerate(rows, start=2):
        if frequency <= 0 or (response and frequency <= response[-1][0]):
            raise DataError(f"{path}: line {number}: frequency {frequency:g} Hz does not rise from the line before")
        magnitude = math.hypot(real, imaginary)
        if magnitude == 0:
            raise DataError(f"{path}: line {number}: no output at {frequency:g} Hz")
        response.append((frequency, 20 * math.log10(magnitude)))
    if len(response) < 2 or not response[0][0] <= REFERENCE_HZ <= response[-1][0]:
        raise DataError(f"{path}: the sweep does not include {REFERENCE_HZ:g} Hz")
    return response


def crossing(first, second, level):
    """Frequency where the line from first to second meets level, linear in log frequency."""
    (f1, g1), (f2, g2) = first, second
    share = (g1 - level) / (g1 - g2)
    return 10 ** (math.log10(f1) + share * (math.log10(f2) - math.log10(f1)))


def level_at(response, frequency):
    for first, second in zip(response, response[1:]):
        if first[0] == frequency:
            return first[1]
        if first[0] < frequency <= second[0]:
            share = math.log10(frequency / first[0]) / math.log10(second[0] / first[0])
            return first[1] + share * (second[1] - first[1])
    raise DataError(f"the sweep does not include {frequency:g} Hz")


def bandwidth(response):
    """First fall 3 dB below the 100 kHz gain after the largest gain at or above 100 kHz.

    A response that falls 3 dB and then rises back above its 100 kHz gain is refused, because its
    bandwidth would be read past a resonance and pass a block that has already lost its gain.
    """
    reference = level_at(response, REFERENCE_HZ)
    threshold = reference - DROP_DB
    above = [(REFERENCE_HZ, reference)] + [point for point in response if point[0] > REFERENCE_HZ]
    peak = max(range(len(above)), key=lambda index: above[index][1])
    dips = [frequency for frequency, level in above[:peak] if level < threshold]
    if dips:
        raise DataError(
            f"the gain falls 3 dB below its 100 kHz value at {dips[0]:g} Hz and rises again to a peak at "
            f"{above[peak][0]:g} Hz, so the bandwidth is undefined"
        )
    for index in range(peak + 1, len(above)):
        if above[index][1] < threshold:
            return crossing(above[index - 1], above[index], threshold)
    raise DataError(f"the gain does not fall 3 dB below its 100 kHz value by {above[-1][0]:g} Hz")


def working_point_problem(point):
    offset = point["vcm_out_v"] - point["supply_v"] / 2
    if abs(offset) > COMMON_MODE_WINDOW_V:
        return f"the output common mode is {point['vcm_out_v']:.4f} V, {1000 * offset:+.1f} mV from VDD/2"
    if point["idd_a"] < MIN_SUPPLY_CURRENT_A:
        return f"the supply current is {1000 * point['idd_a']:.4g} mA, under {1000 * MIN_SUPPLY_CURRENT_A:g} mA"
    return None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("closed_post: SIGNOFF_DIR is not set, so there is no run folder to read", file=sys.stderr)
        return 1
    folder = Path(folder)

    # every file is read before any figure is printed
    try:
        data = {
            gain: (
                read_point(folder / f"closed_{gain}_op.txt", ("vcm_out_v", "supply_v", "idd_a")),
                read_response(folder / f"closed_{gain}_ac.txt"),
            )
            for gain in GAINS
        }
    except DataError as error:
        print(f"closed_post: {error}", file=sys.stderr)
        return 1

    refusals = []
    for gain, label in GAINS.items():
        point, response = data[gain]
        print(f"gain_{gain}_db = {level_at(response, REFERENCE_HZ):.6f}")

        problem = working_point_problem(point)
        if problem:
            refusals.append(f"{label}: {problem}, so the block is not at its working point and no bandwidth is given")
            continue
        try:
            print(f"bw_{gain}_mhz = {bandwidth(response) / 1e6:.6f}")
        except DataError as error:
            refusals.append(f"{label}: no bandwidth: {error}")

    for message in refusals:
        print(f"closed_post: {message}", file=sys.stderr)
    return 1 if refusals else 0


if __name__ == "__main__":
    sys.exit(main())
