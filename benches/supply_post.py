"""Quiescent supply current and output common-mode error of each gain, from the files that supply.sp wrote."""

import sys

from working_point import GAINS, POINT, DataError, read_point, run_folder, working_point_problem


def main():
    try:
        folder = run_folder()
        points = {gain: read_point(folder / f"supply_{gain}_op.txt", POINT) for gain in GAINS}
    except DataError as error:
        print(f"supply_post: {error}", file=sys.stderr)
        return 1

    # a dead block draws little current, so a refused gain prints neither figure
    refusals = []
    for gain, label in GAINS.items():
        point = points[gain]
        problem = working_point_problem(point)
        if problem is None:
            print(f"idd_ma = {1000 * point['idd_a']:.6f}")
            print(f"vcm_error_mv = {1000 * abs(point['vcm_out_v'] - point['supply_v'] / 2):.4f}")
            continue
        refusals.append(f"{label}: {problem}, so the block is not at its working point and no idd_ma is given")

    for message in refusals:
        print(f"supply_post: {message}", file=sys.stderr)
    return 1 if refusals else 0


if __name__ == "__main__":
    sys.exit(main())
