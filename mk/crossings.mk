# Block benches and the shifter cases at the crossings, outside CI

CROSSING_CORNERS := cold_high,sf_cold_high,hot_low,fs_hot_low,slow_low_passives,fast_high_passives
CROSSING_BENCHES := shift_tb tap_tb amp_tb fb_cap ctrl_spice func wake pd gain_change supply_order

.PHONY: crossings
crossings: ctrl layout model
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --samples 0 --corner $(CROSSING_CORNERS) -j 6 --out build/crossings
	@echo "crossings: table in build/crossings/spec/table.md"
