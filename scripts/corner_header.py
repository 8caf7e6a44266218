#!/usr/bin/env python3
"""Write an ngspice model header for one corner of the locked limits file.

The header loads the same continuous SKY130 model files that the sign-off runs use,
so block benches run outside the sign-off see the same devices.
"""
import argparse
import os
import pathlib
import sys
import tomllib

LIMITS = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "khotsense.limits.toml"
RESCAP = {"low": "low", "high": "high", None: "typical"}
PARAMS = {"low": "low", "high": "high", None: "nom"}


def corners(limits_path=LIMITS):
    with open(limits_path, "rb") as handle:
        data = tomllib.load(handle)
    return {corner["name"]: corner for corner in data["corner"]}


def header(corner, pdk_root, mismatch=False):
    kit = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise FileNotFoundError(f"no sky130A combined models under {pdk_root}")
    process = corner["process"]
    res = corner.get("res")
    cap = corner.get("cap")
    continuous = kit / "continuous"
    lines = [f"* models for corner {corner['name']}"]
    lines.append(f".param MC_MM_SWITCH={1 if mismatch else 0}")
    lines += [".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{PARAMS[res]}",
                 f"parameters_cap_{PARAMS[cap]}", "models_global", "models_fet",
                 "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {continuous / (name + '.spice')}")
    lines.append(f".include {kit / 'corners' / (process + '.spice')}")
    lines.append(f".include {kit / 'corners' / process / 'specialized_cells.spice'}")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines.append(f".include {kit / 'rescap' / (rescap + '.spice')}")
    lines.append(f".include {kit / 'rescap' / (rescap + '__lin.spice')}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--out", required=True)
    parser.add_argument("--mismatch", action="store_true")
    args = parser.parse_args(argv)
    table = corners()
    if args.corner not in table:
        parser.error(f"unknown corner {args.corner}; known: {', '.join(table)}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        parser.error("PDK_ROOT is not set")
    pathlib.Path(args.out).write_text(header(table[args.corner], pdk_root, args.mismatch))
    return 0


if __name__ == "__main__":
    sys.exit(main())
