import json

import klayout.db as db

# spec and out come from the command line: klayout -zz -r scripts/core_pcells.py -rd spec=DEVICES.json -rd out=DEVICES.gds
layout = db.Layout()
layout.technology_name = "sg13g2"
with open(spec) as file:  # noqa: F821
    devices = json.load(file)

# ONE STATIC CELL PER DEVICE
for name, (pcell, params) in devices.items():
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"the kit has no PCell {pcell}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = name
    layout.delete_cell(variant.cell_index())

options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)  # noqa: F821
