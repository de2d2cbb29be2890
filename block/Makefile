# The block's grid, routing and GDS (Library design, section 11).
# Included by the top Makefile (`include block/Makefile`), or run alone from the project's root:
#   make -f block/Makefile block       OpenROAD: floorplan, fixed placement, pins, grid, routing; then the GDS
#   make -f block/Makefile block-gds   re-merge only: the routed DEF with the cells' GDS from build/gds
# Inputs in build/block (the block's generator writes them): anysupply_block.v, placement.tcl, placement.json;
# the cells' LEF (cells/<cell>/<cell>.lef) for every described cell.

SHELL     := /bin/bash
PY        ?= .venv/bin/python
PYTHON    ?= python3
BLOCK_DIR ?= build/block
# The cells whose LEF the flow reads, from the cells' descriptions (the top Makefile sets CELLS the same way).
CELLS     ?= $(shell $(PYTHON) -m anysupply cells)
ifeq ($(strip $(CELLS)),)
$(error no cell list: `$(PYTHON) -m anysupply cells` failed (its message is above))
endif

.PHONY: block block-gds

block:
	@mkdir -p $(BLOCK_DIR)
	ANYSUPPLY_CELLS="$(CELLS)" BLOCK_IN=$(BLOCK_DIR) BLOCK_OUT=$(BLOCK_DIR) openroad -exit -no_init block/flow.tcl 2>&1 | \
	  tee $(BLOCK_DIR)/flow.log; \
	  test $${PIPESTATUS[0]} -eq 0
	$(MAKE) -f block/Makefile block-gds PY=$(PY) BLOCK_DIR=$(BLOCK_DIR)

block-gds:
	$(PY) block/merge_gds.py --def $(BLOCK_DIR)/6_final.def --out $(BLOCK_DIR)/6_final.gds
