# ---------------------------------------------------------------
# sum.py  kombuf_sum: interdigitated rhigh summing network
# ---------------------------------------------------------------

import gdstk

from draw import (METAL1, METAL2, METAL4, METAL5, METAL_SPACE, TOP_VIA_PAD, TOPMETAL1, VIA_PAD, Devices, pin,
                  rect, top_via, via, wire)

UNIT = ("rhigh", {"w": "0.5u", "l": "61.67u", "b": "0"})
PTAP = ("ptap1", {"w": "1u", "l": "1u"})
LEAD = ("cmim", {"w": "11.6u", "l": "11.6u"})   # equals C3 and C4 in spice/kombuf_sum.spice
LENGTH = float(UNIT[1]["l"].rstrip("u"))   # equals l in spice/kombuf_sum.spice

# R3/R4 block in ABBA groups on the left, R1/R2 block on the right.
# Each group of four holds both arms of a pair about one centre, so
# every pair shares its centroid exactly.
PATTERN = "D " + "4 3 3 4 " * 9 + "2 1 1 2 " * 5 + "D"

# Arms run from their driven end to the summing node. The right block
# is walked leftwards, so all four chains end at the block boundary.
ARMS = {"3": ("IN", "SP", 1), "4": ("FB", "SN", 1), "1": ("CMC", "SP", -1), "2": ("CMC", "SN", -1)}

# ---------------------------------------------------------------
# Floor plan (um)
# ---------------------------------------------------------------

PITCH      = 1.8
FIRST      = 3.0             # centre of the left dummy's heads
ROW_Y      = 3.6             # start of the resistor bodies
HEAD       = 0.28            # head centre beyond the body
HEAD_WIDTH = 0.26
WIDTH      = 108.0
HEIGHT     = 68.5

FB_Y       = 0.5             # Metal2, FB along the bottom
RAIL_LOW   = (1.0, 2.2)      # Metal1 VSS rail over the substrate ties
LOW_TRACK  = 2.75            # Metal1 links under the row
TOP_TRACK  = 66.2            # Metal1 links over the row
PORT_TRACK = 66.9            # Metal2, IN and CMC
RAIL_HIGH  = (67.35, 67.85)  # Metal1 VSS rail
RAIL_LEFT  = 1.0
RAIL_RIGHT = 107.1
FB_GUTTER  = 1.9
SHIELD     = 1.35            # shield offset from SP and SN

LINE = 0.2
PIN = 0.4

# Lead capacitors left of the row, C3 above C4, each MIM's lower left
# corner given. The bottom plates (Metal5) are SP and SN: each drops to
# Metal4 and runs right over the top VSS rail to its riser, with a VSS
# line between the two tracks and a Metal2 VSS plate under both. The
# top plates (TopMetal1) take IN from its port line and FB from the
# gutter.
LEAD_SIDE  = float(LEAD[1]["w"].rstrip("u"))
LEAD_X     = -14.0
C3_Y       = 52.0
C4_Y       = 37.0
SP_TRACK   = 67.2            # Metal4
MID_TRACK  = 67.75           # Metal4 VSS, between SP and SN
SN_TRACK   = 68.3            # Metal4
SP_DROP_X  = -5.0
# SP_TRACK runs 11 um left of its drop, so that SP carries 1.5 fF more
# than SN in this cell: DN is one stage later than DPB, and the
# detector's skew moves by about 1.5 ns a femtofarad of difference at
# ss (det bench on a copy of the extracted leaves). Without the stub SN
# carries 0.4 fF more, with its strip on the left of C3 2.9 fF more.
SP_START_X = -16.0           # SP_TRACK's left end
SN_DROP_X  = -0.5            # Metal5 strip right of C3
IN_DROP    = (-8.0, 65.6)
FB_DROP_X  = -0.9
TOP_WIDTH  = 1.64            # least TopMetal1 width
STRIP      = 1.0             # Metal5 strips from the bottom plates
PLATE_SPAN = (-1.5, 64.2, 67.35, 68.45)   # Metal2 VSS under the tracks


def units(symbol):
    return [k for k, s in enumerate(PATTERN.split()) if s == symbol]


def centroid_residue():
    """Largest centroid difference, in pitches, over the matched pairs."""
    def centre(symbol):
        places = units(symbol)
        return sum(places) / len(places)
    return max(abs(centre("1") - centre("2")), abs(centre("3") - centre("4")))


def head_x(place):
    return FIRST + place * PITCH


def head_y(side):
    return ROW_Y - HEAD if side == "bottom" else ROW_Y + LENGTH + HEAD


def chain(symbol):
    """Units of one arm in series order, with the side where each link sits."""
    order = units(symbol)[::ARMS[symbol][2]]
    links = []
    for k in range(len(order) - 1):
        side = "bottom" if k % 2 == 0 else "top"
        links.append((order[k], order[k + 1], side))
    return order, links


def stub(cell, place, side, y):
    wire(cell, METAL1, [(head_x(place), head_y(side)), (head_x(place), y)], LINE)


def jumper(cell, first, second, side):
    y = head_y(side)
    wire(cell, METAL1, [(head_x(first), y), (head_x(second), y)], HEAD_WIDTH)


def draw(library):
    assert centroid_residue() == 0.0
    cell = gdstk.Cell("kombuf_sum")
    devices = Devices(library, [UNIT, PTAP, LEAD])
    places = len(PATTERN.split())

    # resistor row
    for place in range(places):
        devices.place(cell, *UNIT, head_x(place) - 0.25, ROW_Y)

    # series links, adjacent units joined at the heads
    spans = {"top": [], "bottom": []}
    ends = {}
    for symbol, (start, end, _) in ARMS.items():
        order, links = chain(symbol)
        assert len(order) % 2 == 0
        ends.setdefault(start, []).append(order[0])
        ends.setdefault(end, []).append(order[-1])
        for first, second, side in links:
            if abs(first - second) == 1:
                jumper(cell, first, second, side)
                continue
            track = TOP_TRACK if side == "top" else LOW_TRACK
            stub(cell, first, side, track)
            stub(cell, second, side, track)
            wire(cell, METAL1, [(head_x(first), track), (head_x(second), track)], LINE)
            spans[side].append(sorted((first, second)))

    # SP joins its two arms over the row, SN between its adjacent heads
    sp_left, sp_right = sorted(ends["SP"])
    sn_left, sn_right = sorted(ends["SN"])
    assert sp_left < sn_left and sn_right == sn_left + 1 and sp_right == sn_right + 1
    spans["top"].append([sp_left, sp_right])
    for side, taken in spans.items():
        taken.sort()
        assert all(a[1] < b[0] for a, b in zip(taken, taken[1:])), side

    # SP and SN up to the top edge on Metal2
    stub(cell, sp_left, "top", TOP_TRACK)
    stub(cell, sp_right, "top", TOP_TRACK)
    wire(cell, METAL1, [(head_x(sp_left), TOP_TRACK), (head_x(sp_right), TOP_TRACK)], LINE)
    sp_x = head_x(sp_left)
    via(cell, sp_x, TOP_TRACK, 1, 2)
    wire(cell, METAL2, [(sp_x, TOP_TRACK), (sp_x, HEIGHT - LINE / 2)], LINE)
    pin(cell, "SP", sp_x - PIN / 2, HEIGHT - PIN, sp_x + PIN / 2, HEIGHT, metal=2)

    jumper(cell, sn_left, sn_right, "top")
    sn_x = (head_x(sn_left) + head_x(sn_right)) / 2
    via(cell, sn_x, head_y("top"), 1, 2)
    wire(cell, METAL2, [(sn_x, head_y("top")), (sn_x, HEIGHT - LINE / 2)], LINE)
    pin(cell, "SN", sn_x - PIN / 2, HEIGHT - PIN, sn_x + PIN / 2, HEIGHT, metal=2)

    # VSS shields beside and between SP and SN
    for x in (sp_x - SHIELD, (sp_x + sn_x) / 2, sn_x + SHIELD):
        wire(cell, METAL2, [(x, head_y("top")), (x, HEIGHT - LINE / 2)], LINE)
        via(cell, x, sum(RAIL_HIGH) / 2, 1, 2)

    # IN to the left edge
    (in_place,) = ends["IN"]
    stub(cell, in_place, "top", PORT_TRACK)
    via(cell, head_x(in_place), PORT_TRACK, 1, 2)
    wire(cell, METAL2, [(head_x(in_place), PORT_TRACK), (PIN / 2, PORT_TRACK)], LINE)
    pin(cell, "IN", 0, PORT_TRACK - PIN / 2, PIN, PORT_TRACK + PIN / 2, metal=2)

    # FB down the left gutter and along the bottom to the right edge
    (fb_place,) = ends["FB"]
    stub(cell, fb_place, "top", TOP_TRACK)
    via(cell, head_x(fb_place), TOP_TRACK, 1, 2)
    wire(cell, METAL2, [(head_x(fb_place), TOP_TRACK), (FB_GUTTER, TOP_TRACK), (FB_GUTTER, FB_Y),
                        (WIDTH - PIN / 2, FB_Y)], LINE)
    pin(cell, "FB", WIDTH - PIN, FB_Y - PIN / 2, WIDTH, FB_Y + PIN / 2, metal=2)

    # CMC joins the two adjacent arm starts and leaves at the right edge
    cmc_left, cmc_right = sorted(ends["CMC"])
    assert cmc_right == cmc_left + 1
    jumper(cell, cmc_left, cmc_right, "top")
    cmc_x = (head_x(cmc_left) + head_x(cmc_right)) / 2
    via(cell, cmc_x, head_y("top"), 1, 2)
    wire(cell, METAL2, [(cmc_x, head_y("top")), (cmc_x, PORT_TRACK), (WIDTH - PIN / 2, PORT_TRACK)], LINE)
    pin(cell, "CMC", WIDTH - PIN, PORT_TRACK - PIN / 2, WIDTH, PORT_TRACK + PIN / 2, metal=2)

    lead_capacitors(cell, devices, sp_x, sn_x, (sp_x + sn_x) / 2)

    # dummies, both heads on VSS
    for place in (0, places - 1):
        stub(cell, place, "bottom", sum(RAIL_LOW) / 2)
        stub(cell, place, "top", sum(RAIL_HIGH) / 2)

    # VSS rails and substrate ties
    left, right = RAIL_LEFT - 0.2, RAIL_RIGHT + 0.2
    rect(cell, METAL1, left, RAIL_LOW[0], right, RAIL_LOW[1])
    rect(cell, METAL1, left, RAIL_HIGH[0], right, RAIL_HIGH[1])
    for x in (RAIL_LEFT, RAIL_RIGHT):
        rect(cell, METAL1, x - 0.2, RAIL_LOW[0], x + 0.2, RAIL_HIGH[1])
    for k in range(11):
        devices.place(cell, *PTAP, 3.0 + 10.0 * k, RAIL_LOW[0] + 0.1)
    pin(cell, "VSS", left, RAIL_HIGH[0], left + 1.0, RAIL_HIGH[1])

    library.add(cell)
    return cell


def lead_capacitors(cell, devices, sp_x, sn_x, middle_x):
    """C3 from IN to SP and C4 from FB to SN, with their shielded tracks."""
    plate = 0.6               # Metal5 beyond the MIM, as the kit's cell draws it
    for y in (C3_Y, C4_Y):
        devices.place(cell, *LEAD, LEAD_X, y)
    half, strip = TOP_WIDTH / 2, STRIP / 2

    # SP: up from C3's bottom plate, then along SP_TRACK
    rect(cell, METAL5, SP_DROP_X - strip, C3_Y + LEAD_SIDE, SP_DROP_X + strip, SP_TRACK + VIA_PAD / 2)
    via(cell, SP_DROP_X, SP_TRACK, 4, 5)
    wire(cell, METAL4, [(SP_START_X, SP_TRACK), (sp_x, SP_TRACK)], LINE)
    via(cell, sp_x, SP_TRACK, 2, 4)

    # SN: from C4's bottom plate up right of C3 and over SP_TRACK on
    # Metal5, then along SN_TRACK
    x = SN_DROP_X
    joint = C4_Y + LEAD_SIDE - 1.0
    edge = LEAD_X + LEAD_SIDE + plate
    rect(cell, METAL5, edge - 1.0, joint - strip, x + strip, joint + strip)
    rect(cell, METAL5, x - strip, joint - strip, x + strip, SN_TRACK + VIA_PAD / 2)
    assert x - strip - METAL_SPACE > edge
    via(cell, x, SN_TRACK, 4, 5)
    wire(cell, METAL4, [(x, SN_TRACK), (sn_x, SN_TRACK)], LINE)
    via(cell, sn_x, SN_TRACK, 2, 4)

    # VSS between the tracks, tied to the middle shield, and under them
    shield_x = min(SP_START_X, SP_DROP_X) - 0.7
    wire(cell, METAL4, [(shield_x, MID_TRACK), (middle_x, MID_TRACK)], LINE)
    via(cell, middle_x, MID_TRACK, 2, 4)
    left, right, low, high = PLATE_SPAN
    rect(cell, METAL2, left, low, right, high)
    for k in range(8):
        via(cell, RAIL_LEFT + 0.3 + 8.0 * k, sum(RAIL_HIGH) / 2, 1, 2)

    # IN onto C3's top plate
    x, y = IN_DROP
    wire(cell, METAL2, [(PIN / 2, PORT_TRACK), (x, PORT_TRACK), (x, y)], LINE)
    via(cell, x, y, 2, 5)
    top_via(cell, x, y)
    rect(cell, TOPMETAL1, x - half, C3_Y + LEAD_SIDE - 1.0, x + half, y)
    assert y - TOP_VIA_PAD / 2 - METAL_SPACE > C3_Y + LEAD_SIDE + plate

    # FB from the gutter onto C4's top plate
    y = C4_Y + LEAD_SIDE / 2
    wire(cell, METAL2, [(FB_GUTTER, y), (FB_DROP_X, y)], LINE)
    via(cell, FB_DROP_X, y, 2, 5)
    top_via(cell, FB_DROP_X, y)
    rect(cell, TOPMETAL1, LEAD_X + LEAD_SIDE - 1.0, y - half, FB_DROP_X, y + half)
    assert FB_DROP_X - TOP_VIA_PAD / 2 - METAL_SPACE > LEAD_X + LEAD_SIDE + plate
