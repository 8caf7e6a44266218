#!/usr/bin/env python3
"""Draws khot_comp in SKY130 from the device list of circuits/khot_comp.spice."""

import gdstk

from devices import build, lower_band, mos_block, upper_band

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

# the model's noise deck reads the first-stage output
PROBES = ["n1"]


def draw(library, top, ports, devices):
    named = {device.name: device for device in devices}
    listed = [name for row in PAIR + LOAD for name in row if name] + BIAS + SUPPLY + SMALL + FAST_SW + FAST_DD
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

    # nfets below the channel, pfets above
    pins, _ = lower_band(top, [load, small, fast_sw, fast_dd])
    upper_band(top, [pair, bias, supply], pins, ports, lowest=FAST_NETS)

    for net in PROBES:
        x = next(pin[1] for pin in pins if pin[0] == net and pin[4] == "m2")
        top.cell.add(gdstk.Label(net, (x, 0.3), layer=69, texttype=5))


if __name__ == "__main__":
    build(draw, "khot_comp", __doc__)
