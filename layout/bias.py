import gdstk

import kit
from cmfb import bottom_plate, inverter, top_plate
from ota import TAP, Layout, mirrored, unit

# MATCHING
# Mirror row on the IBIAS gate, one letter a unit: A a finger of xra, B two of xrb, T two of xrt, K xrk,
# C xb2, D a dummy. xra, xrb and xrt share the row's centre, and xrk and xb2 sit either side of it.
MIRROR = "DBTABKCBATBD"
# PMOS row on the VBCM gate: S two fingers of xrs, P three of xpt, N xpn, D a dummy
SOURCES = "DSPNPSD"

# ROUTING
RISERS = {"KICK": -7.0, "PDB": -6.0, "VBCM": -5.0, "PD": -4.0, "VCN": -3.0, "RX": -2.0, "RT": -1.0,
          "IBIAS": 0.0, "RS": 1.0, "RBX": 2.0, "RZ": 3.0, "PT": 4.0, "SPEEDB": 5.0, "VCP": 6.0, "VDDA": 8.0}

# CAPACITORS
KICK_X = -22.0   # xck, 24.5 um, over the KICK and VBCM risers
FILTER_X = 4.5   # xcfp, 11.5 um, over the VCP and VDDA risers
CAP_SPACE = 2.5  # top tap rail to the MIM


def draw():
    layout = Layout("pavleak_bias", RISERS)
    top = layout.top

    # MIRROR ROW
    mirror = {"A": unit("nmos", 1.96, 2, "IBIAS", ["RS", "IBIAS"]),
              "B": unit("nmos", 1.96, 2, "IBIAS", ["RS", "RBX", "RS"]),
              "T": unit("nmos", 1.77, 2, "IBIAS", ["RS", "RT", "RS"]),
              "K": unit("nmos", 1.21, 2, "IBIAS", ["RS", "RZ"]),
              "C": unit("nmos", 1.96, 2, "IBIAS", ["RS", "VCP"]),
              "D": unit("nmos", 1.96, 2, "VSS", ["VSS", "VSS"])}

    # REPLICA AND SWITCHES, NMOS
    vcn_clamp = unit("nmos", 0.5, 0.13, "PD", ["VCN", "VSS"])
    vcn_diode = unit("nmos", 0.69, 4, "VCN", ["RS", "VCN"])
    cascode = unit("nmos", 1.8, 2, "VCN", ["RZ", "VBCM"])
    input_copy = unit("nmos", 4.07, 2, "VCM", ["RT", "RX", "RT", "RX", "RT"])
    series = unit("nmos", 3.0, 0.13, "PDB", ["VSS", "RS", "VSS"])  # xsr in two fingers
    speed = unit("nmos", 2.0, 0.13, "SPEEDB", ["IBIAS", "RBX"])

    # PMOS ON VBCM
    sources = {"S": unit("pmos", 2.7, 1, "VBCM", ["PT", "RX", "PT"]),
               "P": unit("pmos", 2.7, 1, "VBCM", ["PT", "ITRIM", "PT", "ITRIM"]),
               "N": unit("pmos", 3.56, 1, "VBCM", ["PT", "VCN"]),
               "D": unit("pmos", 2.7, 1, "VDDA", ["VDDA", "VDDA"])}

    # REPLICA CASCODE AND SWITCHES, PMOS
    replica_cascode = unit("pmos", 2.7, 1, "VCP", ["RX", "VBCM", "RX", "VBCM", "RX"])
    vcp_diode = unit("pmos", 0.68, 2, "VCP", ["PT", "VCP"])
    supply = unit("pmos", 3.0, 0.13, "PD", ["VDDA", "PT", "VDDA"])  # xsp in two fingers
    hold_vbcm = unit("pmos", 0.5, 0.13, "PDB", ["VBCM", "VDDA", "PT"])  # xub, xut
    hold_vcp = unit("pmos", 0.5, 0.13, "PDB", ["RX", "VDDA", "VCP"])    # xux, xup

    # ROWS, FROM THE BOTTOM
    rails = [0.0]
    y = layout.row(TAP, [vcn_clamp, vcn_diode, cascode, input_copy, series, speed], "VSS",
                   ["VCM", "VCN", "PDB", "PD", "SPEEDB"], ["RT", "RX", "RZ", "VBCM", "VCN", "RS", "RBX", "IBIAS"])
    rails.append(y)
    y = layout.row(y + TAP, mirrored(MIRROR, mirror), "VSS", ["IBIAS"], ["RS", "IBIAS", "RBX", "RT", "RZ", "VCP"])
    rails.append(y)

    # The inverters sit between the last substrate rail and the first well rail, so the well rail lines up
    # with their own supply rail.
    cell_y = kit.snap(rails[-1] + 0.5)
    wells = [kit.snap(cell_y + 3.28)]
    y = layout.row(wells[0] + TAP, mirrored(SOURCES, sources), "VDDA", ["VBCM"], ["PT", "RX", "ITRIM", "VCN"])
    wells.append(y)
    y = layout.row(y + TAP, [hold_vbcm, replica_cascode, hold_vcp, vcp_diode, supply], "VDDA",
                   ["VCP", "PD", "PDB"], ["RX", "VBCM", "PT", "VCP"])
    wells.append(y)
    (x0, _), (x1, _) = top.bounding_box()
    x0, x1 = kit.snap(x0 - 1.5), kit.snap(x1 + 1.5)

    # INVERTERS
    # xik shares the VDDA well at the left end. xinv stands 2.5 um clear of that well, as its own well is on VDDD.
    cell = inverter()
    kick_x, speed_x = kit.snap(x0 - 2.0), kit.snap(x1 + 3.04)
    kit.rect(top, "NWell", kick_x + 1.0, cell_y + 1.75, x0, cell_y + 4.17)
    for x in (kick_x, speed_x):
        top.add(gdstk.Reference(cell, (x, cell_y)))
        kit.via(top, x + 0.32, cell_y + 1.535, x + 0.62, cell_y + 1.835, "Metal1", "Metal2")
        kit.via(top, x + 0.82, cell_y + 2.285, x + 1.12, cell_y + 2.575, "Metal1", "Metal2")
    layout.bus("PDB", kit.snap(cell_y + 1.685)).extend([kick_x + 0.47, RISERS["PDB"]])
    layout.bus("KICK", kit.snap(cell_y + 2.43)).extend([kick_x + 0.97, RISERS["KICK"]])
    layout.bus("SPEED", kit.snap(cell_y + 1.685)).append(speed_x + 0.47)
    layout.bus("SPEEDB", kit.snap(cell_y + 2.43)).extend([speed_x + 0.97, RISERS["SPEEDB"]])
    kit.rect(top, "Metal1", kick_x + 1.0, cell_y - 0.22, x0 + 1.0, cell_y + 0.22)
    kit.rect(top, "Metal1", kick_x + 1.0, cell_y + 3.56, x0 + 1.0, cell_y + 4.0)
    kit.rect(top, "Metal1", x1 - 1.0, cell_y - 0.22, speed_x + 0.5, cell_y + 0.22)
    kit.rect(top, "Metal1", speed_x, cell_y + 3.56, speed_x + 1.44, cell_y + 4.0)

    # CAPACITORS
    cap_y = kit.snap(wells[-1] + TAP + CAP_SPACE)
    top.add(gdstk.Reference(kit.device("cmim", w="24.5u", l="24.5u"), (KICK_X, cap_y)))
    top.add(gdstk.Reference(kit.device("cmim", w="11.5u", l="11.5u"), (FILTER_X, cap_y)))
    top_plate(layout, "VBCM", RISERS["VBCM"], cap_y, -1)
    bottom_plate(layout, "KICK", RISERS["KICK"], cap_y)
    top_plate(layout, "VCP", RISERS["VCP"], cap_y, -1)
    bottom_plate(layout, "VDDA", RISERS["VDDA"], cap_y)
    layout.pad(RISERS["VDDA"], wells[-1] + 0.5, "VDDA")
    layout.wire()

    # RAILS
    layout.rails(rails, wells, x0, x1)

    # PORTS
    for net in ("IBIAS", "SPEED", "PD", "PDB", "VCM", "VCN", "VCP", "VBCM", "ITRIM"):
        layout.port(net)
    kit.label(top, "VSS", "Metal1", x0 + 0.65, rails[0] + 0.5)
    kit.label(top, "VDDA", "Metal1", x0 + 0.65, wells[-1] + 0.5)
    kit.label(top, "VDDD", "Metal1", speed_x + 0.72, cell_y + 3.78)
    return top
