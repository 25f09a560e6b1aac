# TERM_CAL logic: d_cosim library, lint and the logic bench

BUILD ?= build
NGSPICE ?= ngspice
VERILATOR ?= verilator
PYTHON ?= python3

TERM_CAL_RTL := rtl/term_cal.sv
TERM_CAL_COSIM_RTL := rtl/term_cal_cosim.sv $(TERM_CAL_RTL)

# ngspice shim sources for Verilator, next to the vlnggen script
NGSPICE_SHIM := $(abspath $(dir $(shell command -v $(NGSPICE)))/../share/ngspice/scripts/src)
COSIM_DIR := $(BUILD)/verilator
COSIM_OBJ := $(COSIM_DIR)/term_cal_cosim_obj
COSIM_LIB := $(COSIM_DIR)/term_cal_cosim.so
LOGIC_DIR := $(BUILD)/logic

.PHONY: cosim-lib cosim-test logic-lint logic-bench

cosim-lib: $(COSIM_LIB)

# We repeat the steps of ngspice's vlnggen script here because vlnggen only names its
# output after a .v source (a .sv source gives a hidden ".so") and cannot report a failed build.
$(COSIM_LIB): $(TERM_CAL_COSIM_RTL) $(NGSPICE_SHIM)/verilator_shim.cpp $(NGSPICE_SHIM)/verilator_main.cpp
	rm -rf $(COSIM_OBJ) $@
	mkdir -p $(COSIM_OBJ)
	$(VERILATOR) --Mdir $(COSIM_OBJ) --prefix Vlng --cc --top-module term_cal_cosim $(TERM_CAL_COSIM_RTL)
	sed -n 's/.*VL_IN\([0-9]*\)(&\(.*\));.*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inputs.h
	sed -n 's/.*VL_OUT\([0-9]*\)(&\(.*\));.*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/outputs.h
	sed -n 's/.*VL_INOUT\([0-9]*\)(&\(.*\));.*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inouts.h
	test -s $(COSIM_OBJ)/inputs.h && test -s $(COSIM_OBJ)/outputs.h
	$(VERILATOR) --Mdir $(COSIM_OBJ) --prefix Vlng --cc --build --exe -j 2 \
	    --CFLAGS -fpic --CFLAGS -I$(NGSPICE_SHIM) --top-module term_cal_cosim \
	    $(NGSPICE_SHIM)/verilator_main.cpp $(NGSPICE_SHIM)/verilator_shim.cpp $(TERM_CAL_COSIM_RTL)
	$(CXX) -shared $(COSIM_OBJ)/verilator_shim.o $(COSIM_OBJ)/verilated.o $(COSIM_OBJ)/verilated_threads.o \
	    $(COSIM_OBJ)/Vlng__ALL.a -pthread -lpthread -o $@

cosim-test: $(COSIM_LIB)
	$(PYTHON) -m pytest -q tests/test_cosim.py

logic-lint:
	$(VERILATOR) --lint-only -Wall $(TERM_CAL_RTL)
	$(VERILATOR) --lint-only -Wall --top-module term_cal_cosim $(TERM_CAL_COSIM_RTL)

# The cocotb bench and the reset test, as signoff runs them, with the venv's cocotb
logic-bench: venv logic-lint
	mkdir -p $(LOGIC_DIR)
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) benches/logic.py > $(LOGIC_DIR)/figures.txt; \
	    status=$$?; cat $(LOGIC_DIR)/figures.txt; exit $$status
	grep -q '^failures = 0$$' $(LOGIC_DIR)/figures.txt
