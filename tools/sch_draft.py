#!/usr/bin/env python3
"""Write a label-connected xschem sheet from a device list.

The leaf schematics in cells/ are generated this way from cells/draft/NAME.dev,
and each sheet says so in its first text item. Input lines (# after a device
starts the size comment placed beside it; a line that starts with # is a
section title and starts a new block of devices):

    pin in|out|inout NAME
    nmos|pmos NAME W L NG M  D G S B      # reason (pmos: S G D B, top pin first)
    cmim NAME W L M  PLUS MINUS            # reason
    cpara NAME C  PLUS MINUS               # wire load estimate
    rppd NAME W L B M  P M                 # reason
    text free text for the sheet
"""
import math
import sys
import textwrap

PINS = {
    "nmos": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
    "pmos": [("S", 20, -30), ("G", -20, 0), ("D", 20, 30), ("B", 20, 0)],
    "cmim": [("c0", 0, -30), ("c1", 0, 30)],
    "cpara": [("c0", 0, -30), ("c1", 0, 30)],
    "rppd": [("P", 0, -30), ("M", 0, 30)],
}
SYMBOL = {
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
    "cpara": "sg13g2_pr/cap_cpara.sym",
    "rppd": "sg13g2_pr/rppd.sym",
}
PORT = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

# SHEET GEOMETRY
PER_ROW = 4                 # devices in one row of a block
PITCH_X, PITCH_Y = 420, 180
TITLE_RISE = 110            # section title above the first row
BLOCK_GAP = 60              # between blocks in one column
COLUMN_GAP = 160
PIN_X, PIN_PITCH = -600, 30
NOTE_X, NOTE_WIDTH = 110, 34
ASPECT = 1.5                # wanted width over height of the device area


class Sheet:
    def __init__(self):
        self.lines = []
        self.count = 0

    def name(self, prefix):
        self.count += 1
        return f"{prefix}{self.count}"

    def text(self, body, x, y, size):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, net, x, y, right=False):
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name={self.name('l')} lab={net}}}")

    def wire(self, net, points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")


def attributes(kind, fields):
    if kind in ("nmos", "pmos"):
        name, w, l, ng, m = fields[:5]
        return (f"name={name} l={l} w={w} ng={ng} m={m} "
                f"model=sg13_lv_{kind} spiceprefix=X"), fields[5:9]
    if kind == "cmim":
        name, w, l, m = fields[:4]
        return f"name={name} model=cap_cmim w={w} l={l} m={m} spiceprefix=X", fields[4:6]
    if kind == "cpara":
        name, c = fields[:2]
        return f"name={name} model=cparasitic C={c} spiceprefix=X", fields[2:4]
    if kind == "rppd":
        name, w, l, b, m = fields[:5]
        return (f"name={name} w={w} l={l} model=rppd body=VSS spiceprefix=X "
                f"b={b} m={m}"), fields[5:7]
    raise ValueError(f"unknown device kind {kind}")


def parse(lines):
    pins, notes, sections = [], [], []
    for raw in lines:
        if raw.startswith("#"):
            sections.append((raw.strip("# \n"), []))
            continue
        body, _, comment = raw.partition("#")
        fields = body.split()
        if not fields:
            continue
        kind = fields[0]
        if kind == "pin":
            pins.append((fields[1], fields[2]))
        elif kind == "text":
            notes.append(body.split(None, 1)[1].strip())
        else:
            attrs, nets = attributes(kind, fields[1:])
            if len(nets) != len(PINS[kind]):
                raise ValueError(f"wrong net count in: {raw.strip()}")
            if not sections:
                sections.append(("", []))
            sections[-1][1].append((kind, attrs, nets, comment.strip()))
    return pins, notes, sections


def place_device(sheet, kind, attrs, nets, comment, x, y):
    sheet.lines.append(f"C {{{SYMBOL[kind]}}} {x} {y} 0 0 {{{attrs}}}")
    pin = {name: (net, x + dx, y + dy) for (name, dx, dy), net in zip(PINS[kind], nets)}

    # Top and bottom pins get a short wire so that their labels clear the symbol
    # text. The body wire runs down the free strip between the channel and the
    # parameter text.
    if kind in ("nmos", "pmos"):
        top, bottom = ("D", "S") if kind == "nmos" else ("S", "D")
        net, px, py = pin["G"]
        sheet.label(net, px, py)
        net, px, py = pin[top]
        sheet.wire(net, [(px, py), (px, py - 20)])
        sheet.label(net, px, py - 20, right=True)
        net, px, py = pin[bottom]
        sheet.wire(net, [(px, py), (px, py + 40)])
        sheet.label(net, px, py + 40, right=True)
        net, px, py = pin["B"]
        sheet.wire(net, [(px, py), (px + 6, py), (px + 6, py + 40)])
        sheet.label(net, px + 6, py + 40, right=True)
    else:
        (net0, x0, y0), (net1, x1, y1) = pin[PINS[kind][0][0]], pin[PINS[kind][1][0]]
        sheet.wire(net0, [(x0, y0), (x0, y0 - 20)])
        sheet.label(net0, x0, y0 - 20, right=True)
        sheet.wire(net1, [(x1, y1), (x1, y1 + 30)])
        sheet.label(net1, x1, y1 + 30, right=True)

    if comment:
        wrapped = "\n".join(textwrap.wrap(comment, NOTE_WIDTH))
        sheet.text(wrapped, x + NOTE_X, y - 20, 0.2)


def block_size(devices):
    columns = min(PER_ROW, len(devices))
    rows = math.ceil(len(devices) / PER_ROW)
    return columns * PITCH_X, TITLE_RISE + rows * PITCH_Y


def columns_of(sections):
    """Fill columns top to bottom, each about as tall as the sheet should be."""
    heights = [block_size(devices)[1] + BLOCK_GAP for _, devices in sections]
    width = PER_ROW * PITCH_X + COLUMN_GAP
    count = max(1, math.ceil(math.sqrt(ASPECT * sum(heights) / width)))
    limit = max(max(heights), sum(heights) / count)
    columns, used = [[]], 0
    for section, height in zip(sections, heights):
        if columns[-1] and used + height > limit * 1.15:
            columns.append([])
            used = 0
        columns[-1].append(section)
        used += height
    return columns


def draft(lines, source):
    pins, notes, sections = parse(lines)
    sheet = Sheet()
    sheet.lines += ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    sheet.text(f"Generated by tools/sch_draft.py from {source}; edit that file, not this one", PIN_X, -300, 0.3)
    for index, note in enumerate(notes):
        sheet.text(note, PIN_X, -250 + 40 * index, 0.4)

    # PINS
    # Kept in the order of the list, because it sets the order of the subckt ports.
    y, previous = 0, None
    for direction, name in pins:
        if previous and direction != previous:
            y += PIN_PITCH
        sheet.lines.append(f"C {{{PORT[direction]}}} {PIN_X} {y} 0 0 {{name={sheet.name('p')} lab={name}}}")
        y += PIN_PITCH
        previous = direction

    # DEVICE BLOCKS
    left = 0
    for column in columns_of(sections):
        top = 0
        for title, devices in column:
            if title:
                sheet.text(title, left - 60, top, 0.4)
            for index, (kind, attrs, nets, comment) in enumerate(devices):
                x = left + (index % PER_ROW) * PITCH_X
                y = top + TITLE_RISE + (index // PER_ROW) * PITCH_Y
                place_device(sheet, kind, attrs, nets, comment, x, y)
            top += block_size(devices)[1] + BLOCK_GAP
        left += PER_ROW * PITCH_X + COLUMN_GAP
    return "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(draft(open(sys.argv[1]).readlines(), sys.argv[1]))
