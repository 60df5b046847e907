# The sized spirals of draw_cases.py, in um

set l1_w 4
set l1_s 2.1
set l1_d 40
set l1_nr 1

set l2_w 4
set l2_s 2.1
set l2_d 40
set l2_nr 2
