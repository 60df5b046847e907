# The four spirals of the LNA

.PHONY: klvs-spirals

SPIRAL_CELLS = spiral_l1 spiral_l2 spiral_l3 spiral_l4
SPIRAL_GDS = $(SPIRAL_CELLS:%=build/gds/%.gds)
LEAF_GDS += $(SPIRAL_GDS)

# Magic cannot write the IND pins and texts, so layout/spiral_marks.py adds them to its GDS.

$(SPIRAL_GDS): build/gds/%.gds: layout/%.tcl layout/spiral.tcl layout/spiral_marks.py sized/lna.tcl
	@test -n "$(PYTHON_EXE)" || { echo "$@: PYTHON_EXE is not set"; exit 1; }
	$(call magic_gds,$*)
	$(PYTHON_EXE) layout/spiral_marks.py $@

klvs-spirals: $(SPIRAL_GDS) $(SPIRAL_CELLS:%=netlist/%.klvs.spice)
	$(call kit_lvs,$(SPIRAL_CELLS))
