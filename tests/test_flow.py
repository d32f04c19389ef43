import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "logic"))

import flow  # noqa: E402


def case(name):
    return flow.read_report(CASES / name)


def test_known_answer():
    figures = flow.summarise([case("flow_timing_slow.txt"), case("flow_timing_fast.txt")],
                             case("flow_drc_two.txt"), case("flow_layout.txt"))
    assert figures["setup_slack_slow_ns"] == pytest.approx(12.5)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.082)
    assert figures["setup_slack_ns"] == pytest.approx(12.5)
    assert figures["hold_slack_ns"] == pytest.approx(0.082)
    assert figures["drc_violations"] == 2
    assert figures["antenna_violations"] == 1
    assert figures["unrouted_nets"] == 2
    assert figures["slew_violations"] == 1
    assert figures["violations"] == 6
    assert figures["cells"] == 208
    assert figures["cell_area_um2"] == pytest.approx(2382.3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_both_corners_in_either_order(order):
    texts = [case("flow_timing_slow.txt"), case("flow_timing_fast_negative.txt")][::order]
    figures = flow.summarise(texts, case("flow_drc_clean.txt"), case("flow_layout.txt"))
    assert figures["setup_slack_ns"] == pytest.approx(12.5)
    assert figures["hold_slack_ns"] == pytest.approx(-0.031)
    assert figures["capacitance_violations"] == 2


def test_clean_drc_report_counts_zero():
    assert flow.parse_drc(case("flow_drc_clean.txt")) == 0


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "5_route_drc.rpt")


@pytest.mark.parametrize("name", ["flow_timing_garbled.txt", "flow_layout.txt"])
def test_garbled_timing_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(case(name))


def test_cut_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_drc(case("flow_drc_garbled.txt"))


def test_one_corner_twice_fails():
    with pytest.raises(flow.FlowError):
        flow.summarise([case("flow_timing_slow.txt")] * 2, case("flow_drc_clean.txt"),
                       case("flow_layout.txt"))


def test_layout_report_without_antenna_line_fails():
    text = "".join(line for line in case("flow_layout.txt").splitlines(keepends=True)
                   if "net violations" not in line)
    with pytest.raises(flow.FlowError):
        flow.parse_layout(text)


def test_script_fails_without_flow(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(ROOT / "logic" / "flow.py"), "--work", str(tmp_path / "flow")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr
