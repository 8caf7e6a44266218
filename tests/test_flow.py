import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def test_slack_lines():
    assert flow.parse_slack(case("flow_slack_slow.txt"), "slow") == (6.1947, 0.5693)


def test_negative_slack_keeps_its_sign():
    setup, hold = flow.parse_slack(case("flow_slack_negative.txt"), "slow")
    assert setup == -1.25
    assert hold == 0.03


def test_worst_over_corners_in_both_orders():
    slow, fast = case("flow_slack_slow.txt"), case("flow_slack_fast.txt")
    assert flow.worst_slacks({"slow": slow, "fast": fast}) == (6.1947, 0.2154)
    assert flow.worst_slacks({"fast": fast, "slow": slow}) == (6.1947, 0.2154)


def test_negative_corner_is_the_worst():
    reports = {"slow": case("flow_slack_negative.txt"), "fast": case("flow_slack_fast.txt")}
    assert flow.worst_slacks(reports) == (-1.25, 0.03)


@pytest.mark.parametrize("name", ["flow_slack_no_hold.txt", "flow_slack_garbled.txt",
                                  "flow_slack_untimed.txt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(case(name), "slow")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})


def test_route_drc_count():
    assert flow.count_route_drc(case("flow_drc_three.txt")) == 3
    assert flow.count_route_drc("") == 0


def test_garbled_route_drc_fails():
    with pytest.raises(flow.FlowError):
        flow.count_route_drc(case("flow_drc_garbled.txt"))


def test_checks_clean():
    assert flow.parse_checks(case("flow_checks_clean.txt")) == (0, 0)


def test_placement_violations_counted():
    placement = case("flow_placement_three.txt")
    assert flow.count_placement(placement) == 3
    assert flow.parse_checks(case("flow_checks_failed.txt"), placement) == (2, 3)


def test_violations_summed():
    total, parts = flow.count_violations(case("flow_drc_three.txt"), case("flow_checks_failed.txt"),
                                         case("flow_placement_three.txt"))
    assert parts == (3, 2, 3)
    assert total == 8


@pytest.mark.parametrize("checks, placement", [
    ("flow_checks_garbled.txt", None),
    ("flow_checks_failed.txt", None),
    ("flow_checks_clean.txt", "flow_placement_three.txt"),
    ("flow_checks_failed.txt", "flow_drc_three.txt"),
])
def test_bad_checks_fail(checks, placement):
    with pytest.raises(flow.FlowError):
        flow.parse_checks(case(checks), case(placement) if placement else None)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_missing_check_line_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_checks("antenna_nets 0\n")


def test_every_host_input_has_its_delay():
    ports = re.findall(r"^\s*input\s+logic\s+(?:\[[^\]]*\]\s*)?(\w+)", (ROOT / "rtl" / "khot_ctrl.sv").read_text(),
                       re.MULTILINE)
    host = re.search(r"^set host_inputs \[get_ports \{([^}]*)\}\]", (ROOT / "flow" / "khot_ctrl.sdc").read_text(),
                     re.MULTILINE)
    assert host is not None
    assert "monitor" in ports
    assert sorted(host.group(1).split()) == sorted(set(ports) - {"clk", "enable", "osc"})
