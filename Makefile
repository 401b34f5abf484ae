PYTHON ?= python3
CONFIG := signoff/ilcm.toml

.PHONY: build test signoff loop ratios crossings bench plots clean

build:
	@echo "nothing to compile: circuits are SPICE netlists and the benches are Python"

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff:
	signoff run $(CONFIG)

loop:
	signoff sim $(CONFIG) loop --corner tt

# closed loop at the two ratios that the sign-off leaves out
ratios:
	LOOP_RUNS=800,1000 signoff sim $(CONFIG) loop --corner tt --out build/ratios

# each block's shortest bench at the corner crossings; results are kept in doc/crossings.rst
CROSSINGS := ss_cold ff_hot_low ss_hot_passives_low ff_cold_passives_high
SHORTEST := bias pulsegen divider outbuf ring
crossings:
	@mkdir -p build
	@for corner in $(CROSSINGS); do for bench in $(SHORTEST); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$corner-$$bench \
	    > build/crossings-$$corner-$$bench.txt 2>&1; \
	  echo "$$corner $$bench exit $$?"; done; done

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

# lock transient of the typical 1200 MHz run, doc/lock_1200.png
plots:
	$(PYTHON) -m pip install -q -r tools/requirements.txt
	signoff sim $(CONFIG) loop --corner tt --out build/lockplot
	$(PYTHON) tools/lock_plot.py build/lockplot/spec/loop/tt/loop1200 doc/lock_1200.png

clean:
	rm -rf build
