#!/usr/bin/env python3
"""Draws khot_comp in SKY130 from the device list of circuits/khot_comp.spice."""

import gdstk

from devices import build, lower_band, mos_block, snap, upper_band

# input pair and mirror load, each side's two units on a diagonal, a dummy at each row end
PAIR = [[None, "xia0", "xib0", None], [None, "xib1", "xia1", None]]
LOAD = [[None, "xla0", "xlb0", None], [None, "xlb1", "xla1", None]]

# pfets whose body is the switched supply vsw, and the header on vdd, in wells of their own
BIAS = ["xpb0", "xpt0", "xpt1", "xpt2", "xpt3"]
SUPPLY = ["xhead"]

# nfets in the order of their nets: the first stage's diodes and bias, then the hysteresis switches on n1,
# the second stage, the gate and the driver
SMALL = ["xwa", "xwb", "xnb0", "xnb1", "xcb", "xnh", "xsh", "xsd", "xns", "xnc", "xcs", "xgc", "xgd", "xdn"]
# the second stage's pull-up (on vsw) and the gate and driver pfets (on vdd) sit beside them in the lower band,
# so s2, a, out and ga stay on the lowest tracks: up in the channel they ran 50 um beside each other, which put
# about 5 fF between a and s2 and between a and out and made the extracted comparator 250 ns late
FAST_SW = ["xps0", "xps1"]
FAST_DD = ["xga", "xgb", "xdp"]
FAST_NETS = ["s2", "a", "ga", "x2", "out"]
CAP = "xff"

# the model's noise deck reads the first-stage output
PROBES = ["n1"]


def feed_forward(top, cap, x, y, pins):
    """MIM with its lower-left capm corner at (x, y); both plates climb to the channel in met4"""
    width, length = cap.w, cap.l
    top.box("capm", x, y, x + width, y + length)
    top.box("m3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
    top.box("m4", x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
    for row in range(int((length - 1.0) / 0.8) + 1):
        top.cuts("via3", x + 0.3, x + width - 0.3, y + length / 2 + (row - int((length - 1.0) / 0.8) / 2) * 0.8, 0.2, 0.8)

    # risers as far as they can get from the other pins, the bottom plate's at the left edge
    taken = [pin[1] for pin in pins]

    def clearance(at):
        return min((abs(at - other) for other in taken), default=99.0)

    bottom_x = max((snap(x + 0.5 + 0.1 * step) for step in range(int((width / 2 - 1.0) / 0.1))), key=clearance)
    top_x = max((snap(x + width / 2 + 0.5 + 0.1 * step) for step in range(int((width / 2 - 1.5) / 0.1))),
                key=clearance)

    # bottom plate: met3 strap up past the plate, then met4
    turn = -1.0
    top.box("m3", bottom_x - 0.5, y + length, bottom_x + 0.5, turn + 0.5)
    top.cut("via3", bottom_x, turn, 0.2)
    top.box("m4", bottom_x - 0.5, turn - 0.3, bottom_x + 0.5, 0.0)
    pins.append((cap.nets[1], bottom_x, 1.0, "below", "m4"))

    # top plate: met4 straight up
    top.box("m4", top_x - 0.5, y + length - 0.2, top_x + 0.5, 0.0)
    pins.append((cap.nets[0], top_x, 1.0, "below", "m4"))


def draw(library, top, ports, devices):
    named = {device.name: device for device in devices}
    listed = [name for row in PAIR + LOAD for name in row if name] + BIAS + SUPPLY + SMALL + FAST_SW + FAST_DD + [CAP]
    if unknown := sorted(set(listed) - set(named)):
        raise SystemExit(f"not in the schematic: {', '.join(unknown)}")
    if missing := sorted(set(named) - set(listed)):
        raise SystemExit(f"no place for {', '.join(missing)}")

    def rows(grid):
        return [[named[name] if name else None for name in row] for row in grid]

    pair = mos_block(library, "pair", rows(PAIR), "vsw", up=False)
    bias = mos_block(library, "bias", [[named[name] for name in BIAS]], "vsw", up=False, tracks=False)
    supply = mos_block(library, "supply", [[named[name] for name in SUPPLY]], "vdd", up=False, tracks=False)
    load = mos_block(library, "load", rows(LOAD), "vss", up=True)
    small = mos_block(library, "small", [[named[name] for name in SMALL]], "vss", up=True, tracks=False)
    fast_sw = mos_block(library, "fast_sw", [[named[name] for name in FAST_SW]], "vsw", up=True, tracks=False)
    fast_dd = mos_block(library, "fast_dd", [[named[name] for name in FAST_DD]], "vdd", up=True, tracks=False)

    # nfets below the channel with the feed-forward cap under them, pfets above
    lower = [load, small, fast_sw, fast_dd]
    pins, origins = lower_band(top, lower)
    depth = max(block.height for block in lower)
    cap = named[CAP]
    feed_forward(top, cap, 1.0, -depth - 3.0 - cap.l, pins)
    upper_band(top, [pair, bias, supply], pins, ports, lowest=FAST_NETS)

    for net in PROBES:
        x = next(pin[1] for pin in pins if pin[0] == net and pin[4] == "m2")
        top.cell.add(gdstk.Label(net, (x, 0.3), layer=69, texttype=5))


if __name__ == "__main__":
    build(draw, "khot_comp", __doc__)
