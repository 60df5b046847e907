# The clearance that draw_cases.py draws its spiral cases against, in um

set spiral_clearance_um 10
