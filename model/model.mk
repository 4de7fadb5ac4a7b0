# BEHAVIOURAL VCO AND BUFFER FOR NGSPICE
# Paths are made from this file's place, so that the fragment can be included from
# the top Makefile or run alone with make -f model/model.mk.
MODEL_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
MODEL_BUILD := $(MODEL_ROOT)/build/model
OPENVAF     ?= openvaf

.PHONY: model model-clean

model: $(MODEL_BUILD)/erdilb.osdi

$(MODEL_BUILD)/erdilb.osdi: $(MODEL_ROOT)/model/erdilb.va
	mkdir -p $(@D)
	$(OPENVAF) $< -o $@

model-clean:
	rm -rf $(MODEL_BUILD)
