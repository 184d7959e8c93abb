import math
import os

import gdstk

import kit
from kit import label, rect, via

# MATCHING
# One character per unit row from the bottom: R reference, 1..7 thermometer segments, A the 32-unit bit,
# B the 16-unit bit, x the row of the small bits. The upper half mirrors the lower one about rows 48 and 49.
HALF = "R1RR2RR3RRR4RR5RR6RRR7RR7RR6RRR5RR4RR3RRR2RR1RR" + "AB"
ROWS = HALF + "x" + HALF[-2::-1]
MIXED = "03231323F"  # drains of the small-bit row: end strips single units, the rest pairs
ROW_NET = {"R": "RG", "A": "F5", "B": "F4", **{str(k): f"M{k}" for k in range(1, 8)}}
MIXED_NET = {"0": "F0", "1": "F1", "2": "F2", "3": "F3", "F": "FF"}

# SLICES, BOTTOM UP
# (source node, cascode drain, cascode fingers, decode)
SLICES = [("FF", "EF", 1, None)]
SLICES += [(f"F{k}", f"E{k}", 2 ** k, ("inv", f"TRIM{k}")) for k in range(6)]
DECODE = {1: ("sg13g2_nor3_1", {"A": "TRIM8", "B": "TRIM7", "C": "TRIM6"}),
          2: ("sg13g2_nor2_1", {"A": "TRIM8", "B": "TRIM7"}),
          3: ("sg13g2_a21oi_1", {"A1": "TRIM7", "A2": "TRIM6", "B1": "TRIM8"}),
          5: ("sg13g2_o21ai_1", {"A1": "TRIM7", "A2": "TRIM6", "B1": "TRIM8"}),
          6: ("sg13g2_nand2_1", {"A": "TRIM8", "B": "TRIM7"}),
          7: ("sg13g2_nand3_1", {"A": "TRIM8", "B": "TRIM7", "C": "TRIM6"})}
for k in range(1, 8):
    if k == 4:
        SLICES.append(("M4", "D4", 64, ("inv", "TRIM8")))
    else:
        SLICES.append((f"M{k}", f"D{k}", 64, ("decode", k)))

# via spots on the standard cells' pins, in cell coordinates
PIN = {"sg13g2_nor3_1": {"A": (0.48, 1.68), "B": (1.405, 1.68), "C": (1.955, 1.68), "Y": (1.2, 2.52)},
       "sg13g2_nor2_1": {"A": (0.5, 1.685), "B": (1.43, 1.685), "Y": (1.41, 2.7)},
       "sg13g2_a21oi_1": {"B1": (0.46, 1.6), "A1": (1.425, 1.6), "A2": (2.0, 1.69), "Y": (0.47, 2.7)},
       "sg13g2_o21ai_1": {"A1": (0.345, 1.72), "A2": (0.905, 1.72), "B1": (1.455, 1.72), "Y": (1.905, 0.9)},
       "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.7)},
       "sg13g2_nand3_1": {"A": (1.95, 1.7), "B": (1.03, 1.7), "C": (0.475, 1.7), "Y": (1.925, 2.8)},
       "sg13g2_inv_1": {"A": (0.47, 1.685), "Y": (0.97, 0.0)}}
INPUT_TRACK = {"TRIM8": 3.35, "TRIM7": 2.85, "TRIM6": 0.40}  # Metal4 in a slice
TRUNKS = ["TRIM8", "TRIM7", "TRIM6", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]

# FLOORPLAN (um)
FINGER = 10.38  # unit pitch, l = 10 um
CASCODE_FINGER = 1.38
ROW_PITCH = 2.04
TAP_EXTRA = 1.0
DUMMY_LEFT, ACTIVE_LEFT, DUMMY_RIGHT = 3.5, 24.9, 191.62
ACTIVE_RIGHT = ACTIVE_LEFT + 16 * FINGER + 0.3
ARRAY_RIGHT = DUMMY_RIGHT + 2 * FINGER + 0.3
BUNDLE = 214.0  # first Metal3 track of the source nodes
BUNDLE_PITCH = 0.9
REF_ROWS, REF_FINGERS, REF_PITCH = 8, 132, 1.7
CASCODE_RIGHT = ACTIVE_LEFT + REF_FINGERS * CASCODE_FINGER + 0.3
ITRIM_STRAP = (CASCODE_RIGHT + 0.14, CASCODE_RIGHT + 2.14)
RG_STRAP = (0.0, 2.0)
VSS_STRAP = (2.4, 3.0)
SLICE_HEIGHT = 3.78
SLICE_X = CASCODE_RIGHT - 53.46  # slice origin, so that a 64-finger cascode ends under the ITRIM strap
INVERTER_X, SWITCH_X = 3.2, 6.0  # inverter and steering pair in a slice
TAP_END = 76.5  # end of a slice's VSS rail and tap stripe
CASCODE_END = CASCODE_RIGHT - SLICE_X
SLICE_Y = 0.0  # bottom of slice 0


def grid(v):
    return round(round(v / kit.GRID) * kit.GRID, 4)


def place(top, cell, x, y, rotation=0, mirror=False):
    top.add(gdstk.Reference(cell, (grid(x), grid(y)), rotation=rotation, x_reflection=mirror))


def pad(cell, x, y, lo, hi, w=0.29, h=0.29, stretch=None):
    """A via stack. stretch ('x', 'y' or '+y') lengthens its Metal2 to Metal5 pads to their least area."""
    via(cell, x - w / 2, y - h / 2, x + w / 2, y + h / 2, lo, hi)
    if stretch:
        low, high = kit.METALS.index(lo), kit.METALS.index(hi)
        for metal in kit.METALS[max(low, 1):high + 1]:
            if stretch == "x":
                rect(cell, metal, x - 0.25, y - h / 2, x + 0.25, y + h / 2)
            elif stretch == "+y":
                rect(cell, metal, x - w / 2, y - h / 2, x + w / 2, y + 0.355)
            else:
                rect(cell, metal, x - w / 2, y - 0.25, x + w / 2, y + 0.25)


def pin_via(cell, x, y, hi="Metal2"):
    """Via1 onto a standard cell's own Metal1, with no Metal1 added."""
    x, y = grid(x), grid(y)
    rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    if hi != "Metal2":
        pad(cell, x, y, "Metal2", hi)


def nmos(**params):
    return kit.device("nmos", **params)


def strip_centres(device, x):
    return sorted(x + (a + b) / 2 for a, _, b, _ in kit.shapes(device, "Metal1"))


def gate_contact(cell, x, top):
    """Poly pad above a thin device's activ, over its left strip. Returns the contact's centre."""
    rect(cell, "GatPoly", x + 0.05, top + 0.12, x + 0.47, top + 0.485)
    rect(cell, "Cont", x + 0.12, top + 0.255, x + 0.28, top + 0.415)
    rect(cell, "Metal1", x + 0.025, top + 0.19, x + 0.345, top + 0.48)
    return x + 0.2, top + 0.335


def bundle_x(index):
    return BUNDLE + BUNDLE_PITCH * index


def trunk_x(net):
    return SLICE_X - 2.0 - 0.6 * TRUNKS.index(net)


# UNIT ARRAY
def unit_rows(top, y0, track_of, reach):
    dummy = nmos(w="1u", l="10u", ng="2")
    active = nmos(w="8u", l="10u", ng="16")
    kinds = ["d"] + list(ROWS) + ["d"]
    y = y0
    for index, kind in enumerate(kinds):
        tap = index % 9 == 0
        if index:
            y += ROW_PITCH + (TAP_EXTRA if tap else 0)
        place(top, dummy, DUMMY_LEFT, y)
        place(top, active, ACTIVE_LEFT, y)
        place(top, dummy, DUMMY_RIGHT, y)
        rect(top, "GatPoly", DUMMY_LEFT - 0.07, y + 0.68, ARRAY_RIGHT + 0.07, y + 1.0)

        # Dummies have gate, source and drain on RG rather than VSS, so the row's gate poly runs through
        # them unbroken and LVS still drops them as shorted.

        # rails
        if tap:
            rect(top, "Metal1", VSS_STRAP[0], y - 1.25, ACTIVE_RIGHT, y - 0.22)
            place(top, kit.device("ptap1", w="0.3u", l="209u"), DUMMY_LEFT + 209.0, y - 1.0, rotation=math.pi / 2)
            pad(top, sum(VSS_STRAP) / 2, y - 0.735, "Metal1", "Metal2", w=0.6, h=1.03)
        else:
            rect(top, "Metal1", VSS_STRAP[0], y - 0.48, ACTIVE_RIGHT, y - 0.18)
            pad(top, sum(VSS_STRAP) / 2, y - 0.33, "Metal1", "Metal2", w=0.6, h=0.3)
        rect(top, "Metal1", 0.3, y + 0.7, DUMMY_LEFT + 0.23, y + 1.0)
        via(top, 0.3, y + 0.7, 1.7, y + 1.0, "Metal1", "Metal3")

        def to_poly(c):
            rect(top, "Metal1", c - 0.08, y, c + 0.08, y + 1.0)
            rect(top, "Cont", c - 0.08, y + 0.76, c + 0.08, y + 0.92)

        for c in strip_centres(dummy, DUMMY_LEFT) + strip_centres(dummy, DUMMY_RIGHT):
            to_poly(c)
        strips = strip_centres(active, ACTIVE_LEFT)
        if kind == "d":
            for c in strips:
                to_poly(c)
            continue
        drain_odd = kind != "x"  # the small-bit row starts and ends on a drain
        drains = []
        for number, c in enumerate(strips):
            if (number % 2 == 1) == drain_odd:
                drains.append(c)
            else:
                rect(top, "Metal1", c - 0.08, y - (1.25 if tap else 0.48), c + 0.08, y + 0.5)
        if kind == "R":
            for c in drains:
                to_poly(c)
            continue
        for c in drains:
            rect(top, "Metal1", c - 0.08, y, c + 0.08, y + 1.35)
            pad(top, c, y + 1.205, "Metal1", "Metal2")
        if kind != "x":
            net = ROW_NET[kind]
            xt = track_of[net]
            rect(top, "Metal2", drains[0] - 0.145, y + 1.06, xt + 0.3, y + 1.35)
            via(top, xt, y + 1.06, xt + 0.3, y + 1.35, "Metal2", "Metal3")
            reach[net] = max(reach.get(net, y), y + 1.35)
            continue

        # small bits, each drain up to its own Metal4 line
        order = ["F0", "F3", "F2", "F1", "FF"]
        for c, code in zip(drains, MIXED):
            net = MIXED_NET[code]
            ty = y + 1.7 + 0.9 * order.index(net)
            pad(top, c, y + 1.205, "Metal2", "Metal3", stretch="x")
            rect(top, "Metal3", c - 0.145, y + 1.06, c + 0.145, ty + 0.145)
            pad(top, c, ty, "Metal3", "Metal4")
        for number, net in enumerate(order):
            ty = y + 1.7 + 0.9 * number
            first = min(c for c, code in zip(drains, MIXED) if MIXED_NET[code] == net)
            xt = track_of[net]
            rect(top, "Metal4", first - 0.145, ty - 0.145, xt + 0.3, ty + 0.145)
            via(top, xt, ty - 0.145, xt + 0.3, ty + 0.145, "Metal3", "Metal4")
            reach[net] = max(reach.get(net, ty), ty + 0.145)
    return y


# REFERENCE CASCODE
def reference_cascode(top, y0):
    row = nmos(w=f"{REF_FINGERS // 2}u", l="1u", ng=str(REF_FINGERS))
    for index in range(REF_ROWS):
        y = y0 + index * REF_PITCH
        place(top, row, ACTIVE_LEFT, y)
        rect(top, "Metal1", 0.3, y - 0.48, CASCODE_RIGHT, y - 0.18)
        via(top, 0.3, y - 0.48, 1.7, y - 0.18, "Metal1", "Metal3")
        rect(top, "GatPoly", ACTIVE_LEFT + 0.27, y + 0.68, CASCODE_RIGHT + 0.72, y + 1.0)
        for number, c in enumerate(strip_centres(row, ACTIVE_LEFT)):
            if number % 2:
                rect(top, "Metal1", c - 0.08, y, c + 0.08, y + 1.0)
                rect(top, "Cont", c - 0.08, y + 0.76, c + 0.08, y + 0.92)
            else:
                rect(top, "Metal1", c - 0.08, y - 0.48, c + 0.08, y + 0.5)
        rect(top, "Cont", CASCODE_RIGHT + 0.42, y + 0.76, CASCODE_RIGHT + 0.58, y + 0.92)
        via(top, CASCODE_RIGHT + 0.3, y + 0.7, CASCODE_RIGHT + 0.8, y + 1.0, "Metal1", "Metal3")
    return y0 + (REF_ROWS - 1) * REF_PITCH


# SLICE
def slice_cell(number, library):
    fingers, decode = SLICES[number][2:]
    cell = gdstk.Cell(f"pavleak_trim_slice{number}")

    # rails and wells of the cell column
    # The VSS rail carries a tap stripe on past the cells, under the switches and cascodes.
    rect(cell, "Metal1", -0.7, -0.22, TAP_END, 0.22)
    via(cell, -0.7, -0.145, -0.3, 0.145, "Metal1", "Metal2")
    rect(cell, "Metal1", -1.4, 3.56, 4.64, 4.0)
    via(cell, -1.4, 3.635, -1.0, 3.925, "Metal1", "Metal2")
    rect(cell, "NWell", -0.24, 1.75, 4.88, 4.17)
    length = TAP_END - 5.5
    place(cell, kit.device("ptap1", w="0.3u", l=f"{length:.2f}u"), TAP_END, -0.15, rotation=math.pi / 2)

    # steering pair
    if decode is None:
        switch = nmos(w="1u", l="0.13u", ng="1")
        place(cell, switch, SWITCH_X + 0.51, 1.08)
    else:
        switch = nmos(w="2u", l="0.13u", ng="2")
        place(cell, switch, SWITCH_X, 1.08)
        rect(cell, "GatPoly", SWITCH_X + 0.05, 2.2, SWITCH_X + 0.47, 2.58)
        rect(cell, "Cont", SWITCH_X + 0.12, 2.35, SWITCH_X + 0.28, 2.51)
        pad(cell, SWITCH_X + 0.2, 2.43, "Metal1", "Metal2")
        rect(cell, "Metal1", SWITCH_X + 0.025, 2.285, SWITCH_X + 0.345, 2.575)
        pad(cell, SWITCH_X + 0.15, 1.58, "Metal1", "Metal3", stretch="y")
    rect(cell, "GatPoly", SWITCH_X + 0.85, 0.58, SWITCH_X + 1.27, 0.96)
    rect(cell, "Cont", SWITCH_X + 1.04, 0.65, SWITCH_X + 1.20, 0.81)
    pad(cell, SWITCH_X + 1.12, 0.73, "Metal1", "Metal2")
    rect(cell, "Metal1", SWITCH_X + 0.975, 0.585, SWITCH_X + 1.295, 0.875)
    pad(cell, SWITCH_X + 1.17, 1.58, "Metal1", "Metal3", stretch="y")
    rect(cell, "Metal1", SWITCH_X + 0.58, 2.08, SWITCH_X + 0.74, 3.14)
    pad(cell, SWITCH_X + 0.66, 2.995, "Metal1", "Metal2")

    # cascode, two rows about the source node
    rows = [fingers // 2, fingers // 2] if fingers > 1 else [0, 1]
    width = max(rows) * CASCODE_FINGER + 0.3
    left = CASCODE_END - width
    last_drain = None
    for row, (count, y) in enumerate(zip(rows, (0.75, 1.91))):
        if not count:
            continue
        device = nmos(w=f"{count * 0.5:g}u", l="1u", ng=str(count))
        place(cell, device, left, y)
        lower = row == 0
        poly = (0.27, 0.57) if lower else (2.59, 2.89)
        rect(cell, "GatPoly", left + 0.27, poly[0], CASCODE_END + 0.72, poly[1])
        if lower:
            rect(cell, "GatPoly", CASCODE_END + 0.2, 0.27, CASCODE_END + 0.72, 0.71)
            rect(cell, "Cont", CASCODE_END + 0.42, 0.48, CASCODE_END + 0.58, 0.64)
            via(cell, CASCODE_END + 0.3, 0.44, CASCODE_END + 0.8, 0.73, "Metal1", "Metal3")
        else:
            rect(cell, "Cont", CASCODE_END + 0.42, 2.66, CASCODE_END + 0.58, 2.82)
            via(cell, CASCODE_END + 0.3, 2.59, CASCODE_END + 0.8, 2.89, "Metal1", "Metal3")
        for index, c in enumerate(strip_centres(device, left)):
            if index % 2 == 0:
                rect(cell, "Metal1", c - 0.08, y if lower else 1.43, c + 0.08, 1.73 if lower else y + 0.5)
            elif lower:
                rect(cell, "Metal1", c - 0.08, 0.46, c + 0.08, y + 0.5)
                pad(cell, c, 0.605, "Metal1", "Metal2")
                rect(cell, "Metal2", left - 0.6, 0.46, c + 0.145, 0.75)
            else:
                rect(cell, "Metal1", c - 0.08, y, c + 0.08, 3.14)
                pad(cell, c, 2.995, "Metal1", "Metal2")
                last_drain = c
    rect(cell, "Metal2", SWITCH_X + 0.515, 2.85, last_drain + 0.145, 3.14)
    if rows[0]:
        rect(cell, "Metal2", left - 0.6, 0.46, left - 0.31, 3.14)

    # source node out to its bundle track
    track = bundle_x(number) - SLICE_X
    rect(cell, "Metal1", left, 1.43, track + 0.3, 1.73)
    pad(cell, track + 0.15, 1.58, "Metal1", "Metal3", w=0.3, h=0.3, stretch="y")

    # decode
    tracks = {}
    if decode is None:
        rect(cell, "Metal2", 0.855, 0.585, SWITCH_X + 1.265, 0.875)
        rect(cell, "Metal2", 0.855, 0.585, 1.145, 3.89)
        rect(cell, "Via1", 0.905, 3.65, 1.095, 3.84)
        return cell, tracks
    inverter = library["sg13g2_inv_1"]
    place(cell, inverter, INVERTER_X, 0.0)
    ax, ay = INVERTER_X + PIN["sg13g2_inv_1"]["A"][0], PIN["sg13g2_inv_1"]["A"][1]
    yx = INVERTER_X + PIN["sg13g2_inv_1"]["Y"][0]

    def to_trunk(net, x, y):
        ty = INPUT_TRACK.get(net, 3.35)
        pin_via(cell, x, y, "Metal3")
        rect(cell, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.355)
        rect(cell, "Metal3", x - 0.145, min(y, ty) - 0.145, x + 0.145, max(y, ty) + 0.145)
        pad(cell, x, ty, "Metal3", "Metal4")
        tx = trunk_x(net) - SLICE_X
        rect(cell, "Metal4", tx - 0.145, ty - 0.145, x + 0.145, ty + 0.145)
        pad(cell, tx, ty, "Metal3", "Metal4")
        tracks[net] = ty

    if decode[0] == "inv":
        to_trunk(decode[1], ax, ay)
        rect(cell, "Metal2", ax - 0.145, ay - 0.145, ax + 0.145, 2.575)
        rect(cell, "Metal2", ax - 0.145, 2.285, SWITCH_X + 0.345, 2.575)
        pin_via(cell, yx, 0.78)
        rect(cell, "Metal2", yx - 0.145, 0.585, SWITCH_X + 1.265, 0.875)
        return cell, tracks

    name, inputs = DECODE[decode[1]]
    place(cell, library[name], 0.0, 0.0)
    for pin, net in inputs.items():
        to_trunk(net, *PIN[name][pin])
    px, py = PIN[name]["Y"]
    pin_via(cell, px, py)
    rect(cell, "Metal2", px - 0.145, py - 0.145, 2.89, py + 0.145)
    rect(cell, "Metal2", 2.6, min(0.585, py - 0.145), 2.89, max(1.83, py + 0.145))
    pin_via(cell, ax, ay)
    rect(cell, "Metal2", 2.6, ay - 0.145, ax + 0.145, ay + 0.145)
    rect(cell, "Metal2", 2.6, 0.585, SWITCH_X + 1.265, 0.875)
    pin_via(cell, yx, 2.43)
    rect(cell, "Metal2", yx - 0.145, 2.285, SWITCH_X + 0.345, 2.575)
    return cell, tracks


def standard_cells():
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    source = gdstk.read_gds(path)
    wanted = {"sg13g2_inv_1"} | {name for name, _ in DECODE.values()}
    return {c.name: c for c in source.cells if c.name in wanted}


def draw():
    top = gdstk.Cell("pavleak_trim")
    library = standard_cells()

    # SLICES
    track_of = {SLICES[s][0]: bundle_x(s) for s in range(len(SLICES))}
    bus_y = {}
    trunk_top = {}
    for s in range(len(SLICES)):
        cell, tracks = slice_cell(s, library)
        base = SLICE_Y + s * SLICE_HEIGHT
        flipped = s % 2 == 1  # neighbours share a rail, as in a standard cell row
        place(top, cell, SLICE_X, base + SLICE_HEIGHT if flipped else base, mirror=flipped)
        bus_y[SLICES[s][0]] = base + (SLICE_HEIGHT - 1.58 if flipped else 1.58)
        for net, ty in tracks.items():
            y = base + (SLICE_HEIGHT - ty if flipped else ty)
            trunk_top[net] = max(trunk_top.get(net, y), y + 0.145)
    slices_top = SLICE_Y + len(SLICES) * SLICE_HEIGHT

    # top VSS rail out to the array strap, with taps for the reference cascode
    rect(top, "Metal1", VSS_STRAP[0], slices_top - 0.22, SLICE_X, slices_top + 0.22)
    place(top, kit.device("ptap1", w="0.3u", l="146u"), DUMMY_LEFT + 146.0, slices_top - 0.15, rotation=math.pi / 2)
    via(top, VSS_STRAP[0], slices_top - 0.145, VSS_STRAP[1], slices_top + 0.145, "Metal1", "Metal2")

    # RG PULL-DOWN
    thin = nmos(w="0.5u", l="0.13u", ng="1")
    pull_x, yd = 5.0, slices_top + 0.7
    place(top, thin, pull_x, yd)
    rect(top, "Metal1", 0.3, yd + 0.1, pull_x + 0.23, yd + 0.4)
    via(top, 0.3, yd + 0.1, 1.7, yd + 0.4, "Metal1", "Metal3")
    rect(top, "Metal1", pull_x + 0.58, slices_top, pull_x + 0.74, yd + 0.5)
    pull_gate = gate_contact(top, pull_x, yd + 0.5)
    pad(top, *pull_gate, "Metal1", "Metal4", stretch="+y")

    # REFERENCE CASCODE AND ARRAY
    yc = slices_top + 2.5
    yc_top = reference_cascode(top, yc)
    reach = {}
    ya = yc_top + 1.0 + 0.22 + 1.25 + 0.3
    y_end = unit_rows(top, ya, track_of, reach)
    array_top = y_end + 1.5

    rect(top, "Metal3", RG_STRAP[0], yd + 0.1, RG_STRAP[1], array_top)
    rect(top, "Metal2", VSS_STRAP[0], slices_top - 0.22, VSS_STRAP[1], y_end - 0.18)
    rect(top, "Metal3", ITRIM_STRAP[0], SLICE_Y - 3.0, ITRIM_STRAP[1], yc_top + 1.0)

    # source node tracks
    for net, xt in track_of.items():
        rect(top, "Metal3", xt, bus_y[net] - 0.15, xt + 0.3, reach[net])

    # OUTPUT SWITCHES AND LEVEL SHIFT
    yt = SLICE_Y - 1.55  # activ top of the output row
    track = {net: yt - 1.75 - 0.6 * j for j, net in enumerate(["SP", "SN", "TRIMP", "TRIMN", "PDA", "PDB", "VDDA"])}
    bottom = track["VDDA"] - 1.3
    sp_x, sn_x = SLICE_X + SWITCH_X + 0.15, SLICE_X + SWITCH_X + 1.17
    rect(top, "Metal3", sp_x - 0.145, track["SP"] - 0.145, sp_x + 0.145, slices_top - 1.0)
    rect(top, "Metal3", sn_x - 0.145, track["SN"] - 0.145, sn_x + 0.145, slices_top - 1.0)
    pad(top, sp_x, track["SP"], "Metal2", "Metal3")
    pad(top, sn_x, track["SN"], "Metal2", "Metal3")
    span = {"SP": [sp_x], "SN": [sn_x], "TRIMP": [180.0], "TRIMN": [181.0], "PDA": [], "PDB": [182.0], "VDDA": [183.0]}

    def strip_down(x, net):
        rect(top, "Metal1", x - 0.08, track[net], x + 0.08, yt - 0.25)
        pad(top, x, track[net], "Metal1", "Metal2")
        span[net].append(x)

    def gate_down(x, y, net):
        pad(top, x, y, "Metal1", "Metal3", stretch="+y")
        rect(top, "Metal3", x - 0.145, track[net], x + 0.145, y)
        pad(top, x, track[net], "Metal2", "Metal3")
        span[net].append(x)

    for x, left, right in ((163.0, "SP", "TRIMP"), (165.0, "SN", "TRIMN")):
        place(top, thin, x, yt - 0.5)
        strip_down(x + 0.15, left)
        strip_down(x + 0.66, right)
        gate_down(*gate_contact(top, x, yt), "PDB")
    place(top, thin, 167.0, yt - 0.5)
    strip_down(167.15, "PDA")
    rect(top, "Metal1", 167.58, yt - 0.5, 167.74, SLICE_Y)
    gate_down(*gate_contact(top, 167.0, yt), "PDB")

    wide = kit.device("pmos", w="1u", l="0.13u", ng="1")
    for x, left, right in ((170.5, "SP", "TRIMP"), (172.5, "SN", "TRIMN")):
        place(top, wide, x, yt - 1.0)
        strip_down(x + 0.15, left)
        strip_down(x + 0.66, right)
        gate_down(*gate_contact(top, x, yt), "PDA")
    weak = kit.device("pmos", w="0.5u", l="1u", ng="1")
    place(top, weak, 174.5, yt - 0.5)
    strip_down(174.65, "PDA")
    strip_down(176.03, "VDDA")
    rect(top, "GatPoly", 175.14, yt + 0.12, 175.54, yt + 0.485)
    rect(top, "Cont", 175.26, yt + 0.255, 175.42, yt + 0.415)
    gate_down(175.34, yt + 0.335, "PDB")
    rect(top, "Metal1", 175.175, yt + 0.19, 175.505, yt + 0.48)
    place(top, kit.device("ntap1", w="1u", l="1u"), 177.0, yt - 1.0)
    strip_down(177.5, "VDDA")
    rect(top, "NWell", 170.19, yt - 1.31, 178.24, yt + 0.31)
    for net, xs in span.items():
        rect(top, "Metal2", min(xs) - 0.145, track[net] - 0.145, max(xs) + 0.145, track[net] + 0.145)
    for net, x in (("TRIMP", 180.0), ("TRIMN", 181.0), ("PDB", 182.0), ("VDDA", 183.0)):
        pad(top, x, track[net], "Metal2", "Metal3")
        rect(top, "Metal3", x - 0.145, bottom, x + 0.145, track[net])
        label(top, net, "Metal3", x, bottom + 0.2)

    # ITRIM PULL-DOWN
    place(top, thin, 212.0, yt - 0.5)
    rect(top, "Metal1", 212.58, yt - 0.5, 212.74, SLICE_Y)
    rect(top, "Metal1", 212.07, yt - 1.29, 212.23, yt - 0.25)
    rect(top, "Metal1", 208.3, yt - 1.29, 212.23, yt - 1.0)
    via(top, 208.2, yt - 1.29, 208.7, yt - 1.0, "Metal1", "Metal3")
    gx, gy = gate_contact(top, 212.0, yt)
    pad(top, gx, gy, "Metal1", "Metal2")
    pd_x = SLICE_X + 74.94
    rect(top, "Metal2", gx - 0.145, gy - 0.145, pd_x + 0.145, gy + 0.145)
    pad(top, pd_x, gy, "Metal2", "Metal3")
    rect(top, "Metal3", pd_x - 0.145, bottom, pd_x + 0.145, gy + 0.145)
    label(top, "PD", "Metal3", pd_x, bottom + 0.2)
    rect(top, "Metal4", pull_gate[0] - 0.145, bottom + 0.2, pd_x + 0.145, bottom + 0.5)
    rect(top, "Metal4", pull_gate[0] - 0.145, bottom + 0.2, pull_gate[0] + 0.145, pull_gate[1])
    pad(top, pd_x, bottom + 0.35, "Metal3", "Metal4", h=0.3)

    # KICK CAPACITOR
    cap = kit.device("cmim", w="42u", l="42u")
    cap_x, cap_y = 104.0, SLICE_Y + 6.0
    place(top, cap, cap_x, cap_y)
    rect(top, "Metal5", 140.0, bottom + 0.9, 141.0, cap_y)
    via(top, 140.0, bottom + 0.9, 141.0, bottom + 1.2, "Metal4", "Metal5")
    rect(top, "Metal4", 140.0, bottom + 0.9, 182.145, bottom + 1.2)
    pad(top, 182.0, bottom + 1.05, "Metal3", "Metal4", h=0.3)
    rect(top, "TopMetal1", cap_x + 40.0, SLICE_Y + 20.0, ITRIM_STRAP[1], SLICE_Y + 22.0)
    centre = sum(ITRIM_STRAP) / 2
    via(top, centre - 0.6, SLICE_Y + 20.4, centre + 0.6, SLICE_Y + 21.6, "Metal3", "Metal5")
    rect(top, "TopVia1", centre - 0.21, SLICE_Y + 20.79, centre + 0.21, SLICE_Y + 21.21)

    # TRIM INPUTS
    for net in TRUNKS:
        x = trunk_x(net)
        rect(top, "Metal3", x - 0.145, bottom, x + 0.145, trunk_top[net])
        label(top, net, "Metal3", x, bottom + 0.2)

    # DECODE SUPPLY HEADER
    # The cells' rail strap carries the switched supply, and VDDD reaches it only through the header. Both
    # joins cross the VSS strap on Metal1.
    hx, hy = SLICE_X + 2.1, SLICE_Y - 2.0  # activ top
    strap = (SLICE_X - 1.4, SLICE_X - 1.0)
    place(top, kit.device("pmos", w="0.5u", l="0.13u", ng="1"), hx, hy - 0.5)
    place(top, kit.device("ntap1", w="1u", l="1u"), hx - 1.8, hy - 0.6)
    rect(top, "NWell", hx - 2.04, hy - 0.84, hx + 1.12, hy + 0.64)
    rect(top, "Metal1", strap[0], hy - 0.45, hx + 0.23, hy - 0.15)
    via(top, strap[0], hy - 0.45, strap[1], hy - 0.15, "Metal1", "Metal2")
    rect(top, "Metal1", hx + 0.58, hy, hx + 0.74, hy + 1.1)
    rect(top, "Metal1", strap[0], hy + 0.8, hx + 0.74, hy + 1.1)
    via(top, strap[0], hy + 0.8, strap[1], hy + 1.1, "Metal1", "Metal2")
    gx, gy = gate_contact(top, hx, hy)
    pad(top, gx, gy, "Metal1", "Metal3", stretch="+y")
    rect(top, "Metal3", gx - 0.145, bottom + 0.2, gx + 0.145, gy)
    pad(top, gx, bottom + 0.35, "Metal3", "Metal4", h=0.3)

    # SUPPLIES
    rect(top, "Metal2", SLICE_X - 0.7, bottom, SLICE_X - 0.3, slices_top + 0.145)
    rect(top, "Metal2", strap[0], bottom, strap[1], hy - 0.15)
    rect(top, "Metal2", strap[0], hy + 0.8, strap[1], slices_top - SLICE_HEIGHT + 0.145)
    label(top, "VSS", "Metal2", SLICE_X - 0.5, bottom + 0.2)
    label(top, "VDDD", "Metal2", SLICE_X - 1.2, bottom + 0.2)
    label(top, "ITRIM", "Metal3", sum(ITRIM_STRAP) / 2, SLICE_Y - 2.8)
    return top
