"""gm/ID tables swept from the kit models, and their check against direct operating points."""

import dataclasses
import functools
import json
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit as kit_module
from . import netlist, spice

GENERATOR = "geometrysizer tables"
FIXTURE_GENERATOR = "geometrysizer fixture"
CHECKER = "geometrysizer check-tables"
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd")
NATIVE_L_UM = (0.5, 0.9)
CHECK_SEED = 20261
CHECK_POINTS = 60
# the table check's bounds on the relative error, in percent
CHECK_LIMITS = {"gm_id": 2.0, "id_w": 2.0, "gm_gds": 5.0}


class GmidError(ValueError):
    pass


# start, stop and step in volts; the table check showed the vds step sets most of the error, and
# below 0.1 V, deep in triode, the drain current bends too fast for this grid
VDS = (0.1, 1.2, 0.025)
VSB = (0.0, 0.6, 0.1)
# quantities that add up over repeated instances of one wide native device
ADDITIVE = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: int
    w_um: float
    lengths: tuple
    vgs: tuple
    vds: tuple = VDS
    vsb: tuple = VSB
    native: bool = False

    def instance(self, index, length):
        """Instance lines of the swept device of one length, native ones split at the model's last bin."""
        if self.native:
            check_native_length(length)
            return netlist.native_lines(f"m{index}", "d", "g", "0", "b", self.w_um, length)
        return [netlist.kit_transistor(f"m{index}", "d", "g", "0", "b", self.model, self.w_um, length)]

    def terminals(self, index, length):
        """The inner MOSFET of every instance of one length, for @m[...] vectors."""
        return [f"@m.{line.split()[0]}.m{self.model}" for line in self.instance(index, length)]


LVT_LENGTHS = (0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0)
DEVICES = {
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", 1, 5.0, LVT_LENGTHS, (0.0, 1.2, 0.02)),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", -1, 5.0, LVT_LENGTHS, (0.0, 1.2, 0.02)),
    "nfet_03v3_nvt": Device(
        "nfet_03v3_nvt", "sky130_fd_pr__nfet_03v3_nvt", 1, 10.0, (0.5, 0.6, 0.7, 0.8, 0.9), (-0.3, 1.2, 0.02), native=True
    ),
}


def check_native_length(length):
    low, high = NATIVE_L_UM
    if not low - 1e-9 <= length <= high + 1e-9:
        raise GmidError(f"native L = {length:g} um is outside the model's range of {low:g} to {high:g} um")


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def sweep_deck(device, corner, header):
    """The deck that sweeps every length of one device over vgs, vds and vsb at one corner."""
    sign = device.polarity
    vgs, vds, vsb = grid(*device.vgs), grid(*device.vds), grid(*device.vsb)
    lines = ["vd d 0 0", "vg g 0 0", "vb b 0 0"]
    saves = []
    for index, length in enumerate(device.lengths):
        lines.extend(device.instance(index, length))
        for terminal in device.terminals(index, length):
            saves.extend(f"{terminal}[{quantity}]" for quantity in QUANTITIES)
    lines.append(".save " + " ".join(saves))
    lines.append(".control")
    lines.append("set wr_singlescale")
    for index, value in enumerate(vsb):
        # the body sits below the source for NMOS and above it for PMOS
        lines.append(f"alter vb dc = {-sign * value:g}")
        lines.append(
            f"dc vg {sign * vgs[0]:g} {sign * vgs[-1]:g} {sign * device.vgs[2]:g}"
            f" vd {sign * vds[0]:g} {sign * vds[-1]:g} {sign * device.vds[2]:g}"
        )
        lines.append(f"wrdata sweep_{index}.txt " + " ".join(saves))
    lines.append(f"let sweep_points = {len(vsb)} * length({saves[0]})")
    lines.append("print sweep_points")
    lines.append(".endc")
    title = f"gm/ID sweep of {device.name} at {corner.name}"
    return spice.deck(title, header, lines, temp=corner.temp, vdd=corner.vdd), (vsb, vgs, vds)


def sweep(device, corner, folder, kit=None):
    """Run one device's sweep at one corner and return its table."""
    kit = kit or kit_module.Kit()
    text, (vsb, vgs, vds) = sweep_deck(device, corner, kit.header(corner))
    folder = Path(folder)
    # a file left by an earlier run must never stand in for one this run failed to write
    for stale in folder.glob("sweep_*.txt"):
        stale.unlink()
    result = spice.run(text, folder, "sweep", expected=["sweep_points"])
    expected = len(vsb) * len(vgs) * len(vds)
    if result.one("sweep_points") != expected:
        raise GmidError(f"{folder}: the sweep gave {result.one('sweep_points'):g} points, expected {expected}")
    counts = [len(device.terminals(index, length)) for index, length in enumerate(device.lengths)]
    data = np.empty((len(QUANTITIES), len(device.lengths), len(vsb), len(vgs), len(vds)))
    for index in range(len(vsb)):
        path = folder / f"sweep_{index}.txt"
        try:
            columns = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise GmidError(f"{path}: cannot read the sweep ({error})") from None
        rows = len(vgs) * len(vds)
        columns_expected = 1 + len(QUANTITIES) * sum(counts)
        if columns.shape != (rows, columns_expected):
            raise GmidError(
                f"{path}: {columns.shape[0]} rows of {columns.shape[1]} columns, expected {rows} rows of {columns_expected}"
            )
        start = 1
        for plane, count in enumerate(counts):
            block = columns[:, start:start + count * len(QUANTITIES)].reshape(rows, count, len(QUANTITIES))
            start += count * len(QUANTITIES)
            combined = block[:, 0, :].copy()
            for position, quantity in enumerate(QUANTITIES):
                if quantity in ADDITIVE:
                    combined[:, position] = block[:, :, position].sum(axis=1)
            # ngspice steps vgs fastest, so the rows run vds-major
            data[:, plane, index] = combined.reshape(len(vds), len(vgs), len(QUANTITIES)).transpose(2, 1, 0)
    table = Table(device, corner, np.array(device.lengths), vsb, vgs, vds, oriented(data))
    table.check_sane()
    return table


def oriented(data):
    """ngspice reports PMOS currents and voltages as magnitudes already, but the transcapacitances as -dQ/dV."""
    data = data.copy()
    for position, quantity in enumerate(QUANTITIES):
        if quantity.startswith("c"):
            data[position] = np.abs(data[position])
    return data


class Table:
    """One device at one corner: quantities over length, vsb, vgs and vds, all magnitudes."""

    def __init__(self, device, corner, lengths, vsb, vgs, vds, data, generator=GENERATOR):
        self.generator = generator
        self.device = device
        self.corner = corner
        self.lengths = np.asarray(lengths, dtype=float)
        self.vsb = np.asarray(vsb, dtype=float)
        self.vgs = np.asarray(vgs, dtype=float)
        self.vds = np.asarray(vds, dtype=float)
        self.data = np.asarray(data, dtype=float)

    def check_sane(self):
        shape = (len(QUANTITIES), len(self.lengths), len(self.vsb), len(self.vgs), len(self.vds))
        if self.data.shape != shape:
            raise GmidError(f"{self.device.name} at {self.corner.name}: table shape {self.data.shape}, expected {shape}")
        where = f"{self.device.name} at {self.corner.name}"
        for name in ("lengths", "vsb", "vgs", "vds"):
            axis = getattr(self, name)
            if len(axis) < 1 or not np.all(np.diff(axis) > 0):
                raise GmidError(f"{where}: the {name} axis does not rise")
        if not np.all(np.isfinite(self.data)):
            raise GmidError(f"{where}: the table holds values that are not finite")
        # these are interpolated in log
        for name, words in (("id", "drain current"), ("gm", "gm"), ("gds", "gds")):
            if np.any(self.quantity(name) <= 0):
                raise GmidError(f"{where}: the table holds a {words} of zero or below")

    def quantity(self, name):
        return self.data[QUANTITIES.index(name)]

    @functools.cached_property
    def logs(self):
        """Currents and conductances move exponentially in weak inversion, so they are interpolated in log."""
        return {name: np.log(self.quantity(name)) for name in ("id", "gm", "gds")}

    def length_index(self, length):
        matches = np.flatnonzero(np.isclose(self.lengths, length, rtol=0, atol=1e-6))
        if not len(matches):
            listed = ", ".join(f"{value:g}" for value in self.lengths)
            raise GmidError(f"{self.device.name}: L = {length:g} um is not a table length ({listed} um)")
        return int(matches[0])

    def lookup(self, length, vgs, vds, vsb=0.0):
        """gm/ID, ID/W, gm/gds, fT and the raw quantities at one operating point, by interpolation."""
        if self.device.native:
            check_native_length(length)
        plane = self.length_index(length)
        weights = []
        for axis, value, name in ((self.vsb, vsb, "vsb"), (self.vgs, vgs, "vgs"), (self.vds, vds, "vds")):
            weights.append(bracket(axis, value, name, self.device.name))

        def interpolate(values):
            total = 0.0
            for i, wi in weights[0]:
                for j, wj in weights[1]:
                    for k, wk in weights[2]:
                        total += wi * wj * wk * values[plane, i, j, k]
            return total

        logs = self.logs
        current = math.exp(interpolate(logs["id"]))
        gm = math.exp(interpolate(logs["gm"]))
        gds = math.exp(interpolate(logs["gds"]))
        point = {name: interpolate(self.quantity(name)) for name in QUANTITIES if name not in logs}
        point.update(id=current, gm=gm, gds=gds)
        point["gm_id"] = gm / current
        point["id_w"] = current / self.device.w_um
        point["gm_gds"] = gm / gds
        point["ft"] = gm / (2 * math.pi * point["cgg"])
        return point

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        np.savez_compressed(
            path,
            lengths=self.lengths,
            vsb=self.vsb,
            vgs=self.vgs,
            vds=self.vds,
            data=self.data,
            meta=np.array(json.dumps(self.meta())),
        )

    def meta(self):
        return {
            "generator": self.generator,
            "device": self.device.name,
            "w_um": self.device.w_um,
            "quantities": list(QUANTITIES),
            "corner": dataclasses.asdict(self.corner),
        }


def bracket(axis, value, name, device):
    """The two neighbouring grid indices of value and their linear weights."""
    low, high = axis[0], axis[-1]
    if not low - 1e-9 <= value <= high + 1e-9:
        raise GmidError(f"{device}: {name} = {value:g} V is outside the table's {low:g} to {high:g} V")
    if len(axis) == 1:
        return ((0, 1.0),)
    upper = int(np.searchsorted(axis, value, side="right"))
    upper = min(max(upper, 1), len(axis) - 1)
    lower = upper - 1
    fraction = (value - axis[lower]) / (axis[upper] - axis[lower])
    fraction = min(max(fraction, 0.0), 1.0)
    return ((lower, 1.0 - fraction), (upper, fraction))


def load(path):
    path = Path(path)
    try:
        with np.load(path) as stored:
            meta = json.loads(str(stored["meta"]))
            arrays = {key: stored[key] for key in ("lengths", "vsb", "vgs", "vds", "data")}
    except (OSError, KeyError, ValueError, TypeError, EOFError, zipfile.BadZipFile) as error:
        raise GmidError(f"{path}: cannot read the table ({type(error).__name__}: {error})") from None
    if not isinstance(meta, dict) or meta.get("quantities") != list(QUANTITIES):
        held = meta.get("quantities") if isinstance(meta, dict) else None
        raise GmidError(f"{path}: the table holds {held}, expected {list(QUANTITIES)}")
    name = meta.get("device")
    if name not in DEVICES:
        raise GmidError(f"{path}: unknown device {name!r}")
    device = DEVICES[name]
    if meta.get("w_um") != device.w_um:
        raise GmidError(f"{path}: the table was swept at W = {meta.get('w_um')} um, the tool's {name} is {device.w_um:g} um")
    if not set(np.round(arrays["lengths"], 6)) <= set(device.lengths):
        raise GmidError(f"{path}: the table's lengths are not among the tool's {name} lengths")
    try:
        corner = kit_module.Corner(**meta["corner"])
    except (KeyError, TypeError, kit_module.KitError) as error:
        raise GmidError(f"{path}: cannot read the table's corner ({error})") from None
    table = Table(
        device,
        corner,
        arrays["lengths"],
        arrays["vsb"],
        arrays["vgs"],
        arrays["vds"],
        arrays["data"],
        generator=meta.get("generator", GENERATOR),
    )
    try:
        table.check_sane()
    except GmidError as error:
        raise GmidError(f"{path}: {error}") from None
    return table


def sliced(table, lengths, vsb_count, vgs_every, vds_every):
    """A small part of a table for the tests: some lengths, the first vsb values, every n-th vgs and vds."""
    planes = [table.length_index(length) for length in lengths]
    data = table.data[:, planes][:, :, :vsb_count][:, :, :, ::vgs_every][:, :, :, :, ::vds_every]
    return Table(
        table.device,
        table.corner,
        table.lengths[planes],
        table.vsb[:vsb_count],
        table.vgs[::vgs_every],
        table.vds[::vds_every],
        data,
        generator=f"{FIXTURE_GENERATOR} (sliced from a table of {GENERATOR})",
    )


def table_path(folder, corner, device):
    return Path(folder) / corner.name / f"{device.name}.npz"


def build_one(device_name, corner, folder, runs):
    device = DEVICES[device_name]
    table = sweep(device, corner, Path(runs) / f"sweep_{corner.name}_{device.name}")
    path = table_path(folder, corner, device)
    table.save(path)
    return str(path)


def build(corners, folder, runs, devices=None, jobs=1, progress=None):
    tasks = [(name, corner, str(folder), str(runs)) for corner in corners for name in (devices or DEVICES)]
    return spice.pool_map(build_one, tasks, jobs=jobs, progress=progress)


def draw_points(table, count, seed):
    """Operating points spread over the whole table at its lengths, almost all between grid points."""
    generator = np.random.default_rng(seed)
    points = []
    for _ in range(count):
        length = float(generator.choice(table.lengths))
        vgs, vds, vsb = (float(generator.uniform(axis[0], axis[-1])) for axis in (table.vgs, table.vds, table.vsb))
        points.append((length, round(vgs, 4), round(vds, 4), round(vsb, 4)))
    return points


def operating_point_deck(device, corner, header, points):
    """A deck that runs .op at each point and prints id, gm and gds of the device of that length."""
    sign = device.polarity
    lines = ["vd d 0 0", "vg g 0 0", "vb b 0 0"]
    for index, length in enumerate(device.lengths):
        lines.extend(device.instance(index, length))
    lines.append(".control")
    for length, vgs, vds, vsb in points:
        index = list(device.lengths).index(length)
        terminals = device.terminals(index, length)
        lines += [
            f"alter vg dc = {sign * vgs:g}",
            f"alter vd dc = {sign * vds:g}",
            f"alter vb dc = {-sign * vsb:g}",
            "op",
        ]
        for name in ("id", "gm", "gds"):
            total = " + ".join(f"{terminal}[{name}]" for terminal in terminals)
            lines.append(f"let op_{name} = abs({total})")
        lines.append("print op_id op_gm op_gds")
    lines.append(".endc")
    title = f"operating points of {device.name} at {corner.name}"
    return spice.deck(title, header, lines, temp=corner.temp, vdd=corner.vdd)


def check_one(device_name, corner, folder, runs, count=CHECK_POINTS, seed=CHECK_SEED):
    """Relative errors of the interpolated gm/ID, ID/W and gm/gds against direct .op runs."""
    device = DEVICES[device_name]
    table = load(table_path(folder, corner, device))
    points = draw_points(table, count, seed)
    text = operating_point_deck(device, corner, kit_module.Kit().header(corner), points)
    result = spice.run(text, Path(runs) / f"check_{corner.name}_{device.name}", "check", expected=["op_id", "op_gm", "op_gds"])
    direct = {name: result.values(f"op_{name}") for name in ("id", "gm", "gds")}
    for name, values in direct.items():
        if len(values) != len(points):
            raise GmidError(f"{device.name} at {corner.name}: {len(values)} values of {name} for {len(points)} points")
    errors = {name: [] for name in CHECK_LIMITS}
    for index, (length, vgs, vds, vsb) in enumerate(points):
        guess = table.lookup(length, vgs, vds, vsb)
        current, gm, gds = (direct[name][index] for name in ("id", "gm", "gds"))
        exact = {"gm_id": gm / current, "id_w": current / device.w_um, "gm_gds": gm / gds}
        for name in CHECK_LIMITS:
            errors[name].append(100.0 * abs(guess[name] - exact[name]) / abs(exact[name]))
    return {"device": device.name, "corner": corner.name, "points": len(points), "errors": errors}


def summarise(results):
    """Largest and median error per quantity, device and corner, and whether each is within its bound."""
    if not results:
        raise GmidError("no table was checked")
    rows = []
    for result in results:
        for name, limit in CHECK_LIMITS.items():
            values = result["errors"][name]
            if not values:
                raise GmidError(f"{result['device']} at {result['corner']}: no points were checked for {name}")
            if not all(math.isfinite(value) for value in values):
                raise GmidError(f"{result['device']} at {result['corner']}: an error of {name} is not finite")
            largest = max(values)
            rows.append(
                {
                    "device": result["device"],
                    "corner": result["corner"],
                    "quantity": name,
                    "points": result["points"],
                    "largest": largest,
                    "median": float(np.median(values)),
                    "limit": limit,
                    "passed": largest <= limit,
                }
            )
    return rows


QUANTITY_NAMES = {"gm_id": "gm/ID", "id_w": "ID/W", "gm_gds": "gm/gds"}


def report(rows, command, date, seed=CHECK_SEED):
    lines = [
        "# gm/ID table check",
        "",
        f"This page is written by `{CHECKER}` and is regenerated by `{command}` on {date}.",
        "",
        "The tables of `geometrysizer tables` are interpolated at operating points drawn at random",
        f"(seed {seed}, {rows[0]['points'] if rows else 0} points for each device and corner) and compared with a direct",
        "operating-point run of the same device at the same corner. The points lie between grid points,",
        "at the tables' lengths, with vgs, vds and vsb drawn evenly over the whole of each table.",
        "An error is the relative difference from the direct run, in percent.",
        "",
        "| Device | Corner | Quantity | Points | Largest error, % | Median error, % | Bound, % | Result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        verdict = "pass" if row["passed"] else "FAIL"
        lines.append(
            f"| {row['device']} | {row['corner']} | {QUANTITY_NAMES[row['quantity']]} | {row['points']} "
            f"| {row['largest']:.3f} | {row['median']:.3f} | {row['limit']:g} | {verdict} |"
        )
    failed = [row for row in rows if not row["passed"]]
    lines.append("")
    if not failed:
        lines.append("Every quantity is within its bound.")
    else:
        lines.append(f"{len(failed)} {'entry exceeds its' if len(failed) == 1 else 'entries exceed their'} bound.")
    return "\n".join(lines) + "\n"


def check(corners, folder, runs, devices=None, jobs=1, progress=None, count=CHECK_POINTS, seed=CHECK_SEED):
    tasks = [(name, corner, str(folder), str(runs), count, seed) for corner in corners for name in (devices or DEVICES)]
    return summarise(spice.pool_map(check_one, tasks, jobs=jobs, progress=progress))
