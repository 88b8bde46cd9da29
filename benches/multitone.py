"""Tones, notches and phases of the MTPR bench. Run as a script, it writes benches/mtpr.sp."""

import functools
import math
import random
import sys
from pathlib import Path

GRID_HZ = 1e6
FIRST_BIN = 2
LAST_BIN = 24
NOTCHES = (6, 11, 16, 21)
SEED = 1
PEAK_V = 0.3
# the record starts once the PMOS output gates have settled through Rab
RECORD_START_S = 4e-6
STEP_S = 0.5e-9
RELTOL = 1e-5
# points of the grid on which the peak of the designed sum is sought, over one 1 us period
PEAK_GRID = 10_000


def tone_bins():
    return [k for k in range(FIRST_BIN, LAST_BIN + 1) if k not in NOTCHES]


@functools.cache
def phases_deg():
    """One phase per tone, uniform in 0 to 360 deg from the fixed seed, as written in the deck."""
    generator = random.Random(SEED)
    return tuple(round(generator.uniform(0, 360), 4) for _ in tone_bins())


def unit_sum(time_s, phases=None):
    phases = phases_deg() if phases is None else phases
    return sum(
        math.cos(2 * math.pi * k * GRID_HZ * time_s + math.radians(phase)) for k, phase in zip(tone_bins(), phases)
    )


@functools.cache
def unit_peak():
    """Largest magnitude of the sum of unit cosines over one period, refined about the best grid point."""
    period = 1 / GRID_HZ
    step = period / PEAK_GRID
    best = max(range(PEAK_GRID), key=lambda n: abs(unit_sum(n * step)))
    low, high = (best - 1) * step, (best + 1) * step
    # golden-section search on the one peak inside two grid steps
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if abs(unit_sum(first)) > abs(unit_sum(second)):
            high = second
        else:
            low = first
    return abs(unit_sum((low + high) / 2))


def tone_amplitude():
    return PEAK_V / unit_peak()


def deck():
    bins = tone_bins()
    phases = phases_deg()
    amplitude = tone_amplitude()
    period = 1 / GRID_HZ
    stop = RECORD_START_S + period

    lines = [
        f"* multitone power ratio of line_driver, {len(bins)} tones from {FIRST_BIN} to {LAST_BIN} MHz with "
        f"{', '.join(str(k) for k in NOTCHES)} MHz notched, both gains",
        "* written by benches/multitone.py; edit that script and run it again, never this file",
        "xdut inp inn outp outn gain_hi vdd 0 line_driver",
        "vvdd vdd 0 dc {vdd}",
        "vgain gain_hi 0 dc 0",
        "vcm cm 0 dc {vdd/2}",
        "einp inp cm tone 0 0.5",
        "einn inn cm tone 0 -0.5",
        "rload outp outn 1k",
        "cloadp outp 0 1p",
        "cloadn outn 0 1p",
        "",
        "* the tones in series, below them the source of the AC points",
        "vac n0 0 dc 0 ac 1",
    ]
    for index, k in enumerate(bins):
        top = "tone" if index == len(bins) - 1 else f"n{index + 1}"
        lines.append(f"vt{k} {top} n{index} dc 0 sin(0 0 {k}meg)")

    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"option reltol={RELTOL:g}",
        "let supply = @vvdd[dc]",
        "",
        "foreach gain g4 g13",
        "  strcmp other $gain g4",
        "  if $other = 0",
        "    alter vgain dc = 0",
        "  else",
        "    alter vgain dc = supply",
        "  end",
        "",
        "  op",
        "  let vcm_out_v = (v(outp) + v(outn)) / 2",
        "  let supply_v = v(vdd)",
        "  let idd_a = -i(vvdd)",
        "  print vcm_out_v",
        "  set file = mtpr_{$gain}_op.txt",
        "  wrdata $file vcm_out_v supply_v idd_a",
        "",
        "  * each input tone is the output tone over the closed-loop response",
        f"  ac lin {LAST_BIN - FIRST_BIN + 1} {FIRST_BIN}meg {LAST_BIN}meg",
        "  let response = v(outp) - v(outn)",
        f"  let scale = {amplitude:.9g} / mag(response)",
        "  let shift = 90 - 180 / pi * ph(response)",
    ]
    # SIN takes a sine, so 90 deg turns each tone into the cosine of its phase
    for k, phase in zip(bins, phases):
        index = k - FIRST_BIN
        lines += [
            f"  let amplitude = scale[{index}]",
            f"  let phase = {phase:.4f} + shift[{index}]",
            f"  alter @vt{k}[sin] = [ 0 $&amplitude {k}meg 0 0 $&phase ]",
        ]
    lines += [
        "",
        f"  tran {STEP_S:g} {stop:g} {RECORD_START_S:g} {STEP_S:g}",
        "  linearize v(outp) v(outn)",
        "  let vout = v(outp) - v(outn)",
        "  set file = mtpr_{$gain}_tran.txt",
        "  wrdata $file vout",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    path = Path(__file__).resolve().parent / "mtpr.sp"
    path.write_text(deck())
    print(f"wrote {path} (peak of the unit sum {unit_peak():.6f}, tone amplitude {1000 * tone_amplitude():.4f} mV)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
