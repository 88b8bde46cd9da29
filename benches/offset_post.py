"""Differential output offset of each gain, from the operating points that offset.sp wrote."""

import sys

from working_point import GAINS, POINT, DataError, read_point, run_folder, working_point_problem

OFFSET_POINT = POINT + ("vos_out_v",)
# signoff takes its 3-sigma statistic over one value a sample, so the row's vos_mv is gain 13.04's,
# whose noise gain of 14.5 against 5 gives it the larger spread
JUDGED = "g13"


def main():
    try:
        folder = run_folder()
        points = {gain: read_point(folder / f"offset_{gain}_op.txt", OFFSET_POINT) for gain in GAINS}
    except DataError as error:
        print(f"offset_post: {error}", file=sys.stderr)
        return 1

    # a dead block rests near VDD/2 through its network, so its small offset would read as a good one
    refusals = []
    for gain, label in GAINS.items():
        problem = working_point_problem(points[gain])
        if problem:
            refusals.append(f"{label}: {problem}, so the block is not at its working point and no offset is given")
    if refusals:
        for message in refusals:
            print(f"offset_post: {message}", file=sys.stderr)
        return 1

    for gain in GAINS:
        print(f"vos_{gain}_mv = {1000 * points[gain]['vos_out_v']:.6f}")
    print(f"vos_mv = {1000 * points[JUDGED]['vos_out_v']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
