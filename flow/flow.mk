# OPENROAD FLOW OF THE TEST LOGIC
# Paths are made from this file's place so that the fragment can be included
# from the top Makefile or run alone with make -f flow/flow.mk.
FLOW_ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
FLOW_BUILD   := $(FLOW_ROOT)/build/flow
FLOW_FINAL   := $(FLOW_BUILD)/results/ihp-sg13g2/counter/base/6_final.odb
FLOW_SOURCES := $(FLOW_ROOT)/rtl/counter.sv $(addprefix $(FLOW_ROOT)/flow/, \
	config.mk counter.sdc make_tracks.tcl fastroute.tcl run.py)
PYTHON       ?= python3

.PHONY: flow flow-clean

flow: $(FLOW_FINAL)

$(FLOW_FINAL): $(FLOW_SOURCES)
	cd $(FLOW_ROOT) && $(PYTHON) -m flow.run flow

flow-clean:
	rm -rf $(FLOW_BUILD)
