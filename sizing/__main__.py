import argparse
import sys
from pathlib import Path

from .netlist import TagError, geometry, parse_tag, rewrite_line, round_width
from .sweep import LENGTHS_UM, SweepError, run_sweep
from .tables import TableError, build_table, density_at, write_table

CELLS = ["cells/pavleak_bias.spice", "cells/pavleak_ota.spice", "cells/pavleak_trim.spice",
         "cells/pavleak_cmfb.spice"]


def collect_tags(paths):
    tags = {}
    for path in paths:
        lines = Path(path).read_text().splitlines(keepends=True)
        tags[path] = [(number, parse_tag(line, number + 1)) for number, line in enumerate(lines)]
    return tags


def size_cells(paths, tables):
    changed = []
    for path, entries in collect_tags(paths).items():
        lines = Path(path).read_text().splitlines(keepends=True)
        for number, tag in entries:
            if tag is None:
                continue
            device = "nmos" if tag.model.endswith("nmos") else "pmos"
            key = (device, tag.length_um)
            if key not in tables:
                raise TagError(f"{path}:{tag.line_number}: no table at L {tag.length_um}u")
            density = density_at(tables[key], tag.gm_id)
            width = round_width(tag.current / 1e-6 / (density / 1e-6), tag.fingers)
            ending = "\n" if lines[number].endswith("\n") else ""
            new = rewrite_line(lines[number].rstrip("\n"), geometry(width, tag.fingers)) + ending
            if new != lines[number]:
                lines[number] = new
                changed.append(f"{path}:{tag.line_number}")
        Path(path).write_text("".join(lines))
    return changed


def build_tables(workdir):
    tables = {}
    for device in ("nmos", "pmos"):
        for length in LENGTHS_UM:
            table = build_table(**run_sweep(device, length, workdir))
            write_table(Path(workdir) / f"{device}_l{length:g}.table", table)
            tables[(device, length)] = table
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing",
                                     description="gm/ID tables and device widths of the analog cells")
    parser.add_argument("--out", default="build/sizing", help="folder for sweeps and tables")
    parser.add_argument("--plot", default="doc/sizing.png", help="plot of the tables, '' for none")
    parser.add_argument("cells", nargs="*", default=CELLS)
    args = parser.parse_args(argv)
    try:
        for path in args.cells:
            if not Path(path).is_file():
                raise TagError(f"{path} is missing")
        collect_tags(args.cells)
        tables = build_tables(args.out)
        changed = size_cells(args.cells, tables)
        if args.plot:
            from .plot import plot_tables
            plot_tables(tables, args.plot)
    except (TagError, TableError, SweepError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"sizing: {len(changed)} device lines changed")
    for item in changed:
        print(f"  {item}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
