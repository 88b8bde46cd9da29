"""Differential output offset of each gain, from the operating points that offset.sp wrote."""

import sys

from working_point import GAINS, POINT, DataError, read_point, run_folder, working_point_problem

OFFSET_POINT = POINT + ("vos_out_v",)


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
        point = points[gain]
        problem = working_point_problem(point)
        if problem is None:
            print(f"vos_mv = {1000 * point['vos_out_v']:.6f}")
            continue
        refusals.append(f"{label}: {problem}, so the block is not at its working point and no vos_mv is given")

    for message in refusals:
        print(f"offset_post: {message}", file=sys.stderr)
    return 1 if refusals else 0


if __name__ == "__main__":
    sys.exit(main())
