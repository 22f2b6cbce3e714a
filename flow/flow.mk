# ==============================================================================
# flow.mk    Stock OpenROAD flow of the search logic
# ==============================================================================

.PHONY: flow

# routes from a clean build/flow and prints violations and slack
flow:
	$(PYTHON) flow/run_flow.py
