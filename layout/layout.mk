# ==============================================================================
# layout.mk    Drawn VCO core: GDS, LVS, extraction and rule checks
# ==============================================================================

MAGIC        ?= magic
KLAYOUT_PY   ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
MAGIC_RC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS     := build/layout/vco_core.gds
CORE_PEX     := build/extracted/vco_core.spice
CORE_MERGED  := build/extracted/vco_core_merged.spice
CORE_CONFIG  := signoff/vco_core.toml

.PHONY: layout lvs pex rules

layout: $(CORE_GDS)

$(CORE_GDS): layout/vco_core.tcl layout/extblock.py
	mkdir -p build/layout
	LAYOUT_GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/vco_core.tcl > build/layout/magic.log 2>&1 || \
	  { cat build/layout/magic.log; exit 1; }
	! grep -i "error" build/layout/magic.log
	$(KLAYOUT_PY) layout/extblock.py $@

# Magic and netgen through signoff; the match writes the extracted netlist
lvs pex: $(CORE_GDS)
	$(SIGNOFF) extract $(CORE_CONFIG) vco_core
	$(PYTHON) tools/merge_fingers.py $(CORE_PEX) $(CORE_MERGED)

rules: $(CORE_GDS)
	$(KLAYOUT_PY) tools/rules.py $(CORE_GDS)
