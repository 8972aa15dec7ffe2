PYTHON_EXE ?= python3
LAYOUT_CELLS := wta_array replica_sources
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
LAYOUT_LEF := $(LAYOUT_CELLS:%=build/lef/%.lef)

.PHONY: layout layout-png
layout: $(LAYOUT_GDS) $(LAYOUT_LEF)

build/gds/wta_array.gds: layout/wta_array.py layout/canvas.py scripts/netlists.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) $< $@

build/gds/replica_sources.gds: layout/replica_sources.py layout/canvas.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) $< $@

build/lef/%.lef: build/gds/%.gds layout/lef.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/lef.py $< $@

layout-png: $(LAYOUT_GDS) layout/png.py
	$(PYTHON_EXE) layout/png.py build/gds/wta_array.gds doc/wta_array_layout.png
	$(PYTHON_EXE) layout/png.py build/gds/replica_sources.gds doc/replica_sources_layout.png
