import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python"))
sys.path.insert(0, os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)

devices = {
    "div2iq_load": ("pmosHV", {"w": "120u", "l": "0.4u", "ng": "24", "ws": "5u"}),
    "div2iq_remit": ("rppd", {"w": "4u", "l": "1.9u", "b": "0"}),
    "div2iq_rtail": ("rppd", {"w": "6u", "l": "2.5u", "b": "0"}),
}

layout = db.Layout()
layout.dbu = 0.001
for name, (pcell, params) in devices.items():
    variant = layout.create_cell(pcell, "SG13_dev", params)
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    cell.flatten(True)
    print(name, cell.dbbox())

layout.write(sys.argv[1])

# sizes the Magic script draws around
sizes = {"fw": devices["div2iq_load"][1]["ws"], "rtailLength": devices["div2iq_rtail"][1]["l"]}
with open(os.path.splitext(sys.argv[1])[0] + ".tcl", "w") as handle:
    for name, value in sizes.items():
        handle.write(f"set {name} {float(value.rstrip('u'))}\n")
