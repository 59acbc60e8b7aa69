import json
import os
import sys

root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [root, root + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

requests, folder = json.load(open(sys.argv[1])), sys.argv[2]
os.makedirs(folder, exist_ok=True)

# one layout a device
# The PCell texts (device names, sub!, well) are dropped, because Magic would take them as net labels.
for request in requests:
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(request["name"])
    pcell = layout.create_cell(request["pcell"], "SG13_dev", request["params"])
    if pcell is None:
        sys.exit(f"SG13_dev has no PCell {request['pcell']}")
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    top.flatten(True)
    for index in layout.layer_indexes():
        texts = [shape for shape in top.shapes(index).each() if shape.is_text()]
        for shape in texts:
            top.shapes(index).erase(shape)
    if top.bbox().empty():
        sys.exit(f"{request['name']}: the PCell drew nothing")
    layout.write(os.path.join(folder, request["name"] + ".gds"))
