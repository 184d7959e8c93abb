#!/usr/bin/env python3
import argparse
import sys
from collections import defaultdict
from datetime import datetime, timezone
from pathlib import Path

# CYCLES A RUN
# Clock periods each run simulates, as each deck or script states in its own comment. A bench missing here
# prints "?" and is listed under the table.
CYCLES = {
    "mean128": "129.5, after 2.5 in PD",
    "kcount": "trim search 19 after 2.5 in PD; leak and threshold 8.5 after 1.5; count 6 + K after 1.5",
    "kcount_negative": "as kcount",
    "trim": "19, after 2.5 in PD",
    "wake": "9, after 2.5 to 3 in PD",
    "wake_slow": "9 of 8 us, after 2.5 to 3 in PD",
    "idd": "14, after 2.5 in PD",
    "ipd": "12, all in PD",
    "ota_step": "8 of 3.5 us, 3 us of the first in PD",
}


class TimeError(RuntimeError):
    pass


def run_folders(out):
    """(bench, run, start, end) of every run in a signoff output folder.

    A run starts when signoff writes its command file (NAME.log.cmd) and ends with the last file written
    in its folder, which is the log that the run streams.
    """
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise TimeError(f"{out} has no spec folder")
    found = []
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        commands = list(folder.glob("*.log.cmd"))
        if not commands:
            raise TimeError(f"{folder} has no .log.cmd, so its start time is unknown")
        logs = [path.with_suffix("") for path in commands]
        missing = [log.name for log in logs if not log.exists()]
        if missing:
            raise TimeError(f"{folder} has no {', '.join(missing)}, so the run did not finish")
        start = min(path.stat().st_mtime for path in commands)
        end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
        found.append((folder.parent.name, folder.name, start, end))
    if not found:
        raise TimeError(f"{out} holds no runs")
    return found


def summary(records):
    """Per bench: runs, summed run seconds, longest run, first start and last end."""
    benches = defaultdict(lambda: {"runs": 0, "seconds": 0.0, "longest": 0.0, "start": None, "end": None})
    for bench, _, start, end in records:
        if end < start:
            raise TimeError(f"a run of {bench} ends before it starts")
        entry = benches[bench]
        entry["runs"] += 1
        entry["seconds"] += end - start
        entry["longest"] = max(entry["longest"], end - start)
        entry["start"] = start if entry["start"] is None else min(entry["start"], start)
        entry["end"] = end if entry["end"] is None else max(entry["end"], end)
    return dict(benches)


def table(records):
    benches = summary(records)
    origin = min(entry["start"] for entry in benches.values())
    finish = max(entry["end"] for entry in benches.values())
    lines = ["| Bench | Runs | Cycles a run | Run seconds, summed | Longest run, s | First start, min | Last end, min |",
             "|---|---|---|---|---|---|---|"]
    for bench, entry in sorted(benches.items(), key=lambda item: -item[1]["seconds"]):
        lines.append(f"| {bench} | {entry['runs']} | {CYCLES.get(bench, '?')} | {entry['seconds']:.0f} | "
                     f"{entry['longest']:.0f} | {(entry['start'] - origin) / 60:.1f} | "
                     f"{(entry['end'] - origin) / 60:.1f} |")
    total = sum(entry["seconds"] for entry in benches.values())
    last = max(benches, key=lambda name: benches[name]["end"])
    lines += ["", f"Summed run time {total:.0f} s ({total / 60:.0f} min) over {len(records)} runs; "
                  f"wall time of the spec check {(finish - origin) / 60:.1f} min, from "
                  f"{datetime.fromtimestamp(origin, timezone.utc):%H:%M:%S} to "
                  f"{datetime.fromtimestamp(finish, timezone.utc):%H:%M:%S} UTC; last to finish: {last}."]
    unknown = sorted(bench for bench in benches if bench not in CYCLES)
    if unknown:
        lines.append(f"Block benches with no cycle count: {', '.join(unknown)}.")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="time of each bench in a signoff output folder")
    parser.add_argument("out", help="signoff output folder, such as build/signoff/pavleak")
    arguments = parser.parse_args(argv)
    try:
        print(table(run_folders(arguments.out)))
    except TimeError as error:
        print(f"ci_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
