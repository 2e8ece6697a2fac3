import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
from figures import FigureError, figures  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "flow" / "figures.py"


def run(report="flow_report.json", route="flow_route.json", drc="flow_route_drc_clean.rpt",
        antennas="flow_antennas_clean.log"):
    lines = figures(CASES / report, CASES / route, CASES / drc, CASES / antennas)
    return dict(line.split(" = ") for line in lines)


# KNOWN REPORT

def test_routed_decoder():
    values = run()
    assert values["setup_slack_ns"] == "42.592"
    assert values["hold_slack_ns"] == "0.188"
    assert values["setup_slack_slow_ns"] == "42.592"
    assert values["hold_slack_slow_ns"] == "0.778"
    assert values["violations"] == "0"


def test_counts_add_up():
    values = run(report="flow_report_electrical.json", drc="flow_route_drc.rpt", antennas="flow_antennas.log")
    assert values["routing_violations"] == "3"
    assert values["antenna_violations"] == "2"
    assert values["electrical_violations"] == "3"
    assert values["violations"] == "8"


def test_command_line_prints_figures():
    result = subprocess.run(
        [sys.executable, SCRIPT, CASES / "flow_report.json", CASES / "flow_route.json",
         CASES / "flow_route_drc_clean.rpt", CASES / "flow_antennas_clean.log"],
        capture_output=True, text=True)
    assert result.returncode == 0
    assert "setup_slack_ns = 42.592" in result.stdout.splitlines()
    assert "violations = 0" in result.stdout.splitlines()


# WORST CORNER

def test_slow_corner_worst():
    values = run(report="flow_report_slow_worst.json")
    assert values["setup_slack_ns"] == "12.500"
    assert values["hold_slack_ns"] == "-0.050"


def test_fast_corner_worst():
    values = run(report="flow_report_fast_worst.json")
    assert values["setup_slack_ns"] == "12.500"
    assert values["hold_slack_ns"] == "-0.050"


# BROKEN INPUTS

@pytest.mark.parametrize("case", [
    {"report": "flow_report_missing_key.json"},
    {"report": "flow_report_garbled.json"},
    {"report": "flow_report_disagree.json"},
    {"drc": "flow_route_drc_garbled.rpt"},
    {"antennas": "flow_antennas_garbled.log"},
    {"drc": "flow_route_drc_absent.rpt"},
    {"route": "flow_route_absent.json"},
    {"report": "flow_route_drc.rpt"},
])
def test_broken_input_fails(case):
    with pytest.raises(FigureError):
        run(**case)


def test_command_line_fails_without_figures():
    result = subprocess.run(
        [sys.executable, SCRIPT, CASES / "flow_report_missing_key.json", CASES / "flow_route.json",
         CASES / "flow_route_drc_clean.rpt", CASES / "flow_antennas_clean.log"],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "slack" not in result.stdout
    assert "hold__ws__corner:fast" in result.stderr
