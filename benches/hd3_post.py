"""Third harmonic of the differential output at 5 MHz, from the files that hd3_g4.sp and hd3_g13.sp wrote."""

import math
import sys

from spectrum import bin_amplitude, read_record
from working_point import POINT, DataError, read_point, run_folder, working_point_problem

FUNDAMENTAL_HZ = 5e6
TARGET_PEAK_V = 0.3
# The deck sets its drive from an AC point, so the fundamental lands within a few hundredths of
# a dB of the target unless the output stage compresses or clips. HD3 follows the square of the
# level, so this window holds the figure to within 0.4 dB of its value at 0.6 Vpp.
LEVEL_WINDOW_DB = 0.2
# a fundamental this far under the target is no signal at all
ABSENT_DB = -40
# a third harmonic this far under the fundamental is rounding, not distortion
FLOOR_DBC = -200


def harmonics(samples, periods):
    """Peak amplitudes of the fundamental and the third harmonic."""
    return abs(bin_amplitude(samples, periods)), abs(bin_amplitude(samples, 3 * periods))


def level_problem(fundamental_v):
    if fundamental_v == 0:
        return "the record holds no fundamental at 5 MHz"
    level_db = 20 * math.log10(fundamental_v / TARGET_PEAK_V)
    if level_db < ABSENT_DB:
        return f"the fundamental is {2 * fundamental_v:.3g} Vpp, {level_db:.1f} dB under 0.6 Vpp, so there is no signal"
    if level_db < -LEVEL_WINDOW_DB:
        return (
            f"the fundamental is {2 * fundamental_v:.4f} Vpp, {level_db:.2f} dB under 0.6 Vpp, "
            "so the output is clipped or compressed"
        )
    if level_db > LEVEL_WINDOW_DB:
        return f"the fundamental is {2 * fundamental_v:.4f} Vpp, {level_db:+.2f} dB over 0.6 Vpp"
    return None


def main():
    try:
        folder = run_folder()
        point = read_point(folder / "hd3_op.txt", POINT)
        samples, periods = read_record(folder / "hd3_tran.txt", 1 / FUNDAMENTAL_HZ)
    except DataError as error:
        print(f"hd3_post: {error}", file=sys.stderr)
        return 1

    fundamental, third = harmonics(samples, periods)
    print(f"vout_vpp = {2 * fundamental:.6f}")

    problem = working_point_problem(point)
    if problem:
        print(f"hd3_post: {problem}, so the block is not at its working point and no hd3_dbc is given", file=sys.stderr)
        return 1
    problem = level_problem(fundamental)
    if problem:
        print(f"hd3_post: {problem}; no hd3_dbc is given", file=sys.stderr)
        return 1
    if third <= fundamental * 10 ** (FLOOR_DBC / 20):
        print(f"hd3_post: the third harmonic lies under {FLOOR_DBC} dBc, so the record holds no distortion to read", file=sys.stderr)
        return 1

    print(f"hd3_dbc = {20 * math.log10(third / fundamental):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
