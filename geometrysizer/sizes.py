"""Reader of design/sizes.json, the one place where the drawn sizes live."""

import json
import math
from pathlib import Path

from . import topology

NATIVE_MODEL = topology.NATIVE
NATIVE_L_UM = (0.5, 0.9)
# fingers wider than 20 um put diffusion more than 15 um from the taps between rows (LU.2)
NATIVE_FINGER_W_UM = (0.42, 20.0)
RESISTOR_MODEL = "sky130_fd_pr__res_high_po_1p41"
RESISTOR_W_UM = 1.41
# below 0.51 um the kit generator draws a body that breaks poly.1a
RESISTOR_L_UM = (0.51, 50.0)
RESISTORS = ("rin", "rf4", "rf13", "sense")


class SizesError(ValueError):
    pass


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizesError(f"{path}: cannot read the sizes file ({error.strerror})") from None
    try:
        sizes = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizesError(f"{path}: not valid JSON at line {error.lineno}: {error.msg}") from None
    if not isinstance(sizes, dict):
        raise SizesError(f"{path}: the top level must be an object")
    check_input_pairs(path, section(path, sizes, "input_pairs"))
    check_feedback_array(path, section(path, sizes, "feedback_array"))
    check_driver(path, sizes)
    return sizes


def section(path, sizes, name):
    value = sizes.get(name)
    if not isinstance(value, dict):
        raise SizesError(f"{path}: section {name} is missing or is not an object")
    return value


def number(path, where, key, low=None, high=None, label=None):
    value = where.get(key)
    name = f"{path}: {label or key}"
    if value is None:
        raise SizesError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"{name} = {value!r} is not a finite number")
    if low is not None and value < low:
        raise SizesError(f"{name} = {value} is below {low}")
    if high is not None and value > high:
        raise SizesError(f"{name} = {value} is above {high}")
    return value


def whole(path, key, value):
    count = round(value)
    if abs(value - count) > 1e-9:
        raise SizesError(f"{path}: {key} gives {value:g} units, which is not a whole number")
    return count


def even_count(path, key, value):
    count = whole(path, key, value)
    if count <= 0 or count % 2:
        raise SizesError(f"{path}: {key} gives {count} units; a common-centroid array needs a positive even count")
    return count


def check_rows(path, key, rows, total):
    rows = even_count(path, key, rows)
    if total % rows:
        raise SizesError(f"{path}: {key} = {rows} does not divide the {total} units into equal rows")
    return rows


def model(path, where, expected):
    value = where.get("model")
    if value != expected:
        raise SizesError(f"{path}: model = {value!r}, expected {expected}")


def check_input_pairs(path, pairs):
    model(path, pairs, NATIVE_MODEL)
    number(path, pairs, "l_um", *NATIVE_L_UM)
    finger = number(path, pairs, "finger_w_um", *NATIVE_FINGER_W_UM)
    total = 0
    for key in ("w_g4_um", "w_g13_um"):
        width = number(path, pairs, key, low=finger)
        total += 2 * even_count(path, key, width / finger)
    rows = check_rows(path, "rows", number(path, pairs, "rows", low=1), total)
    if (total // rows) % 2:
        raise SizesError(f"{path}: rows = {rows} gives {total // rows} fingers a row; the mirrored ap and an halves need an even count")


def check_feedback_array(path, array):
    model(path, array, RESISTOR_MODEL)
    width = number(path, array, "unit_w_um")
    if abs(width - RESISTOR_W_UM) > 1e-9:
        raise SizesError(f"{path}: unit_w_um = {width}, the {RESISTOR_MODEL} unit is {RESISTOR_W_UM} um wide")
    number(path, array, "unit_l_um", *RESISTOR_L_UM)
    units = array.get("units")
    if not isinstance(units, dict):
        raise SizesError(f"{path}: units is missing or is not an object")
    unknown = sorted(set(units) - set(RESISTORS))
    if unknown:
        raise SizesError(f"{path}: units has unknown entries {', '.join(unknown)}")
    side = 0
    for name in RESISTORS:
        side += even_count(path, f"units.{name}", number(path, units, name, low=1))
    # the n half mirrors the p half, so every row holds the same share of each side
    check_rows(path, "rows", number(path, array, "rows", low=1), side)


def fingers(pairs, key):
    return round(pairs[key] / pairs["finger_w_um"])


# kit limits of what the netlist writer draws, per model: width, length (um) and MIM sides
LVT_W_UM = (0.42, 500.0)
LVT_L_UM = (0.35, 50.0)
NATIVE_W_UM = (0.42, 100.0)
MIM_SIDE_UM = (2.0, 40.0)
DRIVER_RESISTOR_L_UM = (0.51, 500.0)


def check_driver(path, sizes):
    amp = section(path, sizes, "amp")
    if amp.get("tail") not in topology.TAILS:
        raise SizesError(f"{path}: amp.tail = {amp.get('tail')!r}, expected one of {', '.join(topology.TAILS)}")
    section(path, sizes, "network")
    expected = topology.expected_entries(sizes)
    for part, known in (("amp", {"tail", "devices", "resistors", "capacitors"}), ("network", {"devices", "capacitors"})):
        unknown = sorted(set(sizes[part]) - known)
        if unknown:
            raise SizesError(f"{path}: {part} has unknown tables {', '.join(unknown)}")
    for where, entries in expected.items():
        part, table_name = where.split(".")
        table = sizes[part].get(table_name)
        if not isinstance(table, dict):
            raise SizesError(f"{path}: {where} is missing or is not an object")
        missing = sorted(set(entries) - set(table))
        if missing:
            raise SizesError(f"{path}: {where} has no entry for {', '.join(missing)}")
        unknown = sorted(set(table) - set(entries))
        if unknown:
            raise SizesError(f"{path}: {where} has unknown entries {', '.join(unknown)}")
        for name, terminals in entries.items():
            entry = table[name]
            key = f"{where}.{name}"
            if not isinstance(entry, dict):
                raise SizesError(f"{path}: {key} is not an object")
            keys = {"devices": {"w_um", "l_um", "m"}, "resistors": {"l_um", "series"}, "capacitors": {"w_um", "l_um"}}[table_name]
            unknown = sorted(set(entry) - keys)
            if unknown:
                raise SizesError(f"{path}: {key} has unknown keys {', '.join(unknown)}")
            if table_name == "devices":
                native = terminals[4] == NATIVE_MODEL
                number(path, entry, "w_um", *(NATIVE_W_UM if native else LVT_W_UM), label=f"{key}.w_um")
                number(path, entry, "l_um", *(NATIVE_L_UM if native else LVT_L_UM), label=f"{key}.l_um")
                count(path, entry, "m", key)
            elif table_name == "resistors":
                number(path, entry, "l_um", *DRIVER_RESISTOR_L_UM, label=f"{key}.l_um")
                count(path, entry, "series", key)
            else:
                number(path, entry, "w_um", *MIM_SIDE_UM, label=f"{key}.w_um")
                number(path, entry, "l_um", *MIM_SIDE_UM, label=f"{key}.l_um")


def count(path, entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizesError(f"{path}: {where}.{key} = {value!r} is not a whole number of at least 1")
    return value
