#!/usr/bin/env python3
"""Draws khot_core in SKY130 from the device list of circuits/khot_core.spice."""

import math
from collections import defaultdict

from devices import GAP, SD, SPACE, TAP, Block, Sheet, build, lower_band, mos_block, snap, tap_strip, upper_band

# resistor stripe
HEAD_LENGTH = 2.08
STRIPE_SPACE = 0.48
RING_CLEAR = 1.2


# arrays

def centroid(groups, rows):
    """point-symmetric placement of unit groups on a grid: every group's centroid is the centre"""
    unit = next(iter(groups.values()))[0]
    aspect = ((unit.w + SPACE) / (unit.l + 2 * SD + 2 * GAP + TAP)) ** 2
    total = sum(len(units) for units in groups.values())
    columns = math.ceil(total / rows)
    while True:
        slots = [(r, c) for r in range(rows) for c in range(columns)]
        centre = ((rows - 1) / 2, (columns - 1) / 2)
        pairs = sorted(((r, c), (rows - 1 - r, columns - 1 - c)) for r, c in slots if (r, c) < (rows - 1 - r, columns - 1 - c))
        pairs.sort(key=lambda pair: ((pair[0][0] - centre[0]) ** 2 + (pair[0][1] - centre[1]) ** 2 * aspect, pair))
        middle = [(r, c) for r, c in slots if (r, c) == (rows - 1 - r, columns - 1 - c)]
        odd = [name for name in groups if len(groups[name]) % 2]
        wanted = {name: len(units) // 2 + (len(units) % 2 and name not in odd[:len(middle)]) for name, units in groups.items()}
        if sum(wanted.values()) <= len(pairs):
            break
        columns += 1

    order = sorted((index / count, count, name) for name, count in wanted.items() for index in range(count))
    grid = [[None] * columns for _ in range(rows)]
    queues = {name: list(units) for name, units in groups.items()}
    for (_, _, name), pair in zip(order, pairs):
        for place in pair:
            if queues[name]:
                grid[place[0]][place[1]] = queues[name].pop(0)
    for name, place in zip(odd, middle):
        grid[place[0]][place[1]] = queues[name].pop(0)
    return grid


def split(units, rows):
    """units dealt over rows, the short rows filled with dummies"""
    columns = math.ceil(len(units) / rows)
    return [[*units[r::rows], *[None] * (columns - len(units[r::rows]))] for r in range(rows)]


def with_dummies(grid):
    columns = len(grid[0]) + 2
    return [[None] * columns, *([None, *row, None] for row in grid), [None] * columns]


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


def resistor_block(library, major, minor, rail):
    """major and minor chains interdigitated, one dummy at each end, vertical stripes"""
    sheet = Sheet(library, "resistors")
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

    def link(a, b, end, name):
        y = level(end, name)
        if name == "middle":
            sheet.box("li", x_of(a), y - 0.15, x_of(b) + w, y + 0.15)
            return
        for place in (a, b):
            sheet.cut("mcon", x_of(place) + w / 2, y, 0.17)
        sheet.box("m1", x_of(a) + 0.03, y - 0.145, x_of(b) + w - 0.03, y + 0.145)

    pins = []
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
            sheet.via1(x, y)
            sheet.box("m2", x - 0.15, 0, x + 0.15, y)
            pins.append((net, x, 0.3))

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


# top level

def draw(library, top, ports, devices):
    groups = defaultdict(list)
    for device in devices:
        groups[device.group].append(device)
    placed = set()

    def take(*names):
        found = [device for name in names for device in groups[name]]
        placed.update(device.name for device in found)
        return found

    # mirror array
    mirror = defaultdict(list)
    for device in devices:
        if device.model == "pfet_01v8_lvt":
            mirror[device.group].append(device)
    take(*mirror)
    mirror_block = mos_block(library, "mirror", with_dummies(centroid(mirror, rows=3)), "vdd", up=False)

    # resistors, the longer chain as the major one
    ptat, ctat = chain(take("xrp")), chain(take("xrc"))
    major, minor = (ctat, ptat) if len(ctat) >= len(ptat) else (ptat, ctat)
    resistor = resistor_block(library, major, minor, "vss")

    # beta multiplier, sensor, followers
    beta = mos_block(library, "beta", with_dummies(centroid({"a": take("xmna"), "b": take("xmnb")}, rows=4)), "vss", up=True)
    sensor_units = take("xmnc")
    sensor = mos_block(library, "sensor", split(sensor_units, 2), "vss", up=True)
    ptat_followers, ctat_followers = take("xmnf"), take("xmnd")
    follow_p = mos_block(library, "follow_p", split(ptat_followers, 2), "vss", up=True)
    follow_c = mos_block(library, "follow_c", split(ctat_followers, 2), "vss", up=True)

    # switches and power-down
    small_n = [d for d in devices if d.model == "nfet_01v8"]
    small_p = [d for d in devices if d.model == "pfet_01v8"]
    placed.update(d.name for d in small_n + small_p)
    switch_n = mos_block(library, "switch_n", [small_n], "vss", up=True, tracks=False)
    switch_p = mos_block(library, "switch_p", [small_p], "vdd", up=True, tracks=False)

    caps = {d.nets[0]: d for d in devices if d.model.startswith("cap_mim")}
    placed.update(d.name for d in caps.values())
    if missing := sorted(d.name for d in devices if d.name not in placed):
        raise SystemExit(f"no place for {', '.join(missing)}")

    pins, origins = lower_band(top, [beta, follow_p, follow_c, sensor, switch_n, switch_p])

    # capacitors under the follower and sensor blocks, top plates up to the channel in met4
    for net, anchor in (("ptat_drive", follow_p), ("ctat_drive", sensor)):
        cap = caps[net]
        ax, ay = origins[anchor.sheet.cell.name]
        cx, cy = ax + 1.0, ay - 3.0 - cap.l
        capacitor(top, cx, cy, cap.w, cap.l, ay + TAP / 2)
        taken = [pin[1] for pin in pins]
        line = max((snap(cx + 1.0 + 0.1 * step) for step in range(int((cap.w - 2.0) / 0.1) + 1)),
                   key=lambda at: min(abs(at - other) for other in taken))
        top.box("m4", line - 0.5, cy + cap.l - 0.2, line + 0.5, 0.0)
        pins.append((cap.nets[0], line, 1.0, "below", "m4"))

    upper_band(top, [mirror_block, resistor], pins, ports)


if __name__ == "__main__":
    build(draw, "khot_core", __doc__)
