# Squall-tank build and checks

SIGNOFF ?= signoff
PYTHON ?= python3
# The drawn core first: its DRC, LVS and core row judge the extracted netlist that the whole macro runs.
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter %vco_core.toml,$(CONFIGS)) $(filter-out %.limits.toml %vco_core.toml,$(CONFIGS))

.PHONY: all views wake check test signoff plots clean crossings tune-held code-step model-curves

all: views wake

-include rtl/rtl.mk
-include layout/layout.mk

views: rtl build/benches/core_open.spice gds merged

# vco_core with its loops and supplies opened, for the stability, start-margin and power-down benches
build/benches/core_open.spice: scripts/open_core.py $(wildcard circuits/*.spice)
	python3 scripts/open_core.py $@

wake: views
	$(SIGNOFF) sim signoff/squall_tank.toml wake --corner typical

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, one after the other, and the first FAIL or ERROR stops the build.
signoff: views
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

check: test signoff

# Corner crossings, outside CI: each block bench once at every crossing that the ranges allow. A run that
# fails is recorded as failed and the others go on (make -k -j N crossings).
CROSSINGS := slow_hot fast_cold_low fast_hot_low capwcs_ff capbcs_ss
BLOCK_BENCHES := varactor bank buffer core_osc
# the whole-macro harness at its hardest point: code 7, VT 1.0 V, through the final window of its post (200 to 250 ns)
PARAMS_core_osc := --param code=7 --param vtune=1.0 --param tstop=255n
POST_core_osc := squall_tank.post_core_osc
CROSSING_RUNS := $(foreach bench,$(BLOCK_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench)/$(corner)/result.txt))

crossings: $(CROSSING_RUNS)
	@cat $^ > build/crossings/summary.txt
	@cat build/crossings/summary.txt

build/crossings/%/result.txt: views
	@mkdir -p $(@D)
	@python3 scripts/run_block.py benches/blocks/$(word 1,$(subst /, ,$*)).sp --corner $(word 2,$(subst /, ,$*)) \
	  $(PARAMS_$(word 1,$(subst /, ,$*))) --out $(@D) > $(@D)/figures.txt 2>&1; status=$$?; \
	  $(if $(POST_$(word 1,$(subst /, ,$*))),[ $$status -ne 0 ] || { SIGNOFF_DIR=$(@D) python3 -m \
	  $(POST_$(word 1,$(subst /, ,$*))) >> $(@D)/figures.txt 2>&1 || status=$$?; };) \
	  { echo "== $(word 1,$(subst /, ,$*)) at $(word 2,$(subst /, ,$*)): exit $$status"; cat $(@D)/figures.txt; } > $@

# Band switch from code 3 to 4 in settled oscillation, outside CI, at typical and slow (schematic blocks)
code-step: views
	@for corner in typical slow; do \
	  python3 scripts/run_block.py benches/blocks/code_step.sp --corner $$corner --param vtune=0.2 --param tstop=185n \
	    --out build/code_step/$$corner && SIGNOFF_DIR=build/code_step/$$corner python3 -m squall_tank.post_code_step || exit 1; \
	done

# Held tuning points against the tune bench, outside CI: interpolation between the tune bench's points, and
# its short points against held ones, at typical (the tune run is the last sign-off run's, if there is one)
TUNE_RUN := build/signoff/squall_tank/spec/tune/typical/tune_curves.csv
tune-held: views
	python3 scripts/run_block.py benches/blocks/tune_held.sp --corner typical --out build/tune_held
	PYTHONPATH=. python3 scripts/tune_held.py build/tune_held/tune_held.txt $(if $(wildcard $(TUNE_RUN)),--tune $(TUNE_RUN))

# Datasheet plots from the last full sign-off run
plots:
	PYTHONPATH=. $(PYTHON) scripts/plot_datasheet.py build/signoff/squall_tank/spec

clean:
	rm -rf build

# Tuning curves and Kvco of every code from the model at each corner, with the parameters of the last
# sign-off run's model bench, outside CI (build/model_curves/)
MODEL_RUNS := build/signoff/squall_tank/spec/model
model-curves:
	$(PYTHON) scripts/model_curves.py $(MODEL_RUNS)/typical $(MODEL_RUNS)/slow $(MODEL_RUNS)/fast
