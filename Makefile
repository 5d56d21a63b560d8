# bedside-balun build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export FLOW_HOME ?= /opt/orfs/flow

CELLS := lna_stage lna_load lna_balun bias_gen trim_comparator
NETLISTS := $(CELLS:%=build/netlists/%.spice)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DRAWN := $(CELLS)
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
MERGED := build/merged/lna_stage.spice build/merged/lna_balun.spice build/merged/bias_gen.spice build/merged/trim_comparator.spice
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MACRO_DIR := build/macro
MACRO := $(MACRO_DIR)/bedside_balun.gds $(MACRO_DIR)/bedside_balun.lef $(MACRO_DIR)/bedside_balun.spice
PYTHON_EXE ?= python3

.PHONY: all netlists layout extracted picture rtl flow macro views sim test pytest signoff crossings density mismatch records clean

all: netlists layout extracted rtl flow macro

netlists: $(NETLISTS)

# xschem wants its own folder under HOME, and one run at a time
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || (echo "no .subckt $* in $@"; rm -f $@; exit 1)

# each cell in its own folder, because Magic leaves its device cells beside the top
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/order.tcl layout/finish_gds.py
	@mkdir -p build/layout/$* $(@D)
	@rm -f build/layout/$*/$*.gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > magic.log 2>&1 \
		|| (tail -20 magic.log; exit 1)
	@# Magic exits 0 after an error in the script, such as a failed order check
	@test -s build/layout/$*/$*.gds || (grep -i "error" build/layout/$*/magic.log | tail -5; \
		echo "Magic wrote no build/layout/$*/$*.gds"; exit 1)
	$(PYTHON_EXE) layout/finish_gds.py build/layout/$*/$*.gds $@

# Magic's extraction of the cells with many fingers, their identical parallel fingers merged
extracted: $(MERGED)

build/merged/%.spice: build/gds/%.gds build/netlists/%.spice layout/merge_fingers.py layout/extract.toml
	@mkdir -p build/magic $(@D)
	signoff extract layout/extract.toml $* --out build/magic/log-$* --to build/magic > build/magic/$*.log 2>&1 \
		|| (tail -20 build/magic/$*.log; exit 1)
	python3 layout/merge_fingers.py build/magic/$*.spice $@

# the committed pictures of the drawn cells and the macro
picture: $(LAYOUTS) $(MACRO_DIR)/bedside_balun.gds
	klayout -zz -r layout/plot_layout.py -rd gds="$(LAYOUTS)" -rd out=layout/core.png
	klayout -zz -r layout/plot_layout.py -rd gds=$(MACRO_DIR)/bedside_balun.gds -rd out=layout/macro.png

rtl: build/rtl/trim_ctrl.vvp

build/rtl/trim_ctrl.vvp: rtl/trim_ctrl_cosim.sv rtl/trim_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# the controller's block, placed and routed once for the flow bench and the macro
flow: build/flow/figures.txt

build/flow/figures.txt: rtl/trim_ctrl.sv $(wildcard flow/*)
	@mkdir -p $(@D)
	bash flow/run.sh > $@.new
	mv $@.new $@

# the assembled macro, apart from the leaf layouts, so a fault copy that redraws a leaf cell leaves it alone
macro: $(MACRO)

$(MACRO_DIR)/bedside_balun.gds $(MACRO_DIR)/bedside_balun.lef &: layout/bedside_balun.tcl layout/draw.tcl layout/order.tcl \
		$(LAYOUTS) build/flow/figures.txt
	@mkdir -p $(MACRO_DIR)
	@rm -f $(MACRO_DIR)/bedside_balun.gds $(MACRO_DIR)/bedside_balun.lef
	cd $(MACRO_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > magic.log 2>&1 \
		|| (tail -20 magic.log; exit 1)
	@test -s $(MACRO_DIR)/bedside_balun.gds -a -s $(MACRO_DIR)/bedside_balun.lef || \
		(grep -i "error" $(MACRO_DIR)/magic.log | tail -5; echo "Magic wrote no macro GDS or LEF"; exit 1)

$(MACRO_DIR)/bedside_balun.spice: layout/macro_netlist.py $(NETLISTS) build/flow/figures.txt
	@mkdir -p $(MACRO_DIR)
	$(PYTHON_EXE) layout/macro_netlist.py $@

# the macro's GDS and LEF with the Touchstone views of the last signoff and records runs
views: macro
	bash layout/views.sh build/views

# the whole circuit at typical
sim: netlists layout extracted rtl
	signoff sim signoff/bedside_balun.toml chip --corner tt

pytest:
	python3 -m pytest -v tests

signoff: netlists layout extracted rtl flow macro
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: netlists layout extracted rtl flow macro pytest signoff

clean:
	rm -rf build

# the shortest benches at the crossings of the ranges, outside CI
crossings: netlists layout extracted rtl
	bash benches/crossings/run.sh

# the replica's density on the stage's resistance extraction, outside CI
density: netlists layout extracted rtl
	bash benches/density/run.sh

# 100 fixed-seed mismatch samples of the rf bench at slow, 1.08 V and -20 C, outside CI
mismatch: netlists layout extracted rtl
	bash benches/mismatch/run.sh

# the model at every code, frequency and corner, into doc/records
records: netlists layout extracted rtl
	python3 model/records.py
