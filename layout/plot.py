"""Plot the drawn leaves side by side into doc/core_layout.png: python3 layout/plot.py."""
import os
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from draw import LEAVES  # noqa: E402

# drawing order, bottom first
STYLE = [
    ("NWell", "#d8e8d0"), ("Activ", "#3c8c3c"), ("GatPoly", "#c03030"), ("Metal1", "#3050c0"),
    ("Metal2", "#c09020"), ("Metal3", "#8040a0"), ("Metal4", "#20a0a0"), ("Metal5", "#a0a020"),
    ("MIM", "#e07050"), ("TopMetal1", "#606060"),
]
GAP = 15.0


def main():
    figure, axes = plt.subplots(figsize=(12, 6), dpi=110)
    x = 0.0
    for name in LEAVES:
        path = os.path.join(kit.ROOT, "build", "gds", name + ".gds")
        if not os.path.exists(path):
            sys.stderr.write(f"plot.py: {path} is missing; run make gds\n")
            return 2
        cell = [c for c in gdstk.read_gds(path).top_level() if c.name == name][0]
        (x0, y0), (x1, y1) = cell.bounding_box()
        polygons = cell.get_polygons()
        for layer, color in STYLE:
            lay, dt = kit.LAYER[layer]
            points = [p.points - (x0 - x, y0) for p in polygons if p.layer == lay and p.datatype == dt]
            alpha = 0.25 if layer in ("NWell", "TopMetal1") else 0.55
            axes.add_collection(PolyCollection(points, facecolors=color, edgecolors="none", alpha=alpha))
        axes.text(x + (x1 - x0) / 2, y1 - y0 + 4, f"{name}\n{x1 - x0:.0f} x {y1 - y0:.0f} um",
                  ha="center", va="bottom", fontsize=8)
        x += x1 - x0 + GAP
    axes.autoscale()
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    handles = [plt.Rectangle((0, 0), 1, 1, color=c, alpha=0.6) for _, c in STYLE]
    axes.legend(handles, [n for n, _ in STYLE], fontsize=7, loc="upper left", ncol=2)
    figure.tight_layout()
    out = os.path.join(kit.ROOT, "doc", "core_layout.png")
    figure.savefig(out)
    print(f"plot.py: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
