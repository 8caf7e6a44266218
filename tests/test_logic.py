import importlib.util
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUN = ROOT / "benches" / "logic" / "run.py"

spec = importlib.util.spec_from_file_location("logic_run", RUN)
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)


def case_text(name):
    return (CASES / name).read_text()


def test_known_answer():
    bench = logic_run.parse_summary(case_text("logic_bench_output.log"), "logic_bench")
    assert bench == {"checks": 530, "failures": 2, "unknown_bits": 0}
    reset = logic_run.parse_summary(case_text("logic_reset_output.log"), "reset_test")
    assert reset == {"checks": 1079, "failures": 1, "unknown_bits": 13}


def test_figures_add_up_in_either_order():
    bench = {"checks": 530, "failures": 2, "unknown_bits": 0}
    reset = {"checks": 1079, "failures": 1, "unknown_bits": 13}
    expected = {"failures": 3, "unknown_bits": 13}
    assert logic_run.total({"logic_bench": bench, "reset_test": reset}) == expected
    assert logic_run.total({"reset_test": reset, "logic_bench": bench}) == expected


def test_other_bench_summary_is_not_taken():
    with pytest.raises(logic_run.BenchError, match="no end line"):
        logic_run.parse_summary(case_text("logic_reset_output.log"), "logic_bench")


def test_garbled_summary_fails():
    with pytest.raises(logic_run.BenchError, match="not a count"):
        logic_run.parse_summary(case_text("logic_garbled_output.log"), "logic_bench")


def test_truncated_run_fails():
    with pytest.raises(logic_run.BenchError, match="no end line"):
        logic_run.parse_summary(case_text("logic_truncated_output.log"), "logic_bench")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("logic_bench unknown_bits = 0\n", ""), "no unknown_bits line"),
    (lambda text: text.replace("logic_bench failures = 2\n", "logic_bench failures = 2\nlogic_bench failures = 0\n"),
     "printed twice"),
    (lambda text: text.replace("logic_bench failures = 2", "logic_bench failures = -2"), "not a count"),
    (lambda text: text.replace("logic_bench failures = 2", "logic_bench failures = 1"), "FAIL lines"),
    (lambda text: text.replace("logic_bench checks = 530", "logic_bench checks = 0"), "no checks"),
    (lambda text: text.replace("logic_bench unknown_bits = 0", "logic_bench unknown bits = 0"), "garbled"),
    (lambda text: text + "logic_bench failures = 0\n", "after the end line"),
])
def test_damaged_summary_fails(edit, message):
    with pytest.raises(logic_run.BenchError, match=message):
        logic_run.parse_summary(edit(case_text("logic_bench_output.log")), "logic_bench")


def test_failing_tool_fails(tmp_path):
    with pytest.raises(logic_run.BenchError, match="exited with 3"):
        logic_run.run_tool([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "tool.log", "tool")


def test_compile_error_fails(tmp_path, monkeypatch):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    broken = tmp_path / "broken.sv"
    broken.write_text("module khot_ctrl_tb;\n  logic x = ;\nendmodule\n")
    monkeypatch.setitem(logic_run.BENCHES, "logic_bench", {"sources": [broken], "top": "khot_ctrl_tb"})
    with pytest.raises(logic_run.BenchError, match="iverilog exited"):
        logic_run.run_bench("logic_bench", tmp_path)


def test_missing_tool_exits_non_zero(monkeypatch, capsys):
    monkeypatch.setattr(logic_run.shutil, "which", lambda tool: None)
    assert logic_run.main() == 1
    assert "not installed" in capsys.readouterr().err


def test_whole_bench_on_the_rtl(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(RUN)], capture_output=True, text=True, cwd=ROOT,
                            env=environment, timeout=900)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nunknown_bits = 0\n", result.stdout + result.stderr
    assert (tmp_path / "logic_bench.log").is_file()
    assert (tmp_path / "reset_test.log").is_file()
