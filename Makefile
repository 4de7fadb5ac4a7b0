CONFIG  ?= signoff/erdilb.toml
CORNER  ?= tt
PYTHON  ?= python3

include rtl/rtl.mk
include model/model.mk
include flow/flow.mk

.PHONY: all sim bench test check crossings plots clean

all: rtl model flow

# whole circuit at typical, with the counter in Icarus
sim: rtl model flow gds
	signoff sim $(CONFIG) chain --corner tt

# one bench at one corner: make bench BENCH=sweep CORNER=ss_hot
bench: rtl model flow gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# short benches at the crossing corners, outside CI; doc/crossings.rst records the table, failures too
crossings: rtl model gds
	signoff run crossings/erdilb_crossings.toml; status=$$?; \
	$(PYTHON) -m measure.crossings build/signoff/erdilb_crossings/spec/table.md $$status doc/crossings.rst && exit $$status

test: rtl model gds
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration in signoff/, the drawn core first
check: test gds flow
	signoff run signoff/core.toml
	signoff run signoff/erdilb.toml

# datasheet plots and doc/results.rst from one signoff run: make plots RUN_NAME="CI run of 1234abc"
RUN ?= build/signoff/erdilb
plots:
	$(PYTHON) doc/plots.py $(RUN) --run "$(RUN_NAME)" --out doc

# DRAWN CORE
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
# another folder keeps a trial layout away from the GDS that other runs read
CORE_DIR ?= build/gds

.PHONY: gds core-png straps antenna

gds: $(CORE_DIR)/core.gds

$(CORE_DIR)/core.gds $(CORE_DIR)/core_straps.json &: layout/core.py cells/vco.sp cells/buffer.sp
	$(KLAYOUT_PYTHON) layout/core.py $(CORE_DIR)/core.gds

core-png: $(CORE_DIR)/core.gds
	$(KLAYOUT_PYTHON) layout/png.py $(CORE_DIR)/core.gds doc/core_layout.png

straps: $(CORE_DIR)/core_straps.json
	python3 -m measure.straps $(CORE_DIR)/core_straps.json > build/core_straps.rst
	mv build/core_straps.rst doc/core_straps.rst

# the kit's antenna deck, which signoff leaves out; a missing report fails
antenna: $(CORE_DIR)/core.gds
	rm -rf $(CORE_DIR)/antenna
	python3 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=$(CORE_DIR)/core.gds \
		--topcell=core --run_dir=$(CORE_DIR)/antenna --mp=1 --antenna_only
	@report=$$(ls $(CORE_DIR)/antenna/*.lyrdb 2>/dev/null | head -1); \
	if [ -z "$$report" ]; then echo "antenna: no report"; exit 1; fi; \
	count=$$(grep -c "<item>" "$$report"); \
	echo "antenna: $$count items in $$report"; \
	[ "$$count" -eq 0 ]

clean: rtl-clean model-clean flow-clean
	rm -rf build
