# Drawn core: the GDS is built from the layout script and the block netlists, never committed

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_SOURCES := $(filter-out layout/merge_fingers.py,$(wildcard layout/*.py)) $(wildcard circuits/*.spice)
EXTRACTED := build/extracted/vco_core.spice
MERGED := build/extracted/vco_core_merged.spice

.PHONY: gds merged

gds: build/gds/vco_core.gds

build/gds/vco_core.gds: $(LAYOUT_SOURCES)
	$(LAYOUT_PYTHON) layout/vco_core.py --output $@

# Magic's netlist has a device for every finger; the configuration signs off on the merged one.
merged: $(MERGED)

$(MERGED): build/gds/vco_core.gds layout/merge_fingers.py
	signoff extract signoff/vco_core.toml vco_core -D merged=
	python3 layout/merge_fingers.py $(EXTRACTED) $@

# The picture in doc/ is refreshed by hand after a layout change.
doc/layout.png: build/gds/vco_core.gds layout/render.py
	$(LAYOUT_PYTHON) layout/render.py $< $@ --width 640 --height 660
