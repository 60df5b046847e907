# The LNA's bias cell, signed off with signoff/bias.toml rather than with the LNA's leaves

.PHONY: klvs-mirror

BIAS_GDS = build/gds/mirror.gds

build/gds/mirror.gds: layout/mirror.tcl layout/passive_common.tcl layout/drawing.tcl layout/extblock.py layout/mirror.mk
	$(call magic_gds,mirror)
	klayout -zz -rd gds=$@ -r layout/extblock.py

klvs-mirror: build/gds/mirror.gds netlist/mirror.klvs.spice
	$(call kit_lvs,mirror)

# the stress bench, written from the lv devices of the schematic
benches/bias_stress.spice: netlist/mirror.spice benches/bias_stress.tcl
	tclsh benches/bias_stress.tcl
