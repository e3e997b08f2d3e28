PYTHON ?= python3

# CELLS AND INPUTS

# cells/NAME/{NAME.toml, NAME.cdl}
CELLS := $(sort $(notdir $(patsubst %/,%,$(wildcard cells/*/))))
GDS   := $(CELLS:%=build/gds/%.gds)
LEFS  := $(CELLS:%=lef/%.lef)

# shared by every layout
TEMPLATES := $(wildcard layout/templates/*.j2)
GENERATOR := $(wildcard octick/layout/*.py)

# Keep the sign-off log outside build/signoff/, which signoff empties at the start of
# every run.
SIGNOFF_LOG := build/log/signoff-central.log

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.SECONDEXPANSION:

.PHONY: all gds lef extract signoff pytest test clean

all: gds lef

gds: $(GDS)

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
	$(PYTHON) -m octick.layout $*

# `make test` never refreshes the committed LEF. signoff's rebuilt check holds it to the
# one just built, so a layout change committed without its LEF fails CI.
lef/%.lef: build/gds/%.gds
	@test -s build/lef/$*.lef || { echo "make: $< was built but build/lef/$*.lef is missing" >&2; exit 1; }
	cp build/lef/$*.lef $@

# SIGN-OFF

# flat netlists in build/extracted/
extract: gds
	signoff extract signoff/central.toml

# Check the last line too, because signoff also exits 0 for PARTIAL.
signoff: gds
	@mkdir -p $(dir $(SIGNOFF_LOG))
	signoff run signoff/central.toml 2>&1 | tee $(SIGNOFF_LOG)
	@last=$$(tail -n 1 $(SIGNOFF_LOG) | tr -d '\r'); \
	case "$$last" in \
	  "SIGNOFF PASS "*|"SIGNOFF OPEN "*) ;; \
	  *) echo "make: the last line of signoff is not SIGNOFF PASS or SIGNOFF OPEN: $$last" >&2; exit 1 ;; \
	esac

pytest: | $(PYDEPS)
	$(PYTHON) -m pytest -q tests

# CI

# in order, stopping at the first failure, whatever -j says
test:
	$(MAKE) gds
	$(MAKE) signoff
	$(MAKE) pytest

clean:
	rm -rf build
