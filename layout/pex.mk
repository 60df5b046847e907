# Our own extraction with KLayout-PEX, for the cells that Magic cannot extract

# Each cell needs build/gds/CELL.gds, netlist/CELL.spice (its ports) and netlist/CELL.klvs.spice
# (the schematic of the kit's KLayout LVS). Magic shorts a spiral's LA to LB.
PEX_CELLS = spiral_l1 spiral_l2 spiral_l3 spiral_l4
PEX_NETLISTS = $(PEX_CELLS:%=build/pex/%.spice)

# the schematics that give each MOS call's ng, for every subcircuit that a cell may place
PEX_SCHEMATICS = $(filter-out %.klvs.spice,$(wildcard netlist/*.spice))

.PHONY: pex
pex: $(PEX_NETLISTS)

# KLayout-PEX runs on the flattened layout and on the schematic with each MOS in its fingers,
# both written by layout/pex_prepare.py into build/pex/CELL/input. It exits non-zero on every
# cell with a spiral, because its tech data has no mapping for the inductor and it stops before
# its own SPICE. Its LVS netlist, LVS database, LVS log and capacitance CSV are written by then,
# so the converter takes its exit status and log, and accepts a non-zero status only for that
# one error after the capacitance table. The folder is emptied first, so that the converter never
# reads the LVS log of an earlier run. The converter evaluates the spirals' capacitances from the
# model with ngspice.
build/pex/%.spice: build/gds/%.gds netlist/%.spice netlist/%.klvs.spice $(PEX_SCHEMATICS) sized/lna.tcl \
        layout/pex_prepare.py layout/pex_convert.py models/inductor2.lib build/venv/.done
	@rm -rf build/pex/$* $@
	@mkdir -p build/pex/$*/input build/logs
	build/venv/bin/python layout/pex_prepare.py $* $< netlist/$*.klvs.spice build/pex/$*/input $(PEX_SCHEMATICS)
	build/venv/bin/kpex extract --pdk ihp_sg13g2 --gds build/pex/$*/input/$*.gds --cell $* \
	    --schematic build/pex/$*/input/$*.spice --2.5D --blackbox true --out-dir build/pex/$* --threads 1 \
	    > build/logs/$*.kpex.log 2>&1; \
	build/venv/bin/python layout/pex_convert.py $* build/pex/$* $@ --schematic netlist/$*.spice \
	    --lvs-schematic build/pex/$*/input/$*.spice --sized sized/lna.tcl \
	    --kpex-log build/logs/$*.kpex.log --kpex-status $$?
