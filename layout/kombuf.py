#!/usr/bin/env python3
# ---------------------------------------------------------------
# kombuf.py  Draws the kombuf leaves and core into build/gds
# ---------------------------------------------------------------

import argparse
import importlib
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import METAL1, METAL2, METAL3, METAL4, pin, via, wire  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEAVES = {"kombuf_sum": "sum", "kombuf_det": "det", "kombuf_cmx": "cmx", "kombuf_out": "out"}

# ---------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------
# The sum lies at the origin and the cmx cell shares that origin. Its
# Ccm covers the sum but for the sum's left 8 um, and the lower part of
# the detector, and the gap between its units lies on the detector's
# axis. The detector sits over the sum with its SP and SN shields
# centred on the sum's; the output stage and the extractor stacks lie
# above the detector and above Ccm.

GAP = 2.5                    # sum top to detector bottom
OUT_AT = (10.0, 136.7)
TRACKS = {"DPB": 124.7, "DP": 126.7, "DNB": 128.7, "DN": 130.7}
OUT_TRACK = 133.2
SUPPLY_PIN_Y = 124.7
RIGHT_CMC = 123.0
RIGHT_OUT = 125.5
JOG = 1.25                   # SP and SN jog this far above the sum
LINE = 0.2
SHIELD_JOG = 1.9


def ports(cell, offset=(0, 0)):
    """First label of each net, in the core's coordinates."""
    found = {}
    for item in cell.labels:
        found.setdefault(item.text, (item.origin[0] + offset[0], item.origin[1] + offset[1]))
    return found


def core(leaves):
    cell = gdstk.Cell("kombuf")
    total, detector, extractor, output = (leaves[name] for name in
                                          ("kombuf_sum", "kombuf_det", "kombuf_cmx", "kombuf_out"))
    top = total.bounding_box()[1][1]
    sum_pins = ports(total)
    local = ports(detector)
    det_at = (sum_pins["SP"][0] / 2 + sum_pins["SN"][0] / 2 - (local["SP"][0] + local["SN"][0]) / 2,
              top + GAP)
    det_pins = ports(detector, det_at)
    ccm = importlib.import_module("cmx")
    axis = det_at[0] + importlib.import_module("det").CENTRE
    assert abs(ccm.MIM_X + (ccm.MIM_SIDE + ccm.MIM_PITCH) / 2 - axis) < 1e-6, "Ccm gap off the detector's axis"
    out_pins = ports(output, OUT_AT)
    cmx_pins = ports(extractor)

    cell.add(gdstk.Reference(total, (0, 0)))
    cell.add(gdstk.Reference(extractor, (0, 0)))
    cell.add(gdstk.Reference(detector, det_at))
    cell.add(gdstk.Reference(output, OUT_AT))

    # ---------------------------------------------------------------
    # SP and SN with their shields
    # ---------------------------------------------------------------
    jog = top + JOG
    for net, side in (("SP", -1), ("SN", 1)):
        (xs, ys), (xd, yd) = sum_pins[net], det_pins[net]
        wire(cell, METAL2, [(xs, top), (xs, jog), (xd, jog), (xd, det_at[1])], LINE)
        shield_sum = xs + side * 1.35
        shield_det = xd + side * 0.8
        wire(cell, METAL2, [(shield_sum, top), (shield_sum, top + SHIELD_JOG),
                            (shield_det, top + SHIELD_JOG), (shield_det, det_at[1])], LINE)
    middle = (sum_pins["SP"][0] + sum_pins["SN"][0]) / 2
    wire(cell, METAL2, [(middle, top), (middle, det_at[1])], LINE)

    # ---------------------------------------------------------------
    # Detector outputs to the output stage and the extractor
    # ---------------------------------------------------------------
    for net, track in TRACKS.items():
        xd, yd = det_pins[net]
        targets = [pins[net] for pins in (out_pins, cmx_pins) if net in pins]
        via(cell, xd, yd, 2, 4)
        wire(cell, METAL3, [(xd, yd), (xd, track)], LINE)
        via(cell, xd, track, 3, 4)
        xs = [xd] + [x for x, _ in targets]
        wire(cell, METAL4, [(min(xs), track), (max(xs), track)], LINE)
        for x, y in targets:
            via(cell, x, track, 3, 4)
            wire(cell, METAL3, [(x, track), (x, y)], LINE)
            via(cell, x, y, 2, 3)

    # ---------------------------------------------------------------
    # CMC, OUT to FB, IN
    # ---------------------------------------------------------------
    (xc, yc), (xf, yf) = cmx_pins["CMC"], sum_pins["CMC"]
    wire(cell, METAL3, [(xc, yc), (RIGHT_CMC, yc), (RIGHT_CMC, yf), (xf, yf)], LINE)
    via(cell, xf, yf, 2, 3)

    (xo, yo), (xb, yb) = out_pins["OUT"], sum_pins["FB"]
    via(cell, xo, yo, 2, 4)
    wire(cell, METAL4, [(xo, yo), (xo, OUT_TRACK), (RIGHT_OUT, OUT_TRACK), (RIGHT_OUT, yb), (xb, yb)], LINE)
    via(cell, xb, yb, 2, 4)
    pin(cell, "OUT", RIGHT_OUT - 0.2, 50.0, RIGHT_OUT + 0.2, 50.4, metal=4)

    xi, yi = sum_pins["IN"]
    pin(cell, "IN", xi - 1.0, yi - 0.2, xi + 0.2, yi + 0.2, metal=2)

    # ---------------------------------------------------------------
    # Supplies
    # ---------------------------------------------------------------
    out_vss, cmx_vss = out_pins["VSS"][1], cmx_pins["VSS"][1]
    out_vdd = out_pins["VDD"][1]
    # The output stage's rails meet the extractor's on Metal1
    out_right = OUT_AT[0] + output.bounding_box()[1][0] - 0.5
    out_vdd_end = OUT_AT[0] + importlib.import_module("out").VDD_END - 0.5
    cmx_left = importlib.import_module("cmx").STACK_X
    wire(cell, METAL1, [(out_right, out_vss), (cmx_left, cmx_vss)], 0.4)
    wire(cell, METAL1, [(out_vdd_end, out_vdd), (cmx_left, out_vdd)], 0.4)

    # The detector joins its own VSS rails on Metal2 at its left edge
    x_vss, x_vdd = det_at[0] + 0.6, det_at[0] + 3.5
    det_rails = sorted({round(item.origin[1] + det_at[1], 3) for item in detector.labels
                        if item.text == "VSS"})
    det_vdd = det_pins["VDD"][1]
    rails = [total_top_vss(total)] + det_rails + [out_vss]
    wire(cell, METAL3, [(x_vss, rails[0]), (x_vss, rails[-1])], 0.4)
    for y in rails:
        via(cell, x_vss, y, 2 if y in det_rails else 1, 3)
    wire(cell, METAL3, [(x_vdd, det_vdd), (x_vdd, out_vdd)], 0.4)
    for y in (det_vdd, out_vdd):
        via(cell, x_vdd, y, 1, 3)
    pin(cell, "VSS", x_vss - 0.2, SUPPLY_PIN_Y, x_vss + 0.2, SUPPLY_PIN_Y + 0.4, metal=3)
    pin(cell, "VDD", x_vdd - 0.2, SUPPLY_PIN_Y, x_vdd + 0.2, SUPPLY_PIN_Y + 0.4, metal=3)
    return cell


def total_top_vss(total):
    return max(item.origin[1] for item in total.labels if item.text == "VSS")


def write(cell, folder):
    library = gdstk.Library("kombuf", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path = folder / f"{cell.name}.gds"
    library.write_gds(str(path))
    return path


def main():
    parser = argparse.ArgumentParser(description="Draw the kombuf core")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("cells", nargs="*", default=[*LEAVES, "kombuf"])
    args = parser.parse_args()
    unknown = sorted(set(args.cells) - {*LEAVES, "kombuf"})
    if unknown:
        parser.error(f"no such cell: {', '.join(unknown)}")

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("kombuf", unit=1e-6, precision=1e-9)
    leaves = {}
    for name in LEAVES:
        leaves[name] = importlib.import_module(LEAVES[name]).draw(library)
    leaves["kombuf"] = core(leaves)
    for name in args.cells:
        print(f"wrote {write(leaves[name], folder)}")


if __name__ == "__main__":
    main()
