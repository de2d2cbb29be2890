# anysupply-cells: the library's build.
#   make                 the main job: every GDS, extraction, views (LEF, Liberty, Verilog, datasheets)
#   make test            unit tests, the whole build, signoff run, the kit cells' signoff run, then signoff/pending
#   make kitref          the kit's own cells (kitref/cells) extracted, characterised and written as Liberty
#   make gds CELL=inv_2  one cell's layout;  make views CELL=inv_2  one cell's views
#   make results         the studies at full size (not on every landing)

SHELL      := /bin/bash
PYTHON     ?= python3
VENV       := .venv
PY         := $(VENV)/bin/python
CONFIG     := signoff/anysupply.toml
# The cell lists come from the cells' descriptions (cells/<cell>/<cell>.toml), in the order of the folders'
# names: every cell, and the logic cells (characterised, in Liberty, with Verilog). The description reader
# needs only Python's standard library, so the system python3 lists them when the Makefile is read, before
# the venv exists; a bad description stops make with the reader's message.
CELLS      := $(shell $(PYTHON) -m anysupply cells)
LOGIC      := $(shell $(PYTHON) -m anysupply cells --class logic)
ifeq ($(strip $(CELLS)),)
$(error no cell list: `$(PYTHON) -m anysupply cells` failed (its message is above))
endif
CELL       ?=
# Views are built here and compared by signoff with the committed ones ([[rebuilt]]); `make publish` copies them in.
VIEWS      := build/views
SEL        := $(if $(CELL),$(CELL),$(CELLS))
SEL_LOGIC  := $(if $(CELL),$(filter $(CELL),$(LOGIC)),$(LOGIC))

# The kit's own cells, characterised as the library's are and judged by signoff/kitref.toml (kind models) against
# ngspice and against the kit's own tables. Their descriptions are in kitref/cells; the records go to
# build/kitref/char and the Liberty, one library a corner, to build/kitref/lib (neither is committed).
KITREF        := signoff/kitref.toml
KITREF_CELLS  := $(shell $(PYTHON) -m anysupply cells --root kitref/cells)
KITREF_LEF    := $$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
# The kit cells' transients, tt and ss together, are counted apart from the library's 1,500 (Library design,
# section 10). The bound is the plan's count as `make kitref` printed it (2026-12-20): 462 for the combinational
# tables (sg13g2_inv_2 81 a corner: 1 side state, its own 9 slews x 9 loads; sg13g2_mux2_1 150 a corner: 6 side
# states, 5 slews x 5 loads) and at most 718 for sg13g2_dfrbp_1 (359 a corner: 50 for the Q and Q_N tables, 1 leakage
# walk, 4 references, 38 searches of at most 8 steps). A plan that grows stops before anything runs, and this figure
# is fixed again from its count.
KITREF_BOUND  := 1180
# Cells left out of the kit cells' Liberty at a corner (CELL/CORNER), each with its row in signoff/pending: in kind
# models a missed delay or slew cannot be pending, so the part is left out and listed (`signoff help models`).
# None is left out.
KITREF_LEFT_OUT :=

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: block-inputs block-checks publish all venv template gds extract lef characterise liberty verilog datasheet views \
        test unit signoff pending results vddl clean kitref kitref-signoff

all: views block-checks
	@echo "layouts:    build/gds/"
	@echo "extracted:  build/extracted/"
	@echo "views:      cells/<cell>/ (LEF, Verilog, datasheet), lib/ (Liberty), lef/ (site)"
	@echo "block:      build/block/ and build/block_second/ (6_final.odb, 6_final.gds, 6_final.v), one a row order"

venv: $(VENV)/installed
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

template: venv
	$(PY) -m anysupply template
	$(PY) -m anysupply signoff-corners

gds: template
	$(PY) -m anysupply gds $(SEL)

extract: gds
	signoff extract $(CONFIG) $(SEL)

# The LEF abstracts, then the pin-access check on them: each signal pin needs two Via1 points on the routing grid.
lef: gds
	$(foreach c,$(SEL),$(PY) -m anysupply lef --to $(VIEWS)/cells/$(c) $(c) &&) true
	$(PY) -m anysupply pin-access $(foreach c,$(SEL),$(VIEWS)/cells/$(c)/$(c).lef)

characterise: extract
	$(if $(SEL_LOGIC),$(PY) -m anysupply characterise $(SEL_LOGIC),@echo "no logic cell selected")

liberty: characterise lef
	$(PY) -m anysupply liberty --views $(VIEWS)

verilog: liberty
	$(if $(SEL_LOGIC),$(PY) -m anysupply verilog --views $(VIEWS) $(SEL_LOGIC),@echo "no logic cell selected")

datasheet: verilog lef
	$(PY) -m anysupply datasheet --views $(VIEWS) $(SEL)

views: lef liberty verilog datasheet

# Copy the built views over the committed ones (then review the diff and commit).
publish:
	cp -r $(VIEWS)/. .

unit: venv
	$(PY) -m pytest -q

# The library's whole run judges the first order's block ([routed] on [vars] block); a second run of the routed
# check alone judges the second order's, with its report in its own folder, so that it does not empty the first.
SECOND_SIGNOFF := build/signoff/anysupply-block_second
signoff: views block-checks
	signoff run $(CONFIG); whole=$$?; \
	  signoff run $(CONFIG) --only routed -D block=$(BLOCK_SECOND) --out $(SECOND_SIGNOFF); second=$$?; \
	  [ $$whole -eq 0 ] && [ $$second -eq 0 ]

# The kit's own cells: netlists from the kit's layout (build/extracted/<cell>.spice), records, Liberty.
kitref: venv
	rm -rf build/kitref
	signoff extract $(KITREF)
	$(PY) -m anysupply characterise --cells kitref/cells --out build/kitref/char --bound $(KITREF_BOUND) $(KITREF_CELLS)
	$(PY) -m anysupply liberty --library kitref --cells kitref/cells --char build/kitref/char --lef '$(KITREF_LEF)' \
	  $(foreach c,$(KITREF_LEFT_OUT),--leave-out $(c)) --views build/kitref

# Reads what `make kitref` wrote.
kitref-signoff:
	signoff run $(KITREF)

pending:
	@echo "---- signoff/pending: what is not met yet ----"
	@cat signoff/pending

# Each stage prints its wall time. The signoff stage's status is the target's; pending prints either way.
STAGE = t0=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - t0 )) s"; [ $$status -eq 0 ]

# The build comes first: some unit tests read the extracted netlists. The kit cells' run comes after the
# library's, whatever the library's verdict; either failing fails the target, and pending prints either way.
test: venv
	@$(call STAGE,$(MAKE) --no-print-directory views,build)
	@$(call STAGE,$(MAKE) --no-print-directory block-checks,block)
	@$(call STAGE,$(MAKE) --no-print-directory kitref,kit cells)
	@$(call STAGE,$(MAKE) --no-print-directory unit,unit tests)
	@$(call STAGE,$(MAKE) --no-print-directory signoff,signoff run); library=$$?; \
	  $(call STAGE,$(MAKE) --no-print-directory kitref-signoff,signoff run kitref); kit=$$?; \
	  $(MAKE) --no-print-directory pending; [ $$library -eq 0 ] && [ $$kit -eq 0 ]

# The block (Library design, section 11): the generator's netlist and fixed gapless placement, the domain
# check, then block/Makefile's OpenROAD flow (grid, routing) and GDS merge, then the checks on the routed block.
include block/Makefile

# The block is placed in two fixed row orders, each in its own folder (anysupply/block/placement.py states them):
# order chain in $(BLOCK_FIRST), order kinds in $(BLOCK_SECOND). Both are routed, both checked, and
# block-report prints each one's wire, violations and off-grid Via1 (it fails on a violation).
block-inputs: venv
	$(PY) -m anysupply block-netlist --out $(BLOCK_FIRST)
	$(PY) -m anysupply block-place --order chain --out $(BLOCK_FIRST)
	$(PY) -m anysupply gapless-check $(BLOCK_FIRST)/placement.json
	$(PY) -m anysupply domain-check $(BLOCK_FIRST)/anysupply_block.v --ports $(BLOCK_FIRST)/anysupply_block.ports
	$(PY) -m anysupply block-netlist --out $(BLOCK_SECOND)
	$(PY) -m anysupply block-place --order kinds --out $(BLOCK_SECOND)
	$(PY) -m anysupply gapless-check $(BLOCK_SECOND)/placement.json
	$(PY) -m anysupply domain-check $(BLOCK_SECOND)/anysupply_block.v --ports $(BLOCK_SECOND)/anysupply_block.ports

block: block-inputs gds lef

block-checks: block
	$(PY) -m anysupply gapless-check $(BLOCK_FIRST)/6_final.def
	$(PY) -m anysupply domain-check $(BLOCK_FIRST)/6_final.v --ports $(BLOCK_FIRST)/anysupply_block.ports
	$(PY) -m anysupply gapless-check $(BLOCK_SECOND)/6_final.def
	$(PY) -m anysupply domain-check $(BLOCK_SECOND)/6_final.v --ports $(BLOCK_SECOND)/anysupply_block.ports
	$(PY) -m anysupply block-report $(BLOCK_FIRST) $(BLOCK_SECOND)

vddl: venv
	$(PY) -m anysupply vddl

results: vddl

clean:
	rm -rf build
