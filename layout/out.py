# ---------------------------------------------------------------
# out.py  kombuf_out: push-pull stacks and their dummy
# ---------------------------------------------------------------

import gdstk

from draw import GATPOLY, METAL1, METAL2, NWELL, Devices, pin, poly_contact, rect, via, wire

NMOS = ("nmos", {"w": "0.15u", "l": "12u", "ng": "1"})
PMOS = ("pmos", {"w": "0.27u", "l": "5u", "ng": "1"})
NTAP = ("ntap1", {"w": "1u", "l": "1u"})
PTAP = ("ptap1", {"w": "1u", "l": "1u"})

# PCell geometry: device length, NMOS gate contact and contact centres.
# The NMOS gate contacts sit where the core's Metal3 drops to the gate
# pins stay clear of the detector's outputs, not at the gate centres.
N_STEP = 12.44
N_GATE = {"DPB": 5.37, "DN": 15.81, "DNB": 1.37, "DP": 13.31}
P_STEP, P_GATE = 5.44, 2.87
CONTACT = 0.15

P_ROW = 3.2
N_GATE_Y = 0.9
P_GATE_Y = 2.3
TRACK_Y = 1.5
M2_Y = 2.0
VSS_Y = -1.0
VDD_Y = 5.2
HALF = 2 * N_STEP + 1.12     # the dummy half starts here
VDD_END = HALF + 2 * P_STEP + 0.5


def draw(library):
    cell = gdstk.Cell("kombuf_out")
    devices = Devices(library, [NMOS, PMOS, NTAP, PTAP])

    # Each half is a PMOS pair over an NMOS pair; the pairs share
    # their middle diffusion (pstack, nstack).
    halves = (("DPB", "DN", 0.0), ("DNB", "DP", HALF))
    for gate_outer, gate_inner, x0 in halves:

        # devices
        for k in range(2):
            devices.place(cell, *NMOS, x0 + k * N_STEP, 0)
            devices.place(cell, *PMOS, x0 + k * P_STEP, P_ROW)

        # gates: outer devices on one net, inner devices on the other
        for k, net in enumerate((gate_outer, gate_inner)):
            xn = x0 + N_GATE[net]
            xp = x0 + k * P_STEP + P_GATE
            rect(cell, GATPOLY, xn - 0.15, 0.3, xn + 0.15, N_GATE_Y)
            rect(cell, GATPOLY, xp - 0.15, P_GATE_Y, xp + 0.15, P_ROW)
            poly_contact(cell, xn, N_GATE_Y)
            poly_contact(cell, xp, P_GATE_Y)
            wire(cell, METAL1, [(xp, P_GATE_Y), (xp, TRACK_Y), (xn, TRACK_Y), (xn, N_GATE_Y)], 0.16)
            via(cell, xn, N_GATE_Y, 1, 2)
            pin(cell, net, xn - 0.2, N_GATE_Y - 0.2, xn + 0.2, N_GATE_Y + 0.2, metal=2)

        # shared diffusion pads, enough Metal1 area over one contact
        rect(cell, METAL1, x0 + N_STEP, 0, x0 + N_STEP + 0.3, 0.3)
        rect(cell, METAL1, x0 + P_STEP, P_ROW, x0 + P_STEP + 0.3, P_ROW + 0.3)

        # sources to the rails
        wire(cell, METAL1, [(x0 + CONTACT, CONTACT), (x0 + CONTACT, VSS_Y)], 0.16)
        wire(cell, METAL1, [(x0 + CONTACT, P_ROW + CONTACT), (x0 + CONTACT, VDD_Y)], 0.16)

    # OUT: the push-pull drains joined on Metal2
    xn = 2 * N_STEP + CONTACT
    xp = 2 * P_STEP + CONTACT
    via(cell, xn, CONTACT, 1, 2)
    via(cell, xp, P_ROW + CONTACT, 1, 2)
    wire(cell, METAL2, [(xn, CONTACT), (xn, M2_Y), (xp, M2_Y), (xp, P_ROW + CONTACT)], 0.2)
    pin(cell, "OUT", xp + 2.0, M2_Y - 0.2, xp + 2.4, M2_Y + 0.2, metal=2)

    # The dummy's middle diffusion and drain go to its own rail, so that
    # no metal floats and no current flows.
    for k in (1, 2):
        xn = HALF + k * N_STEP + CONTACT
        xp = HALF + k * P_STEP + CONTACT
        wire(cell, METAL1, [(xn, CONTACT), (xn, VSS_Y)], 0.16)
        wire(cell, METAL1, [(xp, P_ROW + CONTACT), (xp, VDD_Y)], 0.16)

    # rails, taps and well
    right = HALF + 2 * N_STEP + 0.3
    for x in (4.0, 16.0, 26.0, 38.0):
        devices.place(cell, *PTAP, x, VSS_Y - 0.5)
    for x in (4.0, 16.0, 26.0, 30.0):
        devices.place(cell, *NTAP, x, VDD_Y - 0.5)
    rect(cell, NWELL, -0.5, P_ROW - 0.31, HALF + 2 * P_STEP + 0.31 + 0.2, VDD_Y + 0.75)
    pin(cell, "VSS", -0.5, VSS_Y - 0.2, right + 0.5, VSS_Y + 0.2)
    pin(cell, "VDD", -0.5, VDD_Y - 0.2, VDD_END, VDD_Y + 0.2)
    library.add(cell)
    return cell
