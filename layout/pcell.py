"""One SG13_dev PCell, flattened and written as a GDS cell: pcell.py NAME CELL W L NG OUT."""
import os
import sys

import pya

KIT = os.environ["KLAYOUT_PATH"]
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

name, cell_name, width, length, fingers, out = sys.argv[1:7]
layout = pya.Layout()
layout.dbu = 0.001
device = layout.create_cell(name, "SG13_dev", {"w": width, "l": length, "ng": int(fingers)})
if device is None:
    sys.exit(f"pcell: SG13_dev has no {name}")
top = layout.create_cell(cell_name)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
options = pya.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(out, options)
