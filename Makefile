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

test: rtl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

check: test
	signoff run $(CONFIG)

clean: rtl-clean
	rm -rf build
