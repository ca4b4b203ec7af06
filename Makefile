SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl seq-netlist layout lef wire-budget layout-png main test unit pending plots mismatch trim-drift model-sweep crossings extraction-table clean

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

all: rtl seq-netlist layout main

# SEQUENCER FOR D_COSIM
# The sequencer instantiates the kit's clock gate, so the kit's own cell models are compiled with it.
KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
KIT_MODELS = $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v

rtl: build/rtl/didt_seq.vvp

build/rtl/didt_seq.vvp: rtl/didt_seq.sv $(KIT_MODELS)
	mkdir -p build/rtl
	iverilog -g2012 -s didt_seq -o $@ $(KIT_MODELS) $<

$(KIT_MODELS):
	@echo "error: missing kit cell model $@" >&2; exit 1

# ROUTED SEQUENCER FOR THE POWER-DOWN BENCHES
# The flow runs here with its own config.mk up to the final netlist, so the benches simulate the cells that are placed
# and routed, hold and clock buffers included. Stale results are removed first because the flow's make would otherwise
# keep them.
SEQ_WORK = $(CURDIR)/build/seq
SEQ_ROUTED = $(SEQ_WORK)/results/ihp-sg13g2/didt_seq/base/6_final.v
SEQ_LIBERTY = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

seq-netlist: build/seq/didt_seq.spice

$(SEQ_ROUTED): rtl/didt_seq.sv flow/config.mk flow/didt_seq.sdc $(wildcard flow/*.tcl)
	rm -rf $(SEQ_WORK)/logs $(SEQ_WORK)/objects $(SEQ_WORK)/reports $(SEQ_WORK)/results
	mkdir -p $(SEQ_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(SEQ_WORK) \
	  NUM_CORES=2 FLOW_VARIANT=base $(SEQ_ROUTED) > $(SEQ_WORK)/flow.log 2>&1 \
	  || { tail -n 30 $(SEQ_WORK)/flow.log; exit 1; }

build/seq/didt_seq.json: $(SEQ_ROUTED)
	yosys -q -p "read_liberty -lib $(SEQ_LIBERTY); read_verilog $<; write_json $@"

# The flow writes the ports in its own order, so the subcircuit takes that of the RTL.
SEQ_PORTS = clk rst_n pd en_bias en_amp clamp_n ready

build/seq/didt_seq.spice: build/seq/didt_seq.json scripts/seq_netlist.py
	rm -f $@
	$(PYTHON) scripts/seq_netlist.py --ports "$(SEQ_PORTS)" $< $(STDCELL_SPICE) $@

# DRAWN BLOCKS
# The scripts are quick, so they run every time and a patched copy is always redrawn.
LEAF_LAYOUTS = didt_bias didt_stage1 didt_stage2 didt_follower didt_clamp didt_trim

layout:
	for block in $(LEAF_LAYOUTS); do $(KLAYOUT) -r layout/$$block.py || exit 1; done
	$(KLAYOUT) -r layout/didt_core.py

# ABSTRACT
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

lef: layout
	mkdir -p build/lef
	rm -f build/lef/didt_core.lef
	CORE_GDS=$(CURDIR)/build/gds/didt_core.gds CORE_LEF=$(CURDIR)/build/lef/didt_core.lef \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) scripts/core_lef.tcl > build/lef/magic.log 2>&1 \
	  || { cat build/lef/magic.log; exit 1; }

# TOP-LEVEL WIRE BUDGETS
# Each budget is the macro's net capacitance less the leaves' own on the ports that the net joins.
DRAWN_CELLS = didt_core $(LEAF_LAYOUTS)

wire-budget: layout
	$(SIGNOFF) extract signoff/didt.toml $(DRAWN_CELLS)
	$(PYTHON) scripts/wire_budget.py

layout-png: layout
	$(KLAYOUT) -r scripts/layout_png.py

# MAIN JOB
main: rtl seq-netlist layout
	$(SIGNOFF) sim signoff/didt.toml function --corner tt

# CI
# The pending list is printed even when a sign-off run fails, and the status of the runs is kept.
test: rtl seq-netlist layout lef unit wire-budget
	@status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; \
	if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi; \
	exit $$status

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

# CROSSINGS, OUTSIDE CI
crossings: rtl seq-netlist layout
	$(PYTHON) scripts/crossings.py

extraction-table: rtl seq-netlist layout
	$(PYTHON) scripts/extraction_table.py

# DATASHEET CURVES AND MISMATCH RECORD, OUTSIDE CI
# matplotlib is installed here because CI, which makes no plots, does not install it.
PLOTS_OUT ?= build/signoff/plots
MISMATCH_OUT ?= build/signoff/mismatch
JOBS ?= 2

plots: rtl seq-netlist layout-png
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/datasheet_plots.py --out $(PLOTS_OUT) -j $(JOBS)

mismatch: rtl seq-netlist layout
	$(PYTHON) scripts/mismatch.py --out $(MISMATCH_OUT) -j $(JOBS)

# TRIM DRIFT OVER TEMPERATURE, OUTSIDE CI
TRIM_DRIFT_OUT ?= build/signoff/trim_drift

trim-drift: rtl seq-netlist layout
	$(PYTHON) scripts/trim_drift.py --out $(TRIM_DRIFT_OUT) -j $(JOBS)

# MODEL AGAINST TRANSISTORS, OUTSIDE CI
MODEL_OUT ?= build/signoff/model_sweep

model-sweep: rtl seq-netlist layout
	$(PYTHON) scripts/model_sweep.py --out $(MODEL_OUT) -j $(JOBS)

clean:
	rm -rf build
