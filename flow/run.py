import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
TIMING = WORK / "timing"
RESULTS = WORK / "results" / "sky130hd" / "khot_ctrl" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "khot_ctrl" / "base"

LIBERTY = pathlib.Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v28.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v56.lib",
}

# hung tools only; the whole flow takes a few minutes
FLOW_TIMEOUT_SECONDS = 1500
TIMING_TIMEOUT_SECONDS = 300

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
CHECK_LINE = re.compile(r"^(antenna_nets|placement) (\S+)$")

# OpenSTA gives 1e30 (printed INF) where no path is timed
UNTIMED_NS = 1e20


class FlowError(Exception):
    pass


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
        raise FlowError(f"{what}: no timed path ({text})")
    return value


def parse_slack(text, corner):
    """Worst setup and hold slack in ns from report_worst_slack at one corner."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("worst slack"):
            continue
        match = WORST_SLACK.match(line)
        if match is None:
            raise FlowError(f"{corner}: garbled slack line: {line}")
        side = match.group(1)
        if side in found:
            raise FlowError(f"{corner}: worst slack {side} printed twice")
        found[side] = parse_number(match.group(2), f"{corner} worst slack {side}")
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"{corner}: no worst slack {side} line")
    return found["max"], found["min"]


def worst_slacks(reports):
    """Worst setup and worst hold slack over {corner: report text}."""
    if not reports:
        raise FlowError("no corner reports")
    slacks = [parse_slack(text, corner) for corner, text in reports.items()]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def count_route_drc(text):
    """Violations in the detailed router's report, which is empty when it is clean."""
    count = 0
    for line in text.splitlines():
        if line.strip().startswith("violation type:"):
            count += 1
    if count == 0 and text.strip():
        raise FlowError("routing drc report has text but no violation lines")
    return count


def count_placement(json_text):
    """Violations in check_placement's json report."""
    try:
        categories = json.loads(json_text)["DPL"]["category"]
        count = sum(len(category["violations"]) for category in categories.values())
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise FlowError(f"garbled placement report: {error}") from None
    if count == 0:
        raise FlowError("placement check failed but its report holds no violation")
    return count


def parse_checks(text, placement_json=None):
    """Antenna nets and placement violations from the checks session."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = CHECK_LINE.match(line)
        if match is None:
            raise FlowError(f"garbled checks line: {line}")
        if match.group(1) in found:
            raise FlowError(f"{match.group(1)} printed twice")
        found[match.group(1)] = match.group(2)
    for name in ("antenna_nets", "placement"):
        if name not in found:
            raise FlowError(f"checks report has no {name} line")
    if not found["antenna_nets"].isdigit():
        raise FlowError(f"antenna_nets: not a count: {found['antenna_nets']}")
    antennas = int(found["antenna_nets"])
    if found["placement"] == "passed":
        if placement_json is not None:
            raise FlowError("placement check passed but left a report")
        placement = 0
    elif found["placement"] == "failed":
        if placement_json is None:
            raise FlowError("placement check failed and left no report")
        placement = count_placement(placement_json)
    else:
        raise FlowError(f"placement: unknown result {found['placement']}")
    return antennas, placement


def count_violations(drc_text, checks_text, placement_json=None):
    """Routing drc, antenna and placement violations, each and summed."""
    drc = count_route_drc(drc_text)
    antennas, placement = parse_checks(checks_text, placement_json)
    return drc + antennas + placement, (drc, antennas, placement)


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def tool_environment():
    env = dict(os.environ, TMPDIR="/tmp")
    # a make above this one must not hand its job server down
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)
    return env


def run_logged(command, log, timeout, env):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env,
                                    cwd=WORK, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out, see {log.relative_to(ROOT)}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log.relative_to(ROOT)}")


def run_flow(env):
    flow_home = env.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    command = ["make", "-f", str(pathlib.Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}", "NUM_CORES=1", "finish"]
    started = time.monotonic()
    run_logged(command, WORK / "flow.log", FLOW_TIMEOUT_SECONDS, env)
    return time.monotonic() - started


def run_timing(env):
    pdk_root = env.get("PDK_ROOT")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set")
    TIMING.mkdir(parents=True)
    common = {
        "CTRL_ODB": str(RESULTS / "6_final.odb"),
        "CTRL_SPEF": str(RESULTS / "6_final.spef"),
        "CTRL_SDC": str(FLOW / "khot_ctrl.sdc"),
    }
    for path in (RESULTS / "6_final.odb", RESULTS / "6_final.spef", RESULTS / "6_final.gds"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name}")

    reports = {}
    for corner, liberty in CORNERS.items():
        library = pathlib.Path(pdk_root) / LIBERTY / liberty
        if not library.is_file():
            raise FlowError(f"missing liberty {library}")
        report = TIMING / f"{corner}.rpt"
        corner_env = dict(env, **common, CTRL_LIB=str(library), CTRL_REPORT=str(report))
        run_logged(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "timing.tcl")],
                   TIMING / f"{corner}.log", TIMING_TIMEOUT_SECONDS, corner_env)
        reports[corner] = read(report)

    checks = TIMING / "checks.rpt"
    placement = TIMING / "placement.json"
    checks_env = dict(env, **common, CTRL_REPORT=str(checks), CTRL_PLACEMENT=str(placement))
    run_logged(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "checks.tcl")],
               TIMING / "checks.log", TIMING_TIMEOUT_SECONDS, checks_env)
    placement_json = placement.read_text() if placement.is_file() else None
    return reports, read(checks), placement_json


def main():
    os.chdir(ROOT)
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            print(f"missing tool: {tool}", file=sys.stderr)
            return 1
    env = tool_environment()
    try:
        if WORK.exists():
            shutil.rmtree(WORK)
        WORK.mkdir(parents=True)
        seconds = run_flow(env)
        reports, checks, placement_json = run_timing(env)
        setup, hold = worst_slacks(reports)
        violations, (drc, antennas, placement) = count_violations(
            read(REPORTS / "5_route_drc.rpt"), checks, placement_json)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow took {seconds:.0f} s: drc {drc}, antenna nets {antennas}, placement {placement}",
          file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
