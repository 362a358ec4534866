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
PRIMITIVES := pair_p mirror_n mirror_p cc_array rz_array
RECORD     := designs/primitives.toml
SOURCES    := $(wildcard overtrim/*.py overtrim/layout/*.py)
GDS        := $(PRIMITIVES:%=build/gds/%.gds)
NETLISTS   := $(PRIMITIVES:%=cells/%.spice)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFFS   := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

.PHONY: all packages layout netlists tables size search datasheet check check-layout check-layout-opamp check-layout-tia check-resistors check-latchup check-latchup-opamp check-latchup-tia check-spacing check-spacing-opamp check-spacing-tia test pytest signoff $(SIGNOFFS) clean

all: packages layout netlists

# ---------------------------------------------------------------------------
# Python packages
# ---------------------------------------------------------------------------
# The package and its dependencies go into the running python3 when one of
# them does not import, as on a new machine or in a new virtual environment.
IMPORTS := numpy, scipy, optuna, spicelib, klayout.db, pytest

packages:
	@$(PYTHON) -c "import $(IMPORTS)" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	@$(PYTHON) -c "import $(IMPORTS)"

layout: $(GDS) build/gds/opamp.gds build/gds/tia.gds

netlists: $(NETLISTS) cells/opamp.spice cells/tia.spice

# The kit's PCell library writes a preprocessed module into the temporary
# folder under a fixed name, so each klayout run gets a folder of its own:
# runs in parallel (make -j, signoff's fault copies) would race on one file.
build/gds/%.gds: $(RECORD) $(SOURCES) | packages
	@mkdir -p $(@D)
	@tmp=$$(mktemp -d) && \
	echo "$(KLAYOUT) -zz -r overtrim/layout/build.py -rd design=$(RECORD) -rd cell=$* -rd out=$@" && \
	TMPDIR=$$tmp $(KLAYOUT) -zz -r overtrim/layout/build.py -rd design=$(RECORD) -rd cell=$* -rd out=$@; \
	status=$$?; rm -rf $$tmp; exit $$status

cells/%.spice: $(RECORD) $(SOURCES) | packages
	$(PYTHON) -m overtrim.netlist $(RECORD) --out cells $*

# The primitives record is written from the op-amp's and kept in git. It
# depends on the op-amp record and its writer alone, so a planted fault in
# a generator leaves it as committed.
$(RECORD): designs/opamp.toml overtrim/opamp.py | packages
	$(PYTHON) -m overtrim.opamp designs/opamp.toml --primitives $(RECORD)

# ---------------------------------------------------------------------------
# Op-amp
# ---------------------------------------------------------------------------
# The tables, the first cut and the searched record are kept in git. A
# rebuild of the tables or the first cut gives the same bytes, and
# tests/test_sizing.py sizes the first cut again.
tables: | packages
	$(PYTHON) -m overtrim.tables --out tables --work build/tables

size: | packages
	$(PYTHON) -m overtrim.sizing --out designs/first_cut.toml --work build/sizing

# The search scores 240 candidates, each at the three worst points and the
# candidates that meet every limit there at all 21 points. It took 36 min on
# eight cores, so it runs outside CI. The same command writes the same record.
SEARCH_RUN := $(PYTHON) -m overtrim.search --start designs/first_cut.toml --out designs/opamp.toml \
              --table doc/search.csv --work build/search

search: | packages
	$(SEARCH_RUN)
	$(PYTHON) -m overtrim.search --plot doc/search.csv doc/search.svg

cells/opamp.spice: designs/opamp.toml $(SOURCES) | packages
	$(PYTHON) -m overtrim.opamp designs/opamp.toml --out cells

# The op-amp is assembled from the primitive arrays at its own sizes.
build/gds/opamp.gds: designs/opamp.toml $(SOURCES) | packages
	@mkdir -p $(@D)
	@tmp=$$(mktemp -d) && \
	echo "$(KLAYOUT) -zz -r overtrim/layout/build.py -rd design=designs/opamp.toml -rd cell=opamp -rd out=$@" && \
	TMPDIR=$$tmp $(KLAYOUT) -zz -r overtrim/layout/build.py -rd design=designs/opamp.toml -rd cell=opamp -rd out=$@; \
	status=$$?; rm -rf $$tmp; exit $$status

# ---------------------------------------------------------------------------
# TIA
# ---------------------------------------------------------------------------
# The TIA places the op-amp whole, so it follows both records.
cells/tia.spice: designs/tia.toml designs/opamp.toml $(SOURCES) | packages
	$(PYTHON) -m overtrim.tia designs/tia.toml --out cells

build/gds/tia.gds: designs/tia.toml designs/opamp.toml $(SOURCES) | packages
	@mkdir -p $(@D)
	@tmp=$$(mktemp -d) && \
	echo "$(KLAYOUT) -zz -r overtrim/layout/build.py -rd design=designs/tia.toml -rd cell=tia -rd out=$@" && \
	TMPDIR=$$tmp $(KLAYOUT) -zz -r overtrim/layout/build.py -rd design=designs/tia.toml -rd cell=tia -rd out=$@; \
	status=$$?; rm -rf $$tmp; exit $$status

# ---------------------------------------------------------------------------
# Datasheets
# ---------------------------------------------------------------------------
# The datasheet's pre-layout column is read from signoff's own values of
# every bench on the schematic, and its post-layout column from the same
# benches on the netlist that signoff extracts from the layout. An unmet row
# makes signoff sim exit non-zero, so both runs go on and the datasheet is
# written with the row marked, and the target fails at the end. A run that
# gave no value for a row leaves it out of values.csv, which the datasheet
# refuses, and old values are removed first so that none is read again. The
# TIA's trim codes are read from the run logs beside values.csv, each of
# which must give the zt_error_pct of values.csv.
.PHONY: datasheet-opamp datasheet-tia

BENCHES_OPAMP := loop loop_cm slew supply cmrr psrr noise trim
DATASHEET_RUN := signoff sim signoff/opamp.toml $(BENCHES_OPAMP) --schematic --out build/datasheet
EXTRACTED_RUN := signoff sim signoff/opamp.toml $(BENCHES_OPAMP) --out build/datasheet_extracted
PICTURE       := doc/opamp_layout.png

BENCHES_TIA       := tia_supply tia_trim tia_step
DATASHEET_TIA_RUN := signoff sim signoff/tia.toml $(BENCHES_TIA) --schematic --out build/datasheet_tia
EXTRACTED_TIA_RUN := signoff sim signoff/tia.toml $(BENCHES_TIA) --out build/datasheet_tia_extracted
PICTURE_TIA       := doc/tia_layout.png

# The TIA's values go beside its datasheet into the tests, which hold the
# committed datasheet to them.
TIA_RUN_VALUES    := tests/cases/datasheet/tia_run

$(PICTURE): build/gds/opamp.gds overtrim/picture.py | packages
	$(PYTHON) -m overtrim.picture $< $@

$(PICTURE_TIA): build/gds/tia.gds overtrim/picture.py | packages
	$(PYTHON) -m overtrim.picture $< $@

datasheet: datasheet-opamp datasheet-tia

# $(call datasheet,BLOCK,SCHEMATIC_RUN,EXTRACTED_RUN,SCHEMATIC_OUT,EXTRACTED_OUT,PICTURE,THEN)
# runs both simulations, writes doc/BLOCK.rst and then the THEN command.
define datasheet
	@rm -f $(4)/spec/values.csv $(5)/spec/values.csv
	@status=0; \
	echo "$(2)"; $(2) || status=1; \
	echo "$(3)"; $(3) || status=1; \
	$(PYTHON) -m overtrim.datasheet signoff/$(1).toml $(4)/spec/values.csv \
	  --command "$(2)" \
	  --extracted $(5)/spec/values.csv \
	  --extracted-command "$(3)" \
	  --layout build/gds/$(1).gds --picture $(6) --out doc/$(1).rst || exit 1; \
	$(7) || exit 1; \
	exit $$status
endef

datasheet-opamp: netlists $(PICTURE)
	$(call datasheet,opamp,$(DATASHEET_RUN),$(EXTRACTED_RUN),build/datasheet,build/datasheet_extracted,$(PICTURE),true)

datasheet-tia: netlists $(PICTURE_TIA)
	$(call datasheet,tia,$(DATASHEET_TIA_RUN),$(EXTRACTED_TIA_RUN),build/datasheet_tia,build/datasheet_tia_extracted,$(PICTURE_TIA),cp build/datasheet_tia/spec/values.csv $(TIA_RUN_VALUES)/schematic.csv && cp build/datasheet_tia_extracted/spec/values.csv $(TIA_RUN_VALUES)/extracted.csv)

# ---------------------------------------------------------------------------
# Own checks
# ---------------------------------------------------------------------------
# Guard rings and pair centroids on the GDS, and rppd sizes on the netlists
# that signoff extracts, because LVS does not compare resistor bodies. The
# record names the checks: the op-amp's and the TIA's add the bias array's centroids.
EXTRACTED := $(PRIMITIVES:%=build/extracted/%.spice)

check: check-layout check-resistors check-latchup check-spacing

check-layout: all
	$(PYTHON) -m overtrim.checks.layout $(RECORD) $(GDS)
	$(PYTHON) -m overtrim.checks.layout designs/opamp.toml build/gds/opamp.gds
	$(PYTHON) -m overtrim.checks.layout designs/tia.toml build/gds/tia.gds

# The single-cell targets run quietly, because signoff's faults match words
# in their output, and make's echo of a command holds the check's name.
check-layout-opamp: build/gds/opamp.gds
	@$(PYTHON) -m overtrim.checks.layout designs/opamp.toml build/gds/opamp.gds

check-layout-tia: build/gds/tia.gds
	@$(PYTHON) -m overtrim.checks.layout designs/tia.toml build/gds/tia.gds

# LU.b and the space beside wide metal lines, measured again by own scripts
# on every layout that make builds
check-latchup: all
	$(PYTHON) -m overtrim.checks.latchup $(GDS) build/gds/opamp.gds build/gds/tia.gds

check-latchup-opamp: build/gds/opamp.gds
	@$(PYTHON) -m overtrim.checks.latchup build/gds/opamp.gds

check-latchup-tia: build/gds/tia.gds
	@$(PYTHON) -m overtrim.checks.latchup build/gds/tia.gds

check-spacing: all
	$(PYTHON) -m overtrim.checks.spacing $(GDS) build/gds/opamp.gds build/gds/tia.gds

check-spacing-opamp: build/gds/opamp.gds
	@$(PYTHON) -m overtrim.checks.spacing build/gds/opamp.gds

check-spacing-tia: build/gds/tia.gds
	@$(PYTHON) -m overtrim.checks.spacing build/gds/tia.gds

check-resistors: all
	$(SIGNOFF) extract signoff/primitives.toml $(PRIMITIVES)
	$(PYTHON) -m overtrim.checks.resistors $(RECORD) $(EXTRACTED)
	$(SIGNOFF) extract signoff/opamp.toml opamp
	$(PYTHON) -m overtrim.checks.resistors designs/opamp.toml build/extracted/opamp.spice
	$(SIGNOFF) extract signoff/tia.toml tia
	$(PYTHON) -m overtrim.checks.resistors designs/tia.toml build/extracted/tia.spice

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
# Every step is run even after a failure, and the target fails at the end
# if pytest, an own check or any sign-off run failed. pytest keeps about one
# core busy, so it runs beside the own checks and sign-off, two jobs at a
# time, and each job's output is printed whole when it ends. The op-amp's
# sign-off, the longest job, starts first; the other configurations'
# sign-off runs take the slot that pytest leaves, not waiting behind the
# op-amp's faults.
test: all
	@$(MAKE) --no-print-directory --keep-going --jobs=2 --output-sync=target \
	  signoff-opamp pytest check $(filter-out signoff-opamp,$(SIGNOFFS))

pytest: all
	$(PYTHON) -m pytest -q tests

# every configuration is signed off even after one fails
signoff: all
	@$(MAKE) --no-print-directory --keep-going $(SIGNOFFS)

$(SIGNOFFS): signoff-%: all
	$(SIGNOFF) run signoff/$*.toml

clean:
	rm -rf build
