# ==============================================================================
# rtl.mk    Build, test and synthesis of the search logic
# ==============================================================================

RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/lo_search.sv
RTL_COSIM   := $(RTL_BUILD)/lo_search_cosim.vvp

IVERILOG    ?= iverilog
NGSPICE     ?= ngspice
YOSYS       ?= yosys

.PHONY: rtl test-rtl test-reset test-cosim synth-rtl

# ------------------------------------------------------------------------------
# Compiled models
# ------------------------------------------------------------------------------

rtl: $(RTL_COSIM)

$(RTL_BUILD):
	mkdir -p $@

$(RTL_COSIM): rtl/lo_search_cosim.sv $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $@ rtl/lo_search_cosim.sv $(RTL_SOURCES)

$(RTL_BUILD)/tb_lo_search.vvp: tests/rtl/tb_lo_search.sv $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $@ tests/rtl/tb_lo_search.sv $(RTL_SOURCES)

$(RTL_BUILD)/tb_reset.vvp: tests/rtl/tb_reset.sv rtl/lo_search_cosim.sv $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -o $@ tests/rtl/tb_reset.sv rtl/lo_search_cosim.sv $(RTL_SOURCES)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test-rtl: $(RTL_BUILD)/tb_lo_search.vvp
	sh tests/rtl/run_tb.sh $< failures

test-reset: $(RTL_BUILD)/tb_reset.vvp
	sh tests/rtl/run_tb.sh $< unknown_outputs

# The deck finds the compiled model by a path relative to the project root
test-cosim: $(RTL_COSIM)
	$(NGSPICE) -b tests/cases/cosim_smoke.sp > $(RTL_BUILD)/cosim_smoke.log 2>&1; \
	status=$$?; cat $(RTL_BUILD)/cosim_smoke.log; \
	test $$status -eq 0 && ! grep -q -i error $(RTL_BUILD)/cosim_smoke.log && \
	grep -q '^done = 1$$' $(RTL_BUILD)/cosim_smoke.log && \
	grep -q '^fail = 0$$' $(RTL_BUILD)/cosim_smoke.log && \
	grep -q '^code = 6$$' $(RTL_BUILD)/cosim_smoke.log && \
	grep -q '^reset_code = 4$$' $(RTL_BUILD)/cosim_smoke.log

# ------------------------------------------------------------------------------
# Synthesis check
# ------------------------------------------------------------------------------

synth-rtl: | $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log \
	    -p "read_slang $(RTL_SOURCES); synth -top lo_search; check -assert; stat"
	sed -n '/Printing statistics/,$$p' $(RTL_BUILD)/synth.log
