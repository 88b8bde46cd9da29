"""Gain at 100 kHz and -3 dB bandwidth of each gain, from the files that closed.sp wrote."""

import math
import sys

from working_point import GAINS, POINT, DataError, read_point, read_table, run_folder, working_point_problem

REFERENCE_HZ = 1e5
DROP_DB = 3.0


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


def main():
    # every file is read before any figure is printed
    try:
        folder = run_folder()
        data = {
            gain: (
                read_point(folder / f"closed_{gain}_op.txt", POINT),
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
