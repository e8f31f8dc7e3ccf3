#!/usr/bin/env python3
# ---------------------------------------------------------------
# coupling.py  Core area and coupling into SP and SN
# ---------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SWING = ("dp", "dpb", "dn", "dnb")
FIRST_STAGE = (("p1", "xdet_p1"), ("n1", "xdet_n1"))
STEADY = ("cmc", "vss", "vdd")


def capacitances(path):
    """Total capacitance between each pair of nets, in fF, from Magic's Cw lines."""
    pairs = defaultdict(float)
    pattern = re.compile(r"^Cw\S*\s+(\S+)\s+(\S+)\s+(\S+)")
    found = False
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line)
        if not match:
            continue
        found = True
        first, second, value = match.group(1).lower(), match.group(2).lower(), float(match.group(3))
        pairs[frozenset((first, second))] += value * 1e15
    if not found:
        raise SystemExit(f"coupling.py: no capacitance in {path}")
    return pairs


def table(pairs, area_um2):
    def between(a, b):
        return pairs.get(frozenset((a, b)), 0.0)

    rows = [("core area", f"{area_um2:.0f} um2", "")]
    for net in SWING:
        rows.append((f"{net.upper()} to SP, SN", f"{between(net, 'sp'):.3f} fF", f"{between(net, 'sn'):.3f} fF"))
    for label, net in FIRST_STAGE:
        rows.append((f"{label} to SP, SN", f"{between(net, 'sp'):.3f} fF", f"{between(net, 'sn'):.3f} fF"))
    for net in STEADY:
        rows.append((f"{net.upper()} to SP, SN", f"{between(net, 'sp'):.3f} fF", f"{between(net, 'sn'):.3f} fF"))
    (_, p1), (_, n1) = FIRST_STAGE
    rows.append(("CMC to p1, n1", f"{between('cmc', p1):.3f} fF", f"{between('cmc', n1):.3f} fF"))
    rows.append(("SP to SN", f"{between('sp', 'sn'):.3f} fF", ""))
    width = [max(len(row[k]) for row in rows) for k in range(3)]
    rule = "  ".join("=" * w for w in width)
    header = "  ".join(h.ljust(w) for h, w in zip(("Quantity", "SP side", "SN side"), width)).rstrip()
    lines = [rule, header, rule]
    lines += ["  ".join(cell.ljust(w) for cell, w in zip(row, width)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Print the core's coupling table from its extraction")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "kombuf.spice"))
    parser.add_argument("--report", default=str(ROOT / "build" / "signoff" / "kombuf_core" / "report.json"))
    args = parser.parse_args()

    import json
    try:
        figures = json.loads(Path(args.report).read_text())["figures"]
        area = figures["kombuf.area_um2"]
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"coupling.py: no core area in {args.report}: {error}")
    if not Path(args.netlist).exists():
        raise SystemExit(f"coupling.py: no extraction at {args.netlist}; run make pex")
    print(table(capacitances(args.netlist), area))


if __name__ == "__main__":
    sys.exit(main())
