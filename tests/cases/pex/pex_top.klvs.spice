* The top of tests/cases/pex/top_cell.py for the kit's KLayout LVS, which the tests put after
* netlist/hbt_pair.klvs.spice, netlist/spiral_l1.klvs.spice and netlist/spiral_l3.klvs.spice

.subckt pex_top A C2 VB2 GND
XS1 A B1 GND spiral_l1
XS3 E1 GND GND spiral_l3
XP C2 B1 E1 VB2 GND hbt_pair
.ends pex_top
