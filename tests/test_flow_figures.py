import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from flow import figures

CASES = Path(__file__).parent / "cases" / "flow"
SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "figures.py"


def run_folder(tmp_path, corners="corners.rpt", route="route.log", drc=None):
    reports = tmp_path / "reports" / figures.RUN
    logs = tmp_path / "logs" / figures.RUN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if corners:
        shutil.copy(CASES / corners, reports / "6_corners.rpt")
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.log")
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    return tmp_path


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


# KNOWN ANSWERS
def test_known_run(tmp_path):
    values = figures.figures(run_folder(tmp_path))
    assert values == {"setup_slack_ns": 3.9343, "hold_slack_ns": 0.1207, "route_violations": 0}


def test_printed_form(tmp_path):
    result = run_script(run_folder(tmp_path))
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["setup_slack_ns = 3.9343", "hold_slack_ns = 0.1207",
                                          "route_violations = 0"]


def test_worst_in_both_orders():
    text = (CASES / "corners.rpt").read_text()
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    reversed_text = "".join(reversed(blocks))
    for report in (text, reversed_text):
        assert figures.worst_slack(report, "max", "slow") == 3.9343
        assert figures.worst_slack(report, "min", "fast") == 0.1207


def test_violations_left():
    assert figures.route_violations((CASES / "route_left.log").read_text(), "") == 3


# CORNERS
def test_each_check_at_its_own_corner(tmp_path):
    values = figures.figures(run_folder(tmp_path, corners="corners_both.rpt"))
    assert values["setup_slack_ns"] == 0.82
    assert values["hold_slack_ns"] == 0.31


def test_swapped_corners_fail(tmp_path):
    result = run_script(run_folder(tmp_path, corners="corners_swapped.rpt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no max path at corner slow" in result.stderr


# MISSING AND GARBLED
@pytest.mark.parametrize("case", [{"corners": None}, {"route": None}, {"route": "route_cut.log"},
                                  {"corners": "corners_garbled.rpt"}])
def test_unreadable_run_fails(tmp_path, case):
    result = run_script(run_folder(tmp_path, **case))
    assert result.returncode != 0
    assert result.stdout == ""


def test_no_paths_fails():
    with pytest.raises(figures.ReportError):
        figures.worst_slack("No paths found.\n", "max", "slow")


def test_slack_against_verdict_fails():
    text = (CASES / "corners.rpt").read_text().replace("0.1207   slack (MET)",
                                                        "0.1207   slack (VIOLATED)")
    with pytest.raises(figures.ReportError):
        figures.worst_slack(text, "min", "fast")


def test_clean_count_with_listed_violations_fails():
    with pytest.raises(figures.ReportError):
        figures.route_violations((CASES / "route.log").read_text(),
                                 (CASES / "route_drc.rpt").read_text())


def test_empty_folder_fails(tmp_path):
    assert run_script(tmp_path).returncode != 0
