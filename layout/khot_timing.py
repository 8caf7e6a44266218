#!/usr/bin/env python3
"""Draws khot_timing in SKY130 from the device list of circuits/khot_timing.spice."""

from devices import Device, build, capacitor_block, chain, lower_band, mos_block, resistor_block, upper_band

# each steering switch is followed by its dump switch, so the ictat and iptat paths are copies
# of each other and the ramp sees the same load in both phases
# the cmp switches of both capacitor halves and the one-shot discharge sit together, which keeps the comparator's
# load short
SWITCHES = ["xsc", "xdc", "xsp", "xdp", "xlr", "xlh", "xrr", "xrh", "xlc", "xrc", "xqa"]

# reset driver, stretcher and output buffer in signal order, the pfets above their nfets
LOGIC_N = ["xq1n", "xq2n", "xq3n", "xsa", "xsb", "xb1n", "xb2n", "xb2r", "xb3n"]
LOGIC_P = ["xq1p", "xq2p", "xq3p", "xb1p", "xb2p", "xb2q", "xb3p"]

CAPS = {"ramp": "xct", "store": "xcl", "hold": "xcq", "stretch": "xcs"}
CHAINS = {"threshold": "xrt", "dump": "xrd", "stretch": "xrs", "lead": "xrl"}


def draw(library, top, ports, devices):
    named = {device.name: device for device in devices}
    groups = {}
    for device in devices:
        groups.setdefault(device.group, []).append(device)
    listed = SWITCHES + LOGIC_N + LOGIC_P + list(CAPS.values()) + ["xrtf", "xrq"]
    if unknown := sorted(set(listed) - set(named)):
        raise SystemExit(f"not in the schematic: {', '.join(unknown)}")
    chains = {name: chain(groups[group]) for name, group in CHAINS.items()}
    placed = set(listed) | {device.name for segments in chains.values() for device in segments}
    if missing := sorted(set(named) - placed):
        raise SystemExit(f"no place for {', '.join(missing)}")

    def take(names):
        return [named[name] for name in names]

    switches = mos_block(library, "switches", [take(SWITCHES)], "vss", up=True, tracks=False)
    logic_n = mos_block(library, "logic_n", [take(LOGIC_N)], "vss", up=True, tracks=False)
    logic_p = mos_block(library, "logic_p", [take(LOGIC_P)], "vdd", up=False, tracks=False)
    hold_cap = capacitor_block(library, "hold_cap", take([CAPS["hold"]]), "vss")
    stretch_cap = capacitor_block(library, "stretch_cap", take([CAPS["stretch"]]), "vss")
    ramp_cap = capacitor_block(library, "ramp_cap", take([CAPS["ramp"], CAPS["store"]]), "vss", up=False)

    # threshold: the ten units of r_th with the ith spacer unit at the centre of the array
    threshold = resistor_block(library, chains["threshold"], [named["xrtf"]], "vss", name="threshold")
    dump = resistor_block(library, chains["dump"], [], "vss", name="dump")
    stretch = resistor_block(library, chains["stretch"], [], "vss", name="stretch")
    lead = resistor_block(library, chains["lead"], [], "vss", name="lead")

    # q at the bottom of the one-shot stripe, so that the long line down from the top is on vdd
    refill = named["xrq"]
    refill = Device(refill.name, [refill.nets[1], refill.nets[0], *refill.nets[2:]], refill.model, refill.w, refill.l)
    one_shot = resistor_block(library, [refill], [], "vss", name="one_shot")

    pins, origins = lower_band(top, [switches, hold_cap, logic_n, stretch_cap])
    for block in (hold_cap, stretch_cap):
        x, _ = origins[block.sheet.cell.name]
        pins += [(net, x + at, width, "below", "m4") for net, at, width in block.risers]

    # the ramp plates and the lead resistor open the upper band, over the switches and away from every switching line
    # rst keeps its name in the extraction, since the benches take the end of the reset from it
    used = {net for device in devices for net in device.nets}
    upper_band(top, [ramp_cap, lead, dump, one_shot, logic_p, threshold, stretch], pins, ports,
               loose=[net for net in ports if net not in used], probes=["rst"])


if __name__ == "__main__":
    build(draw, "khot_timing", __doc__)
