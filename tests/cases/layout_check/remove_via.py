# Copies a two-turn spiral's GDS without the TopVia2 array at the inner end of its underpass:
# remove_via.py IN.gds OUT.gds
#
# layout/spiral.tcl lands the underpass on the outer turn level with the leads' edge of the octagon
# and meets the inner turn one pitch higher, so the inner end is the array that lies higher.
import sys

import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
index = layout.find_layer(133, 0)
if index is None:
    sys.exit(f"remove_via.py: no TopVia2 in {source}")

cuts = db.Region(top.shapes(index))
arrays = list(cuts.sized(1000).merged().each())
if len(arrays) != 2:
    sys.exit(f"remove_via.py: {len(arrays)} TopVia2 arrays in {source}, not two")
inner = max(arrays, key=lambda array: array.bbox().bottom)

kept = cuts.not_interacting(db.Region(inner))
top.shapes(index).clear()
top.shapes(index).insert(kept)
layout.write(target)
