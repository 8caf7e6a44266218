#!/usr/bin/env python3
"""Draws khot_startup in SKY130 from the device list of circuits/khot_startup.spice."""

from devices import build, lower_band, mos_block, upper_band

# left to right, each loop's sense devices together so that its sense node stays short
PFETS = ["xminject_ptat", "xmpass_ptat", "xminvp_ptat", "xmsense_ptat", "xmchainp_ptat", "xmenable",
         "xminject_ctat", "xmchainp_ctat", "xmpass_ctat", "xminvp_ctat", "xmsense_ctat"]
NFETS = ["xmcap_ptat", "xmreset_ptat", "xmfloor_ptat", "xminvn_ptat", "xmhold_ptat", "xmrelease_ptat",
         "xmchainn_ptat", "xmthreshold_ptat",
         "xmthreshold_ctat", "xmchainn_ctat", "xmrelease_ctat", "xmcap_ctat", "xmhold_ctat", "xminvn_ctat",
         "xmreset_ctat"]

# the 16 um floor would make the nfet row as tall as the pfet row, so it gets a ring of its own
# beside the pfets, next to the ctat sense devices
FLOOR = ["xmfloor_ctat"]

QUIET = ["ptat_sense", "ctat_sense"]


def draw(library, top, ports, devices):
    named = {device.name: device for device in devices}
    if unknown := sorted(set(PFETS + NFETS + FLOOR) - set(named)):
        raise SystemExit(f"not in the schematic: {', '.join(unknown)}")
    if missing := sorted(set(named) - set(PFETS + NFETS + FLOOR)):
        raise SystemExit(f"no place for {', '.join(missing)}")

    pfets = mos_block(library, "pfets", [[named[name] for name in PFETS]], "vdd", up=False, tracks=False)
    floor = mos_block(library, "floor", [[named[name] for name in FLOOR]], "vss", up=False, tracks=False)
    nfets = mos_block(library, "nfets", [[named[name] for name in NFETS]], "vss", up=True, tracks=False)

    # nfets below the channel, pfets and the floor above; the sense buses run under a vss plate
    pins, _ = lower_band(top, [nfets])
    used = {net for device in devices for net in device.nets}
    upper_band(top, [pfets, floor], pins, ports, loose=[net for net in ports if net not in used], quiet=QUIET)


if __name__ == "__main__":
    build(draw, "khot_startup", __doc__)
