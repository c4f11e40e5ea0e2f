# npn13G2 unit cell
import os
import sys

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, kit)
sys.path.insert(0, os.path.join(kit, "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

nx, out = int(sys.argv[1]), sys.argv[2]
name = f"npn13G2_nx{nx}"

# draw the kit's PCell
layout = db.Layout()
layout.dbu = 0.001
pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
top = layout.create_cell(name)
top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
top.flatten(True)
layout.cleanup()

# strip texts and pins
# Keep the TEXT labels npn13G2 and E and the emitter's Metal2 pin, by which
# the kit's DRC deck knows the device; Magic reads neither as a net name.
kept = {"npn13G2", "E"}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    shapes = top.shapes(index)
    if (info.layer, info.datatype) == (8, 2):
        shapes.clear()
    texts = [shape for shape in shapes.each() if shape.is_text()]
    for shape in texts:
        if (info.layer, info.datatype) != (63, 0) or shape.text_string not in kept:
            shapes.erase(shape)

# write the cell
os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
top.write(out)
print(f"npn_unit: wrote {name} to {out}, bbox {top.dbbox()}")
