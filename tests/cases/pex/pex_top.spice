* The top of tests/cases/pex/top_cell.py: L1 from A to B1, L3 from E1 to GND, and hbt_pair

.subckt pex_top A C2 VB2 GND
XS1 A B1 GND spiral_l1
XS3 E1 GND GND spiral_l3
XP C2 B1 E1 VB2 GND hbt_pair
.ends pex_top
