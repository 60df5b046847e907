# The LNA's MIM cells, output load and VB2 divider

.PHONY: klvs-passives

PASSIVE_CELLS = mim_c1 mim_cin mim_cout mim_decouple output_load vb2_bias
PASSIVE_GDS = $(PASSIVE_CELLS:%=build/gds/%.gds)
LEAF_GDS += $(PASSIVE_GDS)

# cells with an rppd, which Magic writes without EXTBlock
PASSIVE_RPPD_CELLS = output_load vb2_bias

$(PASSIVE_GDS): build/gds/%.gds: layout/%.tcl layout/passive_common.tcl layout/drawing.tcl layout/extblock.py layout/passives.mk \
    sized/lna.tcl
	$(call magic_gds,$*)
	$(if $(filter $*,$(PASSIVE_RPPD_CELLS)),klayout -zz -rd gds=$@ -r layout/extblock.py)

klvs-passives: $(PASSIVE_GDS) $(PASSIVE_CELLS:%=netlist/%.klvs.spice)
	$(call kit_lvs,$(PASSIVE_CELLS))
