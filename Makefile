# ==============================================================================
# Makefile    Build, benches and tests of lerwick-lo
# ==============================================================================

CONFIG   := signoff/lerwick_lo.toml
EXTRA    := benches/extra.toml
SIGNOFF  ?= signoff
PYTHON   ?= python3
CORNERS  := tt,ss_hot,ss_cold,ff_cold
SUPPLY   ?= 1.20
TEMP     ?= 27
CORNER   ?= tt

export PDK_ROOT  ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

include rtl/rtl.mk
include benches/search/search.mk
include layout/layout.mk
include flow/flow.mk

.PHONY: all setup typ corners wake push test unit signoff kick step crossings \
        crossings-lo ripple model cal-mc clean

all: rtl

# tools and kit, installed where missing
setup:
	bash tools/setup.sh

# ------------------------------------------------------------------------------
# Whole circuit
# ------------------------------------------------------------------------------

typ: setup rtl
	$(SIGNOFF) sim $(CONFIG) lo --corner tt

corners: setup rtl
	$(SIGNOFF) sim $(CONFIG) lo --corner $(CORNERS)

wake: setup rtl
	$(SIGNOFF) sim $(CONFIG) lo --corner $(CORNER) --at vdd=$(SUPPLY) --at temp=$(TEMP)

# about 130 CPU-minutes a corner, so it runs outside CI
push: setup pex
	$(SIGNOFF) sim $(EXTRA) push --corner $(CORNERS)

# 1 MHz ripple on vdd through the regulator and forced on vreg, tt, schematic,
# about 28 CPU-minutes; the deck carries its own corner
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

ripple: setup
	mkdir -p build/ripple && cp benches/ripple.sp build/ripple/
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/psp103.osdi\nosdi %s/r3_cmc.osdi\nosdi %s/mosvar.osdi\n' \
	  $(OSDI) $(OSDI) $(OSDI) > build/ripple/.spiceinit
	cd build/ripple && ROOT=$(CURDIR) ngspice -b ripple.sp > ripple.log
	SIGNOFF_DIR=build/ripple $(PYTHON) benches/post/push.py ripple

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------

# tank noise behind the start-up current of the benches
kick: setup
	$(SIGNOFF) sim $(EXTRA) kick --corner tt

# tank frequency against the largest time step of the lo bench
step: setup
	$(SIGNOFF) sim $(EXTRA) step --corner tt

# each block's shortest bench at the crossings of the specification's ranges
CROSSINGS       := ss_cold_hv,ff_hot_lv
CROSSING_BENCHES := reg amp lut quad toggle core

crossings: setup rtl pex
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim $(EXTRA) $$bench --corner $(CROSSINGS) --samples 0 || status=1; \
	done; exit $$status

# the whole circuit at the crossings, about an hour of CPU each
crossings-lo: setup rtl pex
	$(SIGNOFF) sim $(EXTRA) lo --corner $(CROSSINGS)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

test: setup rtl unit test-rtl test-reset test-cosim test-search-inputs rules pex signoff

signoff: rtl pex
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	  name=$$(basename $$config .toml); \
	  echo "== run time of each bench in build/signoff/$$name"; \
	  $(PYTHON) tools/ledger.py build/signoff/$$name || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Not built yet
# ------------------------------------------------------------------------------

# model against the transistors at every corner, and its tuning curves
# The plot is drawn even when a row is missed; the target then still fails
model: setup pex
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNERS); status=$$?; \
	$(PYTHON) tools/plot_model.py tuning build/signoff/lerwick_lo.sim.model/spec/model doc/model_tuning.png && \
	exit $$status

# the search on the model, 100 mismatch samples a corner
cal-mc: setup rtl pex
	$(SIGNOFF) sim $(CONFIG) calmc --corner $(CORNERS) --samples 100; status=$$?; \
	$(PYTHON) tools/plot_model.py calmc build/signoff/lerwick_lo.sim.calmc/spec/calmc doc/calmc_margin.png && \
	exit $$status

clean:
	rm -rf build
