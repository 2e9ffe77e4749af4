# Device tables for the sizing script

.PHONY: device-tables size-amp

# Sweep the hv MOS and the passives at the locked corners, outside CI
device-tables:
	$(PYTHON) sizing/device_tables.py

# Print the sizing table from the committed device tables
size-amp:
	$(PYTHON) scripts/size_amp.py
