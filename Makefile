# zandla: netlists, co-simulation library, tests and sign-off

BUILD ?= build
XSCHEM ?= xschem
VENV := $(BUILD)/venv
PYTHON := $(abspath $(VENV))/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

LEAVES := da_cell term_gate term_drain bias dac6 cmp_sa cal_mux decap
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))

.PHONY: all netlists schematics venv test signoff clean

all: venv netlists cosim-lib

include mk/logic.mk

netlists: $(NETLISTS)

# The regular leaves are written by scripts; their schematics are committed
GENERATED := dac6 cmp_sa cal_mux
schematics:
	for cell in $(GENERATED); do python3 tools/xschem/$$cell.py cells/$$cell.sch || exit 1; done

# xschem runs started together can exit with no netlist unless undo is kept in memory
$(BUILD)/xschem/%.spice: cells/%.sch
	mkdir -p $(BUILD)/xschem $(BUILD)/xschem-home/.xschem
	HOME=$(abspath $(BUILD)/xschem-home) $(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) \
	    -o $(abspath $(BUILD)/xschem) --tcl 'set top_is_subckt 1; set undo_type memory' $<
	grep -q '^\.subckt $* ' $@

# measurement package and its tests
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test,plot]"
	touch $@

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic-test

# every configuration; the benches run the venv's python3
signoff: all
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    PATH=$(abspath $(VENV))/bin:$$PATH signoff run $$config || status=1; done; \
	cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
