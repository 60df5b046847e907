# Writes the kit's npn13G2 PCells at the sized emitter counts into one GDS.
# Run with klayout -zz, KLAYOUT_PATH pointing at the kit, and -rd nx="8 6" -rd out=FILE.
import pya

counts = [int(n) for n in nx.split()]
layout = pya.Layout()
layout.technology_name = "sg13g2"

for count in sorted(set(counts)):
    pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count, "le": "0.9u", "we": "0.07u"})
    if pcell is None:
        raise SystemExit("pcells.py: the kit's SG13_dev library has no npn13G2")
    device = layout.create_cell(f"npn13G2_nx{count}")
    device.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    device.flatten(True)

for cell in list(layout.each_cell()):
    if not cell.name.startswith("npn13G2_nx"):
        layout.delete_cell(cell.cell_index())

layout.write(out)
