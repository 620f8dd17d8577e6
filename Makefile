PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GMID := $(addprefix build/gmid/,nfet_01v8.csv nfet_01v8_lvt.csv pfet_01v8.csv pfet_01v8_lvt.csv)
export PYTHONPATH := $(CURDIR)/python

.PHONY: all deps gmid layout layout-png model records datasheet plots signoff blocks test pytest pending clean

all: deps gmid layout model signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

gmid: $(GMID)

$(GMID) &: python/emevga/gmid.py
	$(PYTHON) -m emevga.gmid --out build/gmid

# one gdstk script a block (core.py draws core and cmfb), sharing layout/draw.py; the GDS is never committed
LAYOUTS := $(patsubst layout/%.py,build/layout/%.gds,$(filter-out layout/draw.py layout/png.py,$(wildcard layout/*.py)))
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.py layout/draw.py
	$(PYTHON) layout/$*.py build/layout

# the Verilog-A model, compiled for ngspice (loaded through signoff/emevga.toml's [spice] osdi)
model: build/model/emevga.osdi

build/model/emevga.osdi: model/emevga.va
	@mkdir -p build/model
	openvaf $< -o $@

# records too long for the sign-off, on the model with the last sign-off run's parameters;
# doc/records.md is generated and committed, failures included
records: build/model/emevga.osdi
	$(PYTHON) -m emevga.records --run build/signoff/emevga --out doc/records.md

# the datasheet's plots and tables from the last sign-off run and the records (generated, committed)
datasheet: records
	$(PYTHON) -m emevga.datasheet --run build/signoff/emevga --records build/records --doc doc

# doc/layout.png (every drawn block) is generated and committed
layout-png: $(LAYOUTS)
	klayout -zz -r layout/png.py

# doc/gmid.png is generated and committed
plots: $(GMID)
	$(PYTHON) -m emevga.gmid --out build/gmid --plot doc/gmid.png

# each configuration's verdict is its last line; only SIGNOFF PASS is signed off
signoff: gmid layout model
	@status=0; for config in $(CONFIGS); do \
	  signoff run -j $(JOBS) $$config || status=1; \
	done; exit $$status

# the blocks' own benches; no row judges them
blocks: gmid
	signoff sim -j $(JOBS) --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot bench/blocks/blocks.toml \
	  $$(sed -n 's/^name = "\(.*\)"/\1/p' bench/blocks/blocks.toml | grep -v '^blocks$$')

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "---- signoff/pending: open items ----"; cat signoff/pending

# the drawn blocks' configurations run on one core each beside the macro's, which takes the rest; their logs
# follow the macro's, each ending in its verdict
BLOCK_CONFIGS := $(filter-out signoff/emevga.toml,$(CONFIGS))

test: deps gmid layout model pytest
	@mkdir -p build/ci; status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run -j 1 $$config > build/ci/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	signoff run -j $(JOBS) signoff/emevga.toml || status=1; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; cat build/ci/$${entry##*:}.log; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
