#!/usr/bin/env python3
"""Draws khot_monitor in SKY130 from the device list of circuits/khot_monitor.spice."""

from devices import build, chain, lower_band, mos_block, resistor_block, upper_band

# the bottom switch left of the ptat pass switch, so that steered stays a short bus between them, and the ctat
# pass switch right of it in the same orientation, so that each pass switch has a switch's gate line beside its
# source line; the top switch beside them, under the end of the chain that it feeds
NFETS = ["xbottom", "xpass", "xpass_ctat"]
PFETS = ["xtop"]
CHAIN = "xrm"


def draw(library, top, ports, devices):
    named = {device.name: device for device in devices}
    if unknown := sorted(set(NFETS + PFETS) - set(named)):
        raise SystemExit(f"not in the schematic: {', '.join(unknown)}")
    segments = chain([device for device in devices if device.group == CHAIN])
    placed = set(NFETS + PFETS) | {device.name for device in segments}
    if missing := sorted(set(named) - placed):
        raise SystemExit(f"no place for {', '.join(missing)}")

    pfets = mos_block(library, "pfets", [[named[name] for name in PFETS]], "vdd", up=True, tracks=False)
    nfets = mos_block(library, "nfets", [[named[name] for name in NFETS]], "vss", up=True, tracks=False)

    # one chain of stripes with a dummy at each end, both chain ends down into the channel
    resistor = resistor_block(library, segments, [], "vss", name="monitor")

    pins, _ = lower_band(top, [pfets, nfets])
    upper_band(top, [resistor], pins, ports)


if __name__ == "__main__":
    build(draw, "khot_monitor", __doc__)
