#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

DECISIONS = 128
# Cs/Ci as drawn, four equal cap_cmim units on each side. A 1 % error in it moves the figure by
# 1 % of (y128 - y0)/128, under 0.012 %FS while |y128 - y0| stays within 0.375 V (1.5 FS).
GAIN = 1.0
NAMES = ("ones", "y0", "y128", "full_scale", "input_fs")
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)")
FAILED = re.compile(r"^\s*\.meas.*failed!|^\s*error\s*:|simulation\(s\) aborted", re.IGNORECASE)


class RunError(RuntimeError):
    pass


def read_run(path):
    """The deck's measures from an ngspice log, each printed exactly once and finite."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no run output {path}")
    lines = path.read_text(errors="replace").splitlines()
    bad = [line.strip() for line in lines if FAILED.search(line)]
    if bad:
        raise RunError(f"{path}: {bad[0]}")

    found = {}
    for line in lines:
        match = VALUE.match(line.strip())
        if match and match[1] in NAMES:
            found.setdefault(match[1], []).append(match[2])
    values = {}
    for name in NAMES:
        texts = found.get(name, [])
        if len(texts) != 1:
            raise RunError(f"{path}: {name} printed {len(texts)} times, not once")
        try:
            value = float(texts[0])
        except ValueError:
            raise RunError(f"{path}: {name} = {texts[0]} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}: {name} = {texts[0]}")
        values[name] = value
    return values


def residue_mean(ones, y0, y128, gain=GAIN):
    """Mean input in FS from the count of ones and the integrator states in FS.

    y[n+1] = y[n] + g (x - d[n]) summed over the counted transfers gives
    128 x = sum of d + (y128 - y0) / g, with d = +1 for a one and -1 for a zero.
    """
    if ones != round(ones) or not 0 <= ones <= DECISIONS:
        raise RunError(f"ones = {ones} is no count of {DECISIONS} decisions")
    if not gain > 0:
        raise RunError(f"transfer gain {gain} is not positive")
    feedback = 2 * round(ones) - DECISIONS
    return (feedback + (y128 - y0) / gain) / DECISIONS


def figures(values, gain=GAIN):
    """The residue mean and its error against the input, in FS and %FS."""
    full_scale = values["full_scale"]
    if not full_scale > 0:
        raise RunError(f"full_scale = {full_scale} V")
    mean = residue_mean(values["ones"], values["y0"] / full_scale, values["y128"] / full_scale, gain)
    return mean, abs(mean - values["input_fs"]) * 100


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RunError("SIGNOFF_DIR is not set")
    values = read_run(Path(folder) / "run.log")
    mean, error = figures(values)
    print(f"residue_mean_fs = {mean:.6f}")
    print(f"residue_error_pct_fs = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"mean128: {error}", file=sys.stderr)
        sys.exit(1)
