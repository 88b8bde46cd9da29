"""Coherent records and their spectra, for the HD3 and MTPR post scripts."""

import cmath
import math

from working_point import DataError, read_table

# The Nyquist frequency must lie above the 20th harmonic, so no harmonic that the output can
# carry at a useful level folds back onto a measured bin.
MIN_SAMPLES_PER_PERIOD = 40


def read_record(path, period_s):
    """Samples of the second column of a uniform record that spans whole periods.

    The file is what linearize and wrdata write: the first and last points are one record length
    apart, so the last point repeats the first and is left out. Returns the samples and the number
    of periods.
    """
    header, rows = read_table(path)
    if len(header) != 2 or header[0] != "time":
        raise DataError(f"{path}: columns {' '.join(header)}, expected time and one vector")
    if len(rows) < 3:
        raise DataError(f"{path}: {len(rows)} points, too few for a record")

    times = [row[0] for row in rows]
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0:
        raise DataError(f"{path}: the time does not rise")
    for number, time in enumerate(times):
        if abs(time - (times[0] + number * step)) > 1e-3 * step:
            raise DataError(f"{path}: line {number + 2}: time {time:.6e} s is off the uniform grid of {step:.6e} s")

    span = times[-1] - times[0]
    periods = round(span / period_s)
    if periods < 1 or abs(span - periods * period_s) > 1e-2 * step:
        raise DataError(
            f"{path}: the record spans {span / period_s:.6f} periods of {period_s:.6e} s, not a whole number, "
            "so a rectangular window would leak"
        )
    samples = [row[1] for row in rows[:-1]]
    if len(samples) < MIN_SAMPLES_PER_PERIOD * periods:
        raise DataError(
            f"{path}: {len(samples) / periods:.1f} samples a period, under {MIN_SAMPLES_PER_PERIOD}"
        )
    return samples, periods


def bin_amplitude(samples, k):
    """Complex peak amplitude of bin k of a rectangular-window DFT."""
    count = len(samples)
    total = 0j
    for n, value in enumerate(samples):
        total += value * cmath.exp(-2j * math.pi * ((k * n) % count) / count)
    return 2 * total / count
