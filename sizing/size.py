#!/usr/bin/env python3
# ---------------------------------------------------------------
# size.py  Sizes the kombuf blocks and writes their SPICE
# ---------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import tables  # noqa: E402
from netlist import Subckt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

TYPICAL = "tt_1p20V_27C"
SLOW = "ss_1p08V_0C"
FAST = "ff_1p32V_70C"
FAST_LOW = "ff_1p08V_70C"
SKEW_LOW = "fs_1p08V_70C"
CORNERS = (TYPICAL, SLOW, FAST, FAST_LOW, SKEW_LOW)
LOW_SUPPLY_FAST = (FAST_LOW, SKEW_LOW)


# ---------------------------------------------------------------
# Summing network
# ---------------------------------------------------------------

RHIGH_SHEET = 1360.0          # ohm/sq, typical
RHIGH_SHEET_BCS = 1020.0      # ohm/sq, bcs corner
RHIGH_W = 0.5                 # um, minimum width
RHIGH_DW = 0.08               # um, width loss of the cell plus the model
RHIGH_HEAD = 80e-6 / 0.5e-6   # ohm, each contact head at 0.5 um
# Even unit counts, so that each pair of arms (R1 with R2, R3 with R4)
# can share an exact centroid in the drawn row; odd counts leave one pitch.
UNIT_OHM = 0.2e6              # one interdigitated segment
R1_UNITS = 10                 # 2.0 MOhm, CMC to SP and SN
R3_UNITS = 18                 # 3.6 MOhm, IN to SP and FB to SN
ARM_RATIO = R1_UNITS / (R1_UNITS + R3_UNITS)

# Arm resistance over its typical value, as the sum bench reads it at
# each corner (wcs at 0 C, bcs at 70 C, commit d5eee34)
ARM_SCALE = {TYPICAL: 1.0, SLOW: 1.33, FAST: 0.68, FAST_LOW: 0.68, SKEW_LOW: 0.68}


# Lead capacitors across the signal arms, C3 from IN to SP and C4 from
# FB to SN. The summing node's own capacitance C_S (the first stage's
# gate with its Miller charge, and the arms' distributed load) lags SN
# behind OUT, and after a step the push runs on until chain N decides.
# R3*C3 = R1*C_S makes the divider flat, so SN follows OUT's ramp
# without that lag. C_S is the lag from IN over R1 || R3: 474 ns at tt on the
# network without the capacitors (the thd bench's sum run in the clean-clone
# CI run of commit 9bf64b2, whose design files are those of 13f7abe). Each
# capacitor is a square cap_cmim with its top plate on IN or FB: the
# kit's cell puts 55 mOhm in series with the top plate, and on the
# megohm summing node that resistor stalled the det bench's DC sweeps.
SUM_NODE_F = 474e-9 / (R1_UNITS * R3_UNITS / (R1_UNITS + R3_UNITS) * UNIT_OHM)
CMIM_AREA_F = 1.5e-15         # F/um2, typical
CMIM_EDGE_F = 0.04e-15        # F/um
LEAD_F = SUM_NODE_F * R1_UNITS / R3_UNITS


def lead_side_um():
    """Side of the square cap_cmim that gives LEAD_F, to 0.1 um."""
    side = (LEAD_F / CMIM_AREA_F) ** 0.5
    for _ in range(4):
        side = ((LEAD_F - 4 * side * CMIM_EDGE_F) / CMIM_AREA_F) ** 0.5
    return round(side, 1)


def unit_length_um():
    return (UNIT_OHM - 2 * RHIGH_HEAD) * (RHIGH_W - RHIGH_DW) / RHIGH_SHEET


def size_sum():
    cell = Subckt("kombuf_sum", "rhigh summing network", ["IN", "FB", "CMC", "SP", "SN", "VSS"])
    length = round(unit_length_um(), 2)
    ratio = R1_UNITS / (R1_UNITS + R3_UNITS)
    why_r3 = f"{R3_UNITS} units, 3.6 MOhm signal arm, a = {ratio:.3f}"
    why_r1 = f"{R1_UNITS} units, 2.0 MOhm CMC arm"

    for arm, start, end, units, why in (
            ("R3", "IN", "SP", R3_UNITS, why_r3),
            ("R4", "FB", "SN", R3_UNITS, why_r3),
            ("R1", "CMC", "SP", R1_UNITS, why_r1),
            ("R2", "CMC", "SN", R1_UNITS, why_r1)):
        cell.section(f"{arm} {start} to {end}")
        nodes = [start] + [f"{arm.lower()}_{k}" for k in range(1, units)] + [end]
        for k in range(units):
            cell.rhigh(f"{arm}_{k}", nodes[k], nodes[k + 1], "VSS", RHIGH_W, length,
                       why if k == 0 else "unit segment")

    side = lead_side_um()
    lead = side * side * CMIM_AREA_F + 4 * side * CMIM_EDGE_F
    why = (f"{lead * 1e15:.0f} fF, R3*C = R1*C_S with C_S = {SUM_NODE_F * 1e15:.0f} fF "
           f"at the summing node")
    cell.section("lead capacitors, bottom plate on the summing node")
    cell.cmim("C3", "IN", "SP", side, side, why)
    cell.cmim("C4", "FB", "SN", side, side, why)
    return cell


# ---------------------------------------------------------------
# Sign detector
# ---------------------------------------------------------------

# First stage: both devices inside the offset area budget, and the trip
# point nearest half the supply at the corner where it sits lowest. A
# low trip point pulls CMC towards VSS at the positive peak, where the
# pull-down is weakest and the network and the load draw the most, so
# the loop's shares fill the period there (fs at 1.08 V). The strong
# PMOS this needs costs crowbar current, held within its power share.
FIRST_AREA_UM2 = (4.0, 8.0)
FIRST_CROWBAR_A = 1.8e-6

# Second stage: the least gate load on the first stage. Its crowbar
# flows only while the first stage slews.
SECOND_CROWBAR_A = 2.0e-6

# Late stages: half of the 5 ns skew budget each, at ss, into the gates
# of the output stage and the extractor. The table delay is into 5 fF
# and is scaled with the load, which overstates it.
LATE_DELAY_NS = 2.5
COX_FF_UM2 = 15.4             # thin oxide, 2.24 nm
LATE_WIRE_FF = 2.0


def rows(table, prefix):
    for k, name in enumerate(table["name"]):
        if name.startswith(prefix):
            yield {column: values[k] for column, values in table.items()}


def inverter_row(table, name):
    for row in rows(table, name):
        if row["name"] == name:
            return row
    raise SystemExit(f"size.py: inverter table has no {name}")


def trip_points(inv, name):
    return {corner: inverter_row(inv[corner], name)["vt_v"] for corner in CORNERS}


def choose_first(inv, vdd):
    best = None
    for row in rows(inv[TYPICAL], "first_"):
        areas = (row["wn_um"] * row["ln_um"], row["wp_um"] * row["lp_um"])
        if not all(FIRST_AREA_UM2[0] - 1e-9 <= area <= FIRST_AREA_UM2[1] + 1e-9 for area in areas):
            continue
        if row["icrowbar_a"] > FIRST_CROWBAR_A:
            continue
        trips = trip_points(inv, row["name"])
        row["centring"] = min(trips[corner] / vdd[corner] for corner in CORNERS)
        key = (round(row["centring"], 3), -row["icrowbar_a"])
        if best is None or key > best["key"]:
            row["key"] = key
            best = row
    if best is None:
        raise SystemExit("size.py: no first stage meets the area and crowbar budgets")
    return best


def choose_second(inv):
    best = None
    for row in rows(inv[TYPICAL], "later_"):
        if row["icrowbar_a"] > SECOND_CROWBAR_A:
            continue
        row["area"] = row["wn_um"] * row["ln_um"] + row["wp_um"] * row["lp_um"]
        if best is None or row["area"] < best["area"]:
            best = row
    if best is None:
        raise SystemExit("size.py: no second stage meets the crowbar budget")
    return best


def choose_late(inv, load_ff):
    fast_crowbar = dict(zip(inv[FAST]["name"], inv[FAST]["icrowbar_a"]))
    best = None
    for row in rows(inv[SLOW], "later_"):
        row["load"] = load_ff
        row["delay"] = row["tpd_ns"] * load_ff / row["load_ff"]
        row["crowbar_fast"] = fast_crowbar[row["name"]]
        if row["delay"] > LATE_DELAY_NS:
            continue
        if best is None or row["crowbar_fast"] < best["crowbar_fast"]:
            best = row
    if best is None:
        raise SystemExit("size.py: no late stage meets the skew budget")
    return best


def inverter(cell, name, a, y, row, why, halves=False):
    if not halves:
        cell.mos(f"{name}n", "n", y, a, "VSS", "VSS", row["wn_um"], row["ln_um"], why)
        cell.mos(f"{name}p", "p", y, a, "VDD", "VDD", row["wp_um"], row["lp_um"], why)
        return

    # Two instances of two fingers each (S D S), exactly as the layout
    # draws them, so that extraction and schematic draw the same mismatch.
    for kind, rail, width, length in (("n", "VSS", row["wn_um"], row["ln_um"]),
                                      ("p", "VDD", row["wp_um"], row["lp_um"])):
        for half in "ab":
            cell.mos(f"{name}{kind}{half}", kind, y, a, rail, rail, width / 2, length, why, fingers=2)


def size_det(inv, first, late_load_ff):
    second, late = choose_second(inv), choose_late(inv, late_load_ff)
    why_first = (f"VT {first['centring']:.2f} of VDD at its lowest, crowbar "
                 f"{first['icrowbar_a'] * 1e9:.0f} nA, VT {first['vt_v']:.3f} V at tt")
    why_second = f"least load on stage 1, crowbar {second['icrowbar_a'] * 1e6:.2f} uA at tt"
    why_late = f"{late['delay']:.2f} ns at ss into {late['load']:.0f} fF of gates"

    cell = Subckt("kombuf_det", "two-chain sign detector", ["SP", "SN", "DP", "DPB", "DN", "DNB", "VDD", "VSS"])
    for chain, start, late_bar, late_out in (("P", "SP", "DPB", "DP"), ("N", "SN", "DNB", "DN")):
        tag = chain.lower()
        nodes = [start, f"{tag}1", f"{tag}2", late_bar, late_out]
        cell.section(f"chain {chain}")
        other = "N" if chain == "P" else "P"
        why_half = f"ABBA half, common centroid with chain {other}; {why_first}"
        inverter(cell, f"{chain}1", nodes[0], nodes[1], first, why_half, halves=True)
        inverter(cell, f"{chain}2", nodes[1], nodes[2], second, why_second)
        inverter(cell, f"{chain}3", nodes[2], nodes[3], late, why_late)
        inverter(cell, f"{chain}4", nodes[3], nodes[4], late, why_late)
    return cell


# ---------------------------------------------------------------
# Stacks from the tables
# ---------------------------------------------------------------

def stack_current(stack, kind, width, length, volts):
    mask = (stack["kind"] == kind) & np.isclose(stack["w_um"], width) & np.isclose(stack["l_um"], length)
    if not mask.any():
        raise SystemExit(f"size.py: stack table has no {kind} {width}/{length}")
    return np.interp(volts, stack["vnode_v"][mask], stack["i_a"][mask])


def stack_sizes(stack, kind):
    mask = stack["kind"] == kind
    return sorted({(float(w), float(l)) for w, l in zip(stack["w_um"][mask], stack["l_um"][mask])})


# ---------------------------------------------------------------
# Loop shares at the signal's peaks
# ---------------------------------------------------------------

# The loop holds SP at VT, so CMC = (VT - a*IN)/(1 - a), the network
# draws 2*|IN - VT|/R3 through CMC and the load |IN - VT|/R4 from OUT.
# The output takes f_out = I_need/I_push of the time, and the
# common-mode dither splits the rest between states 11 and 00 in the
# inverse ratio of the extractor's currents, their difference carrying
# the network. At the positive peak the pull-down and push states so
# hold 1 - f00 of the time, with
#   f00 = ((1 - f_out) * I_down - I_net) / (I_down + I_up),
# and the trough is the mirror image with the pull and the pull-up.
MIDDLE_V = 0.6
SWING_V = 0.3
SHARES_MAX = 0.7


def loop_points(vt, corner):
    r3 = R3_UNITS * UNIT_OHM * ARM_SCALE[corner]
    points = {}
    for side, level in (("peak", MIDDLE_V + SWING_V), ("trough", MIDDLE_V - SWING_V)):
        points[side] = {"input": level,
                        "cmc": (vt - ARM_RATIO * level) / (1 - ARM_RATIO),
                        "net": 2 * abs(level - vt) / r3,
                        "need": abs(level - vt) / r3}
    return points


def cmc_span(vt, corner, count=8):
    points = loop_points(vt, corner)
    return np.linspace(points["peak"]["cmc"], points["trough"]["cmc"], count)


def loop_shares(table, vt, corner, up, down, push, pull):
    points = loop_points(vt, corner)
    shares = {}
    for side, (own, other), (stage_kind, stage) in (
            ("peak", (("nmos", down), ("pmos", up)), ("pmos", push)),
            ("trough", (("pmos", up), ("nmos", down)), ("nmos", pull))):
        point = points[side]
        sink = stack_current(table, own[0], *own[1], point["cmc"])
        rival = stack_current(table, other[0], *other[1], point["cmc"])
        drive = stack_current(table, stage_kind, *stage, point["input"])
        output_share = min(point["need"] / drive, 1.0)
        idle = max(((1 - output_share) * sink - point["net"]) / (sink + rival), 0.0)
        shares[side] = float(1 - idle)
    return shares


# ---------------------------------------------------------------
# Output stage
# ---------------------------------------------------------------

# The overshoot of a step is S*t_dec at its worst dither phase, with
# S = I_out/50 pF, so both currents at 0.6 V at ss stay under
# OUT_SLOW_MAX_A and balance at every corner. Falling steps at ss get
# the full S*t_dec, because the network drifts CMC up the way it has to
# go, while on rising steps CMC lags and OUT lands short of IN first.
# The pull at ss is therefore held lower than the push, at
# OUT_PULL_SLOW_MAX_A, so no pair meets the balance budget at
# ff_1p32V_70C, where the pull is the weaker side; the pair with the
# best worst-corner balance is taken and the miss printed. Each stack
# device stays within OUT_GATE_MAX_UM2 of gate, because DN and DPB
# drive them through the late stages, which hold the skew budget. At the
# positive peak at the low supply and hot the push has only 0.18 V
# across it, so its current at 0.9 V there must carry the load's need
# within OUT_PEAK_SHARE, the extractor taking the rest.
OUT_LEVELS_V = (0.3, 0.6, 0.9)
OUT_SLOW_MIN_A = 0.3e-6
OUT_SLOW_MAX_A = 0.85e-6
OUT_PULL_SLOW_MAX_A = 0.75e-6
OUT_BALANCE = 0.2              # budget at 0.6 V; a miss is printed, not hidden
OUT_PEAK_SHARE = 0.5
OUT_GATE_MAX_UM2 = 2.0


def peak_need(trips, corner):
    return loop_points(trips[corner], corner)["peak"]["need"]


def output_currents(stk, kind, size):
    return {corner: stack_current(stk[corner], kind, *size, np.array(OUT_LEVELS_V))
            for corner in CORNERS}


def balance(up, down):
    return max(abs(up[corner][1] - down[corner][1]) / max(up[corner][1], down[corner][1])
               for corner in CORNERS)


def choose_out(stk, trips):
    need = {corner: peak_need(trips, corner) / OUT_PEAK_SHARE for corner in LOW_SUPPLY_FAST}
    pushes = {size: output_currents(stk, "pmos", size) for size in stack_sizes(stk[TYPICAL], "pmos")
              if size[0] * size[1] <= OUT_GATE_MAX_UM2}
    pulls = {size: output_currents(stk, "nmos", size) for size in stack_sizes(stk[TYPICAL], "nmos")
             if size[0] * size[1] <= OUT_GATE_MAX_UM2}
    best = None
    for up_size, up in pushes.items():
        if any(up[corner][2] < need[corner] for corner in LOW_SUPPLY_FAST):
            continue
        if up[SLOW].min() < OUT_SLOW_MIN_A or up[SLOW][1] > OUT_SLOW_MAX_A:
            continue
        for down_size, down in pulls.items():
            if down[SLOW].min() < OUT_SLOW_MIN_A or down[SLOW][1] > OUT_PULL_SLOW_MAX_A:
                continue
            worst = balance(up, down)
            area = up_size[0] * up_size[1] + down_size[0] * down_size[1]
            key = (round(worst, 2), area)
            if best is None or key < best["key"]:
                best = dict(up_size=up_size, down_size=down_size, up=up, down=down,
                            balance=worst, area=area, key=key, need=need)
    if best is None:
        raise SystemExit("size.py: no output stack meets the peak need and the ss limits")
    return best


# ---------------------------------------------------------------
# Common-mode extractor
# ---------------------------------------------------------------

# Each stack gives I_cmx over the CMC range that the loop needs at every
# corner and over the icmx row's range, within the limit at ff, and the
# pair with the smallest worst share of the loop's time at the peaks is
# taken. The pull-down must also sink the network at the lowest CMC
# that the loop reaches, which the icmx_low row holds at CMX_LOW_V.
CMX_RANGE_V = (0.3, 0.65)
CMX_MIN_A = 0.6e-6
CMX_MAX_A = 2.0e-6
CMX_LOW_V = 0.25
# Ccm is four units because MIM.g allows at most 5,625 um2 in one device
CCM_UNITS = 4
CCM_SIDE = 57.74              # um, 5 pF at 1.5 fF/um2


def extractor_stacks(stk, trips, kind):
    fixed = np.linspace(*CMX_RANGE_V, 8)
    sizes = []
    for size in stack_sizes(stk[TYPICAL], kind):
        low = min(stack_current(stk[corner], kind, *size, np.concatenate([fixed, cmc_span(trips[corner], corner)])).min()
                  for corner in CORNERS)
        high = max(stack_current(stk[corner], kind, *size, cmc_span(trips[corner], corner)).max()
                   for corner in CORNERS)
        if kind == "nmos":
            low = min(low, min(float(stack_current(stk[corner], kind, *size, CMX_LOW_V)) for corner in CORNERS))
        if low >= CMX_MIN_A and high <= CMX_MAX_A:
            sizes.append((size, low, high))
    return sizes


def choose_cmx(stk, trips, out):
    lowest = min(loop_points(trips[corner], corner)["peak"]["cmc"] for corner in CORNERS)
    if lowest < CMX_LOW_V:
        raise SystemExit(f"size.py: CMC reaches {lowest:.3f} V at the peak, below the "
                         f"icmx_low point of {CMX_LOW_V} V")
    best = None
    for up, up_low, up_high in extractor_stacks(stk, trips, "pmos"):
        for down, down_low, down_high in extractor_stacks(stk, trips, "nmos"):
            shares = {corner: loop_shares(stk[corner], trips[corner], corner, up, down,
                                          out["up_size"], out["down_size"]) for corner in CORNERS}
            worst = max(max(side.values()) for side in shares.values())
            area = up[0] * up[1] + down[0] * down[1]
            key = (round(worst, 2), area)
            if best is None or key < best["key"]:
                best = dict(key=key, worst=worst, shares=shares, lowest=lowest,
                            up=dict(size=up, low=up_low, high=up_high, area=up[0] * up[1]),
                            down=dict(size=down, low=down_low, high=down_high, area=down[0] * down[1]))
    if best is None:
        raise SystemExit("size.py: no extractor stacks meet I_cmx")
    return best


def size_cmx(cmx):
    up, down = cmx["up"], cmx["down"]
    why_up = f"I_cmx {up['low'] * 1e9:.0f} nA least, {up['high'] * 1e9:.0f} nA most over the loop's CMC"
    why_down = (f"I_cmx {down['low'] * 1e9:.0f} nA least, {down['high'] * 1e9:.0f} nA most, "
                f"shares at the peaks {cmx['worst']:.2f} at worst")

    cell = Subckt("kombuf_cmx", "AND/NOR common-mode extractor", ["DP", "DN", "CMC", "VDD", "VSS"])
    cell.section("NOR pull-up")
    cell.mos("PU1", "p", "cmc_p", "DP", "VDD", "VDD", *up["size"], why_up)
    cell.mos("PU2", "p", "CMC", "DN", "cmc_p", "VDD", *up["size"], why_up)
    cell.section("AND pull-down")
    cell.mos("PD2", "n", "CMC", "DP", "cmc_n", "VSS", *down["size"], why_down)
    cell.mos("PD1", "n", "cmc_n", "DN", "VSS", "VSS", *down["size"], why_down)
    cell.section("Ccm")
    for unit in range(CCM_UNITS):
        why = "20 pF in four units, sets band A" if unit == 0 else "unit of Ccm"
        cell.cmim(f"CCM{unit + 1}", "CMC", "VSS", CCM_SIDE, CCM_SIDE, why)
    return cell


def report_out(best):
    print(f"output stage: push {best['up_size'][0]:g}/{best['up_size'][1]:g} um, "
          f"pull {best['down_size'][0]:g}/{best['down_size'][1]:g} um")
    print(f"  {'corner':<14} {'push at 0.3/0.6/0.9 V':>23}   {'pull at 0.3/0.6/0.9 V':>23}   balance")
    for corner in CORNERS:
        up, down = best["up"][corner], best["down"][corner]
        imbalance = abs(up[1] - down[1]) / max(up[1], down[1])
        print(f"  {corner:<14} {' '.join(f'{value * 1e9:7.0f}' for value in up)}   "
              f"{' '.join(f'{value * 1e9:7.0f}' for value in down)}   {imbalance * 100:5.1f} %")
    print("  currents in nA, balance at 0.6 V")
    if best["balance"] > OUT_BALANCE:
        print(f"  balance {best['balance'] * 100:.1f} % misses the {OUT_BALANCE * 100:.0f} % budget")


def report_loop(trips, cmx):
    up, down = cmx["up"]["size"], cmx["down"]["size"]
    print(f"extractor: pull-up {up[0]:g}/{up[1]:g} um, pull-down {down[0]:g}/{down[1]:g} um, "
          f"lowest CMC {cmx['lowest']:.3f} V")
    print(f"  {'corner':<14} {'VT':>6} {'CMC at peak/trough':>19} {'shares at peak/trough':>22}")
    for corner in CORNERS:
        points = loop_points(trips[corner], corner)
        shares = cmx["shares"][corner]
        print(f"  {corner:<14} {trips[corner]:6.3f} {points['peak']['cmc']:9.3f} "
              f"{points['trough']['cmc']:9.3f} {shares['peak']:11.2f} {shares['trough']:10.2f}")
    if cmx["worst"] > SHARES_MAX:
        print(f"  shares {cmx['worst']:.2f} miss the {SHARES_MAX} budget")


def size_out(best):
    why_up = (f"{best['up'][SLOW][1] * 1e9:.0f} nA at 0.6 V at ss, "
              f"{best['up'][FAST_LOW][2] * 1e9:.0f} nA at 0.9 V at {FAST_LOW}")
    why_down = (f"{best['down'][SLOW][1] * 1e9:.0f} nA at 0.6 V at ss, "
                f"balance within {best['balance'] * 100:.0f} % at every corner")
    why_dummy = "dummy, matches the gate load"

    cell = Subckt("kombuf_out", "tri-state push-pull output stage", ["DPB", "DN", "DNB", "DP", "OUT", "VDD", "VSS"])
    cell.section("push-pull")
    cell.mos("UP1", "p", "pstack", "DPB", "VDD", "VDD", *best["up_size"], why_up)
    cell.mos("UP2", "p", "OUT", "DN", "pstack", "VDD", *best["up_size"], why_up)
    cell.mos("DN2", "n", "OUT", "DN", "nstack", "VSS", *best["down_size"], why_down)
    cell.mos("DN1", "n", "nstack", "DPB", "VSS", "VSS", *best["down_size"], why_down)

    # Every dummy terminal but the gate sits on its own rail, so that no
    # metal floats and no current flows.
    cell.section("dummy on DNB and DP")
    cell.mos("UP1d", "p", "VDD", "DNB", "VDD", "VDD", *best["up_size"], why_dummy)
    cell.mos("UP2d", "p", "VDD", "DP", "VDD", "VDD", *best["up_size"], why_dummy)
    cell.mos("DN2d", "n", "VSS", "DP", "VSS", "VSS", *best["down_size"], why_dummy)
    cell.mos("DN1d", "n", "VSS", "DNB", "VSS", "VSS", *best["down_size"], why_dummy)
    return cell


# ---------------------------------------------------------------
# Top level
# ---------------------------------------------------------------

def size_top():
    cell = Subckt("kombuf", "digital-based unity-gain buffer", ["IN", "OUT", "VDD", "VSS"])
    cell.section("blocks")
    cell.inst("SUM", ["IN", "OUT", "CMC", "SP", "SN", "VSS"], "kombuf_sum")
    cell.inst("DET", ["SP", "SN", "DP", "DPB", "DN", "DNB", "VDD", "VSS"], "kombuf_det")
    cell.inst("CMX", ["DP", "DN", "CMC", "VDD", "VSS"], "kombuf_cmx")
    cell.inst("OUT", ["DPB", "DN", "DNB", "DP", "OUT", "VDD", "VSS"], "kombuf_out")
    return cell


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Size kombuf and write spice/")
    parser.add_argument("--tables", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--out", default=str(ROOT / "spice"))
    args = parser.parse_args()

    # Every table is read and every block sized before a file is written
    try:
        loaded = {corner: tables.load(corner, root=args.tables) for corner in CORNERS}
    except (FileNotFoundError, ValueError) as error:
        raise SystemExit(f"size.py: {error}")
    inv = {corner: loaded[corner]["inverter"] for corner in CORNERS}
    stk = {corner: loaded[corner]["stack"] for corner in CORNERS}
    vdd = {corner: tables.CORNERS[corner].vdd for corner in CORNERS}
    first = choose_first(inv, vdd)
    trips = trip_points(inv, first["name"])
    out = choose_out(stk, trips)
    cmx = choose_cmx(stk, trips, out)
    report_out(out)
    report_loop(trips, cmx)

    # DN drives one device of each stack in kombuf_out and kombuf_cmx
    gate_um2 = out["area"] + cmx["up"]["area"] + cmx["down"]["area"]
    late_load_ff = COX_FF_UM2 * gate_um2 + LATE_WIRE_FF

    cells = (size_sum(), size_det(inv, first, late_load_ff), size_cmx(cmx),
             size_out(out), size_top())

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        cell.write(folder)
        print(f"wrote {folder / cell.name}.spice")


if __name__ == "__main__":
    main()
