"""Measure LU.b and the wide-metal spacing rules on drawn cells.

Run under KLayout's Python: $PYTHON_EXE layout/rules.py CELL.gds [...]. Exit 0 when every file is clean,
1 on a violation, 2 when a file is missing or unreadable or holds no single top cell.
"""
import sys

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}

# rule, metal, width above (um), parallel run above (um), least space (um)
SPACING = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    SPACING += [("M%s.e" % name[-1], name, 0.39, 1.0, 0.24), ("M%s.f" % name[-1], name, 10.0, 10.0, 0.6)]
SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

LATCHUP_REACH = 20.0  # LU.b, um from a substrate tie


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    out = db.Region(top.begin_shapes_rec(index))
    out.merge()
    return out


def latchup(layout, top):
    """N+ active outside an n-well that lies farther than 20 um from every substrate tie."""
    dbu = layout.dbu
    activ, psd, nwell, cont = (region(layout, top, p) for p in (ACTIV, PSD, NWELL, CONT))
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    reach = ties.sized(int(round(LATCHUP_REACH / dbu)), int(round(LATCHUP_REACH / dbu)), 2)
    far = nplus - reach
    return [("LU.b", box, "N+ active beyond 20 um of a substrate tie") for box in boxes(far, dbu)]


def spacing(layout, top):
    """Spaces under the least value beside a line wider than the rule's width, over a run above its length."""
    dbu = layout.dbu
    found = []
    for rule, metal, width, run, space in SPACING:
        shapes = region(layout, top, METAL[metal])
        if shapes.is_empty():
            continue
        half = int(round(width / 2 / dbu)) + 1
        wide = shapes.sized(-half).sized(half) & shapes
        if wide.is_empty():
            continue
        pairs = shapes.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                                   int(round(run / dbu)) + 1, None)
        touch = wide.sized(1)
        for pair in pairs.each():
            beside = max(db.Edges([edge]).inside_part(touch).length() for edge in (pair.first, pair.second))
            if beside * dbu > run:
                box = pair.bbox()
                found.append((rule, [box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu],
                              "%.3f um beside a %s line wider than %g um" % (pair.distance() * dbu, metal, width)))
    return found


def boxes(reg, dbu):
    return [[p.bbox().left * dbu, p.bbox().bottom * dbu, p.bbox().right * dbu, p.bbox().top * dbu] for p in reg.each()]


def check(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError("%d top cells" % len(tops))
    top = tops[0]
    return top.name, latchup(layout, top) + spacing(layout, top)


def main(argv):
    if len(argv) < 2:
        sys.stderr.write(__doc__)
        return 2
    status = 0
    for path in argv[1:]:
        try:
            name, found = check(path)
        except Exception as error:  # a file that can't be read fails the run
            print("%s: unreadable: %s" % (path, error))
            return 2
        for rule, box, what in found:
            print("%s %s at (%.3f, %.3f)-(%.3f, %.3f): %s" % (name, rule, *box, what))
        print("%s: %d violation%s of LU.b and the wide-metal spacing rules" % (name, len(found), "" if len(found) == 1 else "s"))
        if found:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
