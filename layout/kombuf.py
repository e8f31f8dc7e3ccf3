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

ROOT = Path(__file__).resolve().parent.parent
LEAVES = {"kombuf_sum": "sum", "kombuf_det": "det", "kombuf_cmx": "cmx", "kombuf_out": "out"}


def write(cell, folder):
    library = gdstk.Library("kombuf", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path = folder / f"{cell.name}.gds"
    library.write_gds(str(path))
    return path


def main():
    parser = argparse.ArgumentParser(description="Draw the kombuf core")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("cells", nargs="*", default=list(LEAVES), choices=list(LEAVES))
    args = parser.parse_args()

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("kombuf", unit=1e-6, precision=1e-9)
    for name in args.cells:
        cell = importlib.import_module(LEAVES[name]).draw(library)
        print(f"wrote {write(cell, folder)}")


if __name__ == "__main__":
    main()
