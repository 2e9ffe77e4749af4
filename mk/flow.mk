# Control logic flow

.PHONY: flow
flow:
	$(PYTHON) scripts/flow.py
