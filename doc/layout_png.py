#!/usr/bin/env python3
# ---------------------------------------------------------------
# layout_png.py  Picture of the drawn kombuf core
# ---------------------------------------------------------------
# Runs under a Python that has the klayout module ($PYTHON_EXE).

import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of the kombuf core")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "kombuf.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "layout.png"))
    parser.add_argument("--hide", default="126,36,129,125",
                        help="layer numbers left out, so that the MIM does not cover the core")
    args = parser.parse_args()

    if not Path(args.gds).exists():
        raise SystemExit(f"layout_png.py: no layout at {args.gds}; run make layout")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYERS))
    hidden = {int(number) for number in args.hide.split(",") if number}
    for layer in view.each_layer():
        if layer.source_layer in hidden:
            layer.visible = False
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.out, 700, 700)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
