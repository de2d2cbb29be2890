# anysupply-cells: the library's build.
#   make                 the main job: every GDS, extraction, views (LEF, Liberty, Verilog, datasheets)
#   make test            unit tests, the whole build, signoff run, then signoff/pending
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

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: block-inputs block-checks publish all venv template gds extract lef characterise liberty verilog datasheet views \
        test unit signoff pending results vddl clean

all: views block-checks
	@echo "layouts:    build/gds/"
	@echo "extracted:  build/extracted/"
	@echo "views:      cells/<cell>/ (LEF, Verilog, datasheet), lib/ (Liberty), lef/ (site)"
	@echo "block:      build/block/ (6_final.odb, 6_final.gds, 6_final.v)"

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

signoff: views block-checks
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending: what is not met yet ----"
	@cat signoff/pending

# Each stage prints its wall time. The signoff stage's status is the target's; pending prints either way.
STAGE = t0=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - t0 )) s"; [ $$status -eq 0 ]

# The build comes first: some unit tests read the extracted netlists.
test: venv
	@$(call STAGE,$(MAKE) --no-print-directory views,build)
	@$(call STAGE,$(MAKE) --no-print-directory block-checks,block)
	@$(call STAGE,$(MAKE) --no-print-directory unit,unit tests)
	@$(call STAGE,$(MAKE) --no-print-directory signoff,signoff run); status=$$?; \
	  $(MAKE) --no-print-directory pending; exit $$status

# The block (Library design, section 11): the generator's netlist and fixed gapless placement, the domain
# check, then block/Makefile's OpenROAD flow (grid, routing) and GDS merge, then the checks on the routed block.
include block/Makefile

block-inputs: venv
	$(PY) -m anysupply block-netlist
	$(PY) -m anysupply block-place
	$(PY) -m anysupply gapless-check build/block/placement.json
	$(PY) -m anysupply domain-check

block: block-inputs gds lef

block-checks: block
	$(PY) -m anysupply gapless-check build/block/6_final.def
	$(PY) -m anysupply domain-check build/block/6_final.v

vddl: venv
	$(PY) -m anysupply vddl

results: vddl

clean:
	rm -rf build
