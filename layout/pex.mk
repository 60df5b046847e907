# Our own extraction with KLayout-PEX, for the cells that Magic cannot extract

# Magic shorts a spiral's LA to LB
PEX_CELLS = spiral_l1 spiral_l2 spiral_l3 spiral_l4
PEX_NETLISTS = $(PEX_CELLS:%=build/pex/%.spice)

.PHONY: pex
pex: $(PEX_NETLISTS)

# kpex exits non-zero on every spiral, because its tech data has no mapping for the inductor and
# it stops before its own SPICE. Its LVS netlist, LVS log and capacitance CSV are written by then,
# so the converter takes its exit status and log, and accepts a non-zero status only for that one
# error after the capacitance table. The folder is emptied first, so that the converter never
# reads the LVS log of an earlier run. The converter evaluates the spirals' capacitances from the
# model with ngspice.
$(PEX_NETLISTS): build/pex/%.spice: build/gds/%.gds netlist/%.spice netlist/%.klvs.spice sized/lna.tcl \
        layout/pex_convert.py models/inductor2.lib build/venv/.done
	@rm -rf build/pex/$* $@
	@mkdir -p build/pex/$* build/logs
	build/venv/bin/kpex extract --pdk ihp_sg13g2 --gds $< --cell $* --schematic netlist/$*.klvs.spice \
	    --2.5D --blackbox true --out-dir build/pex/$* --threads 1 > build/logs/$*.kpex.log 2>&1; \
	build/venv/bin/python layout/pex_convert.py $* build/pex/$* $@ --schematic netlist/$*.spice --sized sized/lna.tcl \
	    --kpex-log build/logs/$*.kpex.log --kpex-status $$?
