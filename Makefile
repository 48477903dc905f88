CONFIG := signoff/todra.toml

.PHONY: all stage test bench-% clean

all: stage

stage:
	signoff sim $(CONFIG) stage --corner tt

bench-%:
	signoff sim $(CONFIG) $* --corner $(or $(CORNER),tt)

test:
	signoff run $(CONFIG); status=$$?; \
	echo "== signoff/pending =="; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
