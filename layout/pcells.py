# Kit device cells from the SG13_dev PCells
#
# Run as: klayout -zz -r layout/pcells.py -rd devices=LIST.json -rd out=CELLS.gds
# with KLAYOUT_PATH set to the kit's libs.tech/klayout. LIST.json maps a cell name to
# [pcell, {parameter: value}], with sizes as strings such as "2u".
import json
import sys

import pya

devices = json.loads(open(devices).read())  # noqa: F821 (set by -rd)
layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    sys.exit("pcells: the SG13_dev library is not loaded; set KLAYOUT_PATH to the kit's libs.tech/klayout")

# draw each device and copy it out of the library as a plain cell
for name, (pcell, params) in devices.items():
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        sys.exit(f"pcells: no PCell {pcell} for {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    print(f"pcells: {name} = {pcell} {params} {cell.bbox()}")

# keep only the named cells and what they hold
keep = {layout.cell(name).cell_index() for name in devices}
for cell in list(layout.each_cell()):
    if cell.cell_index() not in keep and cell.is_top():
        layout.delete_cell_rec(cell.cell_index())
layout.write(out)  # noqa: F821 (set by -rd)
