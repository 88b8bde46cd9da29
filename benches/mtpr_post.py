"""Multitone power ratio of each gain, from the files that mtpr.sp wrote."""

import math
import sys

from multitone import GRID_HZ, NOTCHES, PEAK_V, tone_amplitude, tone_bins
from spectrum import bin_amplitude, read_record
from working_point import GAINS, POINT, DataError, read_point, run_folder, working_point_problem

# The deck sets every tone from an AC point, so the output lands on its design level unless the
# output stage compresses or clips. The intermodulation follows the cube of the level and the
# tones its first power, so this window holds mtpr_db to within 0.4 dB of its value at 0.3 V peak.
LEVEL_WINDOW_DB = 0.2


def spectrum_figures(samples, periods):
    """Tone and notch powers in V^2, and the peak and rms of the record in V."""
    tones = {k: abs(bin_amplitude(samples, k * periods)) ** 2 / 2 for k in tone_bins()}
    notches = {k: abs(bin_amplitude(samples, k * periods)) ** 2 / 2 for k in NOTCHES}
    peak = max(abs(value) for value in samples)
    rms = math.sqrt(sum(value * value for value in samples) / len(samples))
    return tones, notches, peak, rms


def level_problem(tone_rms, peak):
    design_rms = tone_amplitude() * math.sqrt(len(tone_bins()) / 2)
    for name, value, design in (("tone rms", tone_rms, design_rms), ("peak", peak, PEAK_V)):
        if value == 0:
            return f"the record holds no {name}"
        error_db = 20 * math.log10(value / design)
        if abs(error_db) > LEVEL_WINDOW_DB:
            return f"the output {name} is {1000 * value:.2f} mV, {error_db:+.2f} dB from its design value of {1000 * design:.2f} mV"
    return None


def main():
    try:
        folder = run_folder()
        data = {
            gain: (
                read_point(folder / f"mtpr_{gain}_op.txt", POINT),
                read_record(folder / f"mtpr_{gain}_tran.txt", 1 / GRID_HZ),
            )
            for gain in GAINS
        }
    except DataError as error:
        print(f"mtpr_post: {error}", file=sys.stderr)
        return 1

    refusals = []
    for gain, label in GAINS.items():
        point, (samples, periods) = data[gain]
        tones, notches, peak, rms = spectrum_figures(samples, periods)
        tone_rms = math.sqrt(sum(tones.values()))
        print(f"vout_vrms_mv = {1000 * tone_rms:.6f}")
        print(f"vout_vpk_mv = {1000 * peak:.6f}")
        print(f"crest_factor = {peak / rms:.6f}")

        problem = working_point_problem(point) or level_problem(tone_rms, peak)
        if problem:
            refusals.append(f"{label}: {problem}; no mtpr_db is given")
            continue
        worst = max(notches, key=notches.get)
        if notches[worst] == 0:
            refusals.append(f"{label}: every notched bin is exactly zero, so the record is not a simulated output")
            continue
        mean_tone = sum(tones.values()) / len(tones)
        print(f"worst_notch_mhz = {worst * GRID_HZ / 1e6:g}")
        print(f"mtpr_db = {10 * math.log10(mean_tone / notches[worst]):.6f}")

    for message in refusals:
        print(f"mtpr_post: {message}", file=sys.stderr)
    return 1 if refusals else 0


if __name__ == "__main__":
    sys.exit(main())
