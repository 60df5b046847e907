* A two-turn and a one-turn spiral, with the geometries of L1 and L4

.subckt spirals LA1 LB1 LA2 LB2 GND
XL1 LA1 LB1 GND inductor2 w=8.5u s=2.1u d=47.835u nr_r=2 feed=6u
XL2 LA2 LB2 GND inductor2 w=10u s=2.1u d=110.95u nr_r=1 feed=6u
.ends spirals
