# The LNA's bias cell, signed off with signoff/bias.toml rather than with the LNA's leaves

.PHONY: klvs-mirror

BIAS_GDS = build/gds/mirror.gds

build/gds/mirror.gds: layout/mirror.tcl layout/passive_common.tcl layout/drawing.tcl layout/extblock.py layout/mirror.mk
	$(call magic_gds,mirror)
	klayout -zz -rd gds=$@ -r layout/extblock.py

klvs-mirror: build/gds/mirror.gds netlist/mirror.klvs.spice
	$(call kit_lvs,mirror)
