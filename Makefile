PYTHON ?= python3
CONFIG := signoff/ilcm.toml

.PHONY: build test signoff loop bench plots clean

build:
	@echo "nothing to compile: circuits are SPICE netlists and the benches are Python"

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff:
	signoff run $(CONFIG)

loop:
	signoff sim $(CONFIG) loop --corner tt

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

clean:
	rm -rf build
