"""One mismatch sample of the yield row: the eight figures of the closed and loop rows, each with its margin, and rows_pass.

yield.sp is the loop deck, so the closed-loop figures come from the joined cells with every
probe source at zero, which is line_driver, and all eight figures belong to one draw of the
mismatch. The limits are those of the rows in signoff/line_driver.limits.toml, read from the
project's root, and a sample passes when every figure lies within them, ends included.
"""

import math
import sys
import tomllib
from pathlib import Path

from closed_post import REFERENCE_HZ, bandwidth, level_at, read_response
from loop_post import LOOPS, margins, read_loop
from working_point import GAINS, POINT, DataError, read_point, read_table, run_folder, working_point_problem

LIMITS = Path("signoff/line_driver.limits.toml")
YIELD_ROW = "yield"
YIELD_FIGURE = "yield.rows_pass"

# each row of the yield row, the figure the limits file judges it on, and the figures of this
# bench that it judges here; pm_cm holds in each gain
ROWS = {
    "gain_g4": ("closed.gain_g4_db", ("gain_g4_db",)),
    "gain_g13": ("closed.gain_g13_db", ("gain_g13_db",)),
    "bw_g4": ("closed.bw_g4_mhz", ("bw_g4_mhz",)),
    "bw_g13": ("closed.bw_g13_mhz", ("bw_g13_mhz",)),
    "pm_g4": ("loop.pm_g4_deg", ("pm_g4_deg",)),
    "pm_g13": ("loop.pm_g13_deg", ("pm_g13_deg",)),
    "pm_cm": ("loop.pm_cm_deg", ("pm_cm_g4_deg", "pm_cm_g13_deg")),
}


def read_limits(path=LIMITS):
    """{figure: (min or None, max or None)} for every figure of ROWS, from the limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise DataError(f"{path}: cannot read the limits file ({error.strerror})") from None
    except UnicodeDecodeError:
        raise DataError(f"{path}: cannot read the limits file (not UTF-8 text)") from None
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"{path}: cannot read the limits file ({error})") from None
    specs = data.get("spec")
    if not isinstance(specs, list) or not all(isinstance(spec, dict) for spec in specs):
        raise DataError(f"{path}: no [[spec]] rows")

    def row(name):
        found = [spec for spec in specs if spec.get("name") == name]
        if not found:
            raise DataError(f"{path}: the limits file has no row {name}")
        if len(found) > 1:
            raise DataError(f"{path}: row {name} is given {len(found)} times")
        return found[0]

    yield_row = row(YIELD_ROW)
    if yield_row.get("figure") != YIELD_FIGURE:
        raise DataError(f"{path}: row {YIELD_ROW} judges {yield_row.get('figure')!r}, not {YIELD_FIGURE}")

    limits = {}
    for name, (judged, figures) in ROWS.items():
        spec = row(name)
        if spec.get("figure") != judged:
            raise DataError(f"{path}: row {name} judges {spec.get('figure')!r}, not {judged}")
        bounds = []
        for key in ("min", "max"):
            value = spec.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)):
                raise DataError(f"{path}: row {name}: {key} = {value!r} is not a finite number")
            bounds.append(None if value is None else float(value))
        if bounds == [None, None]:
            raise DataError(f"{path}: row {name} has neither min nor max")
        for figure in figures:
            limits[figure] = tuple(bounds)
    return limits


def margin(value, bounds):
    """Distance of a value to the nearer limit, negative past it."""
    low, high = bounds
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances)


def sample_figures(folder):
    """The eight figures and the output offset of each gain, every one measured or a DataError."""
    figures = {}
    for gain, label in GAINS.items():
        point = read_point(folder / f"loop_{gain}_op.txt", POINT)
        problem = working_point_problem(point)
        if problem:
            raise DataError(f"{label}: {problem}, so the block is not at its working point")
        header, rows = read_table(folder / f"loop_{gain}_offset.txt")
        if header[1:] != ["vos_out_v"] or len(rows) != 1:
            raise DataError(f"loop_{gain}_offset.txt: expected one operating point of vos_out_v")
        figures[f"vos_{gain}_mv"] = 1000 * rows[0][1]

        response = read_response(folder / f"loop_{gain}_closed.txt")
        figures[f"gain_{gain}_db"] = level_at(response, REFERENCE_HZ)
        try:
            figures[f"bw_{gain}_mhz"] = bandwidth(response) / 1e6
        except DataError as error:
            raise DataError(f"{label}: no bandwidth: {error}") from None
        for loop, name in (("dm", f"pm_{gain}_deg"), ("cm", f"pm_cm_{gain}_deg")):
            try:
                figures[name] = margins(*read_loop(folder, gain, loop))["pm_deg"]
            except DataError as error:
                raise DataError(f"{label}, {LOOPS[loop]}: {error}") from None
    return figures


def main():
    # every figure is measured before any is printed
    try:
        limits = read_limits()
        figures = sample_figures(run_folder())
    except DataError as error:
        print(f"yield_post: {error}", file=sys.stderr)
        return 1

    passed = True
    for figure, bounds in limits.items():
        value = figures[figure]
        distance = margin(value, bounds)
        passed = passed and distance >= 0
        name, _, suffix = figure.rpartition("_")
        print(f"{figure} = {value:.6f}")
        print(f"{name}_margin_{suffix} = {distance:.6f}")
    for gain in GAINS:
        print(f"vos_{gain}_mv = {figures[f'vos_{gain}_mv']:.6f}")
    print(f"rows_pass = {int(passed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
