#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
BENCHES = {
    "bench": ("failures", [
        (["rtl/pavleak_seq.sv", "model/pavleak_model.sv", "tests/logic/tb_pavleak_seq.sv"],
         "tb_pavleak_seq"),
        (["rtl/pavleak_burst.sv", "model/pavleak_model.sv", "tests/logic/tb_pavleak_burst.sv"],
         "tb_pavleak_burst"),
    ]),
    "reset": ("unknown_outputs", [
        (["rtl/pavleak_seq.sv", "rtl/pavleak_burst.sv", "tests/logic/tb_pavleak_reset.sv"],
         "tb_pavleak_reset"),
    ]),
}
TIMEOUT = 600


class BenchError(RuntimeError):
    pass


def read_figure(output, figure):
    """The one count that a testbench printed as 'figure = N'."""
    values = re.findall(rf"^{figure} = (\d+)$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"printed {len(values)} lines '{figure} = N', not one")
    return int(values[0])


def run_top(sources, top, figure, folder):
    """Compiles and simulates one testbench, prints its failure lines and returns its figure."""
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
                              + [str(ROOT / source) for source in sources],
                              capture_output=True, text=True, timeout=TIMEOUT)
    sys.stderr.write(compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed for {top}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               cwd=folder, timeout=TIMEOUT)
    (folder / f"{top}.log").write_text(simulated.stdout + simulated.stderr)
    for line in simulated.stdout.splitlines():
        if line.startswith("FAIL") or line.startswith("unknown after"):
            print(line)
    if simulated.returncode != 0:
        raise BenchError(f"{top} crashed (exit {simulated.returncode})")
    try:
        return read_figure(simulated.stdout, figure)
    except BenchError as error:
        raise BenchError(f"{top} {error}") from None


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: run_logic.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    figure, tops = BENCHES[argv[0]]
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    # Every testbench runs, so that each prints its failures, and one that
    # cannot give its figure voids the total.
    total, errors = 0, []
    for sources, top in tops:
        try:
            total += run_top(sources, top, figure, folder)
        except (BenchError, OSError, subprocess.TimeoutExpired) as error:
            errors.append(str(error))
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    if errors:
        return 1
    print(f"{figure} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
