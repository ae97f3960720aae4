# ----------------------------------------------------------------------------
# Makefile : kapode views, unit tests and sign-off
# ----------------------------------------------------------------------------

VENV    ?= .venv
PYTHON  ?= $(VENV)/bin/python
SIGNOFF ?= signoff
SETUP    = $(VENV)/.installed

CELLS      = octopus_comparator octopus_bias octopus_pixel
AER_CELLS  = aer_arbiter2 aer_sender aer_control
AER_BUILT  = aer_tree16 aer_encoder16 aer_edge16 aer_tree4 aer_encoder4 aer_edge4
# the 16-row edge alone in a top cell that is extracted with resistance; no LEF
RC_CELLS   = aer_edge16_rc
TILE       = octopus_tile4x4
# the abutment proof; no LEF
ARRAY      = octopus_array8x8
SCHEMATICS = $(CELLS:%=build/schematics/%.spice) $(AER_CELLS:%=build/schematics/%.spice) \
             $(AER_BUILT:%=build/schematics/%.spice) $(RC_CELLS:%=build/schematics/%.spice) \
             build/schematics/$(TILE).spice build/schematics/$(ARRAY).spice
LAYOUTS    = $(CELLS:%=build/gds/%.gds) $(AER_CELLS:%=build/gds/%.gds) $(AER_BUILT:%=build/gds/%.gds) \
             $(RC_CELLS:%=build/gds/%.gds) build/gds/$(TILE).gds build/gds/$(ARRAY).gds
LEFS       = $(CELLS:%=build/lef/%.lef) $(AER_CELLS:%=build/lef/%.lef) $(AER_BUILT:%=build/lef/%.lef) \
             build/lef/$(TILE).lef
GUARDED    = build/gds/octopus_comparator.gds
MAGICRC    = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

SIZES_octopus_comparator = sizes/comparator.toml
SIZES_octopus_bias       = sizes/bias.toml
SIZES_octopus_pixel      = sizes/pixel.toml
SIZES_aer_arbiter2       = sizes/aer_arbiter2.toml
SIZES_aer_sender         = sizes/aer_sender.toml
SIZES_aer_control        = sizes/aer_control.toml

# comparator sizing study
SIZE_SEED    = 1
SIZE_TRIALS  = 240
SIZE_WORKERS ?= $(shell nproc)
SIZE_CHECK   = build/size-check
SIZE_ARGS    = --seed $(SIZE_SEED) --trials $(SIZE_TRIALS) --workers $(SIZE_WORKERS)

# pixel checks
REST_WORKERS ?= $(shell nproc)

.PHONY: all schematics layout lef views size check-size check-handcalc check-guard check-rest \
        check-cases cint check-cint lines check-lines handshake check-handshake handshake-ladder unit signoff test clean \
        character edge ladder rc

all: schematics layout lef

# ============================================================================
# Python environment
# ============================================================================

# every target that runs Python needs the project's environment
$(SETUP): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -e ".[test]"
	@touch $@

# ============================================================================
# Views
# ============================================================================

schematics: $(SCHEMATICS)

build/schematics/%.spice: schematics/%.spice kapode/schematic.py | $(SETUP)
	$(PYTHON) -m kapode.schematic $< $(SIZES_$*) $@

build/schematics/octopus_comparator.spice: sizes/comparator.toml
build/schematics/octopus_bias.spice: sizes/bias.toml
build/schematics/octopus_pixel.spice: sizes/pixel.toml
build/schematics/aer_arbiter2.spice: sizes/aer_arbiter2.toml
build/schematics/aer_sender.spice: sizes/aer_sender.toml
build/schematics/aer_control.spice: sizes/aer_control.toml

# the tree, encoder and edge of each size come from the edge generator
build/schematics/aer_tree%.spice: kapode/aer.py kapode/schematic.py | $(SETUP)
	$(PYTHON) -m kapode.aer aer_tree$* $@

build/schematics/aer_encoder%.spice: kapode/aer.py kapode/schematic.py sizes/aer_encoder.toml | $(SETUP)
	$(PYTHON) -m kapode.aer aer_encoder$* sizes/aer_encoder.toml $@

build/schematics/aer_edge%.spice: kapode/aer.py kapode/schematic.py sizes/aer_edge.toml | $(SETUP)
	$(PYTHON) -m kapode.aer aer_edge$* sizes/aer_edge.toml $@

# the tile and the array, of pixel and tile instances
build/schematics/$(TILE).spice build/schematics/$(ARRAY).spice: build/schematics/%.spice: \
    kapode/tile.py kapode/aer.py kapode/schematic.py | $(SETUP)
	$(PYTHON) -m kapode.tile $* $@

layout: $(LAYOUTS)

$(LAYOUTS) &: $(wildcard kapode/*.py kapode/layout/*.py kapode/cells/*.py) $(wildcard sizes/*.toml) \
              $(wildcard schematics/aer_*.spice) | $(SETUP)
	$(PYTHON) -m kapode.build build/gds $(CELLS) $(AER_CELLS) $(AER_BUILT) $(RC_CELLS) $(TILE) $(ARRAY)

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

size: $(SETUP)
	$(PYTHON) -m kapode.sizing.study $(SIZE_ARGS) --runs build/sizing \
	  --sizes sizes/comparator.toml --bias sizes/bias.toml --report doc/sizing.rst

# the study again from its seed, which must give the committed files exactly;
# at the lowest priority, so that beside the sign-off it takes only idle cores
check-size: $(SETUP)
	@rm -rf $(SIZE_CHECK) && mkdir -p $(SIZE_CHECK)
	nice -n 19 $(PYTHON) -m kapode.sizing.study $(SIZE_ARGS) --runs $(SIZE_CHECK)/runs \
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

check-handcalc: $(SETUP)
	$(PYTHON) -m kapode.sizing.handcalc --run build/handcalc

# pixel event node at rest over the five processes at 85 C, schematic and extracted
check-rest: build/extracted/octopus_pixel.spice build/extracted/octopus_bias.spice $(SETUP)
	$(PYTHON) -m kapode.checks.rest --sizes sizes/pixel.toml --runs build/rest/schematic \
	  --workers $(REST_WORKERS)
	$(PYTHON) -m kapode.checks.rest --extracted build/extracted --runs build/rest/extracted \
	  --workers $(REST_WORKERS)

# pixel grst, clear, read and window cases at every corner, after extraction
check-cases: build/extracted/octopus_pixel.spice build/extracted/octopus_bias.spice $(SETUP)
	$(PYTHON) -m kapode.checks.cases --extracted build/extracted --runs build/cases \
	  --workers $(REST_WORKERS)

build/extracted/%.spice: build/gds/%.gds build/schematics/%.spice
	@rm -f $@
	$(SIGNOFF) extract signoff/octopus.toml $*
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

# LVS of the tile reads the pixel's subcircuits
build/extracted/$(TILE).spice: build/schematics/octopus_pixel.spice \
    build/schematics/octopus_comparator.spice

# integration capacitance table, which must follow the sizes and the layout
cint: build/extracted/octopus_pixel.spice $(SETUP)
	$(PYTHON) -m kapode.sizing.cint --extracted build/extracted/octopus_pixel.spice \
	  --runs build/cint --report doc/cint.rst --workers $(REST_WORKERS)

check-cint: build/extracted/octopus_pixel.spice $(SETUP)
	@rm -rf build/cint-check && mkdir -p build/cint-check
	$(PYTHON) -m kapode.sizing.cint --extracted build/extracted/octopus_pixel.spice \
	  --runs build/cint-check/runs --report build/cint-check/cint.rst --workers $(REST_WORKERS)
	@cmp -s doc/cint.rst build/cint-check/cint.rst || { \
	  echo "doc/cint.rst differs from the sizes or the layout, run make cint"; \
	  diff doc/cint.rst build/cint-check/cint.rst | head -20; exit 1; }

# row line ladders of the AER edge benches, which must follow the layout
lines: build/extracted/octopus_pixel.spice $(SETUP)
	$(PYTHON) -m kapode.rowline --extracted build/extracted/octopus_pixel.spice \
	  --runs build/rowline --out benches/row_line.inc

check-lines: build/extracted/octopus_pixel.spice $(SETUP)
	@rm -rf build/lines-check && mkdir -p build/lines-check
	$(PYTHON) -m kapode.rowline --extracted build/extracted/octopus_pixel.spice \
	  --runs build/lines-check/runs --out build/lines-check/row_line.inc
	@cmp -s benches/row_line.inc build/lines-check/row_line.inc || { \
	  echo "benches/row_line.inc differs from the layout, run make lines"; \
	  diff benches/row_line.inc build/lines-check/row_line.inc | head -20; exit 1; }

check-guard: $(GUARDED) $(SETUP)
	@status=0; for gds in $(GUARDED); do \
	  $(PYTHON) -m kapode.checks.guard $$gds $$(basename $$gds .gds) || status=1; \
	done; exit $$status

# the tile's handshake deck, written from the judge's pattern table
handshake: $(SETUP)
	$(PYTHON) -m kapode.handshake

check-handshake: $(SETUP)
	$(PYTHON) -m kapode.handshake --check

# the convergence ladder of the handshake deck at tt, ss_cold and ff_hot on the
# extracted tile and edges, outside make test; rewrites its section of
# doc/ladder.rst
LADDER_COMMIT ?= $(shell git rev-parse --short HEAD)

handshake-ladder: all $(SETUP)
	$(PYTHON) -m kapode.handshake --ladder build/ladder
	rm -rf build/ladder/runs
	$(SIGNOFF) sim -j $(CHARACTER_WORKERS) --out build/ladder/runs build/ladder/ladder.toml \
	  hs_finest hs_idle hs_t3 hs_bypass
	$(PYTHON) -m kapode.handshake --report build/ladder/runs --commit $(LADDER_COMMIT)

# the tests of net names read the extracted pixel and tile
unit: build/extracted/octopus_pixel.spice build/extracted/$(TILE).spice $(SETUP)
	$(PYTHON) -m pytest -q -rx tests

signoff: all
	$(SIGNOFF) run signoff/octopus.toml

test: all
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory check-guard || status=1; \
	$(MAKE) --no-print-directory check-handcalc || status=1; \
	$(MAKE) --no-print-directory check-rest || status=1; \
	$(MAKE) --no-print-directory check-cases || status=1; \
	$(MAKE) --no-print-directory check-cint || status=1; \
	$(MAKE) --no-print-directory check-lines || status=1; \
	$(MAKE) --no-print-directory check-handshake || status=1; \
	mkdir -p build; rm -f build/check-size.status; \
	( $(MAKE) --no-print-directory check-size > build/check-size.log 2>&1; \
	  echo $$? > build/check-size.status ) & size=$$!; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$size; cat build/check-size.log; \
	test "$$(cat build/check-size.status)" = 0 || { echo "check-size failed"; status=1; }; \
	exit $$status

clean:
	rm -rf build

# ============================================================================
# Characterisation
# ============================================================================

# pixel rate, dark rate, event aging and crossings, outside make test
CHARACTER_NETLIST ?= extracted
CHARACTER_WORKERS ?= 4

character: build/extracted/octopus_pixel.spice build/extracted/octopus_bias.spice $(SETUP)
	$(PYTHON) -m kapode.character --netlist $(CHARACTER_NETLIST) --runs build/character \
	  --report doc/character.rst --plot doc/rate.svg --workers $(CHARACTER_WORKERS)

# AER edge benches at the corners and crossings, outside make test; EDGE_NETLIST
# is schematic or extracted
EDGE_NETLIST ?= schematic

edge: schematics $(if $(filter extracted,$(EDGE_NETLIST)),build/extracted/aer_edge16.spice) $(SETUP)
	$(PYTHON) -m kapode.edge --netlist $(EDGE_NETLIST) --runs build/edge/$(EDGE_NETLIST) \
	  --workers $(CHARACTER_WORKERS)

# the edges with resistance at ss_cold, outside make test: reqack4 on aer_edge4,
# and the edge pattern's two parts on aer_edge16, each extracted with
# capacitance only and with resistance; doc/aer.rst, section 7, compares them.
# build/rc/octopus_rc.toml is the configuration with every bench's minutes
# raised to 600 and the two pattern decks taken from build/rc, where their
# trtol is RC_TRTOL: on the RC netlist a pattern run at the sign-off trtol of 1
# had not ended its first case after 25 minutes. Each run of signoff sim
# extracts into its own folder.
RC_CORNER ?= ss_cold
RC_TRTOL  ?= 7
RC_DECKS   = edgepattern edgesweep

build/rc/octopus_rc.toml: signoff/octopus.toml $(RC_DECKS:%=benches/%.sp)
	@mkdir -p build/rc
	for deck in $(RC_DECKS); do \
	  sed 's/^\.option klu trtol=1 /.option klu trtol=$(RC_TRTOL) /' benches/$$deck.sp \
	    > build/rc/$$deck.sp; \
	  grep -q '^\.option klu trtol=$(RC_TRTOL) ' build/rc/$$deck.sp || \
	    { echo "build/rc/$$deck.sp: no trtol line was rewritten"; exit 1; }; \
	done
	sed -e 's#^deck    = "benches/\(edgepattern\|edgesweep\)\.sp"#deck    = "build/rc/\1.sp"#' \
	  -e 's/^minutes = .*/minutes = 600/' $< > $@
	@test "$$(grep -c '^deck    = "build/rc/' $@)" = 2 || { echo "$@: the pattern decks were not replaced"; exit 1; }

rc: all build/rc/octopus_rc.toml
	$(SIGNOFF) sim --out build/rc/c build/rc/octopus_rc.toml reqack4 $(RC_DECKS) \
	  --corner $(RC_CORNER) | tee build/rc/c.txt
	$(SIGNOFF) sim -D edge_parasitics=rc --out build/rc/rc build/rc/octopus_rc.toml reqack4 \
	  $(RC_DECKS) --corner $(RC_CORNER) | tee build/rc/rc.txt

# convergence ladder of the step control of the edge pattern's two parts on
# the extracted edge at tt, ss_cold and ff_hot, outside make test; its table
# is doc/ladder.rst, which doc/aer.rst includes. A run of the same deck left in
# build/ladder stands with its usage; remove build/ladder for a fresh ladder.
# LADDER_RUNGS names the rungs to run after the finest, all of them by default.
LADDER_WORKERS ?= $(shell nproc)
LADDER_RUNGS   ?=

ladder: build/extracted/aer_edge16.spice $(SETUP)
	$(PYTHON) -m kapode.ladder --netlist extracted --runs build/ladder \
	  --workers $(LADDER_WORKERS) --report doc/ladder.rst --reuse \
	  $(if $(LADDER_RUNGS),--rungs $(LADDER_RUNGS)) \
	  --run "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- benches kapode || echo ' with changes')"
