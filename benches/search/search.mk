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

# ------------------------------------------------------------------------------
# Inputs that must stop the bench
# ------------------------------------------------------------------------------

# Each runs list must make run_search.sh exit non-zero with no figure
SEARCH_BAD := $(SEARCH_BUILD)/bad

.PHONY: test-search-inputs

test-search-inputs: $(SEARCH_BENCH)
	mkdir -p $(SEARCH_BAD)
	printf 'tests/cases/search_garbled.txt edge\n'        > $(SEARCH_BAD)/garbled.txt
	printf 'tests/cases/search_missing.txt edge\n'        > $(SEARCH_BAD)/missing.txt
	printf 'tests/cases/search_typical.txt edge,edges\n'  > $(SEARCH_BAD)/group.txt
	printf 'tests/cases/search_typical.txt\n'             > $(SEARCH_BAD)/short.txt
	printf '# no runs\n'                                  > $(SEARCH_BAD)/empty.txt
	@status=0; for runs in garbled missing group short empty; do \
	  if sh benches/search/run_search.sh $(SEARCH_BENCH) $(SEARCH_BAD)/$$runs.txt \
	        $(SEARCH_BAD) > $(SEARCH_BAD)/$$runs.log 2>&1 || \
	     grep -q '^failures = ' $(SEARCH_BAD)/$$runs.log; then \
	    echo "test-search-inputs: $$runs gave a figure or exit 0"; status=1; \
	  else \
	    echo "test-search-inputs: $$runs stops the bench"; \
	  fi; \
	done; exit $$status
