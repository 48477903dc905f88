CONFIG := signoff/todra.toml
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all stage test bench-% layout layout-png core-check clean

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

test:
	signoff run $(CONFIG); status=$$?; \
	echo "== signoff/pending =="; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
