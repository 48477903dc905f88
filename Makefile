CONFIG := signoff/todra.toml
PDK_ROOT ?= /opt/pdk
# The kit's PCell library writes its preprocessed modules under TMPDIR by fixed names, so two
# layout runs at once (the planted faults' builds) need a folder each
KLAYOUT := mkdir -p build/tmp && TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all stage test model-test bench-% layout layout-png core-check extract schematic crossings crossing-runs clean \
  ctrl-netlist logic flow ctrl-spice flow-png plots

all: stage

stage:
	signoff sim $(CONFIG) stage --corner tt

bench-%:
	signoff sim $(CONFIG) $* --corner $(or $(CORNER),tt)

# DRAWN CORE
layout:
	$(KLAYOUT) -r layout/todra_core.py

layout-png:
	$(KLAYOUT) -rd png=doc/todra_core_layout.png -r layout/todra_core.py

core-check: layout
	signoff run signoff/core.toml --only drc,lvs

# The core's extracted netlist, fingers merged and floating conductors eliminated, which signoff/todra.toml simulates
extract: layout
	signoff extract layout/extract.toml todra_core
	python3 tools/reduce_extracted.py build/extracted/todra_core.spice build/extracted/todra_core.reduced.spice cells/todra_core.spice

# Every bench of signoff/todra.toml on the core's schematic, for the README's side-by-side table
BENCHES := stage settle ffoffset dcgain loop cmloop noise power startup offset switch clkgen
SCHEMATIC_JOBS ?= 8
schematic:
	signoff sim $(CONFIG) $(BENCHES) --schematic -j $(SCHEMATIC_JOBS) --out build/signoff/todra.schematic

# DATASHEET CURVES
# Outside CI, after make test and make schematic: the curves of doc/datasheet.md from the runs' bench files (needs matplotlib)
plots:
	python3 tools/plots.py build/signoff/todra/spec build/signoff/todra.schematic/spec doc

# MODEL
model-test:
	python3 -m pytest -q tests

test: model-test extract ctrl-netlist
	status=0; \
	signoff run signoff/core.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	echo "== signoff/pending =="; cat signoff/pending; \
	exit $$status

# CONTROL LOGIC
# Gate-level netlist of todra_ctrl on the kit's cells, as a SPICE subcircuit for the transistor runs
# and as XSPICE digital primitives for the stage bench
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

ctrl-netlist: build/ctrl/todra_ctrl.spice build/ctrl/todra_ctrl_xspice.spice

build/ctrl/todra_ctrl.json: rtl/todra_ctrl.sv flow/ctrl_synth.tcl
	mkdir -p build/ctrl
	CTRL_OUT=build/ctrl TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -c flow/ctrl_synth.tcl

build/ctrl/todra_ctrl.spice: build/ctrl/todra_ctrl.json tools/netlist_to_spice.py
	python3 tools/netlist_to_spice.py build/ctrl/todra_ctrl.json $(STDCELL_SPICE) $@

build/ctrl/todra_ctrl_xspice.spice: build/ctrl/todra_ctrl.json tools/netlist_to_xspice.py tools/netlist_to_spice.py
	python3 tools/netlist_to_xspice.py build/ctrl/todra_ctrl.json $(STDCELL_SPICE) $@

# Testbench and reset test, RTL and gate level
logic:
	tests/logic.sh

# Stock ORFS flow, timed at the slow and fast corners
flow:
	NUM_CORES=3 flow/run_flow.sh

# Outside CI: the netlist on transistor cells at 1.2 and 1.08 V, and the datasheet's plots
ctrl-spice: ctrl-netlist
	tests/ctrl_spice.sh
	python3 tools/plot_ctrl.py build/ctrl/spice_1.2/ctrl_netlist.txt doc/todra_ctrl_sequence.png

flow-png:
	$(KLAYOUT) -rd gds=build/flow/results/ihp-sg13g2/todra_ctrl/base/6_final.gds \
	  -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd png=doc/todra_ctrl_layout.png -r flow/layout_png.py

# CROSSINGS
# Outside CI. Every run is recorded by its exit status, so a failing bench stays in the table.
CROSS_CONFIG := crossings/crossings.toml
CROSS_BENCHES := switch clkgen loop dcgain cmloop settle noise
CROSS_CORNERS := ff_hot_highv ss_hot_highv tt_wcs tt_bcs ss_bcs ff_wcs
CROSS_RUNS := $(foreach bench,$(CROSS_BENCHES),$(foreach corner,$(CROSS_CORNERS),build/crossings/$(bench)/$(corner).rc))

crossings:
	rm -rf build/crossings
	mkdir -p build/crossings
	echo "$$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain)" || echo ' + changes')" > build/crossings/commit
	$(MAKE) --no-print-directory -j3 crossing-runs
	python3 tools/crossings_table.py build/crossings $(CROSS_CONFIG) \
	  --benches "$(CROSS_BENCHES)" --corners "$(CROSS_CORNERS)" > build/crossings/crossings.md
	cp build/crossings/crossings.md doc/crossings.md

crossing-runs: $(CROSS_RUNS)

# One ngspice process a run, three runs at once; the corners alone, no mismatch samples
build/crossings/%.rc:
	mkdir -p $(@D)
	signoff sim $(CROSS_CONFIG) $(notdir $(@D)) --corner $(notdir $*) --samples 0 -j 1 --out build/crossings/$* \
	  > build/crossings/$*.log 2>&1; echo $$? > $@

clean:
	rm -rf build
