import json

import pya

with open(jobs) as handle:
    devices = json.load(handle)

for job in devices:
    device = job["device"]
    values = dict(item.split("=", 1) for item in job["params"].split(","))

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(device, "SG13_dev", values)
    if variant is None:
        raise SystemExit(f"pcell: no {device} in SG13_dev")

    # Copy the variant into a static cell so that the file holds plain geometry
    static = layout.create_cell(device)
    static.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    static.flatten(True)
    if static.bbox().empty():
        raise SystemExit(f"pcell: {device} drew nothing")

    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.add_cell(static.cell_index())
    layout.write(job["out"], options)
