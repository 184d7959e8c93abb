"""Write one device of the kit's PCell library SG13_dev as a flat GDS cell.

Run under KLayout's Python ($PYTHON_EXE), one device per call:
    pcell.py OUT.gds CELLNAME DEVICE key=value ...
Values are passed as the strings the PCell expects ('2u', '0.13u', '4').
"""
import os
import sys


def main(argv):
    if len(argv) < 4:
        sys.stderr.write(__doc__)
        return 2
    out, name, device = argv[1], argv[2], argv[3]
    params = {}
    for item in argv[4:]:
        key, sep, value = item.partition("=")
        if not sep or not key:
            sys.stderr.write(f"pcell.py: '{item}' is not key=value\n")
            return 2
        params[key] = value
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    sys.path[:0] = [os.path.join(kit, "python"),
                    os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(device, "SG13_dev", params)
    if variant is None:
        sys.stderr.write(f"pcell.py: SG13_dev has no device '{device}'\n")
        return 2
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        sys.stderr.write(f"pcell.py: {device} {params} drew nothing\n")
        return 1
    layout.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
