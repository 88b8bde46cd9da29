"""Draws bode_g4.png and bode_g13.png in this folder from bode_tt.csv, which geometrysizer degeneration writes.

Run as python3 doc/degeneration/plot_bode.py doc/degeneration/bode_tt.csv doc/degeneration; the
make target degeneration runs it after the study. Needs matplotlib (the project's plot extra).
"""

import csv
import math
import sys
from pathlib import Path

COLUMNS = ["gain", "form", "frequency_hz", "level_db", "phase_deg"]
GAINS = {"g4": "gain 4", "g13": "gain 13.04"}
FORMS = {
    "rc": "R with C",
    "r": "R alone, same sizes",
    "r_matched": "R alone, equal margin at fs_hot",
}
STYLES = {"rc": "-", "r": "--", "r_matched": ":"}
# the forms differ only about the crossover, so the plots show this span of the sweep
SPAN_HZ = (1e6, 1e9)


class PlotError(ValueError):
    pass


def read(path):
    """{(gain, form): (frequencies, levels, phases)} for every gain and form, each sweep rising in frequency."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"{path}: cannot read the data ({error.strerror})") from None
    if not rows or rows[0] != COLUMNS:
        raise PlotError(f"{path}: the first line must be {','.join(COLUMNS)}")

    curves = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise PlotError(f"{path}: line {number} has {len(row)} fields, expected {len(COLUMNS)}")
        gain, form, *numbers = row
        if gain not in GAINS or form not in FORMS:
            raise PlotError(f"{path}: line {number}: unknown gain {gain!r} or form {form!r}")
        try:
            frequency, level, phase = (float(value) for value in numbers)
        except ValueError:
            raise PlotError(f"{path}: line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in (frequency, level, phase)) or frequency <= 0:
            raise PlotError(f"{path}: line {number} holds a value that is not finite or a frequency that is not positive")
        frequencies, levels, phases = curves.setdefault((gain, form), ([], [], []))
        if frequencies and frequency <= frequencies[-1]:
            raise PlotError(f"{path}: line {number}: frequency {frequency:g} Hz does not rise from the line before")
        frequencies.append(frequency)
        levels.append(level)
        phases.append(phase)

    missing = [f"{gain} {form}" for gain in GAINS for form in FORMS if len(curves.get((gain, form), ([],))[0]) < 2]
    if missing:
        raise PlotError(f"{path}: fewer than two points for {', '.join(missing)}")
    return curves


def draw(curves, folder):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = []
    for gain, label in GAINS.items():
        figure, (magnitude, phase) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
        for form, name in FORMS.items():
            inside = [point for point in zip(*curves[gain, form]) if SPAN_HZ[0] <= point[0] <= SPAN_HZ[1]]
            frequencies, levels, phases = zip(*inside)
            magnitude.semilogx(frequencies, levels, STYLES[form], color="black", linewidth=1, label=name)
            phase.semilogx(frequencies, phases, STYLES[form], color="black", linewidth=1)
        magnitude.axhline(0, color="grey", linewidth=0.5)
        phase.axhline(-180, color="grey", linewidth=0.5)
        magnitude.set_ylabel("|T|, dB")
        phase.set_ylabel("phase of T, deg")
        phase.set_xlabel("frequency, Hz")
        magnitude.set_title(f"Differential loop gain, {label}, tt")
        magnitude.legend(fontsize=8)
        for axes in (magnitude, phase):
            axes.grid(True, which="both", linewidth=0.3)
        figure.tight_layout()
        path = Path(folder) / f"bode_{gain}.png"
        figure.savefig(path, metadata={"Software": "doc/degeneration/plot_bode.py"})
        pyplot.close(figure)
        written.append(path)
    return written


def main(argv):
    if len(argv) != 2:
        print("usage: plot_bode.py DATA.csv FOLDER", file=sys.stderr)
        return 2
    try:
        curves = read(argv[0])
    except PlotError as error:
        print(f"plot_bode: {error}", file=sys.stderr)
        return 1
    for path in draw(curves, argv[1]):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
