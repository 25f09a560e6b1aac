# zandla: netlists, co-simulation library, tests and sign-off

BUILD ?= build
XSCHEM ?= xschem
VENV := $(BUILD)/venv
PYTHON := $(abspath $(VENV))/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

LEAVES := da_cell term_gate term_drain bias dac6 dac6n cmp_sa cal_mux decap
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))

.PHONY: all netlists schematics layout venv test signoff crossings clean

all: venv netlists cosim-lib layout

include mk/logic.mk mk/model.mk mk/flow.mk

netlists: $(NETLISTS)

# The regular leaves are written by scripts; their schematics are committed
GENERATED := dac6 dac6n cmp_sa cal_mux
schematics:
	for cell in $(GENERATED); do python3 tools/xschem/$$cell.py cells/$$cell.sch || exit 1; done

# xschem runs started together can exit with no netlist unless undo is kept in memory
$(BUILD)/xschem/%.spice: cells/%.sch
	mkdir -p $(BUILD)/xschem $(BUILD)/xschem-home/.xschem
	HOME=$(abspath $(BUILD)/xschem-home) $(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) \
	    -o $(abspath $(BUILD)/xschem) --tcl 'set top_is_subckt 1; set undo_type memory' $<
	grep -q '^\.subckt $* ' $@

# drawn leaves: each script writes CELL.mag and CELL.gds in the folder it runs in
DRAWN := da_cell term_gate term_drain
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst %,$(BUILD)/layout/%.gds,$(DRAWN))

layout: $(LAYOUTS)

# Magic writes no EXTBlock over rppd, which the kit's KLayout decks need
$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl layout/termination.tcl layout/pmos_termination.tcl layout/gds_markers.py
	mkdir -p $(BUILD)/layout
	rm -f $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 < /dev/null
	test -s $@
	klayout -b -r layout/gds_markers.py -rd gds=$@

# The gain cell with its wiring resistance, outside CI: the cell's input and the whole IP's S-parameters at tt
RC_DIR := $(BUILD)/rc_da_cell
.PHONY: rc-da-cell
rc-da-cell: all
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim layout/da_cell_core_rc.toml cell_gm --corner tt --samples 0 \
	    --out $(RC_DIR)/cell | tee $(RC_DIR).cell.txt
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim layout/da_cell_rc.toml bound_rc --corner tt --samples 0 \
	    --out $(RC_DIR)/bound | tee $(RC_DIR).bound.txt
	grep -q '^cell_gm tt: ' $(RC_DIR).cell.txt && grep -q '^bound_rc tt: ' $(RC_DIR).bound.txt

# measurement package and its tests
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test,plot]"
	touch $@

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic-bench

# every configuration; the benches run the venv's python3
signoff: all
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    PATH=$(abspath $(VENV))/bin:$$PATH signoff run $$config || status=1; done; \
	cat signoff/pending; exit $$status

# the crossings of supply, temperature and process beyond the corners, outside CI
crossings: all
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) tools/crossings.py

clean:
	rm -rf $(BUILD)
