#!/usr/bin/env python3
"""Draws khot_analog: the five drawn analog blocks and the kit inverters of the logic interface in one macro."""

import argparse
import importlib
import os
import re
from collections import defaultdict
from pathlib import Path

import gdstk

from devices import LAYERS, Sheet, read_schematic, snap

BLOCK_LABEL = (70, 5)

STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
INVERTER = "sky130_fd_sc_hd__inv_1"
TAP_CELL = "sky130_fd_sc_hd__tapvpwrvgnd_1"
TAP_WIDTH = 0.46
ROW_HEIGHT = 2.72

# left to right: the start-up beside the core's sense nodes, the monitor and the timing block between the core's
# outputs and the comparator, the inverters next to the comparator's end of the oscillator
ORDER = ["khot_startup", "khot_core", "khot_monitor", "khot_timing", "khot_comp", "interface"]
BLOCK_SPACE = 8.0

# current straps, nearest the blocks below them first, each with its twin in the other phase
STRAPS = ["ictat", "iptat", "ictat_steered", "steered"]
TWINS = {"iptat": "ictat", "ictat": "iptat", "steered": "ictat_steered", "ictat_steered": "steered"}

# strap columns in met4 rise from each port's bus to met3 trunks above every block, as in a block's own channel
COLUMN_PITCH = 0.7
TRUNK_WIDTH = 0.48
TRUNK_PITCH = 0.8
TRUNK_CLEAR = 4.0
INTERFACE_PITCH = 3.2
M3_SPACE = 0.3
M4_SPACE = 0.3
M4_WIDE_SPACE = 0.4


def read_macro(path):
    """ports of the macro and its instances as (name, cell, nets)"""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    ports, instances = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0].lower() == "x":
            instances.append((words[0], words[-1], words[1:-1]))
        elif not words[0].startswith("."):
            raise SystemExit(f"{path}: {words[0]} is not an instance; the macro holds only cells")
    return ports, instances


def draw_block(name):
    """the block as its own script draws it, flattened into one cell"""
    module = importlib.import_module(name)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    sheet = Sheet(library, name)
    ports, devices = read_schematic(f"circuits/{name}.spice")
    module.draw(library, sheet, ports, devices)
    sheet.cell.flatten()
    return sheet.cell, ports


def boxes(cell, layer):
    number, datatype = LAYERS[layer]
    return [polygon.bounding_box() for polygon in cell.polygons
            if polygon.layer == number and polygon.datatype == datatype]


class Access:
    """the places where a strap column may land on one port: (x, y, layer) in macro coordinates,
    on a met3 bus ("m3"), on a met2 pad ("m2"), on a met2 line in a block ("line") or on top of
    the port's own met4 riser ("riser"), with the column's half width"""

    def __init__(self, net, places):
        self.net, self.places = net, places


def block_access(cell, ports, nets, origin):
    """each labelled port's met3 bus, and failing that the met2 lines that leave the bus upwards,
    taken just above the channel's top track where no riser from below reaches"""
    buses = boxes(cell, "m3")
    cuts = boxes(cell, "via2")
    risers = boxes(cell, "m4")
    top_track = max(y1 for (x0, y0), (x1, y1) in buses if abs(y1 - y0 - 0.48) < 1e-6)
    labels = {label.text: label.origin for label in cell.labels
              if (label.layer, label.texttype) == BLOCK_LABEL}
    found = []
    for port, net in zip(ports, nets):
        if port not in labels:
            raise SystemExit(f"{cell.name}: port {port} has no label")
        x, y = labels[port]
        holding = [box for box in buses if box[0][0] <= x <= box[1][0] and box[0][1] <= y <= box[1][1]]
        if not holding:
            raise SystemExit(f"{cell.name}: the label of {port} is not on met3")
        (x0, y0), (x1, y1) = max(holding, key=lambda box: box[1][0] - box[0][0])
        level = (y0 + y1) / 2
        places = [(snap(x0 + 0.3 + 0.05 * step), level, "m3", 0.2) for step in range(int((x1 - x0 - 0.6) / 0.05) + 1)]
        places += [((a[0] + b[0]) / 2, top_track + 0.56, "line", 0.2) for a, b in cuts
                   if x0 <= a[0] and b[0] <= x1 and abs((a[1] + b[1]) / 2 - level) < 1e-3]

        # a riser from below that ends on this bus is the port's own, so a column may continue it upwards
        places += [((a[0] + b[0]) / 2, level, "riser", (b[0] - a[0]) / 2) for a, b in risers
                   if x0 <= a[0] and b[0] <= x1 and abs(b[1] - level - 0.2) < 1e-3]
        found.append(Access(net, [(snap(px + origin[0]), snap(py + origin[1]), layer, half)
                                  for px, py, layer, half in places]))
    return found


def interface(library, stdcells, inverters):
    """the kit inverters in one row, a tap cell before each, every pin led to a column of its own"""
    sheet = Sheet(library, "interface")
    cell = sheet.cell
    width = len(inverters) * 2 * INTERFACE_PITCH
    found = []
    for index, (name, nets) in enumerate(inverters):
        x = index * 2 * INTERFACE_PITCH + 1.0
        cell.add(gdstk.Reference(stdcells[TAP_CELL], (snap(x), 0)))
        cell.add(gdstk.Reference(stdcells[INVERTER], (snap(x + TAP_WIDTH), 0)))
        pin_a, pin_y = nets[0], nets[5]

        # input pin to the column on the left, output pin to the column on the right, both in met2
        for net, pin_x, pin_y_at, column in ((pin_a, 0.485, 1.195, x - 0.6), (pin_y, 0.885, 2.0, x - 0.6 + INTERFACE_PITCH)):
            at = x + TAP_WIDTH + pin_x
            sheet.cut("mcon", at, pin_y_at, 0.17)
            sheet.box("m1", at - 0.16, pin_y_at - 0.16, at + 0.16, pin_y_at + 0.16)
            sheet.via1(at, pin_y_at)
            sheet.box("m2", min(at, column) - 0.15, pin_y_at - 0.16, max(at, column) + 0.15, pin_y_at + 0.16)
            sheet.box("m2", column - 0.2, pin_y_at - 0.2, column + 0.2, pin_y_at + 0.2)
            found.append(Access(net, [(column, pin_y_at, "m2", 0.2)]))

    # rails and well across the gaps, each led out at its own end
    left, right = -INTERFACE_PITCH, width + INTERFACE_PITCH
    sheet.box("m1", left - 0.5, -0.24, right + 0.5, 0.24)
    sheet.box("m1", left - 0.5, ROW_HEIGHT - 0.24, right + 0.5, ROW_HEIGHT + 0.24)
    sheet.box("nwell", 0.0, 1.305, width, 2.91)
    ground, supply = inverters[0][1][1], inverters[0][1][4]
    for net, x, y in ((ground, left, 0.0), (supply, right, ROW_HEIGHT)):
        sheet.via1(x, y)
        sheet.box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        found.append(Access(net, [(x, y, "m2", 0.2)]))
    return cell, found


def clear_of(box, others, space, wide=None):
    """box keeps space from every other box, or wide from one over 3 um in both directions"""
    (x0, y0), (x1, y1) = box

    def gap(a, b):
        return wide if wide and min(b[0] - a[0], b[1] - a[1]) > 3.0 else space

    return all(x1 + gap(a, b) <= a[0] or b[0] + gap(a, b) <= x0 or y1 + gap(a, b) <= a[1] or b[1] + gap(a, b) <= y0
               for a, b in others)


def draw(arguments):
    ports, instances = read_macro(arguments.schematic)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = Sheet(library, "khot_analog")

    kit = gdstk.read_gds(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS))
    stdcells = {}
    for name in (INVERTER, TAP_CELL):
        stdcells[name] = next(cell for cell in kit.cells if cell.name == name)
        library.add(stdcells[name])

    blocks = {cell: [] for cell in ORDER if cell != "interface"}
    inverters = []
    for name, cell, nets in instances:
        if cell == INVERTER:
            inverters.append((name, nets))
        elif cell in blocks:
            blocks[cell].append(nets)
        else:
            raise SystemExit(f"{name}: no place for a {cell}")
    if any(len(uses) != 1 for uses in blocks.values()):
        raise SystemExit("each drawn block must be placed exactly once")

    # blocks left to right, bottoms on y = 0
    accesses, obstacles, x, height = [], {"m3": [], "m4": []}, 0.0, 0.0
    logic = set()
    for name in ORDER:
        if name == "interface":
            cell, found = interface(library, stdcells, inverters)
            cell_ports = None
            logic = {access.net for access in found}
        else:
            cell, cell_ports = draw_block(name)
            library.add(cell)
        (x0, y0), (x1, y1) = cell.bounding_box()
        origin = (snap(x - x0), snap(-y0))
        top.cell.add(gdstk.Reference(cell, origin))
        if cell_ports is not None:
            found = block_access(cell, cell_ports, blocks[name][0], origin)
            for layer in ("m3", "m4"):
                obstacles[layer] += [((a[0] + origin[0], a[1] + origin[1]), (b[0] + origin[0], b[1] + origin[1]))
                                     for a, b in boxes(cell, layer)]
        else:
            for access in found:
                access.places = [(snap(px + origin[0]), snap(py + origin[1]), layer, half)
                                 for px, py, layer, half in access.places]
        accesses += found
        x += x1 - x0 + BLOCK_SPACE
        height = max(height, y1 - y0)

    # one trunk for each net that joins two places or leaves the macro, above the blocks or below them
    places = defaultdict(list)
    for access in accesses:
        places[access.net].append(access)
    nets = sorted(net for net in places if len(places[net]) > 1 or net in ports)
    if missing := [net for net in ports if net not in places]:
        raise SystemExit(f"macro ports on no block: {', '.join(missing)}")
    # the current straps take the trunks nearest the blocks below them, with ictat over iptat so that their
    # columns come out equal, and one spare track between them and any other trunk. Above the blocks they come last.
    straps = [net for net in STRAPS if net in nets]
    others = [net for net in nets if net not in straps]
    trunk_y = {}
    for index, net in enumerate(straps + [None] + others):
        trunk_y[net, "down"] = -TRUNK_CLEAR - index * TRUNK_PITCH
    for index, net in enumerate(others + straps):
        trunk_y[net, "up"] = height + TRUNK_CLEAR + index * TRUNK_PITCH

    # twin straps land side by side: each port tries first the places nearest its twin's port on the same block
    def middle(access):
        return sum(place[0] for place in access.places) / len(access.places)

    for net in straps:
        for access in places[net]:
            twin = min(places.get(TWINS[net], []), key=lambda other: abs(middle(other) - middle(access)), default=None)
            if twin:
                target = middle(twin)
                access.places.sort(key=lambda place: abs(place[0] - target))

    # a column for every port, clear of the blocks' own met3 and met4 and of the other columns.
    # A port's own riser may also be continued down through its block. Each net keeps to the trunk below
    # the blocks where it can, because those columns are short, and the nets with the fewest places choose first.
    def options(access):
        for place in access.places:
            if place[2] == "riser":
                yield place, "down"
            yield place, "up"

    def fits(place, side, net, taken, guarded=()):
        at, y, layer, half = place
        end = trunk_y[net, side]
        if any(abs(at - other) < COLUMN_PITCH - 1e-6 for other in taken):
            return False
        if net in logic and any(min(y, end) < level < max(y, end) and low - 1.0 < at < high + 1.0
                                for level, low, high in guarded):
            return False
        if layer == "line" and not clear_of(((at - 0.25, y - 0.25), (at + 0.25, y + 0.25)), obstacles["m3"], M3_SPACE):
            return False
        others = obstacles["m4"]
        if layer == "riser":
            others = [box for box in others if not (abs(box[0][0] - at + half) < 1e-3 and abs(box[1][0] - at - half) < 1e-3
                                                    and abs(box[1][1] - y - 0.2) < 1e-3)]
        return clear_of(((at - half, min(y, end) - 0.2), (at + half, max(y, end) + 0.2)), others, M4_SPACE, M4_WIDE_SPACE)

    def choose(net, sides, taken, guarded):
        picks = []
        for access in places[net]:
            pick = next(((place, side) for place, side in options(access)
                         if side in sides and fits(place, side, net, taken + [p[0][0] for p in picks], guarded)), None)
            if pick is None:
                return None
            picks.append(pick)
        return picks

    # the straps go first, and no column of a logic net may cross their trunks
    def route(order):
        columns, routes, guarded = [], {}, []
        for net in order:
            picks = (choose(net, ("down",), columns, guarded) or choose(net, ("up",), columns, guarded)
                     or choose(net, ("down", "up"), columns, guarded))
            if picks is None:
                return net, routes
            columns += [place[0] for place, side in picks]
            routes[net] = picks
            if net in straps:
                for side in {side for place, side in picks}:
                    ends = [place[0] for place, chosen in picks if chosen == side]
                    guarded.append((trunk_y[net, side], min(ends), max(ends)))
        return None, routes

    # a net left without room is routed first among the others on the next try
    others = sorted(others, key=lambda net: min(sum(fits(place, side, net, []) for place, side in options(access))
                                                 for access in places[net]))
    for attempt in range(len(nets)):
        failed, routes = route(straps + others)
        if failed is None:
            break
        if failed in straps:
            raise SystemExit(f"no room for the straps of {failed}")
        others = [failed] + [net for net in others if net != failed]
    else:
        raise SystemExit(f"no room for the straps of {failed}")

    spans = {}
    for net, picks in routes.items():
        for (at, y, layer, half), side in picks:
            end = trunk_y[net, side]
            if layer in ("line", "m2"):
                top.via2(at, y)
                top.box("m3", at - 0.25, y - 0.25, at + 0.25, y + 0.25)
            if layer != "riser":
                top.cut("via3", at, y, 0.2)
            top.box("m4", at - half, min(y, end) - 0.2, at + half, max(y, end) + 0.2)
            top.cut("via3", at, end, 0.2)
            low, high = spans.get((net, side), (at, at))
            spans[net, side] = (min(low, at), max(high, at))

    # a net with trunks on both sides is linked left of the blocks
    links = [net for net in nets if (net, "up") in spans and (net, "down") in spans]
    for index, net in enumerate(links):
        at = -BLOCK_SPACE / 2 - index * COLUMN_PITCH
        low, high = trunk_y[net, "down"], trunk_y[net, "up"]
        top.box("m4", at - 0.2, low - 0.2, at + 0.2, high + 0.2)
        for side, y in (("down", low), ("up", high)):
            top.cut("via3", at, y, 0.2)
            spans[net, side] = (min(spans[net, side][0], at), spans[net, side][1])

    # trunks, the macro's ports led to its left edge
    edge = -BLOCK_SPACE - len(links) * COLUMN_PITCH
    for (net, side), (low, high) in spans.items():
        y = trunk_y[net, side]
        pinned = net in ports and (side == "up" or (net, "up") not in spans)
        if pinned:
            low = edge
        top.box("m3", low - 0.3, y - TRUNK_WIDTH / 2, high + 0.3, y + TRUNK_WIDTH / 2)
        if pinned:
            top.port(net, low - 0.3, y - TRUNK_WIDTH / 2, low + 1.7, y + TRUNK_WIDTH / 2)

    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.out)
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    print(f"{arguments.out}: khot_analog {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", default="circuits/khot_analog.spice")
    parser.add_argument("--out", default="build/layout/khot_analog.gds")
    draw(parser.parse_args())
