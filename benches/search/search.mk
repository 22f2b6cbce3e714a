# ==============================================================================
# search.mk    Search bench around the VCO model
# ==============================================================================

IVERILOG       ?= iverilog
SEARCH_BUILD   := build/search
SEARCH_BENCH   := $(SEARCH_BUILD)/tb_search.vvp
SEARCH_MODEL   ?= model/lo_vco.sv
SEARCH_SOURCES := benches/search/tb_search.sv benches/search/search_top.sv \
                  $(SEARCH_MODEL) rtl/lo_search.sv

.PHONY: search

search: $(SEARCH_BENCH)
	sh benches/search/run_search.sh $(SEARCH_BENCH) tests/cases/search_runs.txt $(SEARCH_BUILD)

$(SEARCH_BENCH): $(SEARCH_SOURCES)
	mkdir -p $(SEARCH_BUILD)
	$(IVERILOG) -g2012 -o $@ $(SEARCH_SOURCES)
