# TERM_CAL through the stock OpenROAD flow

FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(BUILD)/flow/term_cal
FLOW_GDS := $(FLOW_WORK)/results/ihp-sg13g2/term_cal/base/6_final.gds

.PHONY: flow flow-reports flow-picture

# A clean run every time, with its slack and violations printed as the sign-off bench prints them
flow:
	python3 flow/run.py

flow-reports:
	python3 flow/run.py --reports-only

flow-picture:
	test -s $(FLOW_GDS)
	klayout -zz -r flow/picture.py -rd gds=$(FLOW_GDS) \
	    -rd lyp=$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp -rd png=doc/term_cal_flow.png
