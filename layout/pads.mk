# Pad frame of the LNA

LEAF_GDS += build/gds/pads.gds

.PHONY: pads-nets

# Magic writes dfpad over the passivation opening only, so layout/pads_dfpad.py grows it back
# over the plate. The kit's LVS and signoff's lvs cannot judge a cell without devices, so
# pads-nets (layout/pads_nets.py) stands in for them.
build/gds/pads.gds: layout/pads.tcl layout/drawing.tcl layout/pads_dfpad.py designs/lna.tcl sized/lna.tcl
	$(call magic_gds,pads)
	$(PYTHON_EXE) layout/pads_dfpad.py $@ 2.1

pads-nets: build/gds/pads.gds layout/pads_nets.py
	$(PYTHON_EXE) layout/pads_nets.py build/gds/pads.gds pads RFIN RFOUT VCC VDD12 EN GND
