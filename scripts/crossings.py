#!/usr/bin/env python3
"""Block benches at the crossings of the supply, temperature and process ranges, outside CI.

The configuration is written under build/, because CI runs every configuration in signoff/.
"""
import argparse
import csv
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
CONFIG = ROOT / "signoff" / "khotsense.toml"
LIMITS = ROOT / "signoff" / "khotsense.limits.toml"
NAME = "khotsense_crossings"

# corners outside the locked three
CROSSINGS = [
    {"name": "ss_1v5_0c", "process": "ss", "vdd": 1.5, "temp": 0},
    {"name": "ss_1v1_70c", "process": "ss", "vdd": 1.1, "temp": 70},
    {"name": "ff_1v1_0c", "process": "ff", "vdd": 1.1, "temp": 0},
    {"name": "ff_1v1_70c_rc_high", "process": "ff", "vdd": 1.1, "temp": 70, "res": "high", "cap": "high"},
    {"name": "ss_1v1_0c_rc_high", "process": "ss", "vdd": 1.1, "temp": 0, "res": "high", "cap": "high"},
    {"name": "ff_1v5_70c_rc_low", "process": "ff", "vdd": 1.5, "temp": 70, "res": "low", "cap": "low"},
    {"name": "tt_1v2_27c_rc_high", "process": "tt", "vdd": 1.2, "temp": 27, "res": "high", "cap": "high"},
    {"name": "tt_1v2_27c_rc_low", "process": "tt", "vdd": 1.2, "temp": 27, "res": "low", "cap": "low"},
    {"name": "sf_1v2_27c", "process": "sf", "vdd": 1.2, "temp": 27},
    {"name": "fs_1v2_27c", "process": "fs", "vdd": 1.2, "temp": 27},
]

# bench and the processes it runs at (None: every crossing)
BENCHES = {
    "core_temp": None,
    "startup": None,
    "loops": None,
    "convert": ("ss", "ff"),
    "convert_monitor": ("ss", "ff"),
    "headroom": None,
    "comp_offset": None,
    "bow": None,
}
SLOW = "each of its runs takes several minutes"
LEFT_OUT = {
    "core_supply": "its one row, supply_shift, is set at tt alone, and the bench sweeps the supply itself",
    "model": "it is the model of 1,000 dies, whose rows are set at 1.2 V, and each run takes about five minutes",
    "table": "its rows hold the stored monitor table to the nominal die at the sign-off corners' process points",
    "agreement": "its row compares the model with the transistors at tt alone",
    "logic": "it simulates the control's RTL, which no transistor corner bears on",
    "flow": "it times the routed control at the kit's slow and fast Liberty, which no transistor corner bears on",
    "curve": "it writes the typical curve of the one-point trim at tt, and no row judges it",
}

ROW_KEYS = ("name", "figure", "cell", "min", "max", "unit", "about", "stretch", "at")
NOT_COPIED = {"include", "name", "corner", "spec", "bench", "goal", "fault", "rebuilt"}
LAYOUT_KEYS = ("layout", "extracted", "parasitics", "netlist")
REMADE_AFTER = "circuits/, layout/, benches/, khotsense/, signoff/khotsense.toml, signoff/khotsense.limits.toml or scripts/crossings.py"


class CrossingsError(Exception):
    pass


def words(names):
    names = list(names)
    return ", ".join(names[:-1]) + " and " * (len(names) > 1) + names[-1] if names else ""


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CrossingsError(f"{path}: file is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: {error}") from None


def source(row):
    return row["figure"].rpartition(".")[0]


# configuration

def crossing_rows(specs, benches):
    """Rows of the chosen benches without corners or samples, repeats merged into one row.

    A row judged on a statistic of its samples (sigma/mean and the like) has no meaning without them, so it is left out.
    """
    groups = {}
    for spec in specs:
        if source(spec) not in benches or spec.get("statistic", "worst") != "worst":
            continue
        row = {key: spec[key] for key in ROW_KEYS if key in spec}
        key = json.dumps({name: value for name, value in row.items() if name not in ("name", "about")}, sort_keys=True)
        groups.setdefault(key, []).append((row, spec))

    rows = []
    for members in groups.values():
        row, spec = next(((row, spec) for row, spec in members if not narrowed(spec)), members[0])
        notes = [row.get("about", "").rstrip(".")] if row.get("about") else []
        if narrowed(spec):
            notes.append(f"The sign-off judges it {narrowed(spec)}")
        for other, other_spec in members:
            if other is not row:
                notes.append(f"The same bar is set by {other['name']}" + f", {narrowed(other_spec)}" * bool(narrowed(other_spec)))
        row["about"] = ". ".join(notes) + "." if notes else ""
        rows.append(row)

    # same bar at the crossing's own supply, not judged
    for row in list(rows):
        at = dict(row.get("at", {}))
        if at.pop("vdd", None) is not None:
            extra = {key: value for key, value in row.items() if key != "at"}
            extra |= {"name": f"{row['name']}_own_supply", "stretch": True,
                      "about": f"The figure of {row['name']} at the crossing's own supply, shown without a verdict."}
            if at:
                extra["at"] = at
            rows.append(extra)
    return rows


def narrowed(spec):
    parts = []
    if spec.get("corners"):
        parts.append(f"at {words(spec['corners'])} alone")
    if spec.get("samples"):
        parts.append(f"with {spec['samples']} mismatch samples")
    return " ".join(parts)


def configuration(config=CONFIG, limits=LIMITS, only=None):
    project, locked = read_toml(config), read_toml(limits)
    crossings = [crossing for crossing in CROSSINGS if only is None or crossing["name"] in only]
    if only is not None and (unknown := sorted(set(only) - {crossing["name"] for crossing in CROSSINGS})):
        raise CrossingsError(f"no crossing {', '.join(unknown)}; there are {', '.join(c['name'] for c in CROSSINGS)}")

    # settings of both files
    settings = {}
    for path, data in ((limits, locked), (config, project)):
        for key, value in data.items():
            if key in NOT_COPIED:
                continue
            if isinstance(value, dict) and isinstance(settings.get(key), dict):
                for inner, entry in value.items():
                    if inner in settings[key] and settings[key][inner] != entry:
                        raise CrossingsError(f"{path}: {key}.{inner} is set twice")
                    settings[key][inner] = entry
            elif key in settings and settings[key] != value:
                raise CrossingsError(f"{path}: {key} is set twice")
            else:
                settings[key] = value

    # benches
    known = {bench.get("name"): bench for bench in project.get("bench", [])}
    if unsorted := [name for name in known if name not in BENCHES and name not in LEFT_OUT]:
        raise CrossingsError(f"{config} has bench {', '.join(unsorted)}, which scripts/crossings.py neither runs "
                             "nor leaves out: add it to BENCHES or LEFT_OUT there")
    benches = {}
    for name, processes in BENCHES.items():
        if name not in known:
            raise CrossingsError(f"{config} has no [[bench]] {name}")
        where = [crossing["name"] for crossing in crossings if processes is None or crossing["process"] in processes]
        if where:
            benches[name] = where

    # rows
    rows = crossing_rows(locked.get("spec", []) + project.get("spec", []), benches)
    for bench in benches:
        if not any(source(row) == bench for row in rows):
            raise CrossingsError(f"no row of {limits} or {config} judges bench {bench}")
    for row in rows:
        if len(benches[source(row)]) < len(crossings):
            row["corners"] = benches[source(row)]
            row["reason"] = f"{source(row)} runs at the {words(BENCHES[source(row)])} crossings alone, because {SLOW}"

    data = {"name": NAME} | settings
    data["bench"] = [known[name] for name in benches]
    data["corner"] = crossings
    data["spec"] = rows
    return data


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value) if math.isfinite(value) else ("nan" if math.isnan(value) else ("inf" if value > 0 else "-inf"))
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(map(toml_value, value)) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(entry)}" for key, entry in value.items()) + "}"
    raise CrossingsError(f"cannot write {value!r} in TOML")


def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def is_tables(value):
    return isinstance(value, list) and value and all(isinstance(entry, dict) for entry in value)


def toml_text(data):
    plain = [f"{toml_key(key)} = {toml_value(value)}" for key, value in data.items()
             if not isinstance(value, dict) and not is_tables(value)]
    parts = ["\n".join(plain)]
    for key, value in data.items():
        if isinstance(value, dict):
            parts.append("\n".join([f"[{toml_key(key)}]"] + [f"{toml_key(inner)} = {toml_value(entry)}" for inner, entry in value.items()]))
        elif is_tables(value):
            for entry in value:
                parts.append("\n".join([f"[[{toml_key(key)}]]"] + [f"{toml_key(inner)} = {toml_value(item)}" for inner, item in entry.items()]))
    text = "\n\n".join(parts) + "\n"
    if tomllib.loads(text) != data:
        raise CrossingsError("the configuration does not read back as written")
    return text


def write_config(path, only=None):
    data = configuration(only=only)
    heading = ("# generated by scripts/crossings.py from signoff/khotsense.toml and signoff/khotsense.limits.toml;\n"
               "# the crossings of the ranges, run by 'make crossings' and never by CI\n")
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(heading + toml_text(data))


# figures

def margin(row, value):
    bars = [value - row["min"]] if "min" in row else []
    bars += [row["max"] - value] if "max" in row else []
    return min(bars)


def worst(row, values):
    """The value nearest to or furthest past the limit; ties go to the lower value, so order does not matter."""
    return min(values, key=lambda value: (margin(row, value), value))


def read_values(path):
    """{(row, crossing, conditions): [values]} and {row: netlist} from signoff's spec/values.csv."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise CrossingsError(f"{path}: file is missing, so the simulation did not finish") from None
    table = list(csv.reader(lines))
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise CrossingsError(f"{path}: first line is not row,where,value,unit,netlist")
    values, netlists = {}, {}
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != 5:
            raise CrossingsError(f"{path}: line {number} has {len(fields)} fields, not 5")
        name, where, text, _, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise CrossingsError(f"{path}: line {number}: {name} at {where} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise CrossingsError(f"{path}: line {number}: {name} at {where} is {text}, not a finite number")
        place = where.split()
        if not place:
            raise CrossingsError(f"{path}: line {number} names no corner")
        values.setdefault((name, place[0], " ".join(place[1:])), []).append(value)
        netlists.setdefault(name, set()).add(netlist)
    return values, netlists


def read_log(path):
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise CrossingsError(f"{path}: file is missing") from None
    if not re.search(r"(?m)^Not a sign-off\.", text):
        last = [line for line in text.splitlines() if line.strip()][-1:] or ["nothing"]
        raise CrossingsError(f"{path}: signoff sim did not finish; its last line is: {last[0]}")
    return text


def conditions(row):
    """The 'where' suffixes that signoff gives a row's runs, for a row whose at holds one value each."""
    at = row.get("at", {})
    for name, value in at.items():
        if isinstance(value, list) and len(value) != 1:
            return None
    return " ".join(f"{name.lower()}={value[0] if isinstance(value, list) else value}" for name, value in sorted(at.items()))


def collect(config, values, log):
    """{(row, crossing): worst value} for every row of the configuration at each of its corners."""
    crossings = [corner["name"] for corner in config.get("corner", [])]
    results, missing = {}, []
    for row in config.get("spec", []):
        wanted = conditions(row)
        for crossing in row.get("corners", crossings):
            found = [value for (name, corner, where), numbers in values.items() if name == row["name"] and corner == crossing
                     and (wanted is None or where == wanted) for value in numbers]
            if found:
                results[row["name"], crossing] = worst(row, found)
            else:
                missing.append((row["name"], crossing))
    known = {(row["name"], crossing) for row in config.get("spec", []) for crossing in row.get("corners", crossings)}
    if extra := sorted({(name, corner) for name, corner, _ in values} - known):
        raise CrossingsError(f"values.csv holds {extra[0][0]} at {extra[0][1]}, which the configuration does not ask for")
    if missing:
        names = list(dict.fromkeys(name for name, _ in missing))
        row = next(row for row in config["spec"] if row["name"] == names[0])
        reason = re.search(rf"(?m)^row {re.escape(row['name'])}, not measured: (.*)$", log)
        because = (f"signoff sim says of {row['name']}: {reason[1]}" if reason
                   else f"the log has no row {row['name']}, so bench {source(row)} was not run")
        places = list(dict.fromkeys(crossing for _, crossing in missing))
        where = words(places) if len(places) <= 3 else f"{len(places)} crossings"
        raise CrossingsError(f"{len(missing)} figure{'s' * (len(missing) > 1)} missing, of {words(names)} at {where}; {because}")
    return results


# document

def show(value):
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.3g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{show(row['min'])} to {show(row['max'])}{unit}"
    elif "max" in row:
        text = f"at most {show(row['max'])}{unit}"
    else:
        text = f"at least {show(row['min'])}{unit}"
    return text


def at_text(row):
    units = {"vdd": "V", "temp": "degC"}
    return ", ".join(f"{value} {units[name]}" if name in units else f"{name} = {value}" for name, value in sorted(row.get("at", {}).items()))


def cell(row, value):
    met = margin(row, value) >= 0
    if row.get("stretch"):
        return f"{show(value)}" + ("" if met else " (outside the bar)")
    return f"{show(value)} met" if met else f"**{show(value)} MISSED**"


def netlist_text(config, netlists, log):
    """Which netlists the run simulated, from the cells' keys, checked against what signoff sim printed."""
    library = config.get("library", {})
    entries = {entry.get("name"): entry for entry in config.get("cell", [])}
    cells = list(dict.fromkeys([*library.get("cells", []), *entries]))
    extracted = [name for name in cells if any(key in library or key in entries.get(name, {}) for key in LAYOUT_KEYS)]
    schematic = [name for name in cells if name not in extracted]
    printed = re.search(r"(?m)^Not a sign-off\. Schematic of (.*?)(?: and \d+ more)?; runs in ", log)
    names = printed[1].split(", ") if printed else []
    plain = [name for name in names if not name.startswith("sky130_")]
    kit = [name for name in names if name.startswith("sky130_")]
    wrong = [name for name in plain if name not in schematic]
    # a run marked schematic needs a project cell without a layout key, or a kit cell that signoff sim named
    if wrong or "schematic" in set().union(*netlists.values()) and not schematic and not kit:
        raise CrossingsError(f"signoff sim ran the schematic of {words(wrong) or 'a cell'}, which has a layout key in the configuration")
    if not extracted:
        return f"Every cell ({words(schematic)}) was simulated from its schematic, because no cell has a layout key in signoff/khotsense.toml yet."
    if not schematic:
        return (f"Every cell ({words(extracted)}) was simulated from its extracted layout, as the cells' keys in signoff/khotsense.toml give it"
                + (f", and the kit's {words(kit)} from the kit's netlist." if kit else "."))
    return (f"The extracted layouts of {words(extracted)} and the schematics of {words(schematic)} were simulated, "
            "as the cells' keys in signoff/khotsense.toml give them.")


def document(config, results, netlist, made=""):
    crossings, rows = config["corner"], config["spec"]
    names = [crossing["name"] for crossing in crossings]
    lines = ["# Benches at the crossings of the ranges", ""]
    lines += [
        "This file is generated by `make crossings` (scripts/crossings.py) and must not be edited by hand. "
        f"It must be remade after any change to {REMADE_AFTER}. {made}".strip(), "",
        "The locked corners (tt, ss_cold, ff_hot) move process, supply, temperature and passives together. "
        "The corners below cross them: a slow process at the high supply, a fast one at the low supply, passives against "
        "the transistors, and the skewed processes. They are run by `signoff sim` on a configuration of their own "
        "(build/crossings/crossings.toml), which takes its benches from signoff/khotsense.toml and its bars from the rows "
        "of signoff/khotsense.limits.toml and signoff/khotsense.toml. CI does not run it, so nothing here gates a sign-off.", "",
        netlist, "",
    ]
    if names != [crossing["name"] for crossing in CROSSINGS]:
        lines += [f"**Partial run**: only {words(names)} of the {len(CROSSINGS)} crossings were run.", ""]

    lines += ["## Corners", "", "| Crossing | Process | Supply (V) | Temperature (degC) | Res and cap | Benches |", "|---|---|---|---|---|---|"]
    for crossing in crossings:
        run = dict.fromkeys(source(row) for row in rows if crossing["name"] in row.get("corners", names))
        lines.append(f"| {crossing['name']} | {crossing['process']} | {crossing['vdd']:g} | {crossing['temp']:g} | "
                     f"{crossing.get('res', 'typical')} | {', '.join(run)} |")
    lines.append("")

    for bench in [entry["name"] for entry in config.get("bench", [])]:
        chosen = [row for row in rows if source(row) == bench]
        heads = [f"{row['name']} ({limit_text(row)}" + f", at {at_text(row)}" * bool(row.get("at"))
                 + ", stretch" * bool(row.get("stretch")) + ")" for row in chosen]
        lines += [f"## {bench}", "", "| Crossing | " + " | ".join(heads) + " | Verdict |", "|---" * (len(heads) + 2) + "|"]
        for crossing in chosen[0].get("corners", names):
            missed = [row["name"] for row in chosen if not row.get("stretch") and margin(row, results[row["name"], crossing]) < 0]
            verdict = "met" if not missed else "**missed**: " + ", ".join(missed)
            lines.append(f"| {crossing} | " + " | ".join(cell(row, results[row["name"], crossing]) for row in chosen) + f" | {verdict} |")
        lines.append("")
        lines += [f"- {row['name']} ({row['figure']}): {row.get('about') or 'no description'}" for row in chosen]
        lines.append("")

    run = set(map(source, rows))
    left = [f"{bench} at the {words([p for p in dict.fromkeys(c['process'] for c in CROSSINGS) if p not in processes])} "
            f"crossings ({SLOW})" for bench, processes in BENCHES.items() if processes and bench in run]
    left += [f"{bench} ({reason})" for bench, reason in LEFT_OUT.items()]
    left += ["mismatch samples, and so the rows judged on a statistic of samples (sigma/mean and the like)",
             "the rows of the model, agreement, logic and flow, which are not block benches"]
    lines += [
        "## Scope", "",
        "Every row is judged at every crossing that runs its bench, including a row that the sign-off judges at "
        "fewer corners, so a miss there is a finding to review rather than a failed sign-off. A row with samples is "
        "judged without mismatch against the bar of its plain row. A row with its own supply (at 1.2 V) is judged at "
        "that supply with the crossing's process, temperature and passives, and its figure at the crossing's supply is "
        "shown beside it without a verdict. The core_temp and bow benches sweep 0 to 70 degC themselves, so a crossing's "
        "temperature does not reach their figures.", "",
        "Not run: " + "; ".join(left) + ".", "",
    ]
    return "\n".join(lines)


def provenance():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "--no-optional-locks", "diff", "--quiet", "HEAD", "--", "circuits", "layout", "benches", "khotsense", "signoff"],
                                 cwd=ROOT, capture_output=True).returncode
    except (OSError, subprocess.CalledProcessError):
        return ""
    today = datetime.date.today().isoformat()
    return f"This run was made on {today} from commit {commit}" + (", with uncommitted changes to the circuits, layouts, benches or configuration." if changed else ".")


def report(config_path, runs, log_path, made=""):
    config = read_toml(config_path)
    if config.get("name") != NAME or not config.get("corner") or not config.get("spec"):
        raise CrossingsError(f"{config_path}: not a configuration written by scripts/crossings.py")
    benches = [bench.get("name") for bench in config.get("bench", [])]
    if missing := [bench for bench in benches if not any(source(row) == bench for row in config["spec"])]:
        raise CrossingsError(f"{config_path}: no row judges bench {', '.join(missing)}")
    if unknown := sorted({source(row) for row in config["spec"]} - set(benches)):
        raise CrossingsError(f"{config_path}: there is no [[bench]] {', '.join(unknown)}")
    log = read_log(log_path)
    values, netlists = read_values(pathlib.Path(runs) / "spec" / "values.csv")
    results = collect(config, values, log)
    return document(config, results, netlist_text(config, netlists, log), made)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    config = commands.add_parser("config", help="write the configuration")
    config.add_argument("--out", required=True)
    config.add_argument("--only", help="these crossings, with commas between them, while developing")
    benches = commands.add_parser("benches", help="print the benches of a configuration")
    benches.add_argument("config")
    written = commands.add_parser("report", help="write the document from the runs")
    written.add_argument("--config", required=True)
    written.add_argument("--runs", required=True, help="the --out folder of signoff sim")
    written.add_argument("--log", required=True, help="what signoff sim printed")
    written.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "config":
            write_config(args.out, args.only.split(",") if args.only else None)
        elif args.command == "benches":
            print(" ".join(bench["name"] for bench in read_toml(args.config).get("bench", [])))
        else:
            text = report(args.config, args.runs, args.log, provenance())
            out = pathlib.Path(args.out)
            spare = out.with_name(out.name + ".part")
            spare.write_text(text)
            os.replace(spare, out)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
