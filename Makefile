# ----------------------------------------------------------------------------
# Makefile : kapode views, unit tests and sign-off
# ----------------------------------------------------------------------------

PYTHON ?= python3
SIGNOFF ?= signoff

CELLS      = octopus_comparator octopus_bias
SCHEMATICS = $(CELLS:%=build/schematics/%.spice)
LAYOUTS    = $(CELLS:%=build/gds/%.gds)
LEFS       = $(CELLS:%=build/lef/%.lef)
GUARDED    = build/gds/octopus_comparator.gds
MAGICRC    = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

SIZES_octopus_comparator = sizes/comparator.toml
SIZES_octopus_bias       = sizes/bias.toml

# comparator sizing study
SIZE_SEED    = 1
SIZE_TRIALS  = 240
SIZE_WORKERS ?= $(shell nproc)
SIZE_CHECK   = build/size-check
SIZE_ARGS    = --seed $(SIZE_SEED) --trials $(SIZE_TRIALS) --workers $(SIZE_WORKERS)

.PHONY: all schematics layout lef views size check-size check-handcalc check-guard unit signoff test clean

all: schematics layout lef

# ============================================================================
# Views
# ============================================================================

schematics: $(SCHEMATICS)

build/schematics/%.spice: schematics/%.spice kapode/schematic.py
	$(PYTHON) -m kapode.schematic $< $(SIZES_$*) $@

build/schematics/octopus_comparator.spice: sizes/comparator.toml
build/schematics/octopus_bias.spice: sizes/bias.toml

layout: $(LAYOUTS)

$(LAYOUTS) &: $(wildcard kapode/*.py kapode/layout/*.py kapode/cells/*.py) $(wildcard sizes/*.toml)
	$(PYTHON) -m kapode.build build/gds $(CELLS)

lef: $(LEFS)

build/lef/%.lef: build/gds/%.gds kapode/views/lef.tcl
	@mkdir -p build/lef
	LEF_CELL=$* LEF_GDS=$< LEF_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) \
	  kapode/views/lef.tcl > build/lef/$*.magic.log 2>&1 || { cat build/lef/$*.magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# committed copies of the abstract views
views: $(LEFS)
	mkdir -p lef && cp $(LEFS) lef/

# ============================================================================
# Sizing
# ============================================================================

size:
	$(PYTHON) -m kapode.sizing.study $(SIZE_ARGS) --runs build/sizing \
	  --sizes sizes/comparator.toml --bias sizes/bias.toml --report doc/sizing.rst

# the study again from its seed, which must give the committed files exactly
check-size:
	@rm -rf $(SIZE_CHECK) && mkdir -p $(SIZE_CHECK)
	$(PYTHON) -m kapode.sizing.study $(SIZE_ARGS) --runs $(SIZE_CHECK)/runs \
	  --sizes $(SIZE_CHECK)/comparator.toml --bias $(SIZE_CHECK)/bias.toml \
	  --report $(SIZE_CHECK)/sizing.rst
	@status=0; \
	for pair in sizes/comparator.toml:comparator.toml sizes/bias.toml:bias.toml \
	            doc/sizing.rst:sizing.rst; do \
	  committed=$${pair%%:*}; again=$(SIZE_CHECK)/$${pair##*:}; \
	  cmp -s $$committed $$again || { echo "$$committed differs from the study's rerun"; \
	    diff $$committed $$again | head -20; status=1; }; \
	done; exit $$status

# ============================================================================
# Checks
# ============================================================================

check-handcalc:
	$(PYTHON) -m kapode.sizing.handcalc --run build/handcalc

check-guard: $(GUARDED)
	@status=0; for gds in $(GUARDED); do \
	  $(PYTHON) -m kapode.checks.guard $$gds $$(basename $$gds .gds) || status=1; \
	done; exit $$status

unit:
	$(PYTHON) -m pytest -q -rx tests

signoff: all
	$(SIGNOFF) run signoff/octopus.toml

test: all
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory check-guard || status=1; \
	$(MAKE) --no-print-directory check-handcalc || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory check-size || status=1; \
	exit $$status

clean:
	rm -rf build
