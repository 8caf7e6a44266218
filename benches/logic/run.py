import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "khot_ctrl.sv"

# top module, its sources and the figures that its summary must hold
BENCHES = {
    "logic_bench": {
        "sources": [RTL, BENCH / "khot_ctrl_model.sv", BENCH / "osc_source.sv", BENCH / "khot_ctrl_tb.sv"],
        "top": "khot_ctrl_tb",
    },
    "reset_test": {
        "sources": [RTL, BENCH / "osc_source.sv", BENCH / "khot_ctrl_reset_tb.sv"],
        "top": "khot_ctrl_reset_tb",
    },
}
FIGURES = ("checks", "failures", "unknown_bits")

# vvp stops long before this; it only catches a hung run
TIMEOUT_SECONDS = 600

SUMMARY = re.compile(r"^(\w+) (\w+) = (.*)$")


class BenchError(Exception):
    pass


def parse_summary(text, tag):
    """Figures of one bench from its vvp output, with its failure lines counted."""
    figures = {}
    ended = False
    fail_lines = 0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("FAIL:"):
            fail_lines += 1
            continue
        if line == f"{tag} end":
            if ended:
                raise BenchError(f"{tag}: end line printed twice")
            ended = True
            continue
        if not line.startswith(tag + " "):
            continue
        if ended:
            raise BenchError(f"{tag}: summary line after the end line: {line}")
        match = SUMMARY.match(line)
        if match is None or match.group(1) != tag:
            raise BenchError(f"{tag}: garbled summary line: {line}")
        name, value = match.group(2), match.group(3)
        if name not in FIGURES:
            raise BenchError(f"{tag}: unknown figure {name}")
        if name in figures:
            raise BenchError(f"{tag}: {name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{tag}: {name} is not a count: {value}")
        figures[name] = int(value)

    if not ended:
        raise BenchError(f"{tag}: no end line, the bench did not finish")
    for name in FIGURES:
        if name not in figures:
            raise BenchError(f"{tag}: no {name} line")
    if figures["checks"] == 0:
        raise BenchError(f"{tag}: no checks were made")
    if figures["failures"] != fail_lines:
        raise BenchError(f"{tag}: failures = {figures['failures']} but {fail_lines} FAIL lines")
    return figures


def total(results):
    return {name: sum(figures[name] for figures in results.values()) for name in ("failures", "unknown_bits")}


def run_tool(command, log, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_SECONDS, cwd=ROOT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} timed out after {TIMEOUT_SECONDS} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}, see {log}")
    return result.stdout


def run_bench(tag, work):
    spec = BENCHES[tag]
    for source in spec["sources"]:
        if not source.is_file():
            raise BenchError(f"{tag}: missing source {source}")
    image = work / f"{tag}.vvp"
    if image.exists():
        image.unlink()
    run_tool(["iverilog", "-g2012", "-s", spec["top"], "-o", str(image)] + [str(source) for source in spec["sources"]],
             work / f"{tag}.compile.log", f"{tag}: iverilog")
    if not image.is_file():
        raise BenchError(f"{tag}: iverilog wrote no image")
    output = run_tool(["vvp", "-n", str(image)], work / f"{tag}.log", f"{tag}: vvp")
    return parse_summary(output, tag)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} is not installed", file=sys.stderr)
            return 1
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)

    try:
        results = {tag: run_bench(tag, work) for tag in BENCHES}
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for tag, figures in results.items():
        print(f"logic: {tag} made {figures['checks']} checks, log in {work / (tag + '.log')}", file=sys.stderr)
    for name, value in total(results).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
