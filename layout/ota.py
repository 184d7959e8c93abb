import math

import gdstk

import kit

# MATCHING
PAIR = "ABBA"            # drains of xm1 (A) and xm2 (B), two fingers each
FOLD = "ABABABABABABAB"  # drains of xmp1 (A) and xmp2 (B); the end strips serve one finger
SINK = "ABBA"            # fingers of xmn1 (A) and xmn2 (B)
CASCODE = "DABBAD"       # xmpc and xmnc units, dummies at the ends
# Thirteen fingers a side allow no exact common centroid in one row; FOLD misses by a thirteenth of the
# finger pitch.

# GRID
GAP = 0.6        # active to active between units
PITCH = 0.6      # bus pitch
WIDE = 0.3       # bus, stub pad and riser width
TAP = 1.0        # tap rail height

# Metal3 risers, mirrored about x = 0 for each differential pair
RISERS = {"TAIL": 0.0, "NS": -1.0, "NBO": 1.0, "TRIMP": -2.0, "TRIMN": 2.0, "OUTN": -3.0, "OUTP": 3.0,
          "SN": -4.0, "SP": 4.0, "PD": -5.0, "PDB": 5.0}


def um(value):
    return f"{round(value, 4):g}u"


def unit(kind, width, length, gates, strips):
    """A PCell device with the net of each finger's gate and of each diffusion strip."""
    fingers = len(strips) - 1
    if isinstance(gates, str):
        gates = [gates] * fingers
    cell = kit.device(kind, w=um(width * fingers), l=um(length), ng=str(fingers))
    return cell, list(gates), list(strips)


def mirrored(pattern, units):
    """Units in the order of a pattern; the right half is flipped so the two halves mirror."""
    out = []
    for index, letter in enumerate(pattern):
        cell, gates, strips = units[letter]
        if index >= len(pattern) / 2:
            gates, strips = gates[::-1], strips[::-1]
        out.append((cell, gates, strips))
    return out


class Layout:
    def __init__(self, name, risers):
        self.top = gdstk.Cell(name)
        self.risers = risers   # net: x of each Metal3 riser
        self.buses = []        # [net, y, xs]
        self.ends = {}         # net: riser ends beyond the buses

    def pad(self, x, y, net):
        kit.via(self.top, x - WIDE / 2, y - WIDE / 2, x + WIDE / 2, y + WIDE / 2, "Metal1", "Metal2")
        self.bus(net, y).append(x)

    def bus(self, net, y):
        for entry in self.buses:
            if entry[0] == net and abs(entry[1] - y) < 1e-6:
                return entry[2]
        self.buses.append([net, y, []])
        return self.buses[-1][2]

    def tap(self, kind, y, x0, x1):
        cell = kit.device(kind, w="1u", l=um(x1 - x0))
        self.top.add(gdstk.Reference(cell, (x1, y), rotation=math.pi / 2))

    def rails(self, rails, wells, x0, x1):
        """Substrate taps on the NMOS rails and well taps on the PMOS rails, joined by Metal1 at both ends,
        inside one n-well over the PMOS rows."""
        for rail in rails:
            self.tap("ptap1", rail, x0, x1)
        for rail in wells:
            self.tap("ntap1", rail, x0, x1)
        for edge in (x0 + 0.15, x1 - 1.15):
            kit.rect(self.top, "Metal1", edge, rails[0] + 0.08, edge + 1.0, rails[-1] + 0.92)
            kit.rect(self.top, "Metal1", edge, wells[0] + 0.08, edge + 1.0, wells[-1] + 0.92)
        kit.rect(self.top, "NWell", x0 - 0.3, wells[0] - 0.3, x1 + 0.3, wells[-1] + TAP + 0.3)

    def row(self, y, units, rail, gates, strips, center=None):
        """Units side by side on the rail below y (its active top), strip buses under them, gate bar and
        gate buses above. Returns the active bottom of the next rail."""
        actives = [max(kit.shapes(cell, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
                   for cell, _, _ in units]
        widths = [a[2] - a[0] for a in actives]
        lo, hi = center if center else (0, len(units) - 1)
        core = sum(widths[lo:hi + 1]) + GAP * (hi - lo)
        x = -core / 2 - sum(widths[:lo]) - GAP * lo
        bottom = y + 0.45 + PITCH * len(strips)
        height = max(a[3] - a[1] for a in actives)
        first_gate = bottom + height + 1.05
        upper = first_gate + PITCH * (len(gates) - 1) + 0.45 if gates else bottom + height + 1.0
        rail_top = y - 0.08
        rail_bottom = upper + 0.08

        # Units in a well share one pSD, as the gaps between their own are under the pSD space.
        if rail == "VDDA":
            kit.rect(self.top, "pSD", x - 0.18, bottom - 0.3, x + sum(widths) + GAP * (len(units) - 1) + 0.18,
                     bottom + height + 0.3)

        for (cell, finger_gates, strip_nets), active, width in zip(units, actives, widths):
            ox, oy = kit.snap(x - active[0]), kit.snap(bottom - active[1])
            self.top.add(gdstk.Reference(cell, (ox, oy)))
            metal = sorted({(round(b[0], 4), round(b[2], 4))
                            for b in kit.shapes(cell, "Metal1") if b[3] - b[1] > 0.3})
            poly = sorted({(round(b[0], 4), round(b[2], 4)) for b in kit.shapes(cell, "GatPoly")})
            top = bottom + active[3] - active[1]

            # STRIPS
            for (m0, m1), net in zip(metal, strip_nets):
                x0, x1 = ox + m0, ox + m1
                if net == rail:
                    kit.rect(self.top, "Metal1", x0, rail_top - 0.3, x1, bottom)
                    continue
                level = bottom - PITCH * (1 + strips.index(net))
                kit.rect(self.top, "Metal1", x0, level, x1, bottom)
                self.pad((x0 + x1) / 2, level, net)

            # GATES
            start = 0
            while start < len(finger_gates):
                end = start
                while end + 1 < len(finger_gates) and finger_gates[end + 1] == finger_gates[start]:
                    end += 1
                net = finger_gates[start]
                g0, g1 = ox + poly[start][0], ox + poly[end][1]
                middle = (g0 + g1) / 2
                g0, g1 = min(g0, middle - 0.15), max(g1, middle + 0.15)
                for p0, p1 in poly[start:end + 1]:
                    kit.rect(self.top, "GatPoly", ox + p0, top, ox + p1, top + 0.55)
                kit.rect(self.top, "GatPoly", g0, top + 0.25, g1, top + 0.55)
                kit.cut_array(self.top, "Cont", g0, top + 0.25, g1, top + 0.55)
                kit.rect(self.top, "Metal1", g0, top + 0.25, g1, top + 0.55)
                if net == rail:
                    kit.rect(self.top, "Metal1", middle - 0.15, top + 0.25, middle + 0.15, rail_bottom + 0.3)
                else:
                    level = first_gate + PITCH * gates.index(net)
                    kit.rect(self.top, "Metal1", middle - 0.15, top + 0.25, middle + 0.15, level)
                    self.pad(middle, level, net)
                start = end + 1
            x += width + GAP
        return kit.snap(upper)

    def wire(self):
        """Buses in Metal2, joined between rows by Metal3 risers."""
        for net, xs in self.risers.items():
            levels = [entry[1] for entry in self.buses if entry[0] == net]
            ends = levels + self.ends.get(net, [])
            if len(ends) < 2:
                continue
            for rx in [xs] if isinstance(xs, float) else xs:
                kit.rect(self.top, "Metal3", rx - WIDE / 2, min(ends) - WIDE / 2, rx + WIDE / 2, max(ends) + WIDE / 2)
                for level in levels:
                    kit.via(self.top, rx - WIDE / 2, level - WIDE / 2, rx + WIDE / 2, level + WIDE / 2,
                            "Metal2", "Metal3")
                    self.bus(net, level).append(rx)
        for net, level, xs in self.buses:
            middle, half = (min(xs) + max(xs)) / 2, max((max(xs) - min(xs) + WIDE) / 2, 0.3)
            kit.rect(self.top, "Metal2", middle - half, level - WIDE / 2, middle + half, level + WIDE / 2)

    def port(self, net):
        level, x = min((level, min(xs)) for name, level, xs in self.buses if name == net)
        kit.label(self.top, net, "Metal2", x, level)


def draw():
    layout = Layout("pavleak_ota", RISERS)
    top = layout.top

    # INPUT PAIR
    pair_gates = [{"A": "INP", "B": "INN"}[drain] for drain in PAIR for _ in range(2)]
    pair_strips = ["TAIL"]
    for drain in PAIR:
        pair_strips += [{"A": "TRIMP", "B": "TRIMN"}[drain], "TAIL"]
    pair = unit("nmos", 11.25, 2, pair_gates, pair_strips)
    pair_dummy = unit("nmos", 11.25, 2, "VSS", ["VSS", "VSS"])

    # TAIL AND SINKS
    tail_half = unit("nmos", 1.96, 2, "NBO", ["NS"] + ["TAIL", "NS"] * 3)
    tail_rest = unit("nmos", 1.96, 2, "NBO", ["NS"] + ["TAIL", "NS"] * 4)
    sink_strips = [{"A": "SN", "B": "SP"}[SINK[min(index, len(SINK) - 1)]] if index % 2 == 0 else "NS"
                   for index in range(len(SINK) + 1)]
    sink = unit("nmos", 1.96, 2, "NBO", sink_strips)
    tail_dummy = unit("nmos", 1.96, 2, "VSS", ["VSS", "VSS"])

    # CASCODES AND SWITCHES
    ncascode = {"A": unit("nmos", 2.9, 2, "VCN", ["SN", "OUTN"]),
                "B": unit("nmos", 2.9, 2, "VCN", ["SP", "OUTP"]), "D": unit("nmos", 2.9, 2, "VSS", ["VSS", "VSS"])}
    pmos_dummy = unit("pmos", 2.7, 1, "VDDA", ["VDDA", "VDDA"])
    pcascode = {"A": unit("pmos", 2.7, 1, "VCP", ["TRIMP", "OUTN"]),
                "B": unit("pmos", 2.7, 1, "VCP", ["TRIMN", "OUTP"]), "D": pmos_dummy}
    switch_n = unit("nmos", 2.5, 0.13, "PDB", ["VSS", "NS", "VSS"])              # half of xsn
    switch_p = unit("pmos", 2.5, 0.13, "PD", ["VDDA", "PS", "VDDA", "PS", "VDDA"])  # half of xsp
    gate_hold = unit("nmos", 0.5, 0.13, "PD", ["NBO", "VSS"])
    gate_feed = unit("nmos", 0.5, 8, "PDB", ["NB", "NBO"])
    hold_p = unit("pmos", 0.5, 0.13, "PDB", ["VDDA", "TRIMP"])
    hold_n = unit("pmos", 0.5, 0.13, "PDB", ["TRIMN", "VDDA"])

    # FOLDING SOURCES
    fold_strips = []
    for index, drain in enumerate(FOLD):
        fold_strips += (["PS"] if index else []) + [{"A": "TRIMP", "B": "TRIMN"}[drain]]
    fold = unit("pmos", 2.7, 1, "CMC", fold_strips)

    # ROWS, FROM THE BOTTOM
    rails = [0.0]
    y = layout.row(TAP, [pair_dummy, pair, pair_dummy], "VSS", ["INP", "INN"], ["TRIMP", "TAIL", "TRIMN"])
    rails.append(y)
    y = layout.row(y + TAP, [tail_dummy, tail_rest, tail_dummy], "VSS", ["NBO"], ["TAIL", "NS"])
    rails.append(y)
    y = layout.row(y + TAP, [tail_dummy, tail_half, sink, tail_half, tail_dummy], "VSS", ["NBO"],
                   ["TAIL", "SN", "SP", "NS"])
    rails.append(y)
    ncascode_row = [gate_feed, switch_n] + mirrored(CASCODE, ncascode) + [switch_n, gate_hold]
    y = layout.row(y + TAP, ncascode_row, "VSS", ["VCN", "PDB", "PD"],
                   ["OUTN", "SN", "SP", "OUTP", "NS", "NBO", "NB"], center=(2, 7))
    rails.append(y)

    wells = [y + TAP + 1.5]
    y = layout.row(wells[0] + TAP, [hold_p] + mirrored(CASCODE, pcascode) + [hold_n], "VDDA", ["VCP", "PDB"],
                   ["TRIMP", "OUTN", "OUTP", "TRIMN"])
    wells.append(y)
    y = layout.row(y + TAP, [switch_p, pmos_dummy, fold, pmos_dummy, switch_p], "VDDA", ["CMC", "PD"],
                   ["TRIMP", "PS", "TRIMN"])
    wells.append(y)
    layout.wire()

    # RAILS
    (x0, _), (x1, _) = top.bounding_box()
    x0, x1 = kit.snap(x0 - 1.5), kit.snap(x1 + 1.5)
    layout.rails(rails, wells, x0, x1)

    # PORTS
    for net in ("INP", "INN", "OUTP", "OUTN", "CMC", "TRIMP", "TRIMN", "NB", "VCN", "VCP", "PD", "PDB"):
        layout.port(net)
    kit.label(top, "VSS", "Metal1", (x0 + x1) / 2, rails[0] + 0.5)
    kit.label(top, "VDDA", "Metal1", (x0 + x1) / 2, wells[-1] + 0.5)
    return top
