# Squall-tank build and checks

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all views wake check test signoff plots clean

all: views wake

-include rtl/rtl.mk
-include layout/layout.mk

views: rtl build/benches/core_open.spice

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

# Datasheet plots from the last full sign-off run
plots:
	PYTHONPATH=. $(PYTHON) scripts/plot_datasheet.py build/signoff/squall_tank/spec

clean:
	rm -rf build
