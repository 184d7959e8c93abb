#!/usr/bin/env python3
import re
import sys
from pathlib import Path

RUN = Path("ihp-sg13g2") / "pavleak_logic" / "base"
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$", re.MULTILINE)
CORNER = re.compile(r"^Corner: (\S+)\s*$", re.MULTILINE)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTED = "[INFO DRT-0198] Complete detail routing."


class ReportError(Exception):
    pass


def paths(text):
    """Each path of a report_checks listing as (path type, corner, slack)."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    found = []
    for block in blocks:
        if not block.startswith("Startpoint: "):
            continue
        path_type = PATH_TYPE.findall(block)
        corner = CORNER.findall(block)
        slack = SLACK.findall(block)
        if len(path_type) != 1 or len(corner) != 1 or len(slack) != 1:
            raise ReportError(f"path without one type, corner and slack: {block.splitlines()[0]}")
        value, verdict = float(slack[0][0]), slack[0][1]
        if (value < 0) != (verdict == "VIOLATED"):
            raise ReportError(f"slack {value} marked {verdict}")
        found.append((path_type[0], corner[0], value))
    return found


def worst_slack(text, path_type, corner):
    values = [slack for kind, name, slack in paths(text) if kind == path_type and name == corner]
    if not values:
        raise ReportError(f"no {path_type} path at corner {corner}")
    return min(values)


def route_violations(log, drc_report):
    """Violations left by the last detailed route, which must have run to its end."""
    end = log.rfind(ROUTED)
    if end < 0:
        raise ReportError("detailed routing did not complete")
    counts = VIOLATIONS.findall(log[:end])
    if not counts:
        raise ReportError("no violation count before the end of detailed routing")
    if VIOLATIONS.search(log, end):
        raise ReportError("a detailed route ran after the last completed one")
    count = int(counts[-1])
    if count == 0 and drc_report.strip():
        raise ReportError("zero violations logged but the DRC report lists some")
    return count


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(work):
    reports = work / "reports" / RUN
    logs = work / "logs" / RUN
    corners = read(reports / "6_corners.rpt")
    return {
        "setup_slack_ns": worst_slack(corners, "max", "slow"),
        "hold_slack_ns": worst_slack(corners, "min", "fast"),
        "route_violations": route_violations(read(logs / "5_2_route.log"),
                                             read(reports / "5_route_drc.rpt")),
    }


def main(argv):
    if len(argv) != 1:
        print("usage: figures.py FLOW_WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(Path(argv[0]))
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
