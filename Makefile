# Octick: one target per view. `make` builds every cell's layout and LEF;
# `make test` is what CI runs (.ci/run).

PYTHON ?= python3

# Every cell is a folder cells/NAME holding NAME.toml (generator parameters)
# and NAME.cdl (schematic).
CELLS := $(sort $(notdir $(patsubst %/,%,$(wildcard cells/*/))))
GDS   := $(CELLS:%=build/gds/%.gds)
LEFS  := $(CELLS:%=lef/%.lef)

# What every generated layout depends on besides its own cell files.
TEMPLATES := $(wildcard layout/templates/*.j2)
GENERATOR := $(wildcard octick/layout/*.py)

# The verdict line of a sign-off run is kept here, outside build/signoff/,
# which signoff empties at the start of every run.
SIGNOFF_LOG := build/log/signoff-central.log

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.SECONDEXPANSION:

.PHONY: all gds lef extract signoff pytest test clean

all: gds lef

gds: $(GDS)

# The Python packages the project imports (requirements.txt), installed once per
# requirements file, so that `make` and `make test` alone set a fresh machine up.
PYDEPS := build/.requirements-installed
$(PYDEPS): requirements.txt
	@mkdir -p $(dir $@)
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt
	@touch $@

lef: $(LEFS)

# One generator run writes build/gds/NAME.gds, build/cells/NAME.mag and
# build/lef/NAME.lef; it exits non-zero on any error.
build/gds/%.gds: cells/$$*/$$*.toml cells/$$*/$$*.cdl $(TEMPLATES) $(GENERATOR) | $(PYDEPS)
	$(PYTHON) -m octick.layout $*

# The committed LEF (lef/NAME.lef) is a copy of the built one. `make test` does not
# refresh it: signoff's rebuilt check holds the committed copy to the one just built,
# so a layout change committed without its LEF fails CI.
lef/%.lef: build/gds/%.gds
	@test -s build/lef/$*.lef || { echo "make: $< was built but build/lef/$*.lef is missing" >&2; exit 1; }
	cp build/lef/$*.lef $@

# Flat extracted netlists of the central cells (build/extracted/NAME.spice),
# for characterisation and for looking at; `signoff run` extracts on its own.
extract: gds
	signoff extract signoff/central.toml

# signoff exits 0 for PASS and OPEN and 1 for FAIL; its last line is checked
# as well, so that nothing but PASS or OPEN ever passes here.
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

# In this order, stopping at the first failure, whatever -j says.
test:
	$(MAKE) gds
	$(MAKE) signoff
	$(MAKE) pytest

clean:
	rm -rf build
