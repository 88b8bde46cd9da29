"""Model headers of the kit's corners, composed from sky130.lib.spice as signoff composes them."""

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_KIT = "sky130A"
LIBRARY = Path("libs.tech") / "combined" / "sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("nominal", "high", "low")
# signoff spells the nominal passives "typ"
PASSIVE_ALIASES = {"typ": "nominal"}

# the passives' names in the parameter files and in the rescap files
PARAMETER_NAME = {"nominal": "nom", "high": "high", "low": "low"}
RESCAP_NAME = {"nominal": "typical", "high": "high", "low": "low"}


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "nominal"
    cap: str = "nominal"

    def __post_init__(self):
        for kind in ("res", "cap"):
            value = getattr(self, kind)
            if value in PASSIVE_ALIASES:
                object.__setattr__(self, kind, PASSIVE_ALIASES[value])
        for kind in ("temp", "vdd"):
            value = getattr(self, kind)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise KitError(f"corner {self.name}: {kind} {value!r} is not a finite number")
        if self.process not in PROCESSES:
            raise KitError(f"corner {self.name}: process {self.process!r} is not one of {', '.join(PROCESSES)}")
        for kind in ("res", "cap"):
            value = getattr(self, kind)
            if value not in PASSIVES:
                raise KitError(f"corner {self.name}: {kind} {value!r} is not one of {', '.join(PASSIVES)}")
        if (self.res == "nominal") != (self.cap == "nominal"):
            raise KitError(f"corner {self.name}: the kit has no rescap file for res {self.res} with cap {self.cap}")

    def describe(self):
        passives = "nominal passives" if self.res == "nominal" else f"res {self.res}, cap {self.cap}"
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, {passives}"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


class Kit:
    def __init__(self, name=DEFAULT_KIT, root=None):
        self.name = name
        self.root = Path(root) if root is not None else pdk_root()
        self.library = self.root / name / LIBRARY
        if not self.library.is_file():
            raise KitError(f"kit {name}: no model library {self.library}")
        self.folder = self.library.parent
        self.sections = parse_sections(self.library)

    def section(self, name):
        if name not in self.sections:
            raise KitError(f"kit {self.name}: {self.library} has no section {name!r}")
        return self.sections[name]

    def includes(self, section):
        """The files that a section includes, as absolute paths in the kit's order."""
        return [self.folder / argument for keyword, argument in self.section(section) if keyword == ".include"]

    def header(self, corner, mismatch=False):
        """Model lines of a corner: the process section with the corner's passives swapped in."""
        section = f"{corner.process}_mm" if mismatch else corner.process
        lines = [f"* {corner.name}: {corner.describe()}{', mismatch' if mismatch else ''}"]
        for keyword, argument in self.section(section):
            if keyword == ".param":
                lines.append(f".param {argument}")
                continue
            path = self.folder / passives(argument, corner)
            if not path.is_file():
                raise KitError(f"kit {self.name}, corner {corner.name}: model file {path} is missing")
            lines.append(f".include {path}")
        return lines


def parse_sections(library):
    sections = {}
    current = None
    for number, raw in enumerate(library.read_text(errors="replace").splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split(None, 1)
        keyword = words[0].lower()
        argument = words[1].strip() if len(words) > 1 else ""
        if keyword == ".lib":
            current = argument
            sections[current] = []
        elif keyword == ".endl":
            current = None
        elif current is not None and keyword in (".param", ".include"):
            sections[current].append((keyword, argument.strip('"')))
        elif current is not None:
            raise KitError(f"{library}:{number}: cannot read {line!r} in section {current}")
    return sections


def passives(include, corner):
    """An include path with the nominal passives replaced by the corner's."""
    res = corner.res
    cap = corner.cap
    include = re.sub(r"parameters_res_nom\.spice$", f"parameters_res_{PARAMETER_NAME[res]}.spice", include)
    include = re.sub(r"parameters_cap_nom\.spice$", f"parameters_cap_{PARAMETER_NAME[cap]}.spice", include)
    return re.sub(
        r"res_typical__cap_typical(__lin)?\.spice$",
        lambda match: f"res_{RESCAP_NAME[res]}__cap_{RESCAP_NAME[cap]}{match.group(1) or ''}.spice",
        include,
    )


def read_limits(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise KitError(f"{path}: cannot read the limits file ({error.strerror})") from None
    except UnicodeDecodeError:
        raise KitError(f"{path}: cannot read the limits file (not UTF-8 text)") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: not valid TOML ({error})") from None


def corners_from_limits(path):
    """The corners of a limits file, in its order."""
    data = read_limits(path)
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise KitError(f"{path}: no [[corner]] entries")
    corners = []
    for entry in entries:
        if not isinstance(entry, dict):
            raise KitError(f"{path}: a [[corner]] entry is not a table")
        try:
            corners.append(
                Corner(
                    name=entry["name"],
                    process=entry["process"],
                    temp=float(entry["temp"]),
                    vdd=float(entry["vdd"]),
                    res=entry.get("res", "nominal"),
                    cap=entry.get("cap", "nominal"),
                )
            )
        except KeyError as error:
            raise KitError(f"{path}: a [[corner]] has no {error.args[0]}") from None
        except (TypeError, ValueError) as error:
            raise KitError(f"{path}: corner {entry.get('name', '?')}: {error}") from None
    return corners


def parse_corner(text):
    """A corner given on the command line: name=x,process=sf,temp=-40,vdd=1.08,res=high,cap=high."""
    fields = {}
    for item in text.split(","):
        key, equals, value = item.partition("=")
        key = key.strip()
        if not equals or key not in ("name", "process", "temp", "vdd", "res", "cap"):
            raise KitError(f"corner {text!r}: cannot read {item!r}; give name=, process=, temp=, vdd=, res=, cap=")
        if key in fields:
            raise KitError(f"corner {text!r}: {key}= is given twice")
        fields[key] = value.strip()
    for key in ("process", "temp", "vdd"):
        if key not in fields:
            raise KitError(f"corner {text!r}: {key}= is missing")
    try:
        temp = float(fields["temp"])
        vdd = float(fields["vdd"])
    except ValueError:
        raise KitError(f"corner {text!r}: temp and vdd must be numbers") from None
    name = fields.get("name") or f"{fields['process']}_{temp:g}C_{vdd:g}V"
    return Corner(name, fields["process"], temp, vdd, fields.get("res", "nominal"), fields.get("cap", "nominal"))


def find_corner(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise KitError(f"no corner {name!r}; the limits file has {', '.join(corner.name for corner in corners)}")
