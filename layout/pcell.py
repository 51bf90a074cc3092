import json

import pya

# kind, name, params (JSON) and out come from klayout -rd.
layout = pya.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell(kind, "SG13_dev", json.loads(params))
if device is None:
    raise SystemExit(f"SG13_dev has no PCell {kind}")
top = layout.create_cell(name)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(-1, True)

options = pya.SaveLayoutOptions()
options.write_context_info = False
options.select_cell(top.cell_index())
layout.write(out, options)
