# ---------------------------------------------------------------
# pcell_klayout.py  KLayout side of the SG13_dev device generation
# ---------------------------------------------------------------
# Runs inside `klayout -zz -r`; $PCELL_JOBS names a JSON list of
# [name, pcell, params, gds] entries.

import json
import os

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcell_klayout.py: the SG13_dev library is not loaded; set KLAYOUT_PATH")

with open(os.environ["PCELL_JOBS"]) as handle:
    jobs = json.load(handle)

# Each device gets a layout of its own, so no PCell variant is shared
for name, pcell, params, gds in jobs:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"pcell_klayout.py: SG13_dev has no PCell {pcell}")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(gds)
    print(f"pcell {name}: {pcell} {params}")
