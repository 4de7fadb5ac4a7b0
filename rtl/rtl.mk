# COMPILED RTL FOR D_COSIM
# Paths are made from this file's place so that the fragment can be included
# from the top Makefile or run alone with make -f rtl/rtl.mk. ngspice lowercases
# sim_args, so the build path must stay lowercase.
RTL_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
RTL_BUILD := $(RTL_ROOT)/build/rtl
IVERILOG  ?= iverilog

.PHONY: rtl rtl-clean

rtl: $(RTL_BUILD)/counter.vvp

$(RTL_BUILD)/counter.vvp: $(RTL_ROOT)/rtl/counter.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s counter -o $@ $<

rtl-clean:
	rm -rf $(RTL_BUILD)
