#!/usr/bin/env python3
"""Trim range and largest step between adjacent codes, input-referred, both speeds: a command bench of two decks.

benches/trim_range.sp solves the OTA copy at code 256 for its folding-node levels and its input-referred volts
per amp, at each speed. benches/trim_codes.sp then holds the trim under test at those levels and reads its
differential current at every code it needs, and prints range_mv and step_max_uv. The code sweep runs without
the OTA copy, which no code changes: each of its 128 operating points then solves a third of the circuit.
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck_bench, kcount  # noqa: E402
from benches.kcount import BenchError  # noqa: E402

SPEEDS = 2
LEVELS = ("fold_p", "fold_n", "volts_per_amp")


def levels(log):
    """{name: [value at speed 0, value at speed 1]} from the first deck's prints, each finite, the volts per amp
    positive."""
    found = {name: kcount.values(log, name) for name in LEVELS}
    for name, values in found.items():
        if len(values) != SPEEDS:
            raise BenchError(f"the OTA deck printed {name} {len(values)} times, not {SPEEDS}")
        if not all(map(math.isfinite, values)):
            raise BenchError(f"the OTA deck printed {name} = {values}")
    if not all(value > 0 for value in found["volts_per_amp"]):
        raise BenchError(f"the OTA deck gave volts per amp {found['volts_per_amp']}, not positive")
    return found


def code_params(found):
    """The second deck's parameter cards for the levels of each speed."""
    names = {"fold_p": "fold_p", "fold_n": "fold_n", "volts_per_amp": "vpa"}
    return [".param " + " ".join(f"{names[name]}{speed}={found[name][speed]!r}" for name in LEVELS)
            for speed in range(SPEEDS)]


def main():
    log = kcount.simulate("trim_range", deck_bench.deck_text(kcount.ROOT / "benches" / "trim_range.sp"))
    deck_bench.check_temperature(log)
    found = levels(log)
    for speed in range(SPEEDS):
        for name in LEVELS:
            print(f"{name}_{speed} = {found[name][speed]!r}")
    log = kcount.simulate("trim_codes", deck_bench.deck_text(kcount.ROOT / "benches" / "trim_codes.sp", params=code_params(found)))
    deck_bench.check_temperature(log)
    for name in ("range_mv", "step_max_uv"):
        value = kcount.values(log, name)
        if len(value) != 1 or not math.isfinite(value[0]):
            raise BenchError(f"the code deck printed {name} = {value}")
        print(f"{name} = {value[0]!r}")
    print("\n".join(line for line in log.splitlines() if line.startswith("speed ")))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"trim_range: {error}", file=sys.stderr)
        sys.exit(1)
