# Kit PCell to GDS
import json
import os
import sys

klayout = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(klayout, "python"), os.path.join(klayout, "python", "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# draw one device and rename it
kind, params, name, path = sys.argv[1], json.loads(sys.argv[2]), sys.argv[3], sys.argv[4]
layout = pya.Layout()
layout.technology_name = "sg13g2"
variant = layout.create_cell(kind, "SG13_dev", params)
if variant is None:
    sys.exit(f"pcell: SG13_dev has no {kind}")
device = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
layout.delete_cell(variant.cell_index())
device.name = name
layout.write(path)
print(f"pcell: {name} from {kind} {params}")
