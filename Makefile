SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout layout-png main test unit pending plots crossings extraction-table clean

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

all: rtl layout main

# SEQUENCER FOR D_COSIM
rtl: build/rtl/didt_seq.vvp

build/rtl/didt_seq.vvp: rtl/didt_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -s didt_seq -o $@ $<

# DRAWN LEAVES
# The script is quick, so it runs every time and a patched copy is always redrawn.
layout:
	$(KLAYOUT) -r layout/didt_core.py

layout-png: layout
	$(KLAYOUT) -r scripts/layout_png.py

# MAIN JOB
main: rtl layout
	$(SIGNOFF) sim signoff/didt.toml function --corner tt

# CI
# The pending list is printed even when a sign-off run fails, and the status of the runs is kept.
test: rtl layout unit
	@status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# CROSSINGS, OUTSIDE CI
crossings: rtl layout
	$(PYTHON) scripts/crossings.py

extraction-table: rtl layout
	$(PYTHON) scripts/extraction_table.py

# DATASHEET CURVES
plots: rtl layout
	$(PYTHON) scripts/datasheet_plots.py

clean:
	rm -rf build
