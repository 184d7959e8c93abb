#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "pavleak_seq.sv"
IMAGE = ROOT / "build" / "cosim" / "pavleak_seq.vvp"


def build(image=IMAGE, force=False):
    image = Path(image)
    if not force and image.exists() and image.stat().st_mtime >= SOURCE.stat().st_mtime:
        return image
    image.parent.mkdir(parents=True, exist_ok=True)
    # ngspice lower-cases the path in sim_args, so the image name stays lower case.
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "pavleak_seq", "-o", str(image), str(SOURCE)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        image.unlink(missing_ok=True)
        raise RuntimeError(f"iverilog failed:\n{compiled.stderr}")
    return image


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compiles the sequencer for d_cosim when its image is out of date")
    parser.add_argument("--force", action="store_true", help="compile even when up to date")
    args = parser.parse_args(argv)
    try:
        print(build(force=args.force))
    except (RuntimeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
