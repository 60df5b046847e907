# Yucla and its IHP SG13G2 blocks

KIT := $(PDK_ROOT)/ihp-sg13g2
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout

NPN_COUNTS = $(shell echo 'source sized/lna.tcl; puts "$$q1_nx $$q2_nx"' | tclsh)

# Magic's GDS of a leaf cell from layout/CELL.tcl, as $(call magic_gds,CELL) in the cell's recipe
define magic_gds
@mkdir -p $(@D) build/logs
@rm -f $@
magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(1).tcl < /dev/null > build/logs/$(1).magic.log 2>&1 \
    || { tail -n 20 build/logs/$(1).magic.log; exit 1; }
@test -s $@ || { tail -n 20 build/logs/$(1).magic.log; echo "magic wrote no $@"; exit 1; }
endef

# The kit's KLayout LVS of each cell named, as $(call kit_lvs,CELLS). run_lvs.py exits 0 on a
# mismatch, so only the line in its log counts.
define kit_lvs
@test -n "$(PYTHON_EXE)" || { echo "$@: PYTHON_EXE is not set"; exit 1; }
@status=0; \
for cell in $(1); do \
    dir=build/klvs/$$cell; rm -rf $$dir; mkdir -p $$dir; \
    $(PYTHON_EXE) $(KIT)/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/gds/$$cell.gds \
        --netlist=netlist/$$cell.klvs.spice --topcell=$$cell --run_dir=$$dir --run_mode=deep \
        > $$dir/run_lvs.log 2>&1; \
    if grep -q "Congratulations! Netlists match" $$dir/run_lvs.log; then \
        echo "$@: $$cell matches"; \
    else \
        echo "$@: $$cell does not match, see $$dir/run_lvs.log"; status=1; \
    fi; \
done; \
exit $$status
endef

.PHONY: all test unit signoff datasheet characterise size agree klvs klvs-pair clean
.DELETE_ON_ERROR:

LEAVES = spiral_l1 spiral_l2 spiral_l3 spiral_l4 mim_c1 mim_cin mim_cout mim_decouple output_load pads vb2_bias
CORE = netlist/lna_core.spice netlist/lna_core.klvs.spice \
    $(foreach cell,hbt_pair $(LEAVES),netlist/$(cell).spice netlist/$(cell).klvs.spice) \
    sized/lna_core_tt.prediction sized/lna_core_slow_hot.prediction sized/lna_core_fast_cold.prediction

# The leaf cells' own rules, each adding its GDS to LEAF_GDS. The fragments come before the
# first rule here, so the default goal is named.
.DEFAULT_GOAL := all
LEAF_GDS =
BIAS_GDS =
include $(wildcard layout/*.mk rules/*.mk)

all: build/gds/hbt_pair.gds $(LEAF_GDS) $(BIAS_GDS) $(PEX_NETLISTS) build/doc/lna_smith.png $(CORE)

build/pcells/npn13G2.gds: layout/pcells.py sized/lna.tcl
	@mkdir -p $(@D)
	klayout -zz -rd nx="$(NPN_COUNTS)" -rd out=$@ -r layout/pcells.py

build/gds/hbt_pair.gds: layout/hbt_pair.tcl layout/drawing.tcl sized/lna.tcl build/pcells/npn13G2.gds
	$(call magic_gds,hbt_pair)

# the LNA core's two views, its cells' and Yucla's prediction of it, from the committed sized design
$(CORE) &: sized/lna.tcl designs/lna.tcl $(wildcard yucla/*.tcl)
	bin/yucla netlist sized/lna.tcl

agree: build/venv/.done $(CORE)
	bin/yucla agree
	@mkdir -p build/doc
	build/venv/bin/python doc/agree_plot.py build/doc/lna_agree.png \
	    build/agree/tt.points build/agree/slow_hot.points build/agree/fast_cold.points

# the kit's KLayout LVS on every leaf cell that has devices, judged on its log
klvs: klvs-pair klvs-spirals klvs-passives klvs-mirror

klvs-pair: build/gds/hbt_pair.gds netlist/hbt_pair.klvs.spice
	$(call kit_lvs,hbt_pair)

# sign-off first, so that the unit tests' count closes the output
test: all
	@status=0; \
	signoff run signoff/lna.toml || status=1; \
	signoff run signoff/bias.toml || status=1; \
	$(MAKE) --no-print-directory agree || status=1; \
	$(MAKE) --no-print-directory klvs || status=1; \
	$(MAKE) --no-print-directory check-layout || status=1; \
	$(MAKE) --no-print-directory pads-nets || status=1; \
	tclsh tests/run.tcl || status=1; \
	exit $$status

unit: all
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/lna.toml
	signoff run signoff/bias.toml

# the datasheets' figure tables, from the last signoff run of each block, which make does not repeat
DATASHEETS = bias

datasheet:
	for block in $(DATASHEETS); do \
	    tclsh doc/figures.tcl $$block doc/$${block}_figures.rst || exit 1; \
	done

# the committed transistor tables, from the kit's models at each corner
characterise:
	for corner in tt slow_hot fast_cold; do \
	    bin/yucla characterise -corner $$corner -out sized/npn13g2_$$corner.table || exit 1; \
	done

# the committed sized design and its report, from the design file and the tables
size:
	bin/yucla size designs/lna.tcl

# The Python environment. python3.12 is a pyenv shim here whose global version is 3.11, and the
# shim refuses to run until PYENV_VERSION names 3.12. Outside pyenv the variable does nothing.
build/venv/.done: requirements.txt
	rm -rf build/venv
	PYENV_VERSION=3.12 python3.12 -m venv build/venv
	build/venv/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

build/doc/lna_smith.png: build/venv/.done doc/smith_chart.py sized/lna.report
	@mkdir -p $(@D)
	build/venv/bin/python doc/smith_chart.py sized/lna.report $@

clean:
	rm -rf build
