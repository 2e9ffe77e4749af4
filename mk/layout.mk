# Drawn blocks and their pictures

LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/pga_*.py)))
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)

# Draw each block from the kit's PCells
build/layout/%.gds: layout/%.py layout/kit.py
	$(PYTHON) layout/$*.py $@

# Pictures for the documents, written from the GDS
layout-png: build/layout/pga_amp.gds build/layout/pga_ladder.gds build/layout/pga_tap.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py build/layout/pga_amp.gds doc/layout.png --width 900
	$(PYTHON) layout/plot_layout.py build/layout/pga_ladder.gds doc/pga_ladder.png --width 700
	$(PYTHON) layout/plot_layout.py build/layout/pga_tap.gds doc/pga_tap.png --width 600
