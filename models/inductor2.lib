* inductor2: Yucla's pi model of an octagonal TopMetal2 spiral with a TopMetal1 underpass over a Metal1 shield

* feed is the length of each of the two leads inside the IND box. caps=0 leaves out CA, CB and CU,
* for an extracted netlist that writes them beside the call (layout/pex_convert.py), because signoff
* counts only the capacitors that it reads there as plain numbers.
.subckt inductor2 LA LB SUB w=2u s=2.1u d=15.48u nr_r=1 feed=0 caps=1

* Every expression is in braces, because ngspice 45 splits a bare ".param x = f(a) + b" at the
* spaces and fails.

* constants and the kit's layer stack
.param pi_value = {3.141592653589793}
.param mu0 = {4e-7*pi_value}
.param permittivity = {8.8541878128e-12*4.1}
.param tm2_thickness = {3.0e-6}
.param tm1_thickness = {2.0e-6}
.param tm2_resistivity = {0.011*tm2_thickness}
.param tm1_resistivity = {0.018*tm1_thickness}
.param tm2_height = {9.73e-6}
.param tm1_height = {4.93e-6}
.param underpass_gap = {2.8e-6}

* geometry
.param spread = {nr_r*w + (nr_r - 1)*s}
.param turns_length = {8*(sqrt(2) - 1)*(nr_r*(d + w) + nr_r*(nr_r - 1)*(w + s))}
.param tm2_length = {turns_length + 2*feed}
.param has_underpass = {min(nr_r - 1, 1)}
.param under_length = {has_underpass*nr_r*(w + s)}

* inductance of the turns and of the feed pair
.param l_spiral = {2.25*mu0*nr_r*nr_r*(d + spread)/(1 + 3.55*spread/(d + spread))}
.param feed_length = {max(feed, 1e-15)}
.param bar_perimeter = {w + tm2_thickness}
.param feed_pitch = {w + s}
.param feed_ratio = {feed_length/feed_pitch}
.param l_self = {mu0/(2*pi_value)*(feed_length*(ln(2*feed_length/bar_perimeter) + 0.5) + 0.2235*bar_perimeter)}
.param l_mutual = {mu0/(2*pi_value)*(feed_length*ln(feed_ratio + sqrt(1 + feed_ratio*feed_ratio)) - sqrt(feed_length*feed_length + feed_pitch*feed_pitch) + feed_pitch)}
.param l_total = {l_spiral + sgn(feed)*2*(l_self - l_mutual)}

* TopVia2 arrays at both ends of the underpass, 1.1 ohm a via
.param via_row = {max(1, floor((w - 1.9e-6)/1.96e-6 + 1e-6) + 1)}
.param r_vias = {has_underpass*2*1.1/(via_row*via_row)}

* DC resistance and the skin depth at the fit points
.param r_dc = {tm2_resistivity*tm2_length/(w*tm2_thickness) + tm1_resistivity*under_length/(w*tm1_thickness) + r_vias}
.param tm2_depth_low = {sqrt(tm2_resistivity/(pi_value*10e9*mu0))}
.param tm2_depth_high = {sqrt(tm2_resistivity/(pi_value*60e9*mu0))}
.param tm1_depth_low = {sqrt(tm1_resistivity/(pi_value*10e9*mu0))}
.param tm1_depth_high = {sqrt(tm1_resistivity/(pi_value*60e9*mu0))}
.param tm2_area_low = {w*tm2_thickness - max(w - 2*tm2_depth_low, 0)*max(tm2_thickness - 2*tm2_depth_low, 0)}
.param tm2_area_high = {w*tm2_thickness - max(w - 2*tm2_depth_high, 0)*max(tm2_thickness - 2*tm2_depth_high, 0)}
.param tm1_area_low = {w*tm1_thickness - max(w - 2*tm1_depth_low, 0)*max(tm1_thickness - 2*tm1_depth_low, 0)}
.param tm1_area_high = {w*tm1_thickness - max(w - 2*tm1_depth_high, 0)*max(tm1_thickness - 2*tm1_depth_high, 0)}
.param r_low = {tm2_resistivity*tm2_length/tm2_area_low + tm1_resistivity*under_length/tm1_area_low + r_vias}
.param r_high = {tm2_resistivity*tm2_length/tm2_area_high + tm1_resistivity*under_length/tm1_area_high + r_vias}

* ladder through the skin resistance at 10 and 60 GHz, with L at 30 GHz
.param omega_low = {2*pi_value*10e9}
.param omega_high = {2*pi_value*60e9}
.param omega_mid = {2*pi_value*30e9}
.param slope = {(1/(r_low - r_dc) - 1/(r_high - r_dc))/(1/(omega_low*omega_low) - 1/(omega_high*omega_high))}
.param intercept = {1/(r_low - r_dc) - slope/(omega_low*omega_low)}
.param r_shunt = {1/intercept}
.param l_shunt = {sqrt(r_shunt/slope)}
.param l_series = {l_total - l_shunt*r_shunt*r_shunt/(r_shunt*r_shunt + omega_mid*omega_mid*l_shunt*l_shunt)}

* Capacitance to the shield and across the underpass. cap_cpara comes from the kit's cornerCAP.lib,
* which every deck that uses this model must load.
* A line over a plane has C/l = eps (1.15 w/h + 2.80 (t/h)^0.222) (Sakurai and Tamaru, Simple
* formulas for two- and three-dimensional capacitances, 1983). An edge that faces the next turn or
* the other feed keeps s/(s + h) of its fringe, and the free edges of the turns add up to twice the
* mean turn length.
.param keep = {s/(s + tm2_height)}
.param edge_length = {2*turns_length*(1 + keep*(nr_r - 1))/nr_r + 2*feed*(1 + keep)}
.param tm2_edge = {1.40*pwr(tm2_thickness/tm2_height, 0.222)}
.param tm1_edge = {1.40*pwr(tm1_thickness/tm1_height, 0.222)}
.param trace_term = {1.15*w/tm2_height*tm2_length + tm2_edge*edge_length}
.param under_term = {(1.15*w/tm1_height + 2*tm1_edge)*under_length}
.param c_ox = {cap_cpara*permittivity*(trace_term + under_term)}
.param c_under = {cap_cpara*permittivity*(nr_r - 1)*w*w/underpass_gap}

R1 LA ladder {r_dc}
R2 ladder inner {r_shunt}
LX ladder inner {l_shunt}
LS inner LB {l_series}
CA LA SUB {caps*c_ox/2}
CB LB SUB {caps*c_ox/2}
CU LA LB {caps*c_under}

.ends inductor2
