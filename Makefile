CONFIG  ?= signoff/erdilb.toml
CORNER  ?= tt
PYTHON  ?= python3

include rtl/rtl.mk

.PHONY: all sim bench test check crossings clean

all: rtl

# whole circuit at typical, with the counter in Icarus
sim: rtl
	signoff sim $(CONFIG) chain --corner tt

# one bench at one corner: make bench BENCH=sweep CORNER=ss_hot
bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# short benches at the crossing corners, outside CI; the report is recorded, failures too
crossings: rtl gds
	signoff run crossings/erdilb_crossings.toml

test: rtl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration in signoff/, the drawn core first
check: test gds
	signoff run signoff/core.toml
	signoff run signoff/erdilb.toml

# DRAWN CORE
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: gds core-png

gds: build/gds/core.gds

build/gds/core.gds: layout/core.py
	$(KLAYOUT_PYTHON) layout/core.py $@

core-png: build/gds/core.gds
	$(KLAYOUT_PYTHON) layout/png.py build/gds/core.gds doc/core_layout.png

clean: rtl-clean
	rm -rf build
