PYTHON ?= python3
CONFIG := signoff/ilcm.toml

.PHONY: build layout extraction test signoff flow loop loop-full ratios crossings loop-crossings vmid-crossings bench plots phase-noise model-params model agreement agreement-frequency pulsegen-sweep strength7 model-extremes layout-plot adler-terms tuning-plot clean

build: layout extraction
	@echo "nothing else to compile: circuits are SPICE netlists and the benches are Python"

# the drawn ring, build/layout/ring.gds, from its Magic script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@test -f "$(MAGICRC)" || { echo "no Magic setup for sky130A under PDK_ROOT ($(PDK_ROOT))" >&2; exit 1; }
	@mkdir -p build/layout && rm -f build/layout/ring.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log >&2; exit 1; }
	@test -s build/layout/ring.gds || { echo "Magic wrote no build/layout/ring.gds; see build/layout/magic.log" >&2; exit 1; }
	@echo "build/layout/ring.gds written"

# Magic's capacitance extraction through signoff, with every finger and MIM unit of a device merged
# into one instance, which halves the cost of a ring time point; signoff/ilcm.toml and
# signoff/ring.toml simulate build/layout/ring.spice
extraction: layout
	@printf 'include = "signoff/ring.limits.toml"\nname = "ring-extract"\n\n[[cell]]\nname = "ring"\nlayout = "build/layout/ring.gds"\nschematic = "circuits/ring.sp"\nparasitics = "c"\n' > build/layout/extract.toml
	signoff extract build/layout/extract.toml ring
	$(PYTHON) tools/merge_parallel.py build/extracted/ring.spice build/layout/ring.spice

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff:
	signoff run $(CONFIG)

# the logic through the kit's stock OpenROAD flow, routed and timed at the slow and fast corners; doc/flow.rst
flow:
	$(PYTHON) benches/flow.py build/flow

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

# each block's shortest bench at the corner crossings, one run at a time, outside the sign-off;
# doc/crossings.rst. One bench alone reruns with SHORTEST=ring. Runs are nominal and one job,
# because the detector bench would otherwise start its 20 mismatch seeds side by side. signoff
# exits 1 when a row is missed or not measured at a crossing, so its row lines are shown, and
# the target fails only for a run whose bench printed no figures.
comma := ,
space := $(empty) $(empty)
CROSSINGS := ss_cold ff_hot_low ss_hot_passives_low ff_cold_passives_high
SHORTEST := bias pulsegen divider outbuf ring detector injection
crossings:
	@mkdir -p build/crossings
	@failed=""; for bench in $(SHORTEST); do for corner in $(CROSSINGS); do \
	  out=build/crossings/$$corner-$$bench; log=$$out/spec/$$bench/$$corner/command.log; rm -rf $$out; \
	  echo "$$bench at $$corner, started $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  signoff sim benches/crossings.toml $$bench -j 1 --samples 0 --corner $$corner --out $$out > $$out.txt 2>&1 & \
	  pid=$$!; shown=0; while kill -0 $$pid 2>/dev/null; do sleep 10; \
	    if [ -f $$log ]; then tail -n +$$((shown + 1)) $$log | sed 's/^/  /'; shown=$$(wc -l < $$log); fi; done; \
	  wait $$pid; status=$$?; \
	  grep "^row " $$out.txt | sed 's/^/  /'; \
	  if grep -Eq "^$$bench $$corner: [a-z0-9_]+=" $$out.txt; then echo "  exit $$status, figures in $$out.txt"; \
	  else echo "  no figures, exit $$status; see $$out.txt"; failed="$$failed $$corner-$$bench"; fi; \
	done; done; \
	if [ -n "$$failed" ]; then echo "runs with no figures:$$failed" >&2; exit 1; fi

# the transistor loop at the crossings and at fast, hot and high supply, side by side, outside the
# sign-off; doc/crossings.rst. Each run's steps are shown as its loop.log grows. signoff exits 1
# when a row is missed at a crossing, so the target fails only for a run that printed no figures.
# LOOP_RUNS=800,1000 runs the other two ratios; give it its own LOOP_CROSSINGS_OUT to keep both
LOOP_CROSSINGS := ss_cold ff_hot_high ff_hot_low ss_hot_passives_low ff_cold_passives_high
LOOP_CROSSINGS_OUT := build/loop-crossings
loop-crossings:
	@rm -rf $(LOOP_CROSSINGS_OUT); mkdir -p $(LOOP_CROSSINGS_OUT)
	@signoff sim benches/crossings.toml loop -j $(words $(LOOP_CROSSINGS)) --samples 0 \
	  --corner $(subst $(space),$(comma),$(LOOP_CROSSINGS)) --out $(LOOP_CROSSINGS_OUT)/runs \
	  > $(LOOP_CROSSINGS_OUT)/loop.txt 2>&1 & \
	pid=$$!; while kill -0 $$pid 2>/dev/null; do sleep 10; \
	  for corner in $(LOOP_CROSSINGS); do log=$(LOOP_CROSSINGS_OUT)/runs/spec/loop/$$corner/loop.log; \
	    seen=$(LOOP_CROSSINGS_OUT)/$$corner.shown; test -f $$log || continue; \
	    tail -n +$$(( $$(cat $$seen 2>/dev/null || echo 0) + 1 )) $$log | sed "s/^/$$corner: /"; \
	    wc -l < $$log > $$seen; done; done; \
	wait $$pid; grep -E "^(loop|row) " $(LOOP_CROSSINGS_OUT)/loop.txt; \
	test "$$(grep -Ec '^loop [a-z_]+: locked=' $(LOOP_CROSSINGS_OUT)/loop.txt)" = $(words $(LOOP_CROSSINGS)) || \
	  { echo "a run gave no figures; see $(LOOP_CROSSINGS_OUT)/loop.txt" >&2; exit 1; }

# the vmid bench at both supply ends and both temperature ends of every process corner, passives with
# the transistors and against them, where the band search must find every output; doc/crossings.rst
VMID_CORNERS := tt ss_hot ff_cold ss_hot_passives_low ff_cold_passives_high
vmid-crossings:
	@mkdir -p build/vmid-crossings
	@for corner in $(VMID_CORNERS); do \
	  echo "vmid bench at $$corner, 1.71 and 1.89 V, -40 and 125 C"; \
	  signoff sim benches/crossings.toml vmid --corner $$corner --at vdd=1.71,1.89 --at temp=-40,125 \
	    --out build/vmid-crossings/$$corner > build/vmid-crossings/$$corner.txt 2>&1; \
	  grep -E "^vmid " build/vmid-crossings/$$corner.txt | sed 's/^/  /'; \
	  test "$$(grep -Ec "^vmid $$corner .*uncovered_vmid_outputs=" build/vmid-crossings/$$corner.txt)" = 4 || \
	    { echo "  a run gave no figures; see build/vmid-crossings/$$corner.txt" >&2; exit 1; }; \
	done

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

# the model's parameter sets, fitted by the model bench at each corner and at the two crossings that the
# vmid rows hold (ss_cold: ss_hot at -40 C, ff_hot: ff_cold at 125 C), committed in tests/cases
MODEL_CORNERS := tt ss_hot ff_cold
MODEL_CROSSINGS := ss_cold:ss_hot:-40 ff_hot:ff_cold:125
model-params:
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/model-params/$$corner; \
	  cp build/model-params/$$corner/spec/model/$$corner/model/model_$$corner.params tests/cases/ || exit 1; \
	done
	@for crossing in $(MODEL_CROSSINGS); do \
	  name=$${crossing%%:*}; rest=$${crossing#*:}; corner=$${rest%%:*}; temp=$${rest#*:}; \
	  signoff sim $(CONFIG) model --corner $$corner --at temp=$$temp --out build/model-params/$$name; \
	  cp build/model-params/$$name/spec/model/$${corner}_temp_*/model/model_$$corner.params tests/cases/model_$$name.params || exit 1; \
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

# doc/ring_layout.png, the drawn ring as KLayout shows it, from build/layout/ring.gds
layout-plot: layout
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it names the Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) tools/layout_plot.py build/layout/ring.gds ring doc/ring_layout.png

# the terms of the lock-range equation of the datasheet at every corner, schematic; doc/adler_terms.rst
DATASHEET := benches/datasheet.toml
DATASHEET_CORNERS := tt ss_hot ff_cold
adler-terms:
	@mkdir -p build/adler-terms
	@for corner in $(DATASHEET_CORNERS); do \
	  echo "adler terms at $$corner, about a minute of one core"; \
	  signoff sim $(DATASHEET) adler_terms --schematic --corner $$corner --out build/adler-terms/$$corner || exit 1; \
	done

# doc/tuning_curves.png, every eighth band and band 63 over Vctrl 0.4 to 1.4 V at every corner,
# about 3 minutes of one core a corner, with each band shown as it is measured
TUNING_TABLES := $(foreach corner,$(DATASHEET_CORNERS),build/tuning-plot/$(corner)/spec/tuning_curves/$(corner)/tuning_curves/tuning_curves.txt)
tuning-plot:
	$(PYTHON) -m pip install -q -r tools/requirements.txt
	@mkdir -p build/tuning-plot
	@for corner in $(DATASHEET_CORNERS); do \
	  out=build/tuning-plot/$$corner; progress=$$out/spec/tuning_curves/$$corner/tuning_curves/progress.log; \
	  signoff sim $(DATASHEET) tuning_curves --corner $$corner --out $$out > $$out.txt 2>&1 & \
	  pid=$$!; shown=0; while kill -0 $$pid 2>/dev/null; do sleep 10; \
	    if [ -f $$progress ]; then tail -n +$$((shown + 1)) $$progress; shown=$$(wc -l < $$progress); fi; done; \
	  wait $$pid || { cat $$out.txt; exit 1; }; cat $$out.txt; \
	done
	$(PYTHON) tools/tuning_plot.py doc/tuning_curves.png $(TUNING_TABLES)

clean:
	rm -rf build
