#!/usr/bin/env python3
"""Process points of the monitor trim, outside CI: the model's nominal curve and monitor count at each point.

The configuration is written under build/, because CI runs every configuration in signoff/.
"""
import argparse
import datetime
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from khotsense import model, post, trim  # noqa: E402

CONFIG = ROOT / "signoff" / "khotsense.toml"
LIMITS = ROOT / "signoff" / "khotsense.limits.toml"
NAME = "khotsense_characterise"
BENCH = "characterise"
MONITOR = "khot_monitor"
SUPPLY = 1.2
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "low", "high")
NOT_COPIED = {"include", "name", "corner", "spec", "bench", "goal", "fault", "rebuilt"}
LAYOUT_KEYS = ("layout", "extracted", "parasitics", "netlist")
COMMAND = "make characterise"


class CharacteriseError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: file is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None


def points():
    return [model.point_name(process, passives) for process in PROCESSES for passives in PASSIVES]


# configuration

def corners():
    rows = []
    for process in PROCESSES:
        for passives in PASSIVES:
            corner = {"name": model.point_name(process, passives), "process": process, "vdd": SUPPLY,
                      "temp": model.MONITOR_TEMPERATURE}
            if passives != "typical":
                corner |= {"res": passives, "cap": passives}
            rows.append(corner)
    return rows


def configuration(config=CONFIG, limits=LIMITS):
    project, locked = read_toml(config), read_toml(limits)

    # settings of both files, the cells' layout keys among them
    settings = {}
    for path, data in ((limits, locked), (config, project)):
        for key, value in data.items():
            if key in NOT_COPIED:
                continue
            if key in settings and settings[key] != value:
                raise CharacteriseError(f"{path}: {key} is set twice")
            settings[key] = value

    # the model bench's cells, run in a mode of its own
    model_bench = next((bench for bench in project.get("bench", []) if bench.get("name") == "model"), None)
    if model_bench is None or not model_bench.get("cell"):
        raise CharacteriseError(f"{config} has no [[bench]] model with its cells")
    bench = {"name": BENCH, "command": "python3 -m khotsense.model characterise", "cell": model_bench["cell"],
             "minutes": model_bench.get("minutes", 30)}

    rows = [{"name": "monitor_count", "figure": f"{BENCH}.monitor_count", "min": 0.0, "stretch": True,
             "about": "Smooth monitor count of the nominal die, 256-period window, 30 degC (model)"},
            {"name": "code_30c", "figure": f"{BENCH}.code_30c", "min": 0.0, "stretch": True,
             "about": "Smooth code of the nominal die at 30 degC, 256-period window (model)"}]
    return {"name": NAME} | settings | {"bench": [bench], "corner": corners(), "spec": rows}


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise CharacteriseError(f"cannot write {value!r} in TOML")
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(map(toml_value, value)) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(entry)}" for key, entry in value.items()) + "}"
    raise CharacteriseError(f"cannot write {value!r} in TOML")


def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def tables_of(value):
    return isinstance(value, list) and value and all(isinstance(entry, dict) for entry in value)


def toml_text(data):
    plain = [f"{toml_key(key)} = {toml_value(value)}" for key, value in data.items()
             if not isinstance(value, dict) and not tables_of(value)]
    parts = ["\n".join(plain)]
    for key, value in data.items():
        if isinstance(value, dict):
            parts.append("\n".join([f"[{toml_key(key)}]"]
                                   + [f"{toml_key(inner)} = {toml_value(entry)}" for inner, entry in value.items()]))
        elif tables_of(value):
            for entry in value:
                parts.append("\n".join([f"[[{toml_key(key)}]]"]
                                       + [f"{toml_key(inner)} = {toml_value(item)}" for inner, item in entry.items()]))
    text = "\n\n".join(parts) + "\n"
    if tomllib.loads(text) != data:
        raise CharacteriseError("the configuration does not read back as written")
    return text


def write_config(path):
    heading = ("# generated by scripts/characterise.py from signoff/khotsense.toml and signoff/khotsense.limits.toml;\n"
               "# the process points of the monitor trim, run by 'make characterise' and never by CI\n")
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(heading + toml_text(configuration()))


# tables

def monitor_source(config):
    """Whether the configuration simulates the monitor from its layout, as its cell keys give it."""
    library = config.get("library", {})
    entry = next((cell for cell in config.get("cell", []) if cell.get("name") == MONITOR), {})
    return "drawn" if any(key in library or key in entry for key in LAYOUT_KEYS) else "schematic"


def check_netlist(folder, source):
    """The cells that the run simulated must hold the monitor as the configuration says."""
    path = folder / "cells.spice"
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: file is missing") from None
    if not re.search(rf"(?m)^\.subckt {MONITOR}\b", text):
        raise CharacteriseError(f"{path}: no subcircuit {MONITOR}")
    extracted = re.search(rf"(?m)^\* {MONITOR}, extracted\b", text) is not None
    if extracted != (source == "drawn"):
        raise CharacteriseError(f"{path}: {MONITOR} is {'extracted' if extracted else 'its schematic'}, "
                                f"but the configuration gives it as {source}")


def read_log(path):
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: file is missing") from None
    if not re.search(r"(?m)^Not a sign-off\.", text):
        last = [line for line in text.splitlines() if line.strip()][-1:] or ["nothing"]
        raise CharacteriseError(f"{path}: signoff sim did not finish; its last line is: {last[0]}")
    return text


def read_point(folder):
    """Nominal curve and monitor count that the model's characterise mode left in a run folder."""
    try:
        temperatures, codes = trim.read_curve(folder / model.POINT_CURVE_NAME)
        events = post.read_events(folder / model.POINT_MONITOR_NAME, ["monitor_count"])
    except (ValueError, post.InputError) as error:
        raise CharacteriseError(f"{folder.name}: {error}") from None
    if temperatures.shape != model.READ_TEMPERATURES.shape or np.any(temperatures != model.READ_TEMPERATURES):
        raise CharacteriseError(f"{folder.name}: the curve is not at {model.FIRST:g} to {model.LAST:g} degC in 1 degC steps")
    if not events["monitor_count"] > 0:
        raise CharacteriseError(f"{folder.name}: monitor count {events['monitor_count']:g} is not positive")
    return codes, events["monitor_count"]


def curvature(codes):
    """Departure in degC of a curve from its own 10/60 line at each reading temperature."""
    column = [int(np.flatnonzero(model.READ_TEMPERATURES == degc)[0]) for degc in (trim.TRIM_LOW, trim.TRIM_HIGH)]
    a, b = trim.two_point(codes[column[0]], codes[column[1]])
    return trim.temperature(codes, a, b) - model.READ_TEMPERATURES


def build_tables(config_path, runs, log_path):
    config = read_toml(config_path)
    if config.get("name") != NAME:
        raise CharacteriseError(f"{config_path}: not a configuration written by scripts/characterise.py")
    read_log(log_path)
    source = monitor_source(config)
    names = points()
    if [corner.get("name") for corner in config.get("corner", [])] != names:
        raise CharacteriseError(f"{config_path}: its corners are not the 15 process points")

    curves, counts = [], []
    for name in names:
        folder = pathlib.Path(runs) / "spec" / BENCH / name
        if not folder.is_dir():
            raise CharacteriseError(f"{folder}: no run of process point {name}")
        check_netlist(folder, source)
        codes, count = read_point(folder)
        curves.append(codes)
        counts.append(count)
    curves = np.array(curves)

    column = [int(np.flatnonzero(model.READ_TEMPERATURES == degc)[0]) for degc in (trim.TRIM_LOW, trim.TRIM_HIGH)]
    a, b = trim.two_point(curves[:, column[0]], curves[:, column[1]])
    table = trim.MonitorTable(names, counts, a, b, model.READ_TEMPERATURES, curvature(curves[names.index("tt")]))
    return table, curves, source


def provenance(source):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "--no-optional-locks", "diff", "--quiet", "HEAD", "--", "circuits", "layout",
                                  "benches", "khotsense", "signoff"], cwd=ROOT, capture_output=True).returncode
    except (OSError, subprocess.CalledProcessError):
        raise CharacteriseError("git cannot name the commit that the tables come from") from None
    today = datetime.date.today().isoformat()
    where = f"commit {commit}" + (" with uncommitted changes to the circuits, layouts, benches or configuration"
                                  if changed else "")
    monitor = "from its extracted layout" if source == "drawn" else "from its schematic"
    return (f"generated by `{COMMAND}` (scripts/characterise.py) on {today} from {where}, "
            f"{MONITOR} simulated {monitor}")


def write_tables(table, curves, source, out):
    made = provenance(source)
    out = pathlib.Path(out)
    monitor_notes = [made, "process points at 1.2 V: monitor count at 30 degC and a and b of the line 1/N = a/T + b "
                           "through the nominal curve at 10 and 60 degC, then the tt curve's departure from that line "
                           "in degC; counts and codes are the nominal die's, 256-period window, averaged over clock "
                           "phases and fine position"]
    curve_notes = [made, "code of the nominal die at each process point, 256-period window, 1.2 V, averaged over "
                         "clock phases and fine position"]

    # each table is written beside its place and moved in, so a failed run leaves the old one whole
    written = []
    for name, writer, notes in ((trim.MONITOR_TABLE.name, lambda path, notes: trim.write_monitor_table(path, table, notes),
                                 monitor_notes),
                                (model.PROCESS_CURVES.name, lambda path, notes: model.write_process_curves(
                                    path, model.READ_TEMPERATURES, table.points, curves.T, notes), curve_notes)):
        spare = out / (name + ".part")
        writer(spare, notes)
        written.append((spare, out / name))
    trim.read_monitor_table(written[0][0])
    model.read_process_curves(written[1][0], table.points)
    for spare, path in written:
        os.replace(spare, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    config = commands.add_parser("config", help="write the configuration")
    config.add_argument("--out", required=True)
    tables = commands.add_parser("tables", help="write the monitor table and the process curves from the runs")
    tables.add_argument("--config", required=True)
    tables.add_argument("--runs", required=True, help="the --out folder of signoff sim")
    tables.add_argument("--log", required=True, help="what signoff sim printed")
    tables.add_argument("--out", default=str(ROOT / "tables"))
    args = parser.parse_args(argv)

    try:
        if args.command == "config":
            write_config(args.out)
        else:
            table, curves, source = build_tables(args.config, args.runs, args.log)
            write_tables(table, curves, source, args.out)
            for point, count, a, b in zip(table.points, table.monitor, table.a, table.b):
                print(f"{point:12s} monitor {count:8.3f}  b/a {b / a:.6g}")
    except (CharacteriseError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
