# Values of the LNA, set by hand to the plan's first point until yucla size writes this file.

# cascode pair
set q1_nx 8
set q2_nx 6

# VB2 decoupling cap_cmim against Q2, in um
set vb2_cap_w 16.0
set vb2_cap_l 16.0
