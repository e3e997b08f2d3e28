PYTHON ?= python3

# CELLS AND INPUTS

# cells/NAME/{NAME.toml, NAME.cdl}
CELLS := $(sort $(notdir $(patsubst %/,%,$(wildcard cells/*/))))
GDS   := $(CELLS:%=build/gds/%.gds)
LEFS  := $(CELLS:%=lef/%.lef)

# characterised, and in Liberty; the flip-flops' Verilog models are generated from it
CORNERS    := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
CHAR_CELLS := oc_tspc_dff_1 oc_tspc_dffr_1 oc_tspc_div2_1
LIB_CELLS  := $(CHAR_CELLS) oc_pshrink_1

# shared by every layout
TEMPLATES := $(wildcard layout/templates/*.j2)
GENERATOR := $(wildcard octick/layout/*.py)

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.SECONDEXPANSION:

.PHONY: all gds lef extract char views lib verilog area signoff pytest test steps clean

all: gds lef

gds: $(GDS)

# STEP TIMES

# Each timed command appends "STEP START END" (seconds since the epoch) to build/log/steps.txt,
# and `make steps` prints the wall time of each step, side by side steps included.
STEPS := build/log/steps.txt
timed = @mkdir -p $(dir $(STEPS)); echo '$(2)'; start=$$(date +%s); $(2); echo "$(1) $$start $$(date +%s)" >> $(STEPS)

# PYTHON PACKAGES

# once per requirements file
PYDEPS := build/.requirements-installed
$(PYDEPS): requirements.txt
	@mkdir -p $(dir $@)
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt
	@touch $@

# LAYOUT AND LEF

lef: $(LEFS)

# writes build/gds, build/cells and build/lef
build/gds/%.gds: cells/$$*/$$*.toml cells/$$*/$$*.cdl $(TEMPLATES) $(GENERATOR) | $(PYDEPS)
	$(call timed,layout,$(PYTHON) -m octick.layout $*)

# `make test` never refreshes the committed LEF. signoff's rebuilt check holds it to the
# one just built, so a layout change committed without its LEF fails CI. The committed views
# have no rule of their own, so that a step that reads them never rebuilds them.
lef: $(GDS)
	@for cell in $(CELLS); do \
	  test -s build/lef/$$cell.lef || { echo "make: build/lef/$$cell.lef is missing" >&2; exit 1; }; \
	  cp build/lef/$$cell.lef lef/$$cell.lef; \
	done

# CHARACTERISATION

CHAR_SOURCES := $(wildcard octick/characterise/*.py) $(wildcard benches/char/*.j2) signoff/central.limits.toml
EXTRACTED    := $(LIB_CELLS:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds
	$(call timed,extraction,signoff extract signoff/central.toml --out build/signoff/extract-$* $*)

# every cell at every corner, one ngspice session each, on every core
char: build/char/.done
build/char/.done: $(EXTRACTED) $(CHAR_SOURCES) | $(PYDEPS)
	$(call timed,characterisation,$(PYTHON) -m octick.characterise)
	@touch $@

# VIEWS

CHAR_GDS    := $(LIB_CELLS:%=build/gds/%.gds)
VIEWS       := $(wildcard octick/views/*.py)
BUILT_LIBS  := $(CORNERS:%=build/lib/oc_central_%.lib)
TYPICAL_LIB := build/lib/oc_central_typ_1p20V_25C.lib
MODELS      := $(CHAR_CELLS:%=build/verilog/%.v)

views: $(BUILT_LIBS) $(MODELS) build/docs/area.md

# The views read build/lef, which signoff's rebuilt check holds equal to lef/.
$(BUILT_LIBS): build/lib/oc_central_%.lib: build/char/.done $(CHAR_GDS) $(VIEWS) | $(PYDEPS)
	$(call timed,views,$(PYTHON) -m octick.views liberty --lef build/lef --corner $*)

$(MODELS) &: $(TYPICAL_LIB) $(VIEWS) | $(PYDEPS)
	$(call timed,views,$(PYTHON) -m octick.views verilog)

build/docs/area.md: $(GDS) $(VIEWS) | $(PYDEPS)
	$(call timed,views,$(PYTHON) -m octick.views area --lef build/lef)

# Like lef, these copy the built views over the committed ones, and `make test` runs none
# of them. oc_pshrink_1's model is written by hand.
lib: $(BUILT_LIBS)
	cp $^ lib/

verilog: $(MODELS)
	cp $^ verilog/

area: build/docs/area.md
	cp $< docs/area.md

# DATASHEETS

SHEET_CELLS   := $(LIB_CELLS)
SHEET_FILES   := $(foreach cell,$(SHEET_CELLS),$(cell).md $(cell)_layout.svg $(cell)_wave.svg)
BUILT_SHEETS  := $(SHEET_FILES:%=build/docs/datasheets/%)
SHEET_SOURCES := $(wildcard octick/sheets/*.py) $(wildcard benches/sheets/*.j2) \
                 $(foreach cell,$(SHEET_CELLS),cells/$(cell)/$(cell).cdl) \
                 signoff/central.toml signoff/central.limits.toml
SHEET_VALUES  := build/signoff/central/spec/values.csv

# `make sheets SHEETS_FLAGS=--allow-missing` marks a figure that the last sign-off run
# lacks as not available instead of failing.
SHEETS_FLAGS ?=

.PHONY: sheets datasheets

sheets: $(BUILT_SHEETS)

# Like area, this copies the built pages over the committed ones.
datasheets: $(SHEET_FILES:%=docs/datasheets/%)

# The sign-off run's values.csv has no rule here, because signoff empties build/signoff at
# the start of every run. octick.sheets says so when it is missing.
$(BUILT_SHEETS) &: build/char/.done $(GDS) $(SHEET_CELLS:%=build/extracted/%.spice) \
                   $(SHEET_SOURCES) $(VIEWS) $(wildcard $(SHEET_VALUES)) | $(PYDEPS)
	$(call timed,datasheets,$(PYTHON) -m octick.sheets --lef build/lef $(SHEETS_FLAGS))

docs/datasheets/%: build/docs/datasheets/%
	@mkdir -p $(dir $@)
	cp $< $@

# BLOCK

# oc_syncgen through OpenROAD-flow-scripts, with the committed LEF and Liberty of our cells,
# so that it runs beside the characterisation
BLOCK_SOURCES := block/rtl/oc_syncgen.v $(wildcard block/flow/*) octick/block/flow.py
BLOCK_BUILT   := $(addprefix build/block/,1_synth.v oc_syncgen.cdl) \
                 $(addprefix build/block/6_final.,odb gds v sdc spef)
CELL_CDLS     := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
COMMITTED     := $(LEFS) $(CORNERS:%=lib/oc_central_%.lib)

.PHONY: block flow-report

block: $(BLOCK_BUILT) build/docs/block/flow.md

# The flow keeps its log in build/log/block-flow.log.
$(BLOCK_BUILT) &: $(BLOCK_SOURCES) $(GDS) $(COMMITTED) $(CELL_CDLS) | $(PYDEPS)
	$(call timed,flow,$(PYTHON) -m octick.block flow)

build/docs/block/flow.md: $(BLOCK_BUILT) block/flow/report.tcl $(wildcard octick/block/*.py) | $(PYDEPS)
	$(call timed,flow,$(PYTHON) -m octick.block report)

# Like area, this copies the built report over the committed one.
flow-report: docs/block/flow.md

docs/block/flow.md: build/docs/block/flow.md
	@mkdir -p $(dir $@)
	cp $< $@

# BLOCK PAGE

BLOCK_PAGE_FILES   := oc_syncgen.md oc_syncgen_layout.svg oc_syncgen_wave.svg
BUILT_BLOCK_PAGE   := $(BLOCK_PAGE_FILES:%=build/docs/block/%)
BLOCK_PAGE_SOURCES := octick/block/page.py octick/block/stat.py $(wildcard octick/sheets/*.py) \
                      benches/syncgen.py \
                      block/rtl/oc_syncgen.v signoff/syncgen.toml signoff/syncgen.limits.toml
BLOCK_RUN          := build/signoff/syncgen/spec/values.csv \
                      build/signoff/syncgen/spec/syncgen/typ_1p20V_25C/syncgen.dat

# `make block-page BLOCK_PAGE_FLAGS=--allow-missing` marks a figure that the last sign-off
# run lacks as not available instead of failing.
BLOCK_PAGE_FLAGS ?=

.PHONY: block-page block-datasheet

block-page: $(BUILT_BLOCK_PAGE)

# Like datasheets, this copies the built page over the committed one.
block-datasheet: $(BLOCK_PAGE_FILES:%=docs/block/%)

# The sign-off run's figures, waveform and stat reports have no rule here, because signoff
# empties build/signoff at the start of every run. octick.block page says so when they are
# missing.
$(BUILT_BLOCK_PAGE) &: $(BLOCK_BUILT) $(BLOCK_PAGE_SOURCES) $(wildcard $(BLOCK_RUN)) | $(PYDEPS)
	$(call timed,block page,$(PYTHON) -m octick.block page $(BLOCK_PAGE_FLAGS))

$(BLOCK_PAGE_FILES:%=docs/block/%): docs/block/%: build/docs/block/%
	@mkdir -p $(dir $@)
	cp $< $@

# SIGN-OFF

# flat netlists in build/extracted/
extract: gds
	signoff extract signoff/central.toml

# Each configuration in turn, stopping at the first failure. The last line is checked too,
# because signoff also exits 0 for PARTIAL. Logs stay outside build/signoff/, which signoff
# empties at the start of every run.
SIGNOFF_CONFIGS := central syncgen

signoff: gds views block
	@mkdir -p build/log
	@for config in $(SIGNOFF_CONFIGS); do \
	  log=build/log/signoff-$$config.log; \
	  start=$$(date +%s); \
	  signoff run signoff/$$config.toml 2>&1 | tee $$log; \
	  echo "signoff $$config $$start $$(date +%s)" >> $(STEPS); \
	  last=$$(tail -n 1 $$log | tr -d '\r'); \
	  case "$$last" in \
	    "SIGNOFF PASS "*|"SIGNOFF OPEN "*) ;; \
	    *) echo "make: the last line of signoff run signoff/$$config.toml is not SIGNOFF PASS or SIGNOFF OPEN: $$last" >&2; exit 1 ;; \
	  esac; \
	done

# One worker a core, because most tests wait on one ngspice or Yosys run. An idle worker
# takes tests queued for a busy one, so the slow bench tests do not gather at the end.
pytest: | $(PYDEPS)
	$(call timed,pytest,$(PYTHON) -m pytest -q -n $$(nproc) --dist worksteal --durations=10 tests)

# CI

# In order, stopping at the first failure. The layouts, then the characterisation beside
# the block's place and route, then the datasheets beside the block page run two at a time.
test:
	@mkdir -p build/log && rm -f $(STEPS)
	$(MAKE) -j2 gds
	$(MAKE) -j2 views block
	$(MAKE) signoff
	$(MAKE) -j2 sheets block-page
	$(MAKE) pytest
	@$(MAKE) --no-print-directory steps

# wall time of each step from build/log/steps.txt, and of each signoff group from its log
steps:
	@test -s $(STEPS) || { echo "make: $(STEPS) is empty; run make test first" >&2; exit 1; }
	@echo "step times (wall, seconds; steps that ran side by side overlap)"
	@awk '{ name = $$1; for (i = 2; i < NF - 1; i++) name = name " " $$i; \
	        if (!(name in first) || $$(NF - 1) < first[name]) first[name] = $$(NF - 1); \
	        if ($$NF > last[name]) last[name] = $$NF; \
	        if (!(name in seen)) { seen[name] = 1; order[++n] = name } } \
	      END { for (k = 1; k <= n; k++) printf "  %-22s %6d\n", order[k], last[order[k]] - first[order[k]] }' $(STEPS)
	@for config in $(SIGNOFF_CONFIGS); do \
	  test -f build/log/signoff-$$config.log || continue; \
	  grep -E '^(PASS|OPEN|FAIL|N/A) +[a-z]+ .*, [0-9]+ s$$' build/log/signoff-$$config.log \
	    | awk -v config=$$config '{ printf "  %-22s %6d\n", "signoff " config " " $$2, $$(NF - 1) }'; \
	done

clean:
	rm -rf build
