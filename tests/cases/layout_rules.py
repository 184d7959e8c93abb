"""Small GDS cases for layout/rules.py, written by gdstk into a folder the test gives."""
import gdstk

LAYER = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
         "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


def box(cell, layer, x0, y0, x1, y1):
    lay, dt = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))


def tie(cell, x, y):
    box(cell, "Activ", x, y, x + 1, y + 1)
    box(cell, "pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    box(cell, "Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def nmos_area(cell, x, y):
    box(cell, "Activ", x, y, x + 2, y + 1)


def wide_pair(cell, layer, width, run, space, y=0.0):
    """A line of the given width and a 0.2 um one beside it, at a given space over a given run."""
    box(cell, layer, 0, y, run, y + width)
    box(cell, layer, 0, y + width + space, run, y + width + space + 0.2)


CASES = {
    # N+ 30 um from the only tie
    "lub": lambda c: (tie(c, 0, 0), nmos_area(c, 30, 0)),
    "m1e": lambda c: wide_pair(c, "Metal1", 0.5, 2.0, 0.20),
    "m1f": lambda c: wide_pair(c, "Metal1", 11.0, 12.0, 0.5),
    "m2e": lambda c: wide_pair(c, "Metal2", 0.5, 2.0, 0.22),
    "m3e": lambda c: wide_pair(c, "Metal3", 0.5, 2.0, 0.22),
    "m4e": lambda c: wide_pair(c, "Metal4", 0.5, 2.0, 0.22),
    "m5e": lambda c: wide_pair(c, "Metal5", 0.5, 2.0, 0.22),
    "m3f": lambda c: wide_pair(c, "Metal3", 11.0, 12.0, 0.5),
    "tm2": lambda c: wide_pair(c, "TopMetal2", 6.0, 60.0, 4.0),
    # every rule just met: N+ 15 um from a tie, and each pair at its least space or with a short run
    "clean": lambda c: (
        tie(c, 0, 0), nmos_area(c, 15, 0), tie(c, 0, 100),
        wide_pair(c, "Metal1", 0.5, 2.0, 0.22, y=10), wide_pair(c, "Metal1", 0.3, 2.0, 0.18, y=20),
        wide_pair(c, "Metal2", 0.5, 2.0, 0.24, y=30), wide_pair(c, "Metal2", 0.5, 0.9, 0.21, y=40),
        wide_pair(c, "Metal3", 11.0, 12.0, 0.6, y=50), wide_pair(c, "Metal4", 11.0, 9.0, 0.24, y=80),
        wide_pair(c, "TopMetal2", 6.0, 60.0, 5.0, y=120), wide_pair(c, "TopMetal2", 6.0, 40.0, 2.0, y=140)),
}


def write(name, folder):
    """Write case NAME as folder/NAME.gds with one top cell, and give the path."""
    cell = gdstk.Cell(name)
    CASES[name](cell)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    path = f"{folder}/{name}.gds"
    lib.write_gds(path)
    return path
