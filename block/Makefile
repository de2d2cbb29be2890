# The block's grid, routing and GDS (Library design, section 11).
# Included by the top Makefile (`include block/Makefile`), or run alone from the project's root:
#   make -f block/Makefile block       OpenROAD: floorplan, fixed placement, pins, grid, routing; then the GDS
#   make -f block/Makefile block-gds   re-merge only: the routed DEF with the cells' GDS from build/gds
# Each runs on every folder of BLOCK_DIRS: the block in its two fixed row orders, build/block (order chain) and
# build/block_second (order kinds; anysupply/block/placement.py states both). `make -f block/Makefile block-one
# BLOCK_DIR=build/block` routes one folder.
# Inputs in each folder (the block's generator writes them): anysupply_block.v, placement.tcl, placement.json;
# the cells' LEF (cells/<cell>/<cell>.lef) for every described cell.

SHELL        := /bin/bash
PY           ?= .venv/bin/python
PYTHON       ?= python3
BLOCK_FIRST  ?= build/block
BLOCK_SECOND ?= build/block_second
BLOCK_DIRS   ?= $(BLOCK_FIRST) $(BLOCK_SECOND)
BLOCK_DIR    ?= $(BLOCK_FIRST)
# The cells whose LEF the flow reads, from the cells' descriptions (the top Makefile sets CELLS the same way).
CELLS        ?= $(shell $(PYTHON) -m anysupply cells)
ifeq ($(strip $(CELLS)),)
$(error no cell list: `$(PYTHON) -m anysupply cells` failed (its message is above))
endif

.PHONY: block block-gds block-one block-gds-one

block:
	@for d in $(BLOCK_DIRS); do \
	  $(MAKE) --no-print-directory -f block/Makefile block-one PY=$(PY) BLOCK_DIR=$$d || exit 1; \
	done

block-gds:
	@for d in $(BLOCK_DIRS); do \
	  $(MAKE) --no-print-directory -f block/Makefile block-gds-one PY=$(PY) BLOCK_DIR=$$d || exit 1; \
	done

# One folder: the flow, its wall time, then the GDS.
block-one:
	@mkdir -p $(BLOCK_DIR)
	t0=$$(date +%s%N); \
	  ANYSUPPLY_CELLS="$(CELLS)" BLOCK_IN=$(BLOCK_DIR) BLOCK_OUT=$(BLOCK_DIR) openroad -exit -no_init block/flow.tcl 2>&1 | \
	  tee $(BLOCK_DIR)/flow.log; \
	  status=$${PIPESTATUS[0]}; \
	  ms=$$(( ($$(date +%s%N) - t0) / 1000000 )); \
	  printf 'block: %s: openroad %d.%02d s wall\n' $(BLOCK_DIR) $$((ms / 1000)) $$((ms % 1000 / 10)); \
	  test $$status -eq 0
	$(MAKE) --no-print-directory -f block/Makefile block-gds-one PY=$(PY) BLOCK_DIR=$(BLOCK_DIR)

block-gds-one:
	$(PY) block/merge_gds.py --def $(BLOCK_DIR)/6_final.def --out $(BLOCK_DIR)/6_final.gds
