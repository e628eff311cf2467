# klayout -zz -r layout/pcell.py -rd device=rppd -rd name=CELL -rd params="w=0.5u l=40u b=0" -rd angle=90 -rd out=FILE.gds
# with KLAYOUT_PATH at the kit's klayout folder, so that the SG13_dev library is loaded

import pya

values = {}
for item in params.split():
    key, value = item.split("=", 1)
    values[key] = int(value) if value.lstrip("-").isdigit() else value

layout = pya.Layout()
layout.dbu = 0.001
cell = layout.create_cell(device, "SG13_dev", values)
if cell is None:
    raise RuntimeError(f"SG13_dev has no device {device}")
top = layout.create_cell(name)
top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(int(angle) // 90, False, 0, 0)))
top.flatten(True)
top.write(out)
