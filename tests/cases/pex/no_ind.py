# Copy of a spiral cell without the IND box, its pins and texts and the inductor2 text, so that
# KLayout-PEX takes the spiral as wiring. Usage: python no_ind.py IN.gds OUT.gds
import sys
import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
removed = 0
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.layer == 27 or (info.layer, info.datatype) == (63, 0):
        for cell in layout.each_cell():
            removed += cell.shapes(index).size()
            cell.shapes(index).clear()
if removed == 0:
    sys.exit(f"{source}: no IND shapes to remove")
layout.write(target)
