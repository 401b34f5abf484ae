PYTHON ?= python3
CONFIG := signoff/ilcm.toml

.PHONY: build test signoff loop loop-full ratios crossings bench plots phase-noise model-params model agreement agreement-frequency pulsegen-sweep strength7 model-extremes clean

build:
	@echo "nothing to compile: circuits are SPICE netlists and the benches are Python"

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff:
	signoff run $(CONFIG)

# closed loop in the two-run form at one corner (CORNER=ss_hot), with a line for each step and the rows met and missed
loop:
	@mkdir -p build/loop
	$(PYTHON) tools/loop_run.py $(or $(CORNER),tt) build/loop/$(or $(CORNER),tt)

# the whole transistor loop settling from preset at tt, about an hour of one core; doc/loop_full.rst
loop-full:
	@mkdir -p build/loop
	LOOP_FULL=1 $(PYTHON) tools/loop_run.py tt build/loop/full

# closed loop at the two ratios that the sign-off leaves out
ratios:
	@mkdir -p build/loop
	LOOP_RUNS=800,1000 $(PYTHON) tools/loop_run.py tt build/loop/ratios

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

# lock transient of the typical 1200 MHz settling run (run 1), doc/lock_1200.png
plots:
	$(PYTHON) -m pip install -q -r tools/requirements.txt
	LOOP_RUNS=1200 signoff sim $(CONFIG) loop --corner tt --out build/lockplot
	$(PYTHON) tools/lock_plot.py build/lockplot/spec/loop/tt/loop1200 doc/lock_1200.png

# phase noise by source at 1.2 GHz from the model bench's jitter budget at tt, doc/phase_noise_1200.png
phase-noise:
	$(PYTHON) -m pip install -q -r tools/requirements.txt
	signoff sim $(CONFIG) model --corner tt --out build/phase_noise
	$(PYTHON) tools/phase_noise_plot.py build/phase_noise/spec/model/tt/model/jitter/phase_noise.txt doc/phase_noise_1200.png

# the model's parameter sets, fitted at each corner by the model bench, committed in tests/cases
MODEL_CORNERS := tt ss_hot ff_cold
model-params:
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/model-params/$$corner; \
	  cp build/model-params/$$corner/spec/model/$$corner/model/model_$$corner.params tests/cases/ || exit 1; \
	done

# the model bench at one corner, for example make model CORNER=ss_hot
model:
	signoff sim $(CONFIG) model --corner $(or $(CORNER),tt) --out build/model/$(or $(CORNER),tt)

# the model bench with the ring drifted between the temperature and supply extremes after
# calibration, at every corner; doc/model.rst
model-extremes:
	@for corner in $(MODEL_CORNERS); do \
	  MODEL_EXTREMES=1 signoff sim $(CONFIG) model --corner $$corner --out build/model-extremes/$$corner || exit 1; \
	done

# the agreement bench at one corner, for example make agreement CORNER=ff_cold
agreement:
	signoff sim $(CONFIG) agreement --corner $(or $(CORNER),tt) --out build/agreement/$(or $(CORNER),tt)

# the 0.5 % frequency step of the agreement at tt, about half an hour of one core; doc/model.rst
FREQUENCY_OUT := build/agreement-frequency
FREQUENCY_LOG := $(FREQUENCY_OUT)/spec/frequency_step/tt/command.log
agreement-frequency:
	@mkdir -p build
	@signoff sim benches/frequency_step.toml frequency_step --corner tt --out $(FREQUENCY_OUT) > $(FREQUENCY_OUT).txt 2>&1 & \
	  pid=$$!; shown=0; while kill -0 $$pid 2>/dev/null; do sleep 20; \
	    if [ -f $(FREQUENCY_LOG) ]; then tail -n +$$((shown + 1)) $(FREQUENCY_LOG); shown=$$(wc -l < $(FREQUENCY_LOG)); fi; done; \
	  wait $$pid; status=$$?; cat $(FREQUENCY_OUT).txt; exit $$status

# rising- against falling-edge pulse centres over the reference's duty and high level; doc/pulsegen_sweep.rst
SWEEP_CORNERS := tt ss_hot ff_cold
SWEEP_JOBS ?= 2
pulsegen-sweep:
	@for corner in $(SWEEP_CORNERS); do \
	  signoff sim $(CONFIG) pulsegen -j $(SWEEP_JOBS) --corner $$corner --at ref_duty=0.48,0.49,0.5,0.51,0.52 \
	    --out build/pulsegen-sweep/$$corner-duty || exit 1; \
	  signoff sim $(CONFIG) pulsegen -j $(SWEEP_JOBS) --corner $$corner --at ref_high=1.6,1.7,1.8,1.9 \
	    --out build/pulsegen-sweep/$$corner-level || exit 1; \
	done

# acquisition trials at strength 7 with the harmonic 5 % either side, every corner, up to 5 minutes
# of one core each, with the bench's progress shown as it runs; doc/acquisition.rst. signoff reports
# the sign-off rows of the bench as not measured and exits 1, so the figure line decides.
STRENGTH7_CORNERS := tt ss_hot ff_cold
strength7:
	@mkdir -p build/strength7
	@for corner in $(STRENGTH7_CORNERS); do \
	  out=build/strength7/$$corner; progress=$$out/spec/injection/$$corner/injection/progress.log; \
	  INJECTION_STRENGTH7=1 signoff sim $(CONFIG) injection --corner $$corner --out $$out > $$out.txt 2>&1 & \
	  pid=$$!; shown=0; while kill -0 $$pid 2>/dev/null; do sleep 10; \
	    if [ -f $$progress ]; then tail -n +$$((shown + 1)) $$progress; shown=$$(wc -l < $$progress); fi; done; \
	  wait $$pid; \
	  grep "^injection $$corner: acquisition_locks_5pct=" $$out.txt || { cat $$out.txt; exit 1; }; \
	done

clean:
	rm -rf build
