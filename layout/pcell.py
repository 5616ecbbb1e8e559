# Kit device cell
# Run by klayout -zz with -rd device=... -rd params=w:1u,l:0.13u -rd name=... -rd out=...
import pya

settings = {}
for item in params.split(","):
    key, value = item.split(":")
    settings[key] = value

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(name)
device_cell = layout.create_cell(device, "SG13_dev", settings)
if device_cell is None:
    raise RuntimeError(f"SG13_dev has no PCell {device}")

# Flatten the library proxy, so the GDS holds plain shapes
top.insert(pya.CellInstArray(device_cell.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
