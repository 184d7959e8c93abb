"""Layers, shapes and devices of IHP SG13G2 for the core's layout scripts (gdstk).

Units are um. Devices come from the kit's PCells through layout/pcell.py, one per call of KLayout's
Python, and are kept in build/gds/pcells so that a second drawing of the same size reads the file.
"""
import os
import re
import subprocess
import tempfile

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CACHE = os.path.join(ROOT, "build", "gds", "pcells")
GRID = 0.005  # manufacturing grid

# (layer, datatype) of drawing; text labels are datatype 25 on metal
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]  # VIAS[i] joins METALS[i] and METALS[i + 1]

# cut size, cut space, lower-metal enclosure, upper-metal enclosure (on all sides; the kit asks for
# more at line ends, which these square pads give)
CUT = {
    "Cont": (0.16, 0.18, 0.07, 0.05),
    "Via1": (0.19, 0.22, 0.05, 0.05),
    "Via2": (0.19, 0.22, 0.05, 0.05),
    "Via3": (0.19, 0.22, 0.05, 0.05),
    "Via4": (0.19, 0.22, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.1, 0.42),  # TopMetal1 is 1.64 um wide at least, so one cut sits in its middle
}
WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64}


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a named layer, corners snapped to the grid."""
    lay, dt = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=lay, datatype=dt))


def cut_array(cell, layer, x0, y0, x1, y1):
    """As many cuts of a layer as fit in a box with the enclosures of both metals; the array is centred."""
    size, space, below, above = CUT[layer]
    enc = max(below, above)
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    nx = max(1, int((x1 - x0 - 2 * enc + space) // (size + space) + 1e-9))
    ny = max(1, int((y1 - y0 - 2 * enc + space) // (size + space) + 1e-9))
    sx = (x0 + x1 - (nx * size + (nx - 1) * space)) / 2
    sy = (y0 + y1 - (ny * size + (ny - 1) * space)) / 2
    for i in range(nx):
        for j in range(ny):
            cx, cy = snap(sx + i * (size + space)), snap(sy + j * (size + space))
            rect(cell, layer, cx, cy, cx + size, cy + size)


def via(cell, x0, y0, x1, y1, lo, hi):
    """A stack of cuts from metal lo to metal hi over a box, with each metal covering the box."""
    a, b = METALS.index(lo), METALS.index(hi)
    a, b = min(a, b), max(a, b)
    for i in range(a, b + 1):
        rect(cell, METALS[i], x0, y0, x1, y1)
    for i in range(a, b):
        cut_array(cell, VIAS[i], x0, y0, x1, y1)


def label(cell, text, metal, x, y):
    """A port: text on the metal's text datatype (25), placed on metal drawn there."""
    lay = LAYER[metal][0]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=25))


def _name(device, params):
    body = "_".join(f"{k}{params[k]}" for k in sorted(params))
    return re.sub(r"[^A-Za-z0-9_]", "p", f"{device}_{body}")


_DRAWN = {}  # one gdstk cell per device size, so a library never holds two cells of one name


def device(dev, **params):
    """One kit device as a gdstk cell (flat, labels dropped), drawn once and then read from the cache.

    Parameters are the PCell's, as strings: device('nmos', w='2u', l='0.13u', ng='2')."""
    params = {k: str(v) for k, v in params.items()}
    name = _name(dev, params)
    if name in _DRAWN:
        return _DRAWN[name]
    path = os.path.join(CACHE, name + ".gds")
    if not os.path.exists(path):
        os.makedirs(CACHE, exist_ok=True)
        python = os.environ.get("PYTHON_EXE")
        if not python:
            raise RuntimeError("PYTHON_EXE is not set: KLayout's Python draws the kit's PCells")
        tmp = os.path.join(CACHE, f"tmp{os.getpid()}_{name}.gds")
        # The kit's PCell library writes its preprocessed modules under one fixed name in the temporary
        # folder, so two builds drawing at once removed each other's file: each PCell run gets its own.
        with tempfile.TemporaryDirectory(prefix="pavleak_pcell_") as private:
            env = dict(os.environ, TMPDIR=private,
                       KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
            subprocess.run([python, os.path.join(ROOT, "layout", "pcell.py"), tmp, name, dev]
                           + [f"{k}={v}" for k, v in params.items()], check=True, env=env)
        os.replace(tmp, path)
    lib = gdstk.read_gds(path)
    src = [c for c in lib.top_level() if c.name == name]
    if not src:
        raise RuntimeError(f"{path} holds no cell {name}")
    cell = gdstk.Cell(name)
    for p in src[0].polygons:
        cell.add(p.copy())
    _DRAWN[name] = cell
    return cell


def bbox(cell):
    """The bounding box of a cell as (x0, y0, x1, y1)."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0, y0, x1, y1


def shapes(cell, layer):
    """Bounding boxes of a cell's polygons on a named layer (drawing datatype)."""
    lay, dt = LAYER[layer]
    out = []
    for p in cell.polygons:
        if p.layer == lay and p.datatype == dt:
            (x0, y0), (x1, y1) = p.bounding_box()
            out.append((x0, y0, x1, y1))
    return out
