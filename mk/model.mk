# Verilog-A model and its THD sweeps

MODEL_OSDI := build/model/apatite_gain.osdi

.PHONY: model
model: $(MODEL_OSDI)

# Compile the model for ngspice
$(MODEL_OSDI): model/apatite_gain.va
	mkdir -p $(@D)
	openvaf -o $@ $<

# THD of the model over gain and frequency at the locked corners, outside CI
THD_SWEEP := $(PYTHON) scripts/thd_sweep.py --corners tt slow fast --runs build/thd_sweep --record records/thd_model.txt

.PHONY: thd-sweep
thd-sweep: model ctrl layout
	rm -rf build/thd_sweep
	$(THD_SWEEP); status=$$?; \
	  $(PYTHON) scripts/plot_thd_model.py records/thd_model.txt doc/thd_model.png || status=1; \
	  exit $$status
