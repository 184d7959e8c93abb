"""Draw the core's leaf cells into build/gds/CELL.gds: python3 layout/draw.py [CELL ...] (default all)."""
import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gdstk  # noqa: E402

import kit  # noqa: E402

LEAVES = {"pavleak_ota": "ota", "pavleak_sc": "sc", "pavleak_cmfb": "cmfb", "pavleak_trim": "trim", "pavleak_bias": "bias"}


def write(top, path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    lib.write_gds(path)


def main(argv):
    names = argv[1:] or list(LEAVES)
    unknown = [n for n in names if n not in LEAVES]
    if unknown:
        sys.stderr.write(f"draw.py: no leaf {' '.join(unknown)}; leaves are {' '.join(LEAVES)}\n")
        return 2
    out = os.path.join(kit.ROOT, "build", "gds")
    os.makedirs(out, exist_ok=True)
    for name in names:
        module = importlib.import_module(LEAVES[name])
        top = module.draw()
        if top.name != name:
            raise RuntimeError(f"{LEAVES[name]}.draw() gave cell {top.name}, not {name}")
        write(top, os.path.join(out, name + ".gds"))
        print(f"draw.py: build/gds/{name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
