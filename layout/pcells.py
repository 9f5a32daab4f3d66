# Kit device cells for the combiner, run as: klayout -zz -r layout/pcells.py -rd spec=DEVICES.json -rd out=DEVICES.gds
# Each entry becomes one flat cell named by its key, so the gdstk step needs no kit library.
import json

import pya

with open(spec) as handle:  # noqa: F821 (set by -rd)
    devices = json.load(handle)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

for key, entry in devices.items():
    device = layout.create_cell(entry["pcell"], "SG13_dev", entry["params"])
    if device is None:
        raise SystemExit(f"the kit has no PCell {entry['pcell']}")
    cell = layout.create_cell(key)
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    cell.flatten(True)

keep = {layout.cell(key).cell_index() for key in devices}
for index in [cell.cell_index() for cell in layout.each_cell()]:
    if index not in keep:
        layout.delete_cell(index)
layout.write(out)  # noqa: F821 (set by -rd)
