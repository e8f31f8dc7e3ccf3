# ---------------------------------------------------------------
# candidates.py  candidate geometries for the sizing tables
# ---------------------------------------------------------------
from dataclasses import dataclass
from itertools import product


# ---------------------------------------------------------------
# Single devices and stacks
# ---------------------------------------------------------------
MOS_WIDTH   = 1.0
MOS_LENGTHS = (0.5, 1.0, 2.0, 4.0, 6.0, 8.0, 10.0)

# Fine steps, because the output pair must balance at every corner
STACK_WIDTHS  = (0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6)
STACK_LENGTHS = (1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 12.0)


# ---------------------------------------------------------------
# Inverters
# ---------------------------------------------------------------
FIRST_LOAD_FF = 2.0
LATER_LOAD_FF = 5.0

# Each first-stage device is drawn as two halves of two fingers, so its
# width is at least four minimum fingers, and the ABBA rows of six
# halves fit the detector's 108 um up to an NMOS length of 8 um.
# The first stage is held at one pair for a flicker noise attempt. The
# 2.8/5.6 um PMOS has twice the gate area of the 2/4 um one at the same
# W/L, so the trip point stays where it was.
FIRST_NMOS_WIDTHS  = (0.6,)
FIRST_NMOS_LENGTHS = (8.0,)
FIRST_PMOS_WIDTHS  = (2.8,)
FIRST_PMOS_LENGTHS = (5.6,)

# The pmos of a first stage is kept between 2 and 15.68 um2 of gate
# area, which drops the 2.8/8 um pairing with the NMOS length.
FIRST_PMOS_AREA_UM2 = (2.0, 15.68)

LATER_STAGES = (
    # wn    ln    wp    lp
    (0.15, 0.5,  0.3, 0.5),
    (0.15, 1.0,  0.3, 1.0),
    (0.15, 2.0,  0.3, 2.0),
    (0.3,  0.5,  0.6, 0.5),
    (0.15, 0.13, 0.3, 0.13),
    (0.3,  0.13, 0.6, 0.13),
)


@dataclass(frozen=True)
class Inverter:
    name: str
    wn: float
    ln: float
    wp: float
    lp: float
    load_ff: float


def inverter_name(group, wn, ln, wp, lp):
    return f"{group}_n{wn:g}x{ln:g}_p{wp:g}x{lp:g}"


def first_stages():
    low, high = FIRST_PMOS_AREA_UM2
    stages = []
    for wn, ln in product(FIRST_NMOS_WIDTHS, FIRST_NMOS_LENGTHS):
        pmos_lengths = sorted({ln, *FIRST_PMOS_LENGTHS})
        for lp, wp in product(pmos_lengths, FIRST_PMOS_WIDTHS):
            if low - 1e-9 <= wp * lp <= high + 1e-9:
                name = inverter_name("first", wn, ln, wp, lp)
                stages.append(Inverter(name, wn, ln, wp, lp, FIRST_LOAD_FF))
    return stages


def later_stages():
    return [Inverter(inverter_name("later", wn, ln, wp, lp), wn, ln, wp, lp,
                     LATER_LOAD_FF)
            for wn, ln, wp, lp in LATER_STAGES]


def inverters():
    return first_stages() + later_stages()
