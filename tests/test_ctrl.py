import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def simulate(case, work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = work / "case.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "khot_ctrl.sv"),
                    str(CASES / case)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=120, check=True)
    return result.stdout


def test_start_in_settle_wait(tmp_path):
    output = simulate("ctrl_start_in_settle.sv", tmp_path)
    assert "failures = 0" in output, output


def test_monitor_conversion(tmp_path):
    output = simulate("ctrl_monitor_conversion.sv", tmp_path)
    assert "failures = 0" in output, output
