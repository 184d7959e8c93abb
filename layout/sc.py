import math

import gdstk

import kit
from kit import label, rect, via

# CAPACITOR ARRAY
# A is Cs P, B is Cs N, C is Ci P, D is Ci N and X a dummy tied to VSS. The first string is the top row.
ARRAY = (
    "XXXXXX",
    "XACDBX",
    "XCABDX",
    "XDBACX",
    "XBDCAX",
    "XXXXXX",
)
PLATES = {"A": ("RPP", "LPP"), "B": ("RPN", "LPN"), "C": ("XN", "OUTP"), "D": ("XP", "OUTN")}  # top, bottom

# Tracks of the left channel from left to right. The right channel is its mirror image with P and N swapped.
CHANNEL = ("LPP", "OUTP", "XN", "RPP", "RPN", "XP", "OUTN", "LPN")

# Horizontal Metal2 rows over the switches, top row first
ROWS = ("XN", "RPP", "MP", "OUTP", "LPP", "VCM", "INP", "INN", "VREFP", "VREFN")

ENABLES = ("E1R", "E1RB", "E1S", "E1SB", "E1X", "E1XB", "E1G", "E1GB", "E2V", "E2VB", "E2RA", "E2RAB",
           "E2RB", "E2RBB", "E2G", "E2GB", "E2TA", "E2TAB", "E2TB", "E2TBB", "RST", "RSTB")
UNUSED = ("E1RB", "E2VB")

# P-side switches from the centre outward: device, w, l, gate, inner net, outer net
NMOS_SWITCHES = (
    ("nmos", "10u", "0.6u", "E2TB", "LPP", "INN"),
    ("nmos", "10u", "0.6u", "E2TA", "LPP", "INP"),
    ("nmos", "10u", "0.6u", "E2RB", "LPP", "VREFN"),
    ("nmos", "10u", "0.6u", "E2RA", "LPP", "VREFP"),
    ("nmos", "10u", "0.6u", "E2G", "LPP", "VCM"),
    ("nmos", "2u", "0.6u", "E1G", "LPP", "VCM"),
    ("nmos", "2u", "0.6u", "E1X", "LPP", "INN"),
    ("nmos", "2u", "0.6u", "E1S", "LPP", "INP"),
    ("nmos", "1.5u", "0.3u", "E1R", "RPP", "VCM"),
    ("nmos", "6u", "0.3u", "E2V", "XN", "RPP"),
    ("nmos", "1u", "0.3u", "RST", "XN", "MP"),
    ("nmos", "1u", "0.3u", "RST", "OUTP", "MP"),
    ("nmos", "1u", "0.3u", "RSTB", "VCM", "MP"),
)
PMOS_SWITCHES = (
    ("pmos", "1u", "0.2u", "RST", "VCM", "MP"),
    ("pmos", "1u", "0.2u", "RSTB", "OUTP", "MP"),
    ("pmos", "2u", "0.2u", "E1SB", "INP", "LPP"),
    ("pmos", "2u", "0.2u", "E1XB", "INN", "LPP"),
    ("pmos", "2u", "0.2u", "E1GB", "VCM", "LPP"),
    ("pmos", "10u", "0.2u", "E2GB", "VCM", "LPP"),
    ("pmos", "10u", "0.2u", "E2RAB", "VREFP", "LPP"),
    ("pmos", "10u", "0.2u", "E2RBB", "VREFN", "LPP"),
    ("pmos", "10u", "0.2u", "E2TAB", "INP", "LPP"),
    ("pmos", "10u", "0.2u", "E2TBB", "INN", "LPP"),
)
DIFFERENTIAL = {"LPP", "LPN", "RPP", "RPN", "XN", "XP", "OUTP", "OUTN", "MP", "MN", "INP", "INN", "VREFP", "VREFN"}

# FLOORPLAN
PLATE = 14.06      # Metal5 bottom plate of a unit
ENCLOSURE = 0.6    # Metal5 beyond the MIM
GAP = 1.0          # plate to plate
TRACK_START = 2.4  # first channel track from the plate edge
TRACK_PITCH, TRACK_WIDTH = 1.5, 0.5
CHANNEL_WIDTH = 2 * TRACK_START + 7 * TRACK_PITCH + TRACK_WIDTH
LINK_PITCH = 1.4
OUTER_SLOTS = (10.5, 2.0)   # top and bottom plate tabs above the MIM's lower edge
INNER_SLOTS = (8.0, 4.5)
HALF = 1.5 * GAP + 3 * PLATE + CHANNEL_WIDTH
VDDA_RAIL = (0.0, 1.0)
ENABLE_BASE, ENABLE_PITCH, ENABLE_WIDTH = 1.6, 0.64, 0.32
TAP = (16.0, 17.0)
DEVICE_BASE = 18.0
SWITCH_SPACE = 1.0
WELL_MARGIN = 0.61
ROW_BASE, ROW_PITCH, ROW_WIDTH = 29.0, 0.8, 0.36
ARRAY_BASE = 38.0


def mirror_net(net):
    return net[:-1] + {"P": "N", "N": "P"}[net[-1]] if net in DIFFERENTIAL else net


def box(cell, layer, x0, y0, x1, y1, flip=False):
    if flip:
        x0, x1 = -x1, -x0
    rect(cell, layer, x0, y0, x1, y1)


def stack(cell, x0, y0, x1, y1, lo, hi, flip=False):
    if flip:
        x0, x1 = -x1, -x0
    via(cell, x0, y0, x1, y1, lo, hi)


def column_left(column):
    """Left edge of the bottom plates of P-side column 0 (dummy), 1 (outer) or 2 (inner)."""
    inner = -GAP / 2 - PLATE
    return (inner - 2 * PLATE - CHANNEL_WIDTH - GAP, inner - PLATE - CHANNEL_WIDTH, inner)[column]


def row_bottom(row):
    return ARRAY_BASE + (len(ARRAY) - 1 - row) * (PLATE + GAP)


def track_x(index):
    edge = column_left(1) + PLATE
    x = edge + TRACK_START + index * TRACK_PITCH
    return x, x + TRACK_WIDTH


def row_y(net):
    index = ROWS.index(net if net in ROWS else mirror_net(net))
    y = ROW_BASE + (len(ROWS) - 1 - index) * ROW_PITCH
    return y, y + ROW_WIDTH


def enable_y(net):
    y = ENABLE_BASE + ENABLES.index(net) * ENABLE_PITCH
    return y, y + ENABLE_WIDTH


def draw():
    top = gdstk.Cell("pavleak_sc")
    unit = part("cmim", w="12.86u", l="12.86u")
    stubs = {}  # (flip, net) to the y of each stub on that channel track
    rows = {}   # net to the x of each via on its Metal2 row

    # UNITS
    for row, pattern in enumerate(ARRAY):
        for column, letter in enumerate(pattern):
            flip = column >= 3
            side_column = 5 - column if flip else column
            x0 = column_left(side_column)
            y0 = row_bottom(row)
            mim_x = x0 + ENCLOSURE if not flip else -(x0 + PLATE) + ENCLOSURE
            top.add(gdstk.Reference(unit, (mim_x, y0 + ENCLOSURE)))
            if letter == "X":
                dummy_tie(top, row, side_column, x0, y0, flip)
                continue
            direction = 1 if side_column == 1 else -1
            edge = x0 + PLATE if direction == 1 else x0
            slots = OUTER_SLOTS if side_column == 1 else INNER_SLOTS
            for net, slot, is_top in zip(PLATES[letter], slots, (True, False)):
                y = y0 + ENCLOSURE + slot
                track = track_x(CHANNEL.index(mirror_net(net) if flip else net))
                unit_stub(top, edge, direction, y, track, is_top, flip)
                stubs.setdefault((flip, net), []).append(y)

    # DUMMY RING
    last = len(ARRAY) - 1
    for flip in (False, True):
        for row in (0, last):
            y0 = row_bottom(row)
            for column in range(2 if flip else 3):
                x1 = column_left(column) + PLATE
                x2 = column_left(column + 1) if column < 2 else GAP / 2
                box(top, "Metal5", x1 - 0.1, y0 + 3, x2 + 0.1, y0 + 12.6, flip)
        for row in range(last):
            y1 = row_bottom(row + 1) + PLATE
            y2 = row_bottom(row)
            x0 = column_left(0)
            box(top, "Metal5", x0 + 3, y1 - 0.1, x0 + 11, y2 + 0.1, flip)
    y0 = row_bottom(last)
    stack(top, -0.4, y0 + 11.3, 0.4, y0 + 12.3, "Metal1", "Metal5")
    box(top, "Metal1", -0.4, TAP[0] + 0.2, 0.4, y0 + 12.3)

    # CHANNEL LINKS
    # Both channels carry all eight plate nets, joined under the bottom dummies, which shield them.
    links = {}
    for index, net in enumerate(CHANNEL):
        y = row_bottom(last) + 0.5 + index * LINK_PITCH
        left = track_x(index)
        right = track_x(CHANNEL.index(mirror_net(net)))
        box(top, "Metal4", left[0], y, -right[0], y + 0.5)
        stack(top, left[0], y, left[1], y + 0.5, "Metal3", "Metal4")
        stack(top, right[0], y, right[1], y + 0.5, "Metal3", "Metal4", True)
        links[net] = y

    # CHANNEL TRACKS
    cell_top = row_bottom(0) + PLATE + 1.8
    for flip in (False, True):
        for index, net in enumerate(CHANNEL):
            real = mirror_net(net) if flip else net
            x0, x1 = track_x(index)
            low = links[real]
            high = max(stubs.get((flip, real), []) + [low + 0.5]) + 0.25
            if net in CHANNEL[:4]:
                low = row_y(net)[0]
                stack(top, x0, low, x1, low + ROW_WIDTH, "Metal2", "Metal3", flip)
                rows.setdefault(real, []).append(-(x0 + x1) / 2 if flip else (x0 + x1) / 2)
            if net in ("XN", "OUTP"):
                high = cell_top + 0.25
                label(top, real, "Metal3", -(x0 + x1) / 2 if flip else (x0 + x1) / 2, cell_top)
            box(top, "Metal3", x0, low, x1, high, flip)
            if net in ("LPP", "RPP"):
                # inner plates are named for the switch benches' probes
                label(top, real, "Metal3", -(x0 + x1) / 2 if flip else (x0 + x1) / 2, (low + high) / 2)

    # SWITCHES
    for flip in (False, True):
        x = -1.5
        for switch in NMOS_SWITCHES:
            x = place_switch(top, switch, x, flip, rows) - SWITCH_SPACE
        nmos_end = x + SWITCH_SPACE
        well_right = nmos_end - 1.0
        x = well_right - WELL_MARGIN
        for switch in PMOS_SWITCHES:
            x = place_switch(top, switch, x, flip, rows) - SWITCH_SPACE
        well_left = x + SWITCH_SPACE - WELL_MARGIN - 1.2

        # WELL AND TAPS
        box(top, "NWell", well_left, TAP[0] - 0.31, well_right, DEVICE_BASE + 10.31, flip)
        length = well_right - WELL_MARGIN - (well_left + 0.3)
        ntap = part("ntap1", w=f"{length:.2f}u", l="1u")
        place(top, ntap, well_left + 0.3, TAP[0], flip)
        box(top, "Metal1", well_left + 0.4, VDDA_RAIL[0], well_left + 1.1, TAP[0] + 0.5, flip)
    ptap = part("ptap1", w=f"{-2 * nmos_end:.2f}u", l="1u")
    place(top, ptap, nmos_end, TAP[0], False)
    box(top, "Metal1", -HALF, VDDA_RAIL[0], HALF, VDDA_RAIL[1])
    label(top, "VDDA", "Metal1", -HALF + 0.5, sum(VDDA_RAIL) / 2)
    label(top, "VSS", "Metal1", 0, sum(TAP) / 2)

    # SIGNAL ROWS
    for net, xs in rows.items():
        y0, y1 = row_y(net)
        low, high = min(xs) - 0.2, max(xs) + 0.2
        if net in ("VCM", "INP", "INN", "VREFP", "VREFN"):
            low = -HALF
            label(top, net, "Metal2", -HALF + 0.2, y0 + ROW_WIDTH / 2)
        box(top, "Metal2", low, y0, high, y1)

    # ENABLE BUS
    for net in ENABLES:
        y0, y1 = enable_y(net)
        box(top, "Metal3", -HALF, y0, -HALF + 2.0 if net in UNUSED else HALF, y1)
        label(top, net, "Metal3", -HALF + 0.2, (y0 + y1) / 2)

    return top


PARTS = {}


def part(device, **params):
    """A kit device, drawn once per size so that the library holds one cell of each name."""
    key = (device, tuple(sorted(params.items())))
    if key not in PARTS:
        PARTS[key] = kit.device(device, **params)
    return PARTS[key]


def place(top, cell, x, y, flip):
    if flip:
        top.add(gdstk.Reference(cell, (-x, y), rotation=math.pi, x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (x, y)))


def place_switch(top, switch, right, flip, rows):
    """Place one switch with its active area ending at x = right; return its left edge."""
    kind, w, l, gate, inner, outer = switch
    cell = part(kind, w=w, l=l, ng="1")
    width = max(b[2] for b in kit.shapes(cell, "Activ"))
    left = right - width
    place(top, cell, left, DEVICE_BASE, flip)
    height = float(w[:-1])

    # SOURCE AND DRAIN
    strips = sorted({(round(b[0], 3), round(b[2], 3)) for b in kit.shapes(cell, "Metal1")})
    for (x0, x1), net in zip((strips[0], strips[-1]), (outer, inner)):
        real = mirror_net(net) if flip else net
        y0, y1 = row_y(real)
        box(top, "Metal1", left + x0, DEVICE_BASE + height - 0.1, left + x1, y1, flip)
        centre = left + (x0 + x1) / 2
        stack(top, centre - 0.16, y0, centre + 0.16, y1, "Metal1", "Metal2", flip)
        rows.setdefault(real, []).append(-centre if flip else centre)

    # GATE
    poly = kit.shapes(cell, "GatPoly")[0]
    centre = left + (poly[0] + poly[2]) / 2
    half = max(0.21, (poly[2] - poly[0]) / 2)
    y = DEVICE_BASE
    box(top, "GatPoly", centre - half, y - 0.62, centre + half, y - 0.15, flip)
    box(top, "Cont", centre - 0.08, y - 0.49, centre + 0.08, y - 0.33, flip)
    stack(top, centre - 0.16, y - 0.57, centre + 0.16, y - 0.25, "Metal1", "Metal2", flip)
    y0, y1 = enable_y(gate)
    box(top, "Metal2", centre - 0.16, y0, centre + 0.16, y - 0.25, flip)
    stack(top, centre - 0.16, y0, centre + 0.16, y1, "Metal2", "Metal3", flip)
    return left


def unit_stub(top, edge, direction, y, track, is_top, flip):
    """Tie one plate of a unit to its channel track through a tab, a Metal4 stub and a via."""
    def span(a, b):
        return sorted((edge + direction * a, edge + direction * b))

    if is_top:
        x0, x1 = span(-0.83, 1.9)
        box(top, "TopMetal1", x0, y - 1.0, x1, y + 1.0, flip)
        x0, x1 = span(0.6, 1.7)
        box(top, "Metal5", x0, y - 0.55, x1, y + 0.55, flip)
        x0, x1 = span(0.94, 1.36)
        box(top, "TopVia1", x0, y - 0.21, x1, y + 0.21, flip)
    else:
        x0, x1 = span(-0.3, 1.7)
        box(top, "Metal5", x0, y - 0.5, x1, y + 0.5, flip)
    x0, x1 = span(0.9, 1.4)
    stack(top, x0, y - 0.25, x1, y + 0.25, "Metal4", "Metal5", flip)
    far = track[1] if direction == 1 else track[0]
    x0, x1 = sorted((edge + direction * 0.9, far))
    box(top, "Metal4", x0, y - 0.25, x1, y + 0.25, flip)
    stack(top, track[0], y - 0.25, track[1], y + 0.25, "Metal3", "Metal4", flip)


def dummy_tie(top, row, column, x0, y0, flip):
    """Short a dummy's top plate to its bottom plate on the side facing out of the array."""
    last = len(ARRAY) - 1
    centre = x0 + PLATE / 2
    if row in (0, last):
        sign = 1 if row == 0 else -1
        edge = y0 + PLATE if row == 0 else y0

        def span(a, b):
            return sorted((edge + sign * a, edge + sign * b))

        y_a, y_b = span(-0.83, 1.7)
        box(top, "TopMetal1", centre - 1.0, y_a, centre + 1.0, y_b, flip)
        y_a, y_b = span(-0.1, 1.4)
        box(top, "Metal5", centre - 1.2, y_a, centre + 1.2, y_b, flip)
        y_a, y_b = span(0.8, 1.22)
        box(top, "TopVia1", centre - 0.21, y_a, centre + 0.21, y_b, flip)
    else:
        middle = y0 + PLATE / 2
        box(top, "TopMetal1", x0 - 1.7, middle - 1.0, x0 + 0.83, middle + 1.0, flip)
        box(top, "Metal5", x0 - 1.4, middle - 1.2, x0 + 0.1, middle + 1.2, flip)
        box(top, "TopVia1", x0 - 1.22, middle - 0.21, x0 - 0.8, middle + 0.21, flip)
