SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl main test unit pending plots crossings clean

all: rtl main

# SEQUENCER FOR D_COSIM
rtl: build/rtl/didt_seq.vvp

build/rtl/didt_seq.vvp: rtl/didt_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -s didt_seq -o $@ $<

# MAIN JOB
main: rtl
	$(SIGNOFF) sim signoff/didt.toml function --corner tt

# CI
# The pending list is printed even when a sign-off run fails, and the status of the runs is kept.
test: rtl unit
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
crossings: rtl
	$(PYTHON) scripts/crossings.py

# DATASHEET CURVES
plots:
	$(PYTHON) scripts/datasheet_plots.py

clean:
	rm -rf build
