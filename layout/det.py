# ---------------------------------------------------------------
# det.py  kombuf_det: two mirrored inverter chains
# ---------------------------------------------------------------

import math

import gdstk

from draw import GATPOLY, METAL1, METAL2, NWELL, Devices, pin, poly_contact, rect, via, wire

FIRST_N = ("nmos", {"w": "0.3u", "l": "8u", "ng": "2"})
FIRST_P = ("pmos", {"w": "1.4u", "l": "5.6u", "ng": "2"})
SECOND_N = ("nmos", {"w": "0.15u", "l": "1u", "ng": "1"})
SECOND_P = ("pmos", {"w": "0.3u", "l": "1u", "ng": "1"})
LATE_N = ("nmos", {"w": "0.15u", "l": "0.13u", "ng": "1"})
LATE_P = ("pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"})
NTAP = ("ntap1", {"w": "1u", "l": "1u"})
PTAP = ("ptap1", {"w": "1u", "l": "1u"})

WIDTH = 108.0
HEIGHT = 27.2
CENTRE = WIDTH / 2

# PCell geometry of one first-stage half (S G D G S)
PITCH = 16.88                # halves share their source diffusion
N_SPAN = 17.18
N_DRAIN = 8.59
N_FINGERS = (4.37, 12.81)
P_OFFSET = 2.46              # lines the PMOS drain up with the NMOS drain
P_SOURCES = (0.15, 12.11)
P_STRIP = (2.4, 14.78)       # gate poly under the PMOS row, reaching both gate contacts

# Gate contact offsets in a left-hand half, mirrored on the right. The A
# halves are fed at their inner end and the B halves at their outer end,
# which brings the SP and SN trunks close to the same length.
A_GATE = 14.4
B_GATE = 2.8

# ---------------------------------------------------------------
# Heights (um)
# ---------------------------------------------------------------

SHIELD_Y = 0.9               # VSS line under the input pins
SP_Y = 2.0
SHIELD_MID_Y = 2.6           # VSS line between the SP and SN trunks
SN_Y = 3.8
VSS_LOW = (4.6, 5.6)
N_ROW = 6.2
N_GATE_Y = 6.95
P_GATE_Y = 8.95
P_ROW = 9.4
# The heights from the joins up follow the PMOS finger width, which keeps
# the joins 5.4 um above the PMOS gate poly.
N1_Y = 15.8                  # joins kept clear of the PMOS gates
P1_Y = 19.45
ESCAPE_Y = 20.0
VDD_RAIL = (20.7, 21.7)
LATE_P_ROW = 22.5
LATE_P_GATE = 23.5
TRACK_Y = 23.9
LATE_N_GATE = 24.35
LATE_N_ROW = 24.8
VSS_HIGH = (25.7, 26.7)
WELL = (8.4, 23.2)

PIN_GAP = 0.8                # SP and SN either side of the centre line
SHIELD_X = 1.6
FRAME_X = 5.5
ESCAPE_X = 4.7
LATE_X = (6.0, 10.0, 14.0)   # stages 2 to 4, from the centre outwards


def first_rows(cell, devices):
    """Six halves a row: dummy, A, B, B, A, dummy (A is chain P)."""
    left = CENTRE - 3 * PITCH - 0.15
    nets = ("dummy", "P", "N", "N", "P", "dummy")
    for k, net in enumerate(nets):
        x = left + k * PITCH
        inner = N_FINGERS[1] if k < 3 else N_FINGERS[0]
        if net != "dummy":
            offset = A_GATE if net == "P" else B_GATE
            inner = offset if k < 3 else N_SPAN - offset
        gate_x = x + inner
        drain_x = x + N_DRAIN
        xp = x + P_OFFSET
        devices.place(cell, *FIRST_N, x, N_ROW)
        devices.place(cell, *FIRST_P, xp, P_ROW)

        # gate poly joined outside the active area, towards the middle
        rect(cell, GATPOLY, x + 0.37, N_ROW + 0.405, x + 16.81, N_ROW + 0.95)
        rect(cell, GATPOLY, x + P_STRIP[0], P_GATE_Y - 0.2, x + P_STRIP[1], P_ROW - 0.18)
        poly_contact(cell, gate_x, N_GATE_Y)

        # PMOS sources to VDD
        for source in P_SOURCES:
            wire(cell, METAL1, [(xp + source, P_ROW + 0.15), (xp + source, VDD_RAIL[0] + 0.3)], 0.16)

        if net == "dummy":
            # tied off: NMOS to VSS, PMOS to VDD
            wire(cell, METAL1, [(drain_x, N_ROW + 0.15), (drain_x, VSS_LOW[1] - 0.3)], 0.16)
            wire(cell, METAL1, [(gate_x, N_GATE_Y), (gate_x, VSS_LOW[1] - 0.3)], 0.16)
            other = x + N_FINGERS[0] if k < 3 else x + N_FINGERS[1]
            poly_contact(cell, other, P_GATE_Y)
            wire(cell, METAL1, [(other, P_GATE_Y), (other, VDD_RAIL[0] + 0.3)], 0.16)
            wire(cell, METAL1, [(drain_x, P_ROW + 0.15), (drain_x, VDD_RAIL[0] + 0.3)], 0.16)
            continue

        # gate feed from the input trunks, over the half's own poly
        poly_contact(cell, gate_x, P_GATE_Y)
        wire(cell, METAL1, [(gate_x, N_GATE_Y), (gate_x, P_GATE_Y)], 0.16)
        trunk = SP_Y if net == "P" else SN_Y
        via(cell, gate_x, N_GATE_Y, 1, 2)
        wire(cell, METAL2, [(gate_x, trunk), (gate_x, N_GATE_Y)], 0.2)

        # drain straight up through both rows to its join
        join = P1_Y if net == "P" else N1_Y
        wire(cell, METAL1, [(drain_x, N_ROW + 0.15), (drain_x, join)], 0.16)
        via(cell, drain_x, join, 1, 2)

    # NMOS sources to VSS, every shared diffusion and both ends
    for k in range(7):
        x = left + k * PITCH + 0.15
        wire(cell, METAL1, [(x, N_ROW + 0.15), (x, VSS_LOW[1] - 0.3)], 0.16)

    # first-stage outputs, both joins spanning the A drains
    # The joins stay 5 um or more above the PMOS gates because the extraction
    # couples Metal2 to poly up to 8 um away and the first stage multiplies a
    # drain-to-gate term about 87 times. Equal lengths keep the p1 and n1 loads equal.
    a_drain = 2 * PITCH + 0.15 - N_DRAIN
    wire(cell, METAL2, [(CENTRE - a_drain, P1_Y), (CENTRE + a_drain, P1_Y)], 0.2)
    wire(cell, METAL2, [(CENTRE - a_drain, N1_Y), (CENTRE + a_drain, N1_Y)], 0.2)
    return left


def inputs(cell, left):
    """SP and SN from the bottom edge to their trunks, shielded by VSS."""
    a_gate = CENTRE - (left + PITCH + A_GATE)
    b_gate = CENTRE - (left + 2 * PITCH + B_GATE)
    sp_x, sn_x = CENTRE - PIN_GAP, CENTRE + PIN_GAP

    # trunks: SP joins the outer halves, SN the inner ones
    wire(cell, METAL2, [(CENTRE - a_gate, SP_Y), (CENTRE + a_gate, SP_Y)], 0.2)
    wire(cell, METAL2, [(CENTRE - b_gate, SN_Y), (CENTRE + b_gate, SN_Y)], 0.2)

    # pins; SN passes under the SP trunk on Metal1, the one place they cross
    pin(cell, "SP", sp_x - 0.15, 0, sp_x + 0.15, 0.4, metal=2)
    pin(cell, "SN", sn_x - 0.15, 0, sn_x + 0.15, 0.4, metal=2)
    wire(cell, METAL2, [(sp_x, 0.2), (sp_x, SP_Y)], 0.3)
    wire(cell, METAL2, [(sn_x, 0.2), (sn_x, 1.4)], 0.3)
    via(cell, sn_x, 1.4, 1, 2)
    wire(cell, METAL1, [(sn_x, 1.4), (sn_x, 3.25)], 0.16)
    via(cell, sn_x, 3.25, 1, 2)
    wire(cell, METAL2, [(sn_x, 3.25), (sn_x, SN_Y)], 0.2)

    # VSS shields: Metal2 beside and between the pins, Metal1 frame
    for x in (CENTRE - SHIELD_X, CENTRE, CENTRE + SHIELD_X):
        rect(cell, METAL2, x - 0.15, 0, x + 0.15, 1.6)
        via(cell, x, SHIELD_Y, 1, 2)
    wire(cell, METAL1, [(CENTRE - FRAME_X, SHIELD_Y), (CENTRE + FRAME_X, SHIELD_Y)], 0.16)
    wire(cell, METAL2, [(CENTRE - FRAME_X, SHIELD_MID_Y), (CENTRE + FRAME_X, SHIELD_MID_Y)], 0.2)
    for x in (CENTRE - FRAME_X, CENTRE + FRAME_X):
        wire(cell, METAL1, [(x, SHIELD_Y), (x, VSS_LOW[0] + 0.3)], 0.16)
        via(cell, x, SHIELD_MID_Y, 1, 2)


def late_stages(cell, devices, side, nets):
    """Stages 2 to 4 of one chain; side is -1 for chain P, +1 for chain N."""
    def at(u):
        return CENTRE + side * u

    # chain P is the mirror image of chain N
    flip = dict(rotation=math.pi, x_reflection=True) if side < 0 else {}
    kinds = ((SECOND_N, SECOND_P, 0.82), (LATE_N, LATE_P, 0.0), (LATE_N, LATE_P, 0.0))
    drains = []
    for (nmos, pmos, gate_u), u0, (gate_net, drain_net) in zip(kinds, LATE_X, zip(nets, nets[1:])):
        devices.place(cell, *pmos, at(u0), LATE_P_ROW, **flip)
        devices.place(cell, *nmos, at(u0 - 0.06), LATE_N_ROW, **flip)
        gate_length = float(pmos[1]["l"].rstrip("u"))

        # gates: poly out of the rows to one contact each, Metal1 between
        gp = (u0 + 0.34, u0 + 0.34 + gate_length)
        gn = (u0 + 0.31, u0 + 0.31 + gate_length)
        rect(cell, GATPOLY, at(gp[0]), LATE_P_ROW + 0.48, at(gp[1]), LATE_P_GATE)
        rect(cell, GATPOLY, at(gn[0]), LATE_N_GATE, at(gn[1]), LATE_N_ROW - 0.105)
        if gate_u == 0.0:
            rect(cell, GATPOLY, at(u0 - 0.15), LATE_P_GATE - 0.15, at(gp[1]), LATE_P_GATE + 0.15)
            rect(cell, GATPOLY, at(u0 - 0.15), LATE_N_GATE - 0.15, at(gn[1]), LATE_N_GATE + 0.15)
        gx = at(u0 + gate_u)
        poly_contact(cell, gx, LATE_P_GATE)
        poly_contact(cell, gx, LATE_N_GATE)
        wire(cell, METAL1, [(gx, LATE_P_GATE), (gx, LATE_N_GATE)], 0.16)

        # sources to the rails
        wire(cell, METAL1, [(at(u0 + 0.15), LATE_P_ROW + 0.15), (at(u0 + 0.15), VDD_RAIL[1] - 0.3)], 0.16)
        wire(cell, METAL1, [(at(u0 + 0.09), LATE_N_ROW + 0.15), (at(u0 + 0.09), VSS_HIGH[0] + 0.3)], 0.16)

        # drain column, then the track to the next gate
        span = 1.68 if gate_u else 0.81
        dx = at(u0 + span - 0.15)
        wire(cell, METAL1, [(dx, LATE_P_ROW + 0.15), (dx, LATE_N_ROW + 0.15)], 0.16)
        if drains:
            wire(cell, METAL1, [(drains[-1], TRACK_Y), (gx, TRACK_Y)], 0.16)
        else:
            wire(cell, METAL1, [(at(ESCAPE_X), TRACK_Y), (gx, TRACK_Y)], 0.16)
        drains.append(dx)

        # chain outputs leave at the top edge
        if drain_net.isupper():
            via(cell, dx, LATE_N_ROW + 0.15, 1, 2)
            wire(cell, METAL2, [(dx, LATE_N_ROW + 0.15), (dx, HEIGHT - 0.2)], 0.3)
            pin(cell, drain_net, dx - 0.15, HEIGHT - 0.4, dx + 0.15, HEIGHT, metal=2)

    # first-stage output up to stage 2
    via(cell, at(ESCAPE_X), TRACK_Y, 1, 2)


def draw(library):
    cell = gdstk.Cell("kombuf_det")
    devices = Devices(library, [FIRST_N, FIRST_P, SECOND_N, SECOND_P, LATE_N, LATE_P, NTAP, PTAP])

    left = first_rows(cell, devices)
    inputs(cell, left)
    late_stages(cell, devices, -1, ("p1", "p2", "DPB", "DP"))
    late_stages(cell, devices, +1, ("n1", "n2", "DNB", "DN"))

    # p1 and n1 escapes; n1 passes under p1 on Metal1
    wire(cell, METAL2, [(CENTRE - ESCAPE_X, P1_Y), (CENTRE - ESCAPE_X, TRACK_Y)], 0.2)
    via(cell, CENTRE + ESCAPE_X, N1_Y, 1, 2)
    wire(cell, METAL1, [(CENTRE + ESCAPE_X, N1_Y), (CENTRE + ESCAPE_X, ESCAPE_Y)], 0.16)
    via(cell, CENTRE + ESCAPE_X, ESCAPE_Y, 1, 2)
    wire(cell, METAL2, [(CENTRE + ESCAPE_X, ESCAPE_Y), (CENTRE + ESCAPE_X, TRACK_Y)], 0.2)

    # rails, taps and well
    for x in (2.0, 20.0, 38.0, 52.0, 55.0, 69.0, 87.0, 105.0):
        devices.place(cell, *PTAP, x - 0.5, VSS_LOW[0])
    for x in (2.0, 20.0, 38.0, 70.0, 88.0, 106.0):
        devices.place(cell, *PTAP, x - 0.5, VSS_HIGH[0])
    for x in (2.0, 20.0, 35.0, 73.0, 88.0, 106.0):
        devices.place(cell, *NTAP, x - 0.5, VDD_RAIL[0])
    rect(cell, NWELL, 0.3, WELL[0], WIDTH - 0.3, WELL[1])
    pin(cell, "VSS", 0, VSS_LOW[0], WIDTH, VSS_LOW[1])
    pin(cell, "VSS", 0, VSS_HIGH[0], WIDTH, VSS_HIGH[1])
    pin(cell, "VDD", 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])

    # the two VSS rails joined at both sides, over VDD on Metal2
    for x in (0.6, WIDTH - 0.6):
        via(cell, x, VSS_LOW[0] + 0.5, 1, 2)
        via(cell, x, VSS_HIGH[0] + 0.5, 1, 2)
        wire(cell, METAL2, [(x, VSS_LOW[0] + 0.5), (x, VSS_HIGH[0] + 0.5)], 0.3)

    library.add(cell)
    return cell
