# stock OpenROAD flow of the SAR logic, timed at the slow and fast corners

PYTHON ?= python3

.PHONY: flow

flow:
	SIGNOFF_DIR=build/flow $(PYTHON) flow/run_flow.py
