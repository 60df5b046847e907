# Our own layout check on the leaf cells that hold an npn13G2 or a spiral

.PHONY: check-layout

LAYOUT_CHECK_GDS = $(addprefix build/gds/,$(addsuffix .gds,hbt_pair spiral_l1 spiral_l2 spiral_l3 spiral_l4))

check-layout: $(LAYOUT_CHECK_GDS) sized/lna.tcl designs/lna.tcl
	@test -n "$(PYTHON_EXE)" || { echo "check-layout: PYTHON_EXE is not set"; exit 1; }
	$(PYTHON_EXE) rules/layout_check.py --sized sized/lna.tcl --design designs/lna.tcl $(LAYOUT_CHECK_GDS)
