# Drawn amplifier core and its picture

LAYOUT_GDS := build/layout/pga_amp.gds

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)

# Draw the core from the kit's PCells
$(LAYOUT_GDS): layout/pga_amp.py
	$(PYTHON) layout/pga_amp.py $@

# Picture for the documents, written from the GDS
layout-png: $(LAYOUT_GDS) layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $(LAYOUT_GDS) doc/layout.png --width 900
