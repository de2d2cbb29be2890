"""Command line: python -m anysupply <verb> [arguments]. The Makefile calls it."""
from __future__ import annotations

import importlib
import sys

# verb -> (module, function, one line of help). Each function takes the remaining argv.
VERBS = {
    "cells": ("anysupply.celldesc", "main", "[--class logic]: the described cells' names (cells/CELL/CELL.toml)"),
    "template": ("anysupply.templatedoc", "main", "write lef/anysupply_site.lef, block/template.tcl and docs/template.md"),
    "signoff-corners": ("anysupply.signoffcorners", "main", "write signoff/corners.toml from the template"),
    "gds": ("anysupply.layout", "build_main", "CELL...: run cells/CELL/CELL.py into build/gds/CELL.gds"),
    "lef": ("anysupply.abstract", "main", "CELL...: write cells/CELL/CELL.lef from build/gds/CELL.gds"),
    "pin-access": ("anysupply.pinaccess", "main", "LEF...: each signal pin's Via1 points on the grid; fail one with fewer than two"),
    "characterise": ("anysupply.characterise", "main", "CELL... [--corner C] [--cells DIR --out DIR --bound N]: tables from build/extracted"),
    "liberty": ("anysupply.liberty", "main", "write lib/<library>_<corner>.lib from the characterised tables (--library kitref: the kit cells' own)"),
    "verilog": ("anysupply.verilog", "main", "CELL...: write cells/CELL/CELL.v"),
    "datasheet": ("anysupply.datasheet", "main", "CELL...: write cells/CELL/datasheet.md"),
    "vddl": ("anysupply.studies.vddl", "main", "the VDDL sweep (studies/vddl)"),
    "block-netlist": ("anysupply.block.netlist", "main", "write build/block/anysupply_block.v and its port table"),
    "block-place": ("anysupply.block.placement", "main", "[--order chain|kinds] [--out DIR]: write DIR/placement.tcl and placement.json"),
    "gapless-check": ("anysupply.block.gapless", "main", "PLACEMENT.json|DEF: fail on a row with a gap or an overlap"),
    "domain-check": ("anysupply.block.domain", "main", "R1 and R2 of the domain rules on the block's netlist"),
    "via1-grid": ("anysupply.block.via1grid", "main", "DEF: count the routed block's signal Via1 and those off the routing grid"),
    "block-report": ("anysupply.block.report", "main", "DIR...: each routed block's order, wire, violations, off-grid Via1; fail on a violation"),
    "corners": ("anysupply.templatedoc", "corners_main", "print the corner table built from VDDL_NOM"),
}


def usage() -> str:
    lines = ["usage: python -m anysupply <verb> [arguments]", ""]
    lines += [f"  {verb:13s} {text}" for verb, (_, _, text) in VERBS.items()]
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    if not argv or argv[0] in ("-h", "--help", "help"):
        print(usage())
        return 0 if argv else 2
    verb, rest = argv[0], argv[1:]
    if verb not in VERBS:
        print(f"anysupply: unknown verb {verb!r}\n\n{usage()}", file=sys.stderr)
        return 2
    module, function, _ = VERBS[verb]
    result = getattr(importlib.import_module(module), function)(rest)
    return int(result or 0)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
