#!/usr/bin/env python3

import os
import sys

import numpy as np

INPUTS = ["ph1", "ph1d", "ph2", "ph2d", "bit", "si1", "si0", "sr1", "sr0", "pd"]
ENABLES = ["e1r", "e1s", "e1x", "e1g", "e2v", "e2ra", "e2rb", "e2g", "e2ta", "e2tb"]
STATES = 2 ** len(INPUTS)
LOW, HIGH = 0.1, 0.9  # valid logic levels as a share of VDDD


def expected(state):
    """Output levels for one input state, a dict of name to 0 or 1."""
    ph1, ph1d, ph2, ph2d, bit, si1, si0, sr1, sr0, pd = (state[name] for name in INPUTS)
    run = 1 - pd
    out = {
        "e1r": ph1 | pd,
        "e1s": ph1d & run & (1 - si1) & (1 - si0),
        "e1x": ph1d & run & (1 - si1) & si0,
        "e1g": (ph1d & si1) | pd,
        "e2v": ph2 & run,
        "e2ra": ph2d & run & (1 - sr1) & (1 - sr0) & bit,
        "e2rb": ph2d & run & (1 - sr1) & (1 - sr0) & (1 - bit),
        "e2g": ph2d & run & sr0,
        "e2ta": ph2d & run & sr1 & (1 - sr0) & bit,
        "e2tb": ph2d & run & sr1 & (1 - sr0) & (1 - bit),
        "p1": ph1 & run,
        "p2": ph2 & run,
        "rst": pd,
        "pdx": pd,
    }
    for name in list(out):
        out[name + "b"] = 1 - out[name]
    return out


def level(volts, supply):
    """1, 0, or None for a voltage between the valid bands."""
    if volts >= HIGH * supply:
        return 1
    if volts <= LOW * supply:
        return 0
    return None


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, keyed by node name."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) < 2 or not rows:
        raise ValueError(f"{path}: no header or no samples")
    names = [name[2:-1].lower() if name.lower().startswith("v(") else name.lower() for name in header]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed sample line") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape} samples do not match {len(names)} columns")
    return dict(zip(names, data.T))


def count_failures(table):
    """Wrong or undefined outputs over all samples, plus one per input state never seen."""
    outputs = sorted(expected({name: 0 for name in INPUTS}))
    missing = [name for name in ["vddd"] + INPUTS + outputs if name not in table]
    if missing:
        raise ValueError("missing columns: " + " ".join(missing))
    failures = 0
    seen = set()
    for i, supply in enumerate(table["vddd"]):
        if supply <= 0:
            raise ValueError(f"sample {i}: VDDD is {supply}")
        state = {name: level(table[name][i], supply) for name in INPUTS}
        if None in state.values():
            raise ValueError(f"sample {i}: an input is between logic levels")
        seen.add(tuple(state[name] for name in INPUTS))
        want = expected(state)
        failures += sum(level(table[name][i], supply) != want[name] for name in outputs)
    return failures + STATES - len(seen), len(seen)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "drive_decode.txt")
    failures, states = count_failures(read_table(path))
    print(f"states = {states}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
