# Control logic netlist

CTRL_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: ctrl
ctrl: build/pga_ctrl.spice

# Link the Liberty file into build
# Yosys scripts do not expand environment variables, so the script reads this fixed path.
build/ctrl/stdcell.lib:
	@test -f "$(CTRL_LIBERTY)" || { echo "ctrl: no Liberty file at $(CTRL_LIBERTY), check PDK_ROOT" >&2; exit 1; }
	mkdir -p $(@D)
	ln -sf "$(CTRL_LIBERTY)" $@

# Synthesise to standard cells
# ABC hangs when TMPDIR is a long path, so Yosys runs with /tmp.
build/ctrl/pga_ctrl.json: rtl/pga_ctrl.sv synth/pga_ctrl.ys build/ctrl/stdcell.lib
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log synth/pga_ctrl.ys
	@cat build/ctrl/stat.txt

# Write the SPICE subcircuit
build/pga_ctrl.spice: build/ctrl/pga_ctrl.json scripts/ctrl_spice.py
	python3 scripts/ctrl_spice.py --cells "$(CTRL_CELLS)" -o $@ $<

# Run the Icarus benches on the RTL and the netlist
.PHONY: ctrl-bench
ctrl-bench: build/pga_ctrl.spice
	$(PYTHON) scripts/ctrl_bench.py ctrl
	$(PYTHON) scripts/ctrl_bench.py reset
