# One IHP SG13_dev PCell, flattened into a GDS of its own (klayout -zz -rd device= -rd params= -rd name= -rd out=)
import json

import pya

layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell(device, "SG13_dev", json.loads(params))
if variant is None:
    raise RuntimeError(f"SG13_dev has no PCell {device}")
top = layout.create_cell(name)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
