# Finish a Magic GDS for the IHP deck
import sys

import klayout.db as db

POLY, POLYRES, SALBLOCK, EXTBLOCK = (5, 0), (128, 0), (28, 0), (111, 0)
SPARE = 0.2

source = sys.argv[1]
target = sys.argv[2] if len(sys.argv) > 2 else source

layout = db.Layout()
layout.read(source)
top = layout.top_cell()


def shapes(layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


# cover each rppd with EXTBlock
# Magic writes rppd (and rhigh) without it, and 0.1 um of spare fails Rppd.d.
bodies = shapes(POLYRES).interacting(shapes(SALBLOCK))
poly = (shapes(POLY) + bodies).merged().interacting(bodies)
block = poly.sized(round(SPARE / layout.dbu))
top.shapes(layout.layer(*EXTBLOCK)).insert(block)

# write the result
layout.write(target)
print(f"finish_gds: {poly.count()} poly resistors covered with EXTBlock in {target}")
