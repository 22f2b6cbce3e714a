# ==============================================================================
# flow.mk    Stock OpenROAD flow of the search logic
# ==============================================================================

.PHONY: flow

# Routed afresh in build/flow on every call
flow:
	$(PYTHON) flow/run_flow.py
