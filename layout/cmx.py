# ---------------------------------------------------------------
# cmx.py  kombuf_cmx: extractor stacks and the four Ccm units
# ---------------------------------------------------------------

import gdstk

from draw import (GATPOLY, METAL1, METAL2, METAL3, METAL5, NWELL, TOPMETAL1, Devices, pin,
                  poly_contact, rect, top_via, via, wire)

NMOS = ("nmos", {"w": "0.2u", "l": "9u", "ng": "1"})
PMOS = ("pmos", {"w": "0.25u", "l": "4u", "ng": "1"})
CMIM = ("cmim", {"w": "57.74u", "l": "57.74u"})
NTAP = ("ntap1", {"w": "1u", "l": "1u"})
PTAP = ("ptap1", {"w": "1u", "l": "1u"})

# Ccm: 2 x 2 units; the cell origin is the core origin
MIM_X = 8.61                 # puts the vertical gap over the detector's axis
MIM_SIDE = 57.74
MIM_PITCH = 59.74
MIM_ARRAY = MIM_PITCH + MIM_SIDE
PLATE = 0.6                  # Metal5 beyond the MIM
TOP_INSET = 0.52             # TopMetal1 inside the MIM

# Stacks, placed above the upper right unit
STACK_X, STACK_Y = 62.0, 136.7
# The NMOS gate contacts sit left of the gate centres, so that the two
# gate tracks from the PMOS contacts do not overlap.
N_STEP, N_GATE = 9.44, 3.37
P_STEP, P_GATE = 4.44, 2.37
CONTACT = 0.15
P_ROW = 3.2
N_GATE_Y, P_GATE_Y, TRACK_Y, M2_Y = 0.9, 2.3, 1.5, 2.0
VSS_Y, VDD_Y = -1.0, 5.2

DROP_X = MIM_X + MIM_ARRAY + 3.0   # CMC from TopMetal1 down to Metal3
TAB_Y = 114.0                      # CMC tab off the upper right top plate


def draw(library):
    cell = gdstk.Cell("kombuf_cmx")
    devices = Devices(library, [NMOS, PMOS, CMIM, NTAP, PTAP])

    # ---------------------------------------------------------------
    # Ccm units, plates joined
    # ---------------------------------------------------------------
    corners = [(MIM_X + i * MIM_PITCH, j * MIM_PITCH) for j in range(2) for i in range(2)]
    for x, y in corners:
        devices.place(cell, *CMIM, x, y)
    gap = (MIM_X + MIM_SIDE, MIM_X + MIM_PITCH)
    for k in (MIM_SIDE / 2, MIM_PITCH + MIM_SIDE / 2):
        x = MIM_X + k

        # top plates (CMC) across the gaps
        rect(cell, TOPMETAL1, x - 1.0, MIM_SIDE - TOP_INSET, x + 1.0, MIM_PITCH + TOP_INSET)
        rect(cell, TOPMETAL1, gap[0] - TOP_INSET, k - 1.0, gap[1] + TOP_INSET, k + 1.0)

        # bottom plates (VSS) across the gaps
        rect(cell, METAL5, x - 5.0, MIM_SIDE, x + 5.0, MIM_PITCH)
        rect(cell, METAL5, gap[0], k - 5.0, gap[1], k + 5.0)

    # CMC leaves the top plate at the right edge and rises to the stacks
    drop_y = STACK_Y + M2_Y
    rect(cell, TOPMETAL1, MIM_X + MIM_ARRAY - TOP_INSET - 2.0, TAB_Y - 1.0, DROP_X + 1.0, TAB_Y + 1.0)
    rect(cell, TOPMETAL1, DROP_X - 1.0, TAB_Y - 1.0, DROP_X + 1.0, drop_y + 1.0)
    top_via(cell, DROP_X, drop_y)
    via(cell, DROP_X, drop_y, 3, 5)

    # ---------------------------------------------------------------
    # NOR pull-up and AND pull-down
    # ---------------------------------------------------------------
    x0, y0 = STACK_X, STACK_Y

    # PU2 (CMC side) then PU1 (VDD side); PD1 (VSS side) then PD2
    for k in range(2):
        devices.place(cell, *PMOS, x0 + k * P_STEP, y0 + P_ROW)
        devices.place(cell, *NMOS, x0 + k * N_STEP, y0)
    rect(cell, METAL1, x0 + P_STEP, y0 + P_ROW, x0 + P_STEP + 0.3, y0 + P_ROW + 0.3)
    rect(cell, METAL1, x0 + N_STEP, y0, x0 + N_STEP + 0.3, y0 + 0.3)

    # gates: DN on PU2 and PD1, DP on PU1 and PD2
    for k, net in enumerate(("DN", "DP")):
        xp = x0 + k * P_STEP + P_GATE
        xn = x0 + k * N_STEP + N_GATE
        rect(cell, GATPOLY, xn - 0.15, y0 + 0.3, xn + 0.15, y0 + N_GATE_Y)
        rect(cell, GATPOLY, xp - 0.15, y0 + P_GATE_Y, xp + 0.15, y0 + P_ROW)
        poly_contact(cell, xn, y0 + N_GATE_Y)
        poly_contact(cell, xp, y0 + P_GATE_Y)
        wire(cell, METAL1, [(xp, y0 + P_GATE_Y), (xp, y0 + TRACK_Y), (xn, y0 + TRACK_Y),
                            (xn, y0 + N_GATE_Y)], 0.16)
        via(cell, xn, y0 + N_GATE_Y, 1, 2)
        pin(cell, net, xn - 0.2, y0 + N_GATE_Y - 0.2, xn + 0.2, y0 + N_GATE_Y + 0.2, metal=2)

    # rails
    x_vss = x0 + CONTACT
    x_vdd = x0 + 2 * P_STEP + CONTACT
    wire(cell, METAL1, [(x_vss, y0 + CONTACT), (x_vss, y0 + VSS_Y)], 0.16)
    wire(cell, METAL1, [(x_vdd, y0 + P_ROW + CONTACT), (x_vdd, y0 + VDD_Y)], 0.16)

    # CMC: PU2 and PD2 drains, then Metal3 to the drop
    xp = x0 + CONTACT
    xn = x0 + 2 * N_STEP + CONTACT
    via(cell, xn, y0 + CONTACT, 1, 2)
    via(cell, xp, y0 + P_ROW + CONTACT, 1, 2)
    wire(cell, METAL2, [(xn, y0 + CONTACT), (xn, drop_y), (xp, drop_y), (xp, y0 + P_ROW + CONTACT)], 0.2)
    via(cell, xn, drop_y, 2, 3)
    wire(cell, METAL3, [(xn, drop_y), (DROP_X, drop_y)], 0.2)
    pin(cell, "CMC", xn + 2.0, drop_y - 0.2, xn + 2.4, drop_y + 0.2, metal=3)

    # taps, well and rails
    right = x0 + 2 * N_STEP + 0.5
    devices.place(cell, *PTAP, x0 + 8.0, y0 + VSS_Y - 0.5)
    devices.place(cell, *NTAP, x0 + 6.5, y0 + VDD_Y - 0.5)
    rect(cell, NWELL, x0 - 0.5, y0 + P_ROW - 0.31, x0 + 2 * P_STEP + 0.51, y0 + VDD_Y + 0.75)
    pin(cell, "VSS", x0 - 0.5, y0 + VSS_Y - 0.2, right, y0 + VSS_Y + 0.2)
    pin(cell, "VDD", x0 - 0.5, y0 + VDD_Y - 0.2, right, y0 + VDD_Y + 0.2)

    # bottom plates tied to VSS from the rail
    via(cell, right - 0.5, y0 + VSS_Y, 1, 5)
    rect(cell, METAL5, right - 1.0, MIM_ARRAY - 1.0, right, y0 + VSS_Y)

    library.add(cell)
    return cell
