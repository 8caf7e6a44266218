"""SKY130 primitives shared by the khotsense layout scripts: MOS units, tap rings, vias, labels and the channel."""

import argparse
import math
import re
from collections import defaultdict
from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "resistor": (66, 13),
}
PIN = (70, 16)
LABEL = (70, 5)

# transistor unit
SD = 0.29        # diffusion beyond the gate, one licon
HEAD = 0.485     # poly beyond diffusion on the gate contact side
ENDCAP = 0.15
GAP = 0.3        # diffusion to tap
TAP = 0.41
SPACE = 1.2      # diffusion to diffusion along a row

TRACK_PITCH = 0.8
BUS_WIDTH = 0.48
BLOCK_SPACE = 2.0

# resistor stripe
HEAD_LENGTH = 2.08
STRIPE_SPACE = 0.48
RING_CLEAR = 1.2


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    def __init__(self, library, name):
        self.cell = library.new_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def cut(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts(self, layer, x0, x1, y, size, pitch, margin=0.0):
        """a row of cuts along x, centred between x0 and x1"""
        count = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1)
        start = snap((x0 + x1) / 2 - (count - 1) * pitch / 2)
        for index in range(count):
            self.cut(layer, start + index * pitch, y, size)

    def column(self, layer, x, y0, y1, size, pitch, margin=0.0):
        count = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1)
        start = snap((y0 + y1) / 2 - (count - 1) * pitch / 2)
        for index in range(count):
            self.cut(layer, x, start + index * pitch, size)

    def via1(self, x, y):
        self.cut("via", x, y, 0.15)
        self.box("m2", x - 0.15, y - 0.16, x + 0.15, y + 0.16)

    def via2(self, x, y):
        self.cut("via2", x, y, 0.2)

    def port(self, net, x0, y0, x1, y1):
        """met3 pin shape and label over a met3 box already drawn"""
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=PIN[0], datatype=PIN[1]))
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=LABEL[0], texttype=LABEL[1]))


# schematic

class Device:
    def __init__(self, name, nets, model, w, l):
        self.name, self.nets, self.model, self.w, self.l = name, nets, model, w, l
        self.group = re.sub(r"\d+$", "", name)


def read_schematic(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    ports, devices = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0].lower() == "x":
            at = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            values = dict(word.split("=") for word in words[at + 1:] if "=" in word)
            devices.append(Device(words[0], words[1:at], words[at].removeprefix("sky130_fd_pr__"),
                                  float(values["w"]), float(values["l"])))
        elif not words[0].startswith("."):
            raise SystemExit(f"{path}: {words[0]} is not a kit device; ideal elements have no layout")
    return ports, devices


# transistors

def transistor(sheet, x, y, w, l, kind, reach=0.32):
    """one unit: diffusion [x, x+w] wide, gate [y, y+l] long, gate contact reach beyond the diffusion on the right"""
    sheet.box("diff", x, y - SD, x + w, y + l + SD)
    sheet.box("psdm" if kind == "p" else "nsdm", x - 0.125, y - SD - 0.125, x + w + 0.125, y + l + SD + 0.125)
    sheet.box("poly", x - ENDCAP, y, x + w + reach + 0.165, y + l)

    # gate contact
    middle, contact = y + l / 2, x + w + reach
    count = 1 if l < 0.85 else 2
    low, high = middle - (count - 1) * 0.17 - 0.085, middle + (count - 1) * 0.17 + 0.085
    sheet.column("licon", contact, low, high, 0.17, 0.34)
    sheet.box("li", contact - 0.085, low - 0.1, contact + 0.085, high + 0.1)
    sheet.box("npc", contact - 0.185, low - 0.1, contact + 0.185, high + 0.1)
    sheet.cut("mcon", contact, middle, 0.17)
    sheet.box("m1", contact - 0.16, middle - 0.16, contact + 0.16, middle + 0.16)

    # a gate shorter than the licon gets a poly pad, and narrower strips keep met1 apart across it
    half = 0.16
    if l < 0.33:
        sheet.box("poly", contact - 0.135, middle - 0.165, x + w + reach + 0.165, middle + 0.165)
        half = 0.13

    # source below, drain above
    strips = []
    for centre in (y - 0.145, y + l + 0.145):
        sheet.cuts("licon", x, x + w, centre, 0.17, 0.34, margin=0.1)
        left, right = min(x + 0.02, x + w / 2 - 0.25), max(x + w - 0.02, x + w / 2 + 0.25)
        sheet.box("li", left, centre - 0.085, right, centre + 0.085)
        sheet.cuts("mcon", left, right, centre, 0.17, 0.36, margin=0.06)
        sheet.box("m1", min(left, x), centre - half, max(right, x + w), centre + half)
        strips.append(centre)
    return strips[0], middle, strips[1]


def tap_strip(sheet, x0, x1, y0, kind, vertical=False, inset=0.0):
    """a contacted tap TAP wide, along x from (x0, y0), or along y at x = y0; cuts stay inset from the ends"""
    implant = "nsdm" if kind == "n" else "psdm"

    def box(layer, a0, b0, a1, b1):
        sheet.box(layer, *((b0, a0, b1, a1) if vertical else (a0, b0, a1, b1)))

    def cuts(layer, size, pitch):
        count = max(1, int((x1 - x0 - 2 * inset - 0.2 - size) / pitch + 1e-9) + 1)
        start = snap((x0 + x1) / 2 - (count - 1) * pitch / 2)
        for index in range(count):
            at, across = snap(start + index * pitch), snap(y0 + TAP / 2)
            box(layer, at - size / 2, across - size / 2, at + size / 2, across + size / 2)

    box("tap", x0, y0, x1, y0 + TAP)
    box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + TAP + 0.125)
    box("li", x0 + 0.02, y0 + 0.12, x1 - 0.02, y0 + TAP - 0.12)
    box("m1", x0, y0 + TAP / 2 - 0.16, x1, y0 + TAP / 2 + 0.16)
    cuts("licon", 0.17, 0.34)
    cuts("mcon", 0.17, 0.36)


class Block:
    def __init__(self, sheet, width, height, pins):
        self.sheet, self.width, self.height, self.pins = sheet, width, height, pins


def mos_block(library, name, rows, rail, up, tracks=True):
    """rows of units (Device, or None for a dummy) in a tap ring on the rail net.
    With tracks, every column carries one met2 track per net; otherwise each terminal
    gets its own met2 line. Either way the lines leave the block at the top (up) or bottom.
    Units in a row may differ in length and threshold; the longest sets the row pitch."""
    sheet = Sheet(library, name)
    units = [unit for row in rows for unit in row if unit]
    first = units[0]
    kind, lvt = first.model[0], first.model.endswith("lvt")
    if any(unit.model[0] != kind for unit in units):
        raise SystemExit(f"{name}: nfets and pfets in one ring")
    lengths = [max((unit.l for unit in row if unit), default=first.l) for row in rows]
    pitches = [length + 2 * SD + 2 * GAP + TAP for length in lengths]
    bases = [sum(pitches[:r]) for r in range(len(rows) + 1)]
    reach = 0.32 if tracks else 0.55
    left = GAP + TAP if tracks else 1.8 + TAP
    widths = [max((row[c].w for row in rows if row[c]), default=first.w) for c in range(len(rows[0]))]
    lefts, x = [], left
    for width in widths:
        lefts.append(x)
        x += width + (SPACE if tracks else 2.2)
    right = lefts[-1] + widths[-1] + (HEAD + GAP if tracks else 1.4)
    width, height = right + TAP, bases[-1] + TAP
    edge = height if up else 0.0

    slots = []
    for row in rows:
        for unit in row:
            for net in (unit.nets[:3] if unit else ()):
                if net != rail and net not in slots:
                    slots.append(net)

    extent = defaultdict(list)
    pins = []
    for r, row in enumerate(rows):
        y = TAP + GAP + SD + bases[r]
        below = y - SD - GAP - TAP / 2           # rail centre under this row
        above = below + pitches[r]

        # short units sit on the side where their lines leave
        gate_lengths = [(unit.l if unit else lengths[r]) for unit in row]
        starts = [y + (lengths[r] - l if up else 0.0) for l in gate_lengths]

        # lvt implant over each run of lvt units
        flags = [unit.model.endswith("lvt") if unit else lvt for unit in row]
        start = 0
        for c in range(1, len(row) + 1):
            if c < len(row) and flags[c] == flags[start]:
                continue
            if flags[start]:
                low = min(starts[start:c])
                high = max(at + l for at, l in zip(starts[start:c], gate_lengths[start:c]))
                sheet.box("lvtn", lefts[start] - 0.18, low - 0.18, lefts[c - 1] + widths[c - 1] + 0.18, high + 0.18)
            start = c

        for c, unit in enumerate(row):
            x, w, l = lefts[c], (unit.w if unit else widths[c]), gate_lengths[c]
            source, middle, drain = transistor(sheet, x, starts[c], w, l, kind, reach)
            contact = x + w + reach
            drain_net, gate_net, source_net = unit.nets[:3] if unit else (rail, rail, rail)
            if not tracks and not up:
                drain_net, source_net = source_net, drain_net     # drain on the strip nearer the channel
            pitch = w / max(1, len(slots))

            def slot(net):
                return x + pitch * (slots.index(net) + 0.5)

            for net, centre, rail_y in ((source_net, source, below), (drain_net, drain, above)):
                if net == rail:
                    sheet.box("m1", x, min(centre, rail_y), x + w, max(centre, rail_y))
                elif tracks:
                    sheet.via1(slot(net), centre)
                    extent[c, net].append(centre)
                else:
                    at = x - 0.55 if centre == source else x + w / 2
                    if centre == source:
                        sheet.box("m1", at - 0.16, centre - 0.16, x, centre + 0.16)
                    sheet.via1(at, centre)
                    sheet.box("m2", at - 0.15, centre, at + 0.15, edge)
                    pins.append((net, at, 0.3))
            if gate_net == rail:
                sheet.box("m1", contact - 0.16, below, contact + 0.16, middle)
            elif tracks:
                sheet.box("m1", slot(gate_net) - 0.16, middle - 0.16, contact + 0.16, middle + 0.16)
                sheet.via1(slot(gate_net), middle)
                extent[c, gate_net].append(middle)
            else:
                sheet.box("m1", contact - 0.16, middle - 0.16, contact + 0.31, middle + 0.16)
                sheet.via1(contact + 0.15, middle)
                sheet.box("m2", contact, middle, contact + 0.3, edge)
                pins.append((gate_net, contact + 0.15, 0.3))

    # column tracks
    for (c, net), places in sorted(extent.items(), key=lambda item: (item[0][0], slots.index(item[0][1]))):
        x = lefts[c] + widths[c] / max(1, len(slots)) * (slots.index(net) + 0.5)
        start = min(places) if up else max(places)
        track = min(0.5, widths[c] / len(slots) - 0.2)
        if track < 0.3:
            raise SystemExit(f"{name}: {len(slots)} tracks do not fit over a {widths[c]} um unit")
        sheet.box("m2", x - track / 2, start, x + track / 2, edge)
        pins.append((net, x, track))

    # ring, with the row rails
    for base in bases:
        tap_strip(sheet, 0, width, base, "p" if kind == "n" else "n", inset=TAP + 0.2)
    tap_strip(sheet, 0, height, 0, "p" if kind == "n" else "n", vertical=True)
    tap_strip(sheet, 0, height, right, "p" if kind == "n" else "n", vertical=True)
    if kind == "p":
        sheet.box("nwell", -0.18, -0.18, width + 0.18, height + 0.18)

    # ring net leaves between the first two columns
    x = lefts[0] + widths[0] + 0.6 if tracks else TAP + 0.35
    rail_y = height - TAP / 2 if up else TAP / 2
    sheet.via1(x, rail_y)
    sheet.box("m2", x - 0.15, rail_y, x + 0.15, edge)
    pins.append((rail, x, 0.3))
    return Block(sheet, width, height, pins)


# resistors

def chain(devices):
    """the segments in series order, from the end that no other segment shares"""
    count = defaultdict(int)
    for device in devices:
        for net in device.nets[:2]:
            count[net] += 1
    start = next(device for device in devices if count[device.nets[0]] == 1)
    ordered = [start]
    while len(ordered) < len(devices):
        ordered.append(next(device for device in devices if device.nets[0] == ordered[-1].nets[1]))
    return ordered


def resistor_block(library, major, minor, rail, name="resistors"):
    """major and minor chains interdigitated, one dummy at each end, vertical stripes.
    A chain of odd length ends at the top: on the rail it goes up to the ring, otherwise
    its line comes down over the nearer end dummy."""
    sheet = Sheet(library, name)
    w, length = major[0].w, major[0].l
    pitch = w + STRIPE_SPACE
    total = len(major) + len(minor)
    minor_slots = {1 + int((k + 0.5) * total / len(minor)) for k in range(len(minor))}
    slots = {}
    for chain_index, segments in enumerate((major, minor)):
        places = sorted(minor_slots) if chain_index else [s for s in range(1, total + 1) if s not in minor_slots]
        for index, (segment, place) in enumerate(zip(segments, places)):
            slots[place] = (chain_index, index, segment)

    x0 = TAP + RING_CLEAR
    bottom = TAP + RING_CLEAR + HEAD_LENGTH
    top = bottom + length
    width = 2 * x0 + (total + 1) * pitch + w
    height = top + HEAD_LENGTH + RING_CLEAR + TAP
    levels = {"outer": 1.75, "middle": 1.05, "inner": 0.35}

    def level(end, name):
        return bottom - levels[name] if end == "bottom" else top + levels[name]

    def x_of(place):
        return x0 + place * pitch

    for place in range(total + 2):
        x = x_of(place)
        sheet.box("poly", x, bottom - HEAD_LENGTH, x + w, top + HEAD_LENGTH)
        sheet.box("resistor", x, bottom, x + w, top)
        for y0, y1 in ((bottom - 2.0, bottom), (top, top + 2.0)):
            sheet.box("licon", x + (w - 0.19) / 2, y0, x + (w + 0.19) / 2, y1)
        sheet.box("li", x, bottom - HEAD_LENGTH, x + w, bottom + 0.08)
        sheet.box("li", x, top - 0.08, x + w, top + HEAD_LENGTH)
    span = (x0, bottom - HEAD_LENGTH, x_of(total + 1) + w, top + HEAD_LENGTH)
    for layer, grow in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        sheet.box(layer, span[0] - grow, span[1] - grow, span[2] + grow, span[3] + grow)

    # dummies to the ring
    for place, ring_x in ((0, TAP / 2), (total + 1, width - TAP / 2)):
        for end in ("bottom", "top"):
            y = level(end, "middle")
            sheet.box("li", min(x_of(place), ring_x), y - 0.15, max(x_of(place) + w, ring_x), y + 0.15)

    jumpers = []

    def link(a, b, end, name):
        y = level(end, name)
        jumpers.append((end, name, x_of(a), x_of(b) + w))
        if name == "middle":
            sheet.box("li", x_of(a), y - 0.15, x_of(b) + w, y + 0.15)
            return
        for place in (a, b):
            sheet.cut("mcon", x_of(place) + w / 2, y, 0.17)
        sheet.box("m1", x_of(a) + 0.03, y - 0.145, x_of(b) + w - 0.03, y + 0.145)

    pins, crossings = [], []
    ends = {}
    for place, (chain_index, index, segment) in slots.items():
        ends.setdefault(chain_index, {})[index] = place
    for chain_index, places in ends.items():
        segments = major if chain_index == 0 else minor
        for index in range(len(segments) - 1):
            a, b = sorted((places[index], places[index + 1]))
            end = "top" if index % 2 == 0 else "bottom"
            link(a, b, end, "middle" if b == a + 1 else ("inner", "outer")[chain_index])
        for index, net, end in ((0, segments[0].nets[0], "bottom"),
                                (len(segments) - 1, segments[-1].nets[1], "top" if len(segments) % 2 else "bottom")):
            x, y = x_of(places[index]) + w / 2, level(end, "middle")
            sheet.cut("mcon", x, y, 0.17)
            sheet.box("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
            if end == "top" and net == rail:
                if any(side == "top" and kind == "outer" and low < x < high for side, kind, low, high in jumpers):
                    raise SystemExit(f"{name}: the {net} end of a chain is under a jumper")
                sheet.box("m1", x - 0.16, y, x + 0.16, height - TAP / 2)
                continue
            sheet.via1(x, y)
            down = x
            if end == "top":
                place = places[index]
                dummy = 0 if place < total + 1 - place else total + 1
                down = x_of(dummy) + w / 2
                if any(low < max(x, down) and min(x, down) < high for low, high in crossings):
                    raise SystemExit(f"{name}: two chain ends cross at the top")
                crossings.append((min(x, down) - 0.5, max(x, down) + 0.5))
                sheet.box("m2", min(x, down) - 0.15, y - 0.15, max(x, down) + 0.15, y + 0.15)
            sheet.box("m2", down - 0.15, 0, down + 0.15, y)
            pins.append((net, down, 0.3))

    tap_strip(sheet, 0, width, 0, "p", inset=TAP + 0.2)
    tap_strip(sheet, 0, width, height - TAP, "p", inset=TAP + 0.2)
    tap_strip(sheet, 0, height, 0, "p", vertical=True)
    tap_strip(sheet, 0, height, width - TAP, "p", vertical=True)
    sheet.via1(TAP + 0.6, TAP / 2)
    sheet.box("m2", TAP + 0.45, 0, TAP + 0.75, TAP / 2)
    pins.append((rail, TAP + 0.6, 0.3))
    return Block(sheet, width, height, pins)


# capacitor

def capacitor(sheet, x, y, width, length, ground_y):
    """MIM plate with its lower-left capm corner at (x, y); bottom plate strapped up to ground_y"""
    sheet.box("capm", x, y, x + width, y + length)
    sheet.box("m3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
    sheet.box("m3", x - 0.2, y + length, x + 1.0, ground_y + 0.3)
    sheet.box("m4", x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
    for row in range(int((length - 0.6) / 0.8) + 1):
        sheet.cuts("via3", x + 0.3, x + width - 0.3, y + 0.4 + row * 0.8, 0.2, 0.8)
    # bottom plate down to the ring rail of the block above
    sheet.via2(x + 0.4, ground_y)
    sheet.box("m2", x + 0.2, ground_y - 0.2, x + 0.6, ground_y + 0.2)
    sheet.via1(x + 0.4, ground_y)


def capacitor_block(library, name, caps, rail, up=True):
    """MIM capacitors side by side, each bottom plate strapped to a met2 line on the rail at its left.
    With up, the block sits in the lower band and the top plates leave upward in met4 (block.risers),
    since the channel takes lower band pins in met2 only. Otherwise the block sits in the upper band
    and each top plate comes down through via3 and via2 to a met2 line at the bottom edge."""
    sheet = Sheet(library, name)
    margin = 2.4                                  # unrelated met3 stays 1.34 from capm (Magic capm.11)
    height = max(cap.l for cap in caps) + 0.4 + margin
    base = 0.2 if up else margin
    pins, risers, x = [], [], 1.0
    for cap in caps:
        if cap.w < 2.0:
            raise SystemExit(f"{name}: {cap.name} is too narrow for its riser")
        low, high = base, base + cap.l
        sheet.box("capm", x, low, x + cap.w, high)
        sheet.box("m3", x - 0.2, low - 0.2, x + cap.w + 0.2, high + 0.2)
        sheet.box("m4", x + 0.195, low + 0.195, x + cap.w - 0.195, high - 0.195)
        rows = int((cap.l - 0.8) / 0.8 + 1e-9) + 1
        first = snap(low + cap.l / 2 - (rows - 1) * 0.4)
        for row in range(rows):
            sheet.cuts("via3", x + 0.3, x + cap.w - 0.3, first + row * 0.8, 0.2, 0.8)
        riser = x + min(cap.w / 2, 1.5)
        if up:
            sheet.box("m4", riser - 0.25, high - 0.5, riser + 0.25, height)
            risers.append((cap.nets[0], riser, 0.5))
        else:
            sheet.box("m4", riser - 0.5, 0.3, riser + 0.5, low + 0.5)
            sheet.cut("via3", riser, 0.6, 0.2)
            sheet.box("m3", riser - 0.2, 0.29, riser + 0.2, 0.91)
            sheet.via2(riser, 0.6)
            sheet.box("m2", riser - 0.15, 0.0, riser + 0.15, 0.785)
            pins.append((cap.nets[0], riser, 0.3))

        # bottom plate
        turn = height - 0.8 if up else 0.8
        sheet.box("m3", x - 0.8, min(low - 0.2, turn - 0.3), x - 0.1, max(high + 0.2, turn + 0.3))
        sheet.via2(x - 0.45, turn)
        sheet.box("m2", x - 0.6, turn - 0.185 if up else 0.0, x - 0.3, height if up else turn + 0.185)
        pins.append((rail, x - 0.45, 0.3))
        x += cap.w + 3.0
    block = Block(sheet, x - 2.6, height, pins)
    block.risers = risers
    return block


# channel

def lower_band(top, blocks):
    """blocks left to right with their tops at y = 0; returns their pins and origins"""
    pins, origins, x = [], {}, 0.0
    for block in blocks:
        origins[block.sheet.cell.name] = (x, -block.height)
        top.cell.add(gdstk.Reference(block.sheet.cell, (snap(x), snap(-block.height))))
        pins += [(net, snap(x + px), width, "below", "m2") for net, px, width in block.pins]
        x += block.width + BLOCK_SPACE
    return pins, origins


def upper_band(top, blocks, pins, ports, loose=(), quiet=(), shield="vss", probes=(), lowest=()):
    """blocks left to right over the channel that joins their pins to those below"""
    placed, x = [], 0.0
    for block in blocks:
        placed.append((x, block))
        x += block.width + BLOCK_SPACE
    for x, block in placed:
        pins = pins + [(net, snap(x + px), width, "above", "m2") for net, px, width in block.pins]
    height = channel(top, pins, 0.0, ports, loose, quiet, shield, probes, lowest)
    for x, block in placed:
        top.cell.add(gdstk.Reference(block.sheet.cell, (snap(x), snap(height))))


def channel(sheet, pins, bottom, ports, loose=(), quiet=(), shield="vss", probes=(), lowest=()):
    """met3 buses between the lower band (pins from below) and the upper band; returns its height.
    Loose ports, which no device uses, get a labelled bus of their own. Quiet nets share the
    lowest track in met2, under a met3 plate on the shield net. Probed inner nets get a label
    without a pin, so that they keep their name in the extracted netlist. Lowest nets, fast nets
    whose devices all sit in the lower band, take the lowest met3 tracks, so that their risers
    stay short."""
    spans = {}
    for net, x, width, side, layer in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in ports:
        if net in spans and spans[net][1] - spans[net][0] < 2.0:
            spans[net] = (spans[net][0] - 1.0, spans[net][0] + 1.0)
    if unlabelled := [net for net in ports if net not in spans and net not in loose]:
        raise SystemExit(f"ports with no bus: {', '.join(unlabelled)}")
    if unprobed := [net for net in probes if net not in spans]:
        raise SystemExit(f"probed nets with no bus: {', '.join(unprobed)}")
    end = max((high for low, high in spans.values()), default=0.0)
    for index, net in enumerate(net for net in loose if net not in spans):
        spans[net] = (end - 2.0 - 3.0 * index, end - 3.0 * index)

    if above := sorted({net for net, x, width, side, layer in pins if side == "above"} & set(lowest)):
        raise SystemExit(f"lowest nets with pins above: {', '.join(above)}")

    def allocate(nets):
        tracks, remaining = [], sorted(nets, key=lambda net: (spans[net][0], net))
        while remaining:
            track, end = [], -math.inf
            for net in remaining:
                if spans[net][0] > end + 1.0:
                    track.append(net)
                    end = spans[net][1]
            tracks.append(track)
            remaining = [net for net in remaining if net not in track]
        return tracks

    tracks = allocate([net for net in spans if net not in quiet and net not in lowest])
    if lowest:
        tracks += [[]] + allocate([net for net in spans if net in lowest])

    # a met2 line of one quiet net would cross the bus of another, so they must fit on one track
    if quiet:
        order = sorted(quiet, key=lambda net: spans[net][0])
        if any(spans[b][0] <= spans[a][1] + 1.0 for a, b in zip(order, order[1:])) or set(quiet) & set(ports):
            raise SystemExit(f"quiet nets overlap or are ports: {', '.join(quiet)}")
        tracks += [[], list(quiet)]

    # pins from below climb in met4, so they never meet the met2 coming down
    height = len(tracks) * TRACK_PITCH + 3.0
    levels = [bottom + height - 1.0 - (index + 0.5) * TRACK_PITCH for index in range(len(tracks))]
    level = {net: levels[index] for index, track in enumerate(tracks) for net in track}
    for net, (low, high) in spans.items():
        y = level[net]
        sheet.box("m2" if net in quiet else "m3", low - 0.3, y - BUS_WIDTH / 2, high + 0.3, y + BUS_WIDTH / 2)
        if net in ports:
            sheet.port(net, low - 0.3, y - BUS_WIDTH / 2, low + 0.7, y + BUS_WIDTH / 2)
        elif net in probes:
            sheet.cell.add(gdstk.Label(net, (snap(low + 0.2), snap(y)), layer=LABEL[0], texttype=LABEL[1]))
    for net, x, width, side, layer in pins:
        y = level[net]
        if net in quiet:
            if layer != "m2":
                raise SystemExit(f"quiet net {net} arrives in {layer}")
            sheet.box("m2", x - width / 2, y, x + width / 2, bottom + height if side == "above" else bottom)
            continue
        if side == "above":
            sheet.box("m2", x - width / 2, y - 0.185, x + width / 2, bottom + height)
            sheet.via2(x, y)
            continue
        start = bottom
        if layer == "m2":
            start = bottom + 0.6
            sheet.box("m2", x - width / 2, bottom, x + width / 2, start + 0.185)
            sheet.via2(x, start)
            sheet.box("m3", x - 0.2, start - 0.31, x + 0.2, start + 0.31)
            sheet.cut("via3", x, start, 0.2)
            start -= 0.2
        sheet.box("m4", x - max(width, 0.4) / 2, start, x + max(width, 0.4) / 2, y + 0.2)
        sheet.cut("via3", x, y, 0.2)

    # shield plate over the quiet track, clear of the landing pads, tied to the shield riser
    if quiet:
        riser = next((x for net, x, width, side, layer in pins if net == shield and side == "below"), None)
        if riser is None or level[shield] < levels[-2]:
            raise SystemExit(f"no {shield} riser from below crosses the shield plate")
        low = min(riser, *(spans[net][0] for net in quiet)) - 0.6
        high = max(spans[net][1] for net in quiet) + 0.6
        top = levels[-2] + BUS_WIDTH / 2
        sheet.box("m3", low, bottom + 1.25, high, top)
        sheet.cut("via3", riser, (bottom + 1.25 + top) / 2, 0.2)
    return height


# output

def build(draw, cell, description):
    """command line of a layout script: draws the cell from its schematic, flattened, into one GDS"""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--schematic", default=f"circuits/{cell}.spice")
    parser.add_argument("--out", default=f"build/layout/{cell}.gds")
    arguments = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = Sheet(library, cell)
    draw(library, top, *read_schematic(arguments.schematic))

    top.cell.flatten()
    for other in list(library.cells):
        if other is not top.cell:
            library.remove(other)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.out)
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    print(f"{arguments.out}: {cell} {x1 - x0:.1f} x {y1 - y0:.1f} um")
