CONFIG := signoff/todra.toml
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all stage test model-test bench-% layout layout-png core-check extract schematic crossings crossing-runs clean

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
schematic:
	signoff sim $(CONFIG) $(BENCHES) --schematic --out build/signoff/todra.schematic

# MODEL
model-test:
	python3 -m pytest -q tests

test: model-test extract
	status=0; \
	signoff run signoff/core.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	echo "== signoff/pending =="; cat signoff/pending; \
	exit $$status

# CROSSINGS
# Outside CI. Every run is recorded by its exit status, so a failing bench stays in the table.
CROSS_CONFIG := crossings/crossings.toml
CROSS_BENCHES := switch clkgen loop dcgain cmloop
CROSS_CORNERS := ff_hot_lowv ss_hot_highv tt_wcs tt_bcs ss_bcs ff_wcs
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

# One ngspice process a run, three runs at once
build/crossings/%.rc:
	mkdir -p $(@D)
	signoff sim $(CROSS_CONFIG) $(notdir $(@D)) --corner $(notdir $*) -j 1 --out build/crossings/$* \
	  > build/crossings/$*.log 2>&1; echo $$? > $@

clean:
	rm -rf build
