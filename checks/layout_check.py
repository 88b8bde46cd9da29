#!/usr/bin/env python3
import argparse
import json
import math
import shlex
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

GRID_UM = 0.005
CENTROID_BOUND_UM = GRID_UM

# Largest edge-to-edge gap between two neighbouring contacts of a guard
# ring. The drawn rings space their contacts 0.17 to 0.19 um apart, and up
# to 0.35 um where two bars meet; one missing cut in a run leaves 0.51 um.
CONTACT_GAP_BOUND_UM = 0.45

# The kit's unit draws its own li and metal1 heads 0.08 and 0.055 um over
# each end of the body, so metal is judged on the body less this much at
# each contact end.
BODY_END_ALLOWANCE_UM = 0.10

# GDS layer and datatype
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["li", "met1", "met2", "met3", "met4"]
CONNECTIONS = [
    ("licon", "sd"), ("licon", "poly_wire"), ("licon", "tap"), ("licon", "li"),
    ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
    ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"),
]
METAL_NAMES = {"li": "li", "met1": "metal1", "met2": "metal2", "met3": "metal3", "met4": "metal4"}

# input_pairs: drain, gate, source and the sizes entry of the device's width
PAIRS = {
    "g4p": ("dp", "ap", "s4p", "w_g4_um"),
    "g4n": ("dn", "an", "s4n", "w_g4_um"),
    "g13p": ("dp", "ap", "s13p", "w_g13_um"),
    "g13n": ("dn", "an", "s13n", "w_g13_um"),
}

# feedback_array: the two end nets of each resistor and its entry in units
RESISTORS = {
    "rin_p": ("inp", "ap", "rin"),
    "rin_n": ("inn", "an", "rin"),
    "rf4_p": ("outp", "f4p", "rf4"),
    "rf4_n": ("outn", "f4n", "rf4"),
    "rf13_p": ("outp", "f13p", "rf13"),
    "rf13_n": ("outn", "f13n", "rf13"),
    "sense_p": ("outp", "cms", "sense"),
    "sense_n": ("outn", "cms", "sense"),
}

CELLS = {"input_pairs": "mos", "feedback_array": "resistor"}


class CheckError(Exception):
    pass


@dataclass
class Device:
    kind: str
    box: tuple
    centre: tuple
    area: int
    width: int
    length: int
    nets: tuple
    along_y: bool
    name: str = ""
    dummy: bool = False


@dataclass
class Result:
    cell: str
    lines: list = field(default_factory=list)
    failed: bool = False

    def item(self, ok, topic, text):
        self.lines.append(f"{'ok  ' if ok else 'FAIL'} {topic}: {text}")
        if not ok:
            self.failed = True


# figures that need no layout

def um(value, dbu):
    return float(value) * dbu


def centroid(parts):
    """Area-weighted centroid of (x, y, area) parts, exact."""
    if not parts:
        raise CheckError("centroid of no parts")
    total = sum(Fraction(area) for _, _, area in parts)
    if total <= 0:
        raise CheckError("centroid of parts with no area")
    x = sum(Fraction(cx) * area for cx, _, area in parts) / total
    y = sum(Fraction(cy) * area for _, cy, area in parts) / total
    return x, y


def box_centre(boxes):
    """Centre of the box that holds every (x0, y0, x1, y1)."""
    if not boxes:
        raise CheckError("array of no devices")
    x0 = min(b[0] for b in boxes)
    y0 = min(b[1] for b in boxes)
    x1 = max(b[2] for b in boxes)
    y1 = max(b[3] for b in boxes)
    return Fraction(x0 + x1, 2), Fraction(y0 + y1, 2)


def largest_offset(offsets):
    """The (name, axis, value) of the largest absolute offset among
    {name: (dx, dy)}; the first name wins a tie."""
    if not offsets:
        raise CheckError("no centroid to compare")
    best = None
    for name, (dx, dy) in offsets.items():
        for axis, value in (("x", dx), ("y", dy)):
            if best is None or abs(value) > abs(best[2]):
                best = (name, axis, value)
    return best


def within(value, bound):
    return abs(value) <= bound


# sizes file

def read_sizes(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"sizes file {path} cannot be read: {error.strerror}")
    try:
        sizes = json.loads(text)
    except json.JSONDecodeError as error:
        raise CheckError(f"sizes file {path} is not valid JSON: {error}")
    if not isinstance(sizes, dict) or not isinstance(sizes.get(cell), dict):
        raise CheckError(f"sizes file {path} has no section {cell}")
    return sizes[cell]


def size_number(section, path, cell, *keys):
    value = section
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise CheckError(f"sizes file {path} has no {cell}.{'.'.join(keys)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CheckError(f"sizes file {path}: {cell}.{'.'.join(keys)} = {value!r} is not a positive number")
    return value


def whole(value, what):
    count = round(value)
    if abs(value - count) > 1e-6:
        raise CheckError(f"{what} = {value:g} is not a whole number")
    return count


# reading the layout

def load_layout(gds, cell):
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"GDS {gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"GDS {gds} cannot be read: {str(error).splitlines()[0]}")
    if not layout.has_cell(cell):
        names = sorted(c.name for c in layout.each_cell())
        raise CheckError(f"GDS {gds} has no cell {cell} (it holds: {', '.join(names) or 'none'})")
    return layout, layout.cell(cell)


def flat(layout, cell, name):
    import klayout.db as db

    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def polygon_centre(polygon):
    if polygon.is_box():
        box = polygon.bbox()
        return Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2), box.area()
    points = list(polygon.each_point_hull())
    twice_area = 0
    sx = sy = 0
    for a, b in zip(points, points[1:] + points[:1]):
        cross = a.x * b.y - b.x * a.y
        twice_area += cross
        sx += (a.x + b.x) * cross
        sy += (a.y + b.y) * cross
    if twice_area == 0:
        raise CheckError(f"device shape at {polygon.bbox()} has no area")
    return Fraction(sx, 3 * twice_area), Fraction(sy, 3 * twice_area), abs(twice_area) // 2


class Extraction:
    def __init__(self, layout, cell):
        import klayout.db as db

        self.db = db
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n.threads = 1
        deep = {}
        for name, (layer, datatype) in LAYERS.items():
            deep[name] = self.l2n.make_layer(layout.layer(layer, datatype), name)
        deep["sd"] = deep["diff"] - deep["poly"]
        deep["poly_wire"] = deep["poly"] - deep["poly_res"]
        self.l2n.register(deep["sd"], "sd")
        self.l2n.register(deep["poly_wire"], "poly_wire")
        for name in ["sd", "poly_wire", "tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]:
            self.l2n.connect(deep[name])
        for a, b in CONNECTIONS:
            self.l2n.connect(deep[a], deep[b])
        for name, (layer, datatype) in LABELS.items():
            text = self.l2n.make_text_layer(layout.layer(layer, datatype), f"{name}_label")
            self.l2n.connect(deep[name], text)
        self.l2n.extract_netlist()
        self.deep = deep

        self.regions = {name: flat(layout, cell, name) for name in LAYERS}
        self.regions["gate"] = self.regions["poly"] & self.regions["diff"]
        self.regions["body"] = self.regions["poly"] & self.regions["poly_res"]
        self.regions["sd"] = self.regions["diff"] - self.regions["poly"]
        self.regions["poly_wire"] = self.regions["poly"] - self.regions["poly_res"]

    def net_at(self, layer, x, y):
        return self.l2n.probe_net(self.deep[layer], self.db.Point(x, y))

    def net_name(self, net):
        if net is None:
            return None
        return net.name or f"${net.cluster_id}"

    def terminals(self, box, layer):
        """Nets on layer just past either pair of opposite sides of box;
        the pair where both are found gives the current's direction."""
        cx = (box.left + box.right) // 2
        cy = (box.bottom + box.top) // 2
        vertical = (self.net_at(layer, cx, box.bottom - 1), self.net_at(layer, cx, box.top + 1))
        horizontal = (self.net_at(layer, box.left - 1, cy), self.net_at(layer, box.right + 1, cy))
        if all(vertical) and not any(horizontal):
            return True, vertical
        if all(horizontal) and not any(vertical):
            return False, horizontal
        return None, None

    def devices(self):
        found = []
        for kind, shapes, side, gate in (("mos", "gate", "sd", "poly_wire"), ("resistor", "body", "poly_wire", None)):
            for polygon in self.regions[shapes].each():
                box = polygon.bbox()
                along_y, ends = self.terminals(box, side)
                where = f"({um(box.center().x, self.dbu):.3f}, {um(box.center().y, self.dbu):.3f}) um"
                if along_y is None:
                    raise CheckError(f"{kind} at {where} has no pair of terminals on opposite sides")
                names = [self.net_name(net) for net in ends]
                if gate:
                    names.insert(1, self.net_name(self.net_at(gate, box.center().x, box.center().y)))
                cx, cy, area = polygon_centre(polygon)
                length = box.height() if along_y else box.width()
                width = box.width() if along_y else box.height()
                found.append(Device(kind, (box.left, box.bottom, box.right, box.top), (cx, cy), area,
                                    width, length, tuple(names), along_y))
        return found

    def ring_nets(self):
        names = set()
        for polygon in self.regions["tap"].each():
            piece = polygon.decompose_trapezoids()[0].bbox().center()
            names.add(self.net_name(self.net_at("tap", piece.x, piece.y)))
        return names


# the judgements

def classify(result, devices, ring, kind):
    for device in devices:
        device.dummy = all(net == ring for net in device.nets)
    working = [d for d in devices if not d.dummy]
    if kind == "mos":
        name_mos(result, working)
    else:
        name_resistors(result, working)
    return working


def name_mos(result, working):
    for device in working:
        drain, gate, source = device.nets
        for name, (d, g, s, _) in PAIRS.items():
            if gate == g and {drain, source} == {d, s}:
                device.name = name
                break
        else:
            result.item(False, "devices", f"finger at {device.box} with nets {', '.join(map(str, device.nets))} is neither a dummy nor a device of the cell")


def name_resistors(result, working):
    by_net = {}
    for index, device in enumerate(working):
        for net in device.nets:
            by_net.setdefault(net, []).append(index)
    ends = {frozenset((a, b)): name for name, (a, b, _) in RESISTORS.items()}
    named = set().union(*ends)

    seen = set()
    for start in sorted(named):
        for first in by_net.get(start, []):
            if first in seen:
                continue
            chain = [first]
            net = start
            index = first
            while True:
                a, b = working[index].nets
                net = b if a == net else a
                if net in named or not net.startswith("$"):
                    break
                following = [i for i in by_net.get(net, []) if i != index]
                if len(following) != 1 or len(by_net[net]) != 2:
                    break
                index = following[0]
                if index in chain:
                    break
                chain.append(index)
            name = ends.get(frozenset((start, net)))
            if name is None:
                result.item(False, "devices", f"a chain of {len(chain)} units from {start} ends at {net}, which is no resistor of the cell")
            for i in chain:
                seen.add(i)
                if name:
                    working[i].name = name
    for index, device in enumerate(working):
        if index not in seen:
            result.item(False, "devices", f"unit at {device.box} with nets {', '.join(map(str, device.nets))} is in no resistor chain")


def rows_of(devices):
    rows = {}
    for device in devices:
        rows.setdefault(device.centre[1], []).append(device)
    return [sorted(rows[y], key=lambda d: d.centre[0]) for y in sorted(rows)]


def judge_dummies(result, devices, dbu):
    rows = rows_of(devices)
    for number, row in enumerate(rows):
        y = um(row[0].centre[1], dbu)
        missing = [side for side, device in (("left", row[0]), ("right", row[-1])) if not device.dummy]
        if missing:
            for side in missing:
                device = row[0] if side == "left" else row[-1]
                result.item(False, "dummies", f"row {number} (y {y:.3f} um) has no dummy at its {side} end, where {device.name or 'an unnamed device'} sits")
        else:
            result.item(True, "dummies", f"row {number} (y {y:.3f} um): {len(row) - 2} devices between two dummies on the ring net")
    return rows


def judge_sizes(result, working, rows, sizes, sizes_path, cell, kind, dbu):
    tolerance = 1e-6
    counts = {}
    for device in working:
        counts[device.name] = counts.get(device.name, 0) + 1
    if kind == "mos":
        l_um = size_number(sizes, sizes_path, cell, "l_um")
        finger = size_number(sizes, sizes_path, cell, "finger_w_um")
        expected = {name: whole(size_number(sizes, sizes_path, cell, entry) / finger, f"{cell}.{entry} / finger_w_um")
                    for name, (_, _, _, entry) in PAIRS.items()}
        w_um, l_expected = finger, l_um
    else:
        w_um = size_number(sizes, sizes_path, cell, "unit_w_um")
        l_expected = size_number(sizes, sizes_path, cell, "unit_l_um")
        expected = {name: whole(size_number(sizes, sizes_path, cell, "units", entry), f"{cell}.units.{entry}")
                    for name, (_, _, entry) in RESISTORS.items()}
    rows_expected = whole(size_number(sizes, sizes_path, cell, "rows"), f"{cell}.rows")

    for name, count in expected.items():
        drawn = counts.get(name, 0)
        result.item(drawn == count, "sizes", f"{name} has {drawn} {'fingers' if kind == 'mos' else 'units'}, the sizes file {count}")
    odd = [d for d in working if abs(um(d.width, dbu) - w_um) > tolerance or abs(um(d.length, dbu) - l_expected) > tolerance]
    if odd:
        d = odd[0]
        result.item(False, "sizes", f"{len(odd)} of {len(working)} devices are not W {w_um:g} by L {l_expected:g} um, "
                    f"such as {d.name} at W {um(d.width, dbu):g} by L {um(d.length, dbu):g} um")
    else:
        result.item(True, "sizes", f"all {len(working)} devices are W {w_um:g} by L {l_expected:g} um")
    result.item(len(rows) == rows_expected, "sizes", f"{len(rows)} rows, the sizes file {rows_expected}")


def judge_centroids(result, devices, working, dbu):
    centre = box_centre([d.box for d in devices])
    groups = {}
    for device in working:
        groups.setdefault(device.name, []).append((device.centre[0], device.centre[1], device.area))
    bound = Fraction(str(CENTROID_BOUND_UM)) / Fraction(str(dbu))
    offsets = {}
    for name in sorted(groups):
        x, y = centroid(groups[name])
        dx, dy = x - centre[0], y - centre[1]
        offsets[name] = (dx, dy)
        ok = within(dx, bound) and within(dy, bound)
        result.item(ok, f"centroid {name}",
                    f"{len(groups[name])} parts at ({um(x, dbu):.4f}, {um(y, dbu):.4f}) um, "
                    f"dx {um(dx, dbu):+.4f} um, dy {um(dy, dbu):+.4f} um"
                    + ("" if ok else f", past the {CENTROID_BOUND_UM:g} um bound"))
    name, axis, value = largest_offset(offsets)
    ok = within(value, bound)
    result.item(ok, "centroid largest",
                f"{um(abs(value), dbu):.4f} um in {axis} ({name}), bound {CENTROID_BOUND_UM:g} um; "
                f"array centre ({um(centre[0], dbu):.4f}, {um(centre[1], dbu):.4f}) um")


def enclosed(db, band, devices):
    """Devices whose centre lies outside every closed outline of band."""
    outlines = db.Region()
    for polygon in band.each():
        if polygon.holes():
            outlines.insert(db.Polygon([p for p in polygon.each_point_hull()]))
    outlines.merge()
    outside = []
    for device in devices:
        x, y = device.centre
        point = db.Box(int(x) - 1, int(y) - 1, int(x) + 1, int(y) + 1)
        if not (db.Region(point) - outlines).is_empty():
            outside.append(device)
    return outside


def largest_gap(db, cuts, band, devices, limit):
    """Twice the half-width in dbu to which the cuts must grow, inside band,
    to close around every device, and the centre of the widest spot still
    open just short of it; None when limit is not enough."""
    def grown(half):
        return (cuts.sized(half) & band).merged()

    if enclosed(db, grown(limit), devices):
        return None, None
    low, high = 0, limit
    while high - low > 1:
        middle = (low + high) // 2
        if enclosed(db, grown(middle), devices):
            low = middle
        else:
            high = middle
    spots = list((band - grown(low)).each())
    spot = max(spots, key=lambda p: min(p.bbox().width(), p.bbox().height())).bbox().center() if spots else None
    return 2 * high, spot


def judge_ring(result, extraction, devices):
    db = extraction.db
    dbu = extraction.dbu
    regions = extraction.regions
    tap = regions["tap"]
    if tap.is_empty():
        result.item(False, "ring", "the cell has no tap, so no guard ring")
        return False
    bare = tap - regions["psdm"]
    if bare.is_empty():
        result.item(True, "ring", "every tap of the ring is p+ (psdm)")
    else:
        box = bare.bbox()
        result.item(False, "ring", f"{bare.area() * dbu * dbu:.3f} um2 of tap is not p+ (psdm), within "
                    f"({um(box.left, dbu):.3f}, {um(box.bottom, dbu):.3f}) to ({um(box.right, dbu):.3f}, {um(box.top, dbu):.3f}) um")
    bands = {"tap": tap}
    for layer in ("li", "met1"):
        bands[layer] = regions[layer].interacting(tap)
    closed = True
    for layer, band in bands.items():
        outside = enclosed(db, band, devices)
        name = {"tap": "tap", "li": "li", "met1": "metal1"}[layer]
        if outside:
            closed = False
            d = outside[0]
            result.item(False, "ring", f"{name} band open: {len(outside)} of {len(devices)} devices are not enclosed, "
                        f"such as {d.name or 'a dummy'} at ({um(d.centre[0], dbu):.3f}, {um(d.centre[1], dbu):.3f}) um")
        else:
            result.item(True, "ring", f"{name} band closed around all {len(devices)} devices")
    if not closed:
        result.item(False, "ring", "contact gaps not measured, because a band is open")
        return False
    limit = round(5.0 / dbu)
    bound = round(CONTACT_GAP_BOUND_UM / dbu)
    for cut, band, name in (("licon", tap, "licon (tap to li)"), ("mcon", bands["li"] & bands["met1"], "mcon (li to metal1)")):
        cuts = regions[cut] & band
        gap, spot = largest_gap(db, cuts, band, devices, limit)
        if gap is None:
            result.item(False, "ring", f"{name}: contacts do not close around the devices even past a 10 um gap")
        else:
            where = f" at ({um(spot.x, dbu):.3f}, {um(spot.y, dbu):.3f}) um" if spot else ""
            result.item(gap <= bound, "ring", f"{name} largest contact gap {um(gap, dbu):.3f} um{where}, "
                        f"bound {CONTACT_GAP_BOUND_UM:g} um")
    return True


def judge_bodies(result, extraction, working):
    db = extraction.db
    dbu = extraction.dbu
    allowance = round(BODY_END_ALLOWANCE_UM / dbu)
    crossed = []
    bodies = [d for d in working if d.kind == "resistor"]
    if not bodies:
        result.item(True, "metal over bodies", "the cell has no resistor bodies")
        return
    for device in bodies:
        x0, y0, x1, y1 = device.box
        if device.along_y:
            core = db.Box(x0, y0 + allowance, x1, y1 - allowance)
        else:
            core = db.Box(x0 + allowance, y0, x1 - allowance, y1)
        layers = [METAL_NAMES[m] for m in METALS if not (extraction.regions[m] & db.Region(core)).is_empty()]
        if layers:
            crossed.append((device, layers))
    for device, layers in crossed:
        x, y = device.centre
        result.item(False, "metal over body", f"{device.name} unit at ({um(x, dbu):.3f}, {um(y, dbu):.3f}) um under {', '.join(layers)}")
    if not crossed:
        result.item(True, "metal over bodies", f"no metal crosses any of {len(bodies)} working units")


def check_cell(cell, gds, sizes_path):
    result = Result(cell)
    if cell not in CELLS:
        raise CheckError(f"cell {cell} is none of the drawn cells: {', '.join(CELLS)}")
    kind = CELLS[cell]
    sizes = read_sizes(sizes_path, cell)
    layout, top = load_layout(gds, cell)
    extraction = Extraction(layout, top)
    dbu = extraction.dbu
    devices = [d for d in extraction.devices() if d.kind == kind]
    if not devices:
        raise CheckError(f"cell {cell} in {gds} holds no {'transistor' if kind == 'mos' else 'resistor'}")
    rings = extraction.ring_nets()
    if len(rings) > 1:
        result.item(False, "ring", f"the taps are on {len(rings)} separate nets: {', '.join(sorted(rings))}")
    ring = sorted(rings)[0] if rings else None
    working = classify(result, devices, ring, kind)
    result.item(True, "devices", f"{len(working)} working {'fingers' if kind == 'mos' else 'units'} and "
                f"{len(devices) - len(working)} dummies, ring net {ring}")
    judge_ring(result, extraction, devices)
    rows = judge_dummies(result, devices, dbu)
    if all(d.name for d in working):
        judge_sizes(result, working, rows, sizes, sizes_path, cell, kind, dbu)
        judge_centroids(result, devices, working, dbu)
    else:
        result.item(False, "centroid", "not computed, because some devices could not be named")
    judge_bodies(result, extraction, working)
    return result


def report(path, command, results):
    lines = ["# Layout check", "",
             "Made by `" + command + "`.", "",
             "Each line is one item of the check: the guard ring and its contact gaps, the dummies of every row, "
             "the drawn sizes against the sizes file, the centroid of every matched device against the array centre, "
             "and metal over the working resistor bodies.", ""]
    for result in results:
        verdict = "FAIL" if result.failed else "PASS"
        lines += [f"## {result.cell}", "", "```"] + result.lines + [f"layout_check {result.cell}: {verdict}", "```", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="layout_check.py",
        description="Guard rings, dummies, centroids and metal over resistor bodies of the drawn matched cells.")
    parser.add_argument("cells", nargs="+", help="cells to check, each read from its own GDS")
    parser.add_argument("--sizes", default="design/sizes.json", help="the sizes file the cells were drawn from")
    parser.add_argument("--gds", default="build/layout/{cell}/{cell}.gds", help="GDS of each cell, {cell} is replaced")
    parser.add_argument("--report", help="Markdown report of every item")
    args = parser.parse_args(argv)

    results = []
    status = 0
    for cell in args.cells:
        gds = args.gds.replace("{cell}", cell)
        try:
            result = check_cell(cell, gds, args.sizes)
        except CheckError as error:
            result = Result(cell, [f"FAIL input: {error}"], True)
            print(f"error: {cell}: {error}", file=sys.stderr)
            status = max(status, 2)
        except Exception as error:
            result = Result(cell, [f"FAIL input: the check stopped: {type(error).__name__}: {error}"], True)
            print(f"error: {cell}: the check stopped: {type(error).__name__}: {error}", file=sys.stderr)
            status = max(status, 2)
        for line in result.lines:
            print(f"{cell}: {line}")
        print(f"layout_check {cell}: {'FAIL' if result.failed else 'PASS'}")
        if result.failed:
            status = max(status, 1)
        results.append(result)
    if args.report:
        command = "$PYTHON_EXE checks/layout_check.py " + " ".join(shlex.quote(a) for a in (argv if argv is not None else sys.argv[1:]))
        report(args.report, command, results)
    return status


if __name__ == "__main__":
    sys.exit(main())
