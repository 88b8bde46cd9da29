"""Differential output noise of each gain, from the noise analysis that noise.sp wrote."""

import math
import sys

from working_point import GAINS, POINT, DataError, read_point, read_table, run_folder, working_point_problem

START_HZ = 1e4
STOP_HZ = 1e8
SPOT_HZ = 1e6
TOTAL = "onoise_total"
# the two integrals of a sound spectrum agree within 1e-4, the precision of the written file
AGREEMENT = 0.01
NAMES_SHOWN = 4


def read_spectrum(path):
    """(frequency, noise density in V/sqrt(Hz)) of the output, rising in frequency."""
    header, rows = read_table(path)
    if header != ["frequency", "onoise_spectrum"]:
        raise DataError(f"{path}: columns {' '.join(header)}, expected frequency and onoise_spectrum")
    spectrum = []
    for number, (frequency, density) in enumerate(rows, start=2):
        if frequency <= 0 or (spectrum and frequency <= spectrum[-1][0]):
            raise DataError(f"{path}: line {number}: frequency {frequency:g} Hz does not rise from the line before")
        if density <= 0:
            raise DataError(f"{path}: line {number}: noise density {density:g} V/sqrt(Hz) at {frequency:g} Hz is not positive")
        spectrum.append((frequency, density))
    if len(spectrum) < 2:
        raise DataError(f"{path}: the spectrum has {len(spectrum)} point")
    for frequency, end in ((spectrum[0][0], START_HZ), (spectrum[-1][0], STOP_HZ)):
        if not math.isclose(frequency, end, rel_tol=1e-6):
            raise DataError(f"{path}: the spectrum runs from {spectrum[0][0]:g} to {spectrum[-1][0]:g} Hz, not {START_HZ:g} to {STOP_HZ:g} Hz")
    return spectrum


def read_totals(path):
    """{name: value} of the integrated noise and every source's share, as one row under its names.

    A share that is not a number is kept as nan here, so that the check can name its device.
    """
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot read the file ({error.strerror})") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not text.endswith("\n") or len(lines) != 2:
        raise DataError(f"{path}: expected a line of names and one line of values")
    names, words = lines
    if len(words) != len(names):
        raise DataError(f"{path}: {len(words)} values under {len(names)} names")
    totals = {}
    for name, word in zip(names, words):
        try:
            totals[name] = float(word)
        except ValueError:
            raise DataError(f"{path}: {name} is not a number: {word[:40]}") from None
    if TOTAL not in totals:
        raise DataError(f"{path}: no {TOTAL}")
    return totals


def unsound_sources(totals):
    """Names of the sources whose integrated noise is negative or not a number."""
    return [name for name, value in totals.items() if not value >= 0 or math.isinf(value)]


def power_law_integral(spectrum):
    """Integral of the density squared over frequency, each interval taken as a power law."""
    total = 0.0
    for (f1, v1), (f2, v2) in zip(spectrum, spectrum[1:]):
        s1, s2 = v1 * v1, v2 * v2
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def density_at(spectrum, frequency):
    """Density at a frequency, interpolated linearly in log density against log frequency."""
    for (f1, v1), (f2, v2) in zip(spectrum, spectrum[1:]):
        if f1 <= frequency <= f2:
            share = math.log(frequency / f1) / math.log(f2 / f1)
            return math.exp(math.log(v1) + share * math.log(v2 / v1))
    raise DataError(f"the spectrum does not include {frequency:g} Hz")


def noise_figures(spectrum, totals):
    # A kit device biased where its model gives negative thermal noise (a fully-on
    # nfet_g5v0d10v5) lowers the total without any error from ngspice, so no share may be negative.
    bad = unsound_sources(totals)
    if bad:
        shown = ", ".join(bad[:NAMES_SHOWN]) + (f" and {len(bad) - NAMES_SHOWN} more" if len(bad) > NAMES_SHOWN else "")
        raise DataError(f"{len(bad)} noise sources read negative or not a number ({shown}), so the total reads low")
    # the spectrum integrated again as ngspice does, so that a cut or garbled file never passes
    total = totals[TOTAL]
    own = math.sqrt(power_law_integral(spectrum))
    if not math.isclose(own, total, rel_tol=AGREEMENT):
        raise DataError(f"the spectrum integrates to {1e6 * own:.2f} uVrms but ngspice gives {1e6 * total:.2f} uVrms")
    return {"vn_out_uvrms": 1e6 * total, "vn_1mhz_nv": 1e9 * density_at(spectrum, SPOT_HZ)}


def main():
    # every file is read before any figure is printed
    try:
        folder = run_folder()
        data = {
            gain: (
                read_point(folder / f"noise_{gain}_op.txt", POINT),
                read_spectrum(folder / f"noise_{gain}_spectrum.txt"),
                read_totals(folder / f"noise_{gain}_total.txt"),
            )
            for gain in GAINS
        }
    except DataError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    refusals = []
    for gain, label in GAINS.items():
        point, spectrum, totals = data[gain]
        problem = working_point_problem(point)
        if problem:
            refusals.append(f"{label}: {problem}, so the block is not at its working point and no vn_out_uvrms is given")
            continue
        try:
            figures = noise_figures(spectrum, totals)
        except DataError as error:
            refusals.append(f"{label}: no vn_out_uvrms: {error}")
            continue
        for name, value in figures.items():
            print(f"{name} = {value:.6f}")

    for message in refusals:
        print(f"noise_post: {message}", file=sys.stderr)
    return 1 if refusals else 0


if __name__ == "__main__":
    sys.exit(main())
