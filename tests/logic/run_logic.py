#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
BENCHES = {
    "bench": (["rtl/pavleak_seq.sv", "model/pavleak_model.sv", "tests/logic/tb_pavleak_seq.sv"],
              "tb_pavleak_seq", "failures"),
    "reset": (["rtl/pavleak_seq.sv", "tests/logic/tb_pavleak_reset.sv"],
              "tb_pavleak_reset", "unknown_outputs"),
}
TIMEOUT = 600


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: run_logic.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    sources, top, figure = BENCHES[argv[0]]
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
                              + [str(ROOT / source) for source in sources],
                              capture_output=True, text=True, timeout=TIMEOUT)
    sys.stderr.write(compiled.stderr)
    if compiled.returncode != 0:
        print(f"error: iverilog failed for {top}", file=sys.stderr)
        return 1

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               cwd=folder, timeout=TIMEOUT)
    (folder / f"{top}.log").write_text(simulated.stdout + simulated.stderr)
    values = re.findall(rf"^{figure} = (\d+)$", simulated.stdout, re.MULTILINE)
    for line in simulated.stdout.splitlines():
        if line.startswith("FAIL") or line.startswith("unknown after"):
            print(line)
    if simulated.returncode != 0 or len(values) != 1:
        print(f"error: {top} crashed or printed no single {figure} (exit {simulated.returncode})",
              file=sys.stderr)
        return 1
    print(f"{figure} = {values[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
