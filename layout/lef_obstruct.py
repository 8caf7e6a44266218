#!/usr/bin/env python3
"""Rewrites the obstructions of a macro's LEF from Magic: every routing layer obstructed over the whole macro, pins aside."""

import argparse
import re
import sys
from pathlib import Path

import gdstk

ROUTING = ["li1", "met1", "met2", "met3", "met4", "met5"]
GDS_LAYERS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}

# each pin is left free by its layer's minimum spacing, so that a wire reaching its end is clear of the obstruction
SPACING = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}

NUMBER = r"-?\d+(?:\.\d+)?"
RECT = re.compile(rf"RECT\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*;$")
TOLERANCE = 1e-3


class LefError(Exception):
    pass


def read_lef(lines):
    """macro box, pin rectangles as (pin, layer, rect), and the span of the OBS section"""
    origin = size = None
    pins, obs = [], None
    pin = layer = None
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0] == "ORIGIN":
            origin = (float(words[1]), float(words[2]))
        elif words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            pin, layer = words[1], None
        elif words[0] == "END" and pin and words[1:] == [pin]:
            pin = None
        elif words[0] == "LAYER" and pin:
            layer = words[1]
        elif words[0] in ("POLYGON", "VIA") and pin:
            raise LefError(f"line {number + 1}: pin {pin} has a {words[0]}, which is not read")
        elif words[0] == "RECT" and pin:
            match = RECT.match(line.strip())
            if not match or layer is None:
                raise LefError(f"line {number + 1} of pin {pin} cannot be read")
            pins.append((pin, layer, tuple(float(value) for value in match.groups())))
        elif words == ["OBS"]:
            end = next((index for index in range(number + 1, len(lines)) if lines[index].split() == ["END"]), None)
            if end is None:
                raise LefError("OBS has no END")
            obs = (number, end)
    if origin is None or size is None:
        raise LefError("no ORIGIN or SIZE")
    if obs is None:
        raise LefError("no OBS section")
    box = (-origin[0], -origin[1], size[0] - origin[0], size[1] - origin[1])
    return box, pins, obs


def kept_layers(lines, start, end):
    """the OBS entries of layers that are not routing layers, as Magic wrote them"""
    kept, keep = [], False
    for line in lines[start + 1:end]:
        words = line.split()
        if words[:1] == ["LAYER"]:
            keep = words[1] not in ROUTING
        if keep:
            kept.append(line)
    return kept


def grow(rect, space, box):
    x0, y0, x1, y1 = rect
    return (max(x0 - space, box[0]), max(y0 - space, box[1]), min(x1 + space, box[2]), min(y1 + space, box[3]))


def inside(point, rect):
    return rect[0] < point[0] < rect[2] and rect[1] < point[1] < rect[3]


def obstruction(box, pins, metal, space):
    """rectangles that cover the box except the pins and the clearance around them, where the
    clearance holds no metal of the layer"""
    zones = [grow(rect, space, box) for rect in pins]
    near = [polygon for polygon in metal
            if any(not (b[0][0] >= zone[2] or b[1][0] <= zone[0] or b[0][1] >= zone[3] or b[1][1] <= zone[1])
                   for zone in zones for b in [polygon.bounding_box()])]
    xs = {box[0], box[2]}
    ys = {box[1], box[3]}
    for rect in pins + zones:
        xs.update((rect[0], rect[2]))
        ys.update((rect[1], rect[3]))
    for polygon in near:
        for x, y in polygon.points:
            if box[0] < x < box[2]:
                xs.add(round(x, 4))
            if box[1] < y < box[3]:
                ys.add(round(y, 4))
    xs, ys = sorted(xs), sorted(ys)

    # each cell of the grid is obstructed unless it lies on a pin or in a pin's clearance free of metal
    centres = [((xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2) for j in range(len(ys) - 1) for i in range(len(xs) - 1)]
    in_metal = gdstk.inside(centres, near) if near else [False] * len(centres)
    free = [any(inside(centre, rect) for rect in pins)
            or (any(inside(centre, zone) for zone in zones) and not in_metal[index])
            for index, centre in enumerate(centres)]

    # runs along each band, then bands with the same runs joined
    columns = len(xs) - 1
    rects, open_runs = [], {}
    for j in range(len(ys) - 1):
        runs, i = [], 0
        while i < columns:
            if free[j * columns + i]:
                i += 1
                continue
            start = i
            while i < columns and not free[j * columns + i]:
                i += 1
            runs.append((xs[start], xs[i]))
        following = {}
        for run in runs:
            following[run] = open_runs.pop(run, ys[j])
        rects += [(x0, bottom, x1, ys[j]) for (x0, x1), bottom in open_runs.items()]
        open_runs = following
    rects += [(x0, bottom, x1, ys[-1]) for (x0, x1), bottom in open_runs.items()]
    return sorted(rects, key=lambda rect: (rect[1], rect[0]))


def on_boundary(rect, box):
    return (abs(rect[0] - box[0]) < TOLERANCE or abs(rect[1] - box[1]) < TOLERANCE
            or abs(rect[2] - box[2]) < TOLERANCE or abs(rect[3] - box[3]) < TOLERANCE)


def rewrite(lef_in, gds, cell, lef_out):
    lines = Path(lef_in).read_text().splitlines()
    try:
        box, pins, (start, end) = read_lef(lines)
    except (ValueError, IndexError):
        raise LefError(f"{lef_in}: ORIGIN or SIZE cannot be read") from None

    # the LEF's size must be the layout's box
    library = gdstk.read_gds(gds)
    top = next((item for item in library.cells if item.name == cell), None)
    if top is None:
        raise LefError(f"{gds}: no cell {cell}")
    (x0, y0), (x1, y1) = top.bounding_box()
    if any(abs(a - b) > TOLERANCE for a, b in zip(box, (x0, y0, x1, y1))):
        raise LefError(f"{lef_in}: macro box {box} is not the layout's ({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f})")

    for pin, layer, rect in pins:
        if layer not in ROUTING:
            raise LefError(f"{lef_in}: pin {pin} is on {layer}, not a routing layer")
        if not (box[0] - TOLERANCE <= rect[0] and box[1] - TOLERANCE <= rect[1]
                and rect[2] <= box[2] + TOLERANCE and rect[3] <= box[3] + TOLERANCE):
            raise LefError(f"{lef_in}: pin {pin} leaves the macro")
    for pin in sorted({pin for pin, _, _ in pins}):
        if not any(on_boundary(rect, box) for name, _, rect in pins if name == pin):
            raise LefError(f"{lef_in}: pin {pin} does not reach the macro's boundary")

    body = ["  OBS"] + kept_layers(lines, start, end)
    for layer in ROUTING:
        metal = top.get_polygons(layer=GDS_LAYERS[layer][0], datatype=GDS_LAYERS[layer][1])
        layer_pins = [rect for _, pin_layer, rect in pins if pin_layer == layer]
        body.append(f"      LAYER {layer} ;")
        body += [f"        RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;"
                 for a, b, c, d in obstruction(box, layer_pins, metal, SPACING[layer])]
    body.append("  END")
    Path(lef_out).write_text("\n".join(lines[:start] + body + lines[end + 1:]) + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lef", required=True, help="LEF written by Magic")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    try:
        rewrite(arguments.lef, arguments.gds, arguments.cell, arguments.out)
    except LefError as error:
        sys.exit(str(error))
