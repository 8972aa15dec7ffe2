PYTHON_EXE ?= python3
LAYOUT_GDS := build/gds/wta_array.gds
LAYOUT_PNG := doc/wta_array_layout.png

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/wta_array.py scripts/netlists.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) $< $@

layout-png: $(LAYOUT_GDS) layout/png.py
	$(PYTHON_EXE) layout/png.py $(LAYOUT_GDS) $(LAYOUT_PNG)
