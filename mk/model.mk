# Behavioural model: OpenVAF build

OPENVAF ?= openvaf
MODEL_OSDI := $(BUILD)/model/zandla_model.osdi

.PHONY: model iip3-record

all: model

model: $(MODEL_OSDI)

# OpenVAF compiles for the build machine's own CPU unless told otherwise
$(MODEL_OSDI): model/zandla_model.va
	mkdir -p $(dir $@)
	$(OPENVAF) --target_cpu generic $< -o $@

# Two tones through the transistor netlist at typical, outside CI (about 18 CPU minutes of one core)
IIP3_RECORD := $(BUILD)/model/iip3_record.txt

iip3-record: all
	rm -f $(IIP3_RECORD)
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim model/iip3_record.toml iip3_record \
	    --corner tt --samples 0 --out $(BUILD)/iip3_record
	test -s $(IIP3_RECORD)
	cat $(IIP3_RECORD)
