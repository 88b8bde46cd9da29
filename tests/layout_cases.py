#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
}

# drain, gate and source of each device, as the check names them
PAIRS = {
    "g4p": ("dp", "ap", "s4p"),
    "g4n": ("dn", "an", "s4n"),
    "g13p": ("dp", "ap", "s13p"),
    "g13n": ("dn", "an", "s13n"),
    "dummy": ("vss", "vss", "vss"),
}

PARAMETERS = {
    "l": 0.5,
    "w": 1.0,
    "sd": 0.34,
    "pitch": 1.5,
    "row_pitch": 2.5,
    "poly_over": 0.13,
    "head": 0.6,
    "cut": 0.17,
    "cut_space": 0.17,
    "pad_over": 0.08,
    "ring_width": 0.34,
    "ring_clearance": 0.5,
}


def nm(value_um):
    return round(value_um * 1000)


def box(x0, y0, x1, y1):
    return db.Box(nm(x0), nm(y0), nm(x1), nm(y1))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def shape(self, layer, shape):
        self.cell.shapes(self.index[layer]).insert(shape)

    def label(self, text, x, y):
        self.shape("li_label", db.Text(text, db.Trans(db.Point(nm(x), nm(y)))))


# place

def place(description, parameters):
    """Lower left corner of each finger's diffusion and its device."""
    rows = [["dummy"] + list(row) + ["dummy"] for row in description["rows"]]
    shifts = {(row, slot): dx for row, slot, dx in description.get("shift_nm", [])}
    missing = description.get("missing_dummy")
    fingers = []
    for r, row in enumerate(rows):
        for slot, device in enumerate(row):
            if missing and r == missing[0] and slot == (0 if missing[1] == "left" else len(row) - 1):
                continue
            x = slot * parameters["pitch"] + shifts.get((r, slot), 0) / 1000
            fingers.append((x, r * parameters["row_pitch"], device))
    return fingers


# finger

def finger(drawing, x, y, device, parameters):
    l, w, sd = parameters["l"], parameters["w"], parameters["sd"]
    cut, pad = parameters["cut"], parameters["pad_over"]
    drain, gate, source = PAIRS[device]

    drawing.shape("diff", box(x, y, x + 2 * sd + l, y + w))
    drawing.shape("poly", box(x + sd, y - parameters["poly_over"], x + sd + l, y + w + parameters["head"]))

    # source and drain contacts
    for cx, net in ((x + sd / 2, drain), (x + 1.5 * sd + l, source)):
        cy = y + w / 2
        drawing.shape("licon", box(cx - cut / 2, cy - cut / 2, cx + cut / 2, cy + cut / 2))
        drawing.shape("li", box(cx - cut / 2 - pad, cy - cut / 2 - pad, cx + cut / 2 + pad, cy + cut / 2 + pad))
        drawing.label(net, cx, cy)

    # gate contact on the poly head
    cx = x + sd + l / 2
    cy = y + w + parameters["head"] - cut / 2 - pad
    drawing.shape("licon", box(cx - cut / 2, cy - cut / 2, cx + cut / 2, cy + cut / 2))
    drawing.shape("li", box(cx - cut / 2 - pad, cy - cut / 2 - pad, cx + cut / 2 + pad, cy + cut / 2 + pad))
    drawing.label(gate, cx, cy)


# ring

def ring(drawing, description, parameters):
    extent = drawing.cell.bbox()
    pitch = nm(parameters["cut"] + parameters["cut_space"])
    cut = nm(parameters["cut"])
    half = nm(parameters["ring_width"]) // 2
    reach = nm(parameters["ring_clearance"]) + half

    # centre line on whole cut pitches, so a cut sits on every corner
    left = extent.left - reach
    bottom = extent.bottom - reach
    across = -(-(extent.right + reach - left) // pitch)
    up = -(-(extent.top + reach - bottom) // pitch)
    right = left + across * pitch
    top = bottom + up * pitch

    band = db.Region(db.Box(left - half, bottom - half, right + half, top + half))
    band -= db.Region(db.Box(left + half, bottom + half, right - half, top - half))
    gap = nm(description.get("ring_gap_um", 0))
    if gap:
        middle = (left + right) // 2
        opening = db.Box(middle - gap // 2, top - 2 * half, middle + gap - gap // 2, top + 2 * half)
        band -= db.Region(opening)
    layers = ["tap", "li", "met1"]
    if not description.get("ring_without_psdm"):
        layers.append("psdm")
    for layer in layers:
        drawing.cell.shapes(drawing.index[layer]).insert(band)

    centres = [(left + i * pitch, y) for i in range(across + 1) for y in (bottom, top)]
    centres += [(x, bottom + j * pitch) for j in range(1, up) for x in (left, right)]
    missing = description.get("missing_contact")
    for layer in ("licon", "mcon"):
        for x, y in centres:
            if layer == missing and (x, y) == (left + across // 2 * pitch, bottom):
                continue
            square = db.Box(x - cut // 2, y - cut // 2, x + cut - cut // 2, y + cut - cut // 2)
            if gap and square.overlaps(opening):
                continue
            drawing.shape(layer, square)

    drawing.shape("li_label", db.Text("vss", db.Trans(db.Point(left, bottom))))


# write

def draw(description, path):
    parameters = dict(PARAMETERS, **description.get("parameters", {}))
    drawing = Drawing(description.get("cell", "input_pairs"))
    for x, y, device in place(description, parameters):
        finger(drawing, x, y, device, parameters)
    ring(drawing, description, parameters)
    drawing.layout.write(str(path))


def main(argv):
    if len(argv) != 2:
        print("usage: layout_cases.py CASES.json FOLDER", file=sys.stderr)
        return 2
    cases = json.loads(Path(argv[0]).read_text())
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, description in cases.items():
        draw(description, folder / f"{name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
