# run by klayout -zz with KLAYOUT_PATH at the kit's klayout folder, so that SG13_dev is loaded
import pya

side = globals().get("side", "28.815u")
output = globals().get("output", "build/gds/cmim_unit.gds")

layout = pya.Layout()
layout.dbu = 0.001
pcell = layout.create_cell("cmim", "SG13_dev", {"w": side, "l": side})
if pcell is None:
    raise SystemExit("the SG13_dev library has no cmim; set KLAYOUT_PATH to the kit's klayout folder")

# keep the drawn shapes only, under a fixed name
unit = layout.create_cell("cmim_unit")
unit.copy_tree(pcell)
layout.delete_cell(pcell.cell_index())
layout.write(output)
