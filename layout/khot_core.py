#!/usr/bin/env python3
"""Draws khot_core in SKY130 from the device list of circuits/khot_core.spice."""

import math
from collections import defaultdict

from devices import GAP, SD, SPACE, TAP, build, capacitor, chain, lower_band, mos_block, resistor_block, snap, upper_band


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
