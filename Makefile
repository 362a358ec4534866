# ============================================================================
# Makefile    layouts, netlists, tests and sign-off
# ============================================================================

PYTHON  ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff

export PDK_ROOT     ?= /opt/pdk
export PDK          := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------
PRIMITIVES := pair_p mirror_n mirror_p
RECORD     := designs/primitives.toml
SOURCES    := $(wildcard overtrim/*.py overtrim/layout/*.py)
GDS        := $(PRIMITIVES:%=build/gds/%.gds)
NETLISTS   := $(PRIMITIVES:%=cells/%.spice)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout netlists test pytest signoff clean

all: layout netlists

layout: $(GDS)

netlists: $(NETLISTS)

build/gds/%.gds: $(RECORD) $(SOURCES)
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r overtrim/layout/build.py -rd design=$(RECORD) -rd cell=$* -rd out=$@

cells/%.spice: $(RECORD) $(SOURCES)
	$(PYTHON) -m overtrim.netlist $(RECORD) --out cells $*

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
# Every configuration is run even after a failure, and the target fails at
# the end if pytest or any sign-off run failed.
test: all
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
