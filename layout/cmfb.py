import os

import gdstk

import kit
from ota import TAP, WIDE, Layout, um, unit

# MATCHING
ORDER = ["7", "4", "10", "1", "3", "9", "12", "6", "2", "11", "5", "8"]  # switches; the right half mirrors the left
# size, MIM left edge and top plate of each cap, refresh and sense caps on the P side first
CAPS = [("7.07u", -20.17, "RP"), ("10u", -10.9, "OUTP"), ("10u", 0.9, "OUTN"), ("7.07u", 13.1, "RN")]

# SWITCHES
SWITCHES = {
    "1": ("P1", ["RP", "OUTP"]), "2": ("P1", ["RN", "OUTN"]), "3": ("P1", ["RI", "CMC"]),
    "4": ("P2", ["RP", "VCM"]), "5": ("P2", ["RN", "VCM"]), "6": ("P2", ["RI", "VBCM"]),
    "10": ("PRE", ["RP", "VCM"]), "11": ("PRE", ["RN", "VCM"]), "12": ("PRE", ["RI", "VBCM"]),
    "7": ("PREO", ["OUTP", "VCM"] * 2 + ["OUTP"]), "8": ("PREO", ["OUTN", "VCM"] * 2 + ["OUTN"]),
    "9": ("PRE", ["CMC", "VBCM"] * 2 + ["CMC"]),
}
COMPLEMENT = {"P1": "P1B", "P2": "P2B", "PRE": "PREB", "PREO": "PREOB"}
STRIPS = ["VCM", "OUTP", "CMC", "OUTN", "RP", "RI", "RN", "VBCM"]  # bus order, nearest the devices first

# ROUTING
RISERS = {"OUTP": -7.5, "OUTN": 7.5, "CMC": 0.0, "RP": -17.9, "RN": 17.9, "RI": [-14.2, 14.2],
          "VCM": -2.0, "VBCM": 2.0, "PDB": -4.0, "PDA": -5.0, "PRE": 4.0, "PREB": 5.0, "PREO": -3.0, "PREOB": 3.0,
          "DLY": -10.0, "DS": 10.0}
EDGE = 23.0  # supply straps, VSS on the left and VDDA on the right

# TIMER
BENDS = 19
SEGMENT = 17.48  # extraction adds 1.18 um a bend, so 20 segments and 19 bends make 372 um


def switch_row(kind, left, right):
    units = [left]
    for index, number in enumerate(ORDER):
        gate, strips = SWITCHES[number]
        if kind == "pmos":
            gate = COMPLEMENT[gate]
        if len(strips) > 2:
            width, length = 2.0, {"nmos": 0.6, "pmos": 0.2}[kind]  # 8u preset switches, four fingers
        else:
            width, length = 0.5, 0.13
        if index >= len(ORDER) / 2:
            strips = strips[::-1]
        units.append(unit(kind, width, length, gate, strips))
    return units + [right]


def top_plate(layout, net, x, edge, side):
    """TopMetal1 from a MIM top plate across its edge (side -1 below, +1 above), past the bottom plate, to a
    TopVia1 and a stack down to the net's Metal3 riser."""
    top = layout.top

    for layer, near, far, half in (("TopMetal1", -1.0, 3.2, 0.82), ("Metal5", 1.56, 3.2, 0.82),
                                   ("TopVia1", 2.17, 2.59, 0.21)):
        low, high = sorted((edge + side * near, edge + side * far))
        kit.rect(top, layer, x - half, low, x + half, high)
    low, high = sorted((edge + side * 2.08, edge + side * 2.68))
    kit.via(top, x - WIDE / 2, low, x + WIDE / 2, high, "Metal3", "Metal5")
    layout.ends.setdefault(net, []).append(edge + side * 2.38)


def bottom_plate(layout, net, x, edge):
    """A Metal5 tab under a bottom plate, stacked down to the net's riser."""
    top = layout.top
    kit.rect(top, "Metal5", x - 0.3, edge - 3.0, x + 0.3, edge - 0.5)
    kit.via(top, x - WIDE / 2, edge - 3.0, x + WIDE / 2, edge - 2.4, "Metal3", "Metal5")
    layout.ends.setdefault(net, []).append(edge - 2.7)


def inverter():
    """The kit's sg13g2_inv_1 without its pin labels."""
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    source = next(c for c in gdstk.read_gds(path).cells if c.name == "sg13g2_inv_1")
    cell = gdstk.Cell("sg13g2_inv_1")
    for polygon in source.polygons:
        cell.add(polygon.copy())
    return cell


def draw():
    layout = Layout("pavleak_cmfb", RISERS)
    top = layout.top

    # TIMER
    resistor = kit.device("rhigh", w="0.5u", l=um(SEGMENT), b=str(BENDS), ps="0.18u")
    x0, y0, _, _ = kit.bbox(resistor)
    origin = (2.0 - x0, 20.0 + y0)  # flipped, its contacts on top at y = 20
    top.add(gdstk.Reference(resistor, origin, x_reflection=True))
    for (c0, c1, c2, c3), net in zip(sorted(kit.shapes(resistor, "Metal1")), ["DLY", "DS"]):
        middle, low, high = origin[0] + (c0 + c2) / 2, origin[1] - c3, origin[1] - c1
        kit.rect(top, "Metal1", origin[0] + c0, low, origin[0] + c2, high + 0.3)
        kit.via(top, middle - WIDE / 2, high - 0.05, middle + WIDE / 2, high + 0.25, "Metal1", "Metal2")
        layout.bus(net, kit.snap(high + 0.1)).extend([middle, RISERS[net]])
    cap_x, cap_y = -20.0, 0.2
    top.add(gdstk.Reference(kit.device("cmim", w="18.3u", l="18.3u"), (cap_x, cap_y)))
    top_plate(layout, "DLY", RISERS["DLY"], cap_y + 18.3, 1)
    kit.rect(top, "Metal5", -EDGE - 1.0, cap_y + 2.0, cap_x, cap_y + 4.0)
    kit.via(top, -EDGE - 1.0, cap_y + 2.0, -EDGE, cap_y + 4.0, "Metal3", "Metal5")

    # PMOS SWITCHES
    enable = unit("pmos", 0.5, 0.13, "PDA", ["DS", "VDDA"])
    level_p = unit("pmos", 0.5, 1.0, "PDB", ["VDDA", "PDA"])
    wells = [22.5]
    wells.append(layout.row(wells[0] + TAP, switch_row("pmos", enable, level_p), "VDDA",
                            ["P1B", "P2B", "PREB", "PREOB", "PDB", "PDA"], STRIPS + ["DS", "PDA"], center=(1, 12)))

    # PRESET CHAIN
    # The row is flipped, so its n-well faces the PMOS switches and its substrate ties face the NMOS ones.
    chain = ["PRES", "PRESB", "PRE", "PREB", "POD1", "POD2", "PREO", "PREOB"]
    levels = {"PRE": 0.85, "PREOB": 1.45, "PREB": 2.35, "PREO": 2.95}  # output vias on Y, from the cell's VSS
    cell = inverter()
    chain_x, chain_y = -len(chain) * 1.44 / 2, kit.snap(wells[-1] + TAP + 1.2 + 4.17)
    for index, net in enumerate(chain):
        x = chain_x + 1.44 * index
        top.add(gdstk.Reference(cell, (x, chain_y), x_reflection=True))
        if index < len(chain) - 1:
            kit.rect(top, "Metal1", x + 0.855, chain_y - 1.85, x + 2.065, chain_y - 1.52)  # Y to the next A
        if net in levels:
            level = kit.snap(chain_y - levels[net])
            kit.via(top, x + 0.82, level - WIDE / 2, x + 1.12, level + WIDE / 2, "Metal1", "Metal2")
            layout.bus(net, level).extend([x + 0.97, RISERS[net]])
    x = chain_x + 0.47
    kit.via(top, x - WIDE / 2, chain_y - 1.835, x + WIDE / 2, chain_y - 1.535, "Metal1", "Metal2")
    layout.bus("DLY", kit.snap(chain_y - 1.685)).extend([x, RISERS["DLY"]])
    supply_vdda = [(chain_y - 4.0, chain_y - 3.56)]
    supply_vss = [(chain_y - 0.22, chain_y + 0.22)]
    for low, high in supply_vdda + supply_vss:
        kit.rect(top, "Metal1", -EDGE - 1.0, low, EDGE + 1.0, high)

    # NMOS SWITCHES
    discharge = unit("nmos", 0.5, 0.13, "PD", ["DLY", "VSS"])
    level_n = unit("nmos", 0.5, 0.13, "PDB", ["VSS", "PDA"])
    rails = [kit.snap(chain_y + 0.82)]
    rails.append(layout.row(rails[0] + TAP, switch_row("nmos", discharge, level_n), "VSS",
                            ["P1", "P2", "PRE", "PREO", "PD", "PDB"], STRIPS + ["DLY", "PDA"], center=(1, 12)))

    # SENSE AND REFRESH CAPS
    bottom = kit.snap(rails[-1] + TAP + 4.0)
    for size, x, net in CAPS:
        top.add(gdstk.Reference(kit.device("cmim", w=size, l=size), (x, bottom)))
        top_plate(layout, net, RISERS[net], bottom, -1)
    # The 10u caps' top plates overhang the MIM, so the sense caps stand 1.8 um apart; one Metal5 joins
    # their bottom plates.
    kit.rect(top, "Metal5", -0.9, bottom - 0.6, 0.9, bottom + 10.6)
    bottom_plate(layout, "CMC", RISERS["CMC"], bottom)
    for x in RISERS["RI"]:
        bottom_plate(layout, "RI", x, bottom)
    layout.wire()

    # RAILS
    for rail in rails:
        layout.tap("ptap1", rail, -EDGE - 1.0, EDGE + 1.0)
        supply_vss.append((rail + 0.08, rail + 0.92))
    for rail in wells:
        layout.tap("ntap1", rail, -EDGE - 1.0, EDGE + 1.0)
        supply_vdda.append((rail + 0.08, rail + 0.92))
    kit.rect(top, "NWell", -EDGE - 1.3, wells[0] - 0.3, EDGE + 1.3, wells[-1] + TAP + 0.3)
    for edge, spans, start in ((-EDGE - 1.0, supply_vss, cap_y + 2.0), (EDGE, supply_vdda, wells[0])):
        kit.rect(top, "Metal3", edge, start, edge + 1.0, max(high for _, high in spans))
        for low, high in spans:
            kit.via(top, edge, low, edge + 1.0, high, "Metal1", "Metal3")

    # PORTS
    for net in ("OUTP", "OUTN", "CMC", "VCM", "VBCM", "P1", "P1B", "P2", "P2B", "PD", "PDB", "PREO"):
        layout.port(net)
    layout.port("PRE")  # inner net, named for the wake bench's probe
    kit.label(top, "VSS", "Metal1", 0.0, rails[-1] + 0.5)
    kit.label(top, "VDDA", "Metal1", 0.0, wells[0] + 0.5)
    return top
