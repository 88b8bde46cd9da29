"""The cells of one evaluation in a folder of its own: the netlists of a sizes file, with its drawn leaves drawn and extracted."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, netlist, sizes

ROOT = Path(__file__).resolve().parent.parent
GENERATORS = ROOT / "layout"
LIMITS = ROOT / "signoff" / "line_driver.limits.toml"
MAGICRC = Path("sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"
FINGER_MAX_UM = 20.0


class LeavesError(RuntimeError):
    pass


# allowance

@dataclass(frozen=True)
class Allowance:
    """A capacitor between two nets of a cell not drawn yet, scaled from a drawn leaf.

    The drawn figure is the extracted capacitance between two nets of the leaf over the fingers
    on the first of them, and the allowance is that figure times the fingers that the devices
    will be drawn as (each device's m times its width in fingers of at most 20 um).
    """

    cell: str
    net: str
    other: str
    devices: tuple
    leaf: str
    drawn: tuple
    value_ff: float | None = None
    per_finger_ff: float | None = None
    fingers: int | None = None

    @property
    def name(self):
        return f"{self.cell}.{self.net}-{self.other}"


# Each named net of amp_core and gain_network that the drawn leaves do not hold in full, with the
# devices whose drawing adds to it and the pair of input_pairs whose extracted figure per finger
# it is scaled from. A gate net takes a gate figure, a drain or output net a drain figure and a
# source net a source figure.
ALLOWANCE = (
    Allowance("gain_network", "ap", "vss", ("switch4_p", "switch13_p"), "input_pairs", ("ap", "vss")),
    Allowance("gain_network", "an", "vss", ("switch4_n", "switch13_n"), "input_pairs", ("an", "vss")),
    Allowance("gain_network", "ap", "an", ("switch4_p", "switch13_p"), "input_pairs", ("ap", "an")),
    Allowance("amp_core", "ap", "dp", ("fold_n",), "input_pairs", ("ap", "dp")),
    Allowance("amp_core", "an", "dn", ("fold_p",), "input_pairs", ("an", "dn")),
    Allowance("amp_core", "dp", "vss", ("fold_n", "pcas_n"), "input_pairs", ("dp", "vss")),
    Allowance("amp_core", "dn", "vss", ("fold_p", "pcas_p"), "input_pairs", ("dn", "vss")),
    Allowance("amp_core", "dp", "dn", ("fold_n",), "input_pairs", ("dp", "dn")),
    Allowance("amp_core", "o1p", "vss", ("pcas_p", "ncas_p", "nout_p"), "input_pairs", ("dp", "vss")),
    Allowance("amp_core", "o1n", "vss", ("pcas_n", "ncas_n", "nout_n"), "input_pairs", ("dn", "vss")),
    Allowance("amp_core", "o1p", "o1n", ("pcas_p",), "input_pairs", ("dp", "dn")),
    Allowance("amp_core", "sink_p", "vss", ("ncas_p", "sink_p", "steer_p"), "input_pairs", ("s4p", "vss")),
    Allowance("amp_core", "sink_n", "vss", ("ncas_n", "sink_n", "steer_n"), "input_pairs", ("s4n", "vss")),
    Allowance("amp_core", "outp", "vss", ("nout_p", "pout_p"), "input_pairs", ("dp", "vss")),
    Allowance("amp_core", "outn", "vss", ("nout_n", "pout_n"), "input_pairs", ("dn", "vss")),
    Allowance("amp_core", "outp", "outn", ("nout_p", "pout_p"), "input_pairs", ("dp", "dn")),
    Allowance("amp_core", "cms", "vss", ("cm_sense",), "input_pairs", ("ap", "vss")),
)


# netlists

@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    nets: frozenset
    instances: tuple
    devices: dict


def continued(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def parameters(words):
    return {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}


def read_subcircuits(path):
    """{name: Subcircuit} of every .subckt in a netlist file."""
    found = {}
    current = None
    for line in continued(Path(path).read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise LeavesError(f"{path}: a .subckt line has no name")
            current = {"name": words[1].lower(), "ports": tuple(word.lower() for word in words[2:] if "=" not in word),
                       "nets": set(), "instances": [], "devices": {}}
        elif keyword == ".ends":
            if current is None:
                raise LeavesError(f"{path}: .ends without .subckt")
            found[current["name"]] = Subcircuit(
                current["name"], current["ports"], frozenset(current["nets"] | set(current["ports"])),
                tuple(current["instances"]), current["devices"],
            )
            current = None
        elif current is not None and keyword[0] in "xcrmdq":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if keyword[0] == "x":
                model = nodes.pop()
                current["instances"].append((words[0].lower(), tuple(nodes), model))
                current["devices"][words[0].lower()[1:]] = (tuple(nodes), model, parameters(words[1:]))
            current["nets"].update(nodes if keyword[0] == "x" else nodes[:4] if keyword[0] == "m" else nodes[:2])
    if current is not None:
        raise LeavesError(f"{path}: .subckt {current['name']} has no .ends")
    return found


def fingers(device):
    """How many fingers of at most 20 um a written kit transistor is drawn as."""
    _, _, values = device
    try:
        width = float(values["w"])
        count = int(values.get("m", 1))
    except (KeyError, ValueError):
        raise LeavesError(f"a device without a readable w or m ({values})") from None
    # a width of exactly 20 um stays one finger whatever the rounding of the written number
    return count * math.ceil(width / FINGER_MAX_UM - 1e-9)


# extracted leaves

def capacitances(path):
    """{(net, other): fF} of the capacitors of an extracted netlist, each pair in sorted order."""
    pairs = {}
    for line in continued(Path(path).read_text(errors="replace")):
        words = line.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        try:
            value = float(words[3].split("=")[-1]) * 1e15
        except ValueError:
            raise LeavesError(f"{path}: cannot read the capacitor {line!r}") from None
        key = tuple(sorted((words[1].lower(), words[2].lower())))
        pairs[key] = pairs.get(key, 0.0) + value
    return pairs


def named(pairs, ports):
    """The total at each named net and each named pair of nets, in fF."""
    totals = {}
    for (first, second), value in pairs.items():
        for net in (first, second):
            if net in ports and net != "vss":
                totals[net, "total"] = totals.get((net, "total"), 0.0) + value
        if first in ports and second in ports:
            totals[first, second] = totals.get((first, second), 0.0) + value
    return totals


def pair_value(pairs, net, other):
    return pairs.get(tuple(sorted((net, other))), 0.0)


def check_extracted(leaf, extracted_path, schematic_path):
    """Refuse an extracted netlist whose subcircuit or port list differs from the leaf's schematic."""
    schematic = read_subcircuits(schematic_path).get(leaf)
    if schematic is None:
        raise LeavesError(f"leaf {leaf}: {schematic_path} has no .subckt {leaf}")
    extracted = read_subcircuits(extracted_path)
    if list(extracted) != [leaf]:
        raise LeavesError(
            f"leaf {leaf}: the extracted netlist {extracted_path} holds .subckt {', '.join(extracted) or 'none'}, expected {leaf} alone"
        )
    ports = extracted[leaf].ports
    if ports != schematic.ports:
        raise LeavesError(
            f"leaf {leaf}: the extracted ports {' '.join(ports)} differ from the schematic's {' '.join(schematic.ports)}"
        )


# drawing and extraction

def drawn_leaves(cells=netlist.CELLS, generators=GENERATORS):
    """The cells that have a layout generator."""
    return tuple(cell for cell in cells if (Path(generators) / f"{cell}.tcl").is_file())


def tail(path, lines=6):
    try:
        text = Path(path).read_text(errors="replace").strip().splitlines()
    except OSError:
        return "no log"
    return " | ".join(text[-lines:]) if text else "empty log"


def draw(leaf, sizes_path, folder, generators=GENERATORS):
    """The leaf drawn by its generator in folder/layout/LEAF, as the Makefile's layout target draws it."""
    generator = Path(generators) / f"{leaf}.tcl"
    if not generator.is_file():
        raise LeavesError(f"leaf {leaf}: no generator {generator}")
    if shutil.which("magic") is None:
        raise LeavesError(f"leaf {leaf}: magic is not on PATH")
    place = Path(folder) / "layout" / leaf
    if place.exists():
        shutil.rmtree(place)
    place.mkdir(parents=True)
    environment = dict(os.environ, SIZES=str(Path(sizes_path).resolve()))
    with open(place / "magic.log", "w") as log:
        process = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.pdk_root() / MAGICRC), str(generator.resolve())],
            cwd=place,
            env=environment,
            stdin=subprocess.DEVNULL,
            stdout=log,
            stderr=subprocess.STDOUT,
        )
    gds = place / f"{leaf}.gds"
    if process.returncode != 0 or not gds.is_file() or gds.stat().st_size == 0:
        raise LeavesError(f"leaf {leaf}: drawing failed (magic exited with {process.returncode}): {tail(place / 'magic.log')}")
    return gds


def extraction_config(folder, leaves, limits=LIMITS):
    """A sign-off configuration in the folder, so that signoff extract reads this folder's layouts and schematics."""
    names = ", ".join(f'"{leaf}"' for leaf in leaves)
    text = (
        f'include = "{Path(limits).resolve()}"\n\n'
        "[library]\n"
        f"cells = [{names}]\n"
        'layout = "layout/{cell}/{cell}.gds"\n'
        'schematic = "cells/{cell}.spice"\n'
    )
    path = Path(folder) / "extract.toml"
    path.write_text(text)
    return path


def extract(leaves, folder, limits=LIMITS):
    """{leaf: extracted netlist} from signoff extract, run in the folder on its own configuration."""
    folder = Path(folder)
    if shutil.which("signoff") is None:
        raise LeavesError("signoff is not on PATH, so the drawn leaves cannot be extracted")
    config = extraction_config(folder, leaves, limits)
    found = {}
    for leaf in leaves:
        output = folder / "build" / "extracted" / f"{leaf}.spice"
        output.unlink(missing_ok=True)
        process = subprocess.run(
            ["signoff", "extract", config.name, leaf],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            errors="replace",
        )
        (folder / f"extract_{leaf}.log").write_text(process.stdout + process.stderr)
        if process.returncode != 0 or not output.is_file():
            message = " | ".join((process.stdout + process.stderr).strip().splitlines()[-4:]) or "no message"
            raise LeavesError(f"leaf {leaf}: extraction failed (signoff extract exited with {process.returncode}): {message}")
        check_extracted(leaf, output, folder / "cells" / f"{leaf}.spice")
        found[leaf] = output
    return found


# allowance values

def allowance(entries, subcircuits, extracted_pairs, drawn_fingers):
    """Each entry with its value, refused where a net, a device or a figure is wrong."""
    done = []
    for entry in entries:
        cell = subcircuits.get(entry.cell)
        if cell is None:
            raise LeavesError(f"allowance {entry.name}: there is no cell {entry.cell}")
        for net in (entry.net, entry.other):
            if not isinstance(net, str) or net not in cell.nets:
                raise LeavesError(f"allowance {entry.name}: cell {entry.cell} has no net {net!r}")
        if entry.value_ff is not None:
            value = entry.value_ff
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise LeavesError(f"allowance {entry.name}: value {value!r} fF is not a number of at least 0")
            done.append(entry)
            continue
        pairs = extracted_pairs.get(entry.leaf)
        if pairs is None:
            raise LeavesError(f"allowance {entry.name}: leaf {entry.leaf} is not extracted")
        count = 0
        for device in entry.devices:
            if device not in cell.devices:
                raise LeavesError(f"allowance {entry.name}: cell {entry.cell} has no device {device}")
            count += fingers(cell.devices[device])
        drawn_count = drawn_fingers.get((entry.leaf, entry.drawn[0]))
        if not drawn_count:
            raise LeavesError(f"allowance {entry.name}: no finger count of {entry.drawn[0]} in {entry.leaf}")
        per_finger = pair_value(pairs, *entry.drawn) / drawn_count
        done.append(Allowance(
            entry.cell, entry.net, entry.other, entry.devices, entry.leaf, entry.drawn,
            per_finger * count, per_finger, count,
        ))
    return tuple(done)


def leaf_fingers(subcircuits, leaf):
    """{(leaf, net): fingers with a drain, gate or source on that net} of a drawn leaf's schematic."""
    counts = {}
    cell = subcircuits.get(leaf)
    if cell is None:
        return counts
    for nodes, _, _ in cell.devices.values():
        for net in set(nodes[:3]):
            counts[leaf, net] = counts.get((leaf, net), 0) + 1
    return counts


# bench header

def instance_path(subcircuits, top, cell):
    """(path, port map) of the first instance of cell below the top-level instances, or None."""
    def search(instances, prefix, mapping):
        for name, nodes, model in instances:
            child = subcircuits.get(model)
            if child is None:
                continue
            outer = {port: mapping(node) for port, node in zip(child.ports, nodes)}
            path = f"{prefix}{name}"
            here = lambda net, outer=outer, path=path: outer.get(net, f"{path}.{net}")
            if model == cell:
                return here
            found = search(child.instances, f"{path}.", here)
            if found:
                return found
        return None

    return search(top, "", lambda net: net)


def top_instances(lines):
    found = []
    for line in continued("\n".join(lines)):
        words = line.split()
        if words[0].lower() == ".control":
            break
        if words[0][0].lower() == "x":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            found.append((words[0].lower(), tuple(nodes[:-1]), nodes[-1]))
    return found


def allowance_lines(entries, subcircuits, body):
    """Capacitor lines of the allowance with the bench's own node names, for the deck's header."""
    top = top_instances(body)
    lines = []
    for number, entry in enumerate(entries):
        resolve = instance_path(subcircuits, top, entry.cell)
        if resolve is None:
            continue
        nodes = ["0" if net == "vss" else resolve(net) for net in (entry.net, entry.other)]
        if nodes[0] == nodes[1]:
            continue
        lines.append(f"callow{number} {nodes[0]} {nodes[1]} {entry.value_ff:.4g}f")
    if lines:
        lines.insert(0, "* allowance for the leaves not drawn yet")
    return lines


# one evaluation's cells

@dataclass(frozen=True)
class Leaves:
    folder: Path
    cells: tuple
    extracted: tuple = ()
    capacitance: dict = field(default_factory=dict)
    allowance: tuple = ()
    subcircuits: dict = field(default_factory=dict)

    def header(self, body):
        return allowance_lines(self.allowance, self.subcircuits, body) if self.allowance else []

    def describe(self):
        if not self.extracted:
            return "none, every leaf is simulated from its schematic"
        return ", ".join(self.extracted) + " (signoff extract)"


def given(cells):
    """A Leaves of a plain list of netlists, simulated as they are."""
    if isinstance(cells, Leaves):
        return cells
    cells = tuple(Path(cell) for cell in cells)
    return Leaves(cells[0].parent if cells else Path("."), cells)


def write_cells(sizes_path, folder):
    try:
        netlist.write(sizes_path, folder)
    except sizes.SizesError as error:
        raise LeavesError(str(error)) from None
    except ValueError as error:
        raise LeavesError(f"{sizes_path}: {error}") from None
    return [Path(folder) / f"{name}.spice" for name in netlist.CELLS]


def prepare(sizes_path, folder, schematic=False, with_allowance=True, leaves=None, generators=GENERATORS, limits=LIMITS):
    """The cells of one evaluation in folder: the schematics written, and unless schematic, every
    leaf with a generator drawn and extracted in place of its schematic, with the allowance."""
    folder = Path(folder)
    written = write_cells(sizes_path, folder / "cells")
    if schematic:
        return Leaves(folder, tuple(written))

    chosen = drawn_leaves(generators=generators) if leaves is None else tuple(leaves)
    for leaf in chosen:
        draw(leaf, sizes_path, folder, generators)
    extracted = extract(chosen, folder, limits) if chosen else {}

    cells = tuple(extracted.get(path.stem, path) for path in written)
    subcircuits = {}
    for path in written:
        subcircuits.update(read_subcircuits(path))
    capacitance = {}
    pairs = {}
    finger_counts = {}
    for leaf, path in extracted.items():
        pairs[leaf] = capacitances(path)
        capacitance[leaf] = named(pairs[leaf], subcircuits[leaf].ports)
        finger_counts.update(leaf_fingers(subcircuits, leaf))
    entries = ()
    if with_allowance:
        entries = allowance([entry for entry in ALLOWANCE if entry.leaf in extracted], subcircuits, pairs, finger_counts)
    return Leaves(folder, cells, tuple(extracted), capacitance, entries, subcircuits)


def report(leaves):
    lines = [f"extracted leaves: {leaves.describe()}"]
    for leaf, totals in leaves.capacitance.items():
        lines.append(f"extracted capacitance of {leaf}, fF (total at each named net, then each named pair):")
        nets = sorted(net for net, kind in totals if kind == "total")
        lines.append("  " + ", ".join(f"{net} {totals[net, 'total']:.1f}" for net in nets))
        pairs = sorted((key for key in totals if key[1] != "total"), key=lambda key: (key[0] == "vss", key))
        lines.append("  " + ", ".join(f"{first}-{second} {totals[first, second]:.1f}" for first, second in pairs))
    if leaves.allowance:
        lines.append("allowance for the leaves not drawn yet, fF (from the drawn pair per finger, times the fingers):")
        for entry in leaves.allowance:
            drawn = f"{entry.leaf} {entry.drawn[0]}-{entry.drawn[1]}"
            lines.append(
                f"  {entry.name:24} {entry.value_ff:7.1f}  {drawn} {entry.per_finger_ff:.3f} x {entry.fingers} "
                f"({', '.join(entry.devices)})"
            )
    elif leaves.extracted:
        lines.append("allowance for the leaves not drawn yet: none")
    return "\n".join(lines) + "\n"
