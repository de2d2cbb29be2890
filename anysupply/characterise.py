"""The characterisation's plan and run: python -m anysupply characterise CELL... [--corner C] [--cells DIR] [--out DIR] [--bound N].

Each named cell's description (<cells>/<cell>/<cell>.toml; the project's cells/ unless --cells names another
folder, such as kitref/cells for the kit's own cells) says what it is: a flip-flop (a description
with [flop]) goes to the flip-flop characteriser (anysupply.flipflop), any other logic cell to the
combinational one (anysupply.combinational). Every job is planned first and the plan is checked
against the bound before anything runs: a Budget bounds the transients of one landing for tt and ss
together (Library design, section 10). The flip-flops' searches are planned at their most steps, so the
plan is a bound, and the count done may be lower. A run on another description folder has its own bound
(--bound; the Makefile states the kit cells'), counted apart from the library's and printed under the folder's name.

Input: build/extracted/<cell>.spice, the netlist that `signoff extract` writes.
Output: <out>/<corner>/<cell>.json, in SI units (seconds, farads, joules, watts), and each job's run folder
under <out>/runs; <out> is build/char unless --out names another folder.
"""
from __future__ import annotations

import argparse
import datetime
import shlex
import sys
from pathlib import Path

from . import celldesc, combinational, flipflop, spice, template
from .cellnetlist import Netlist, read_netlist
from .celldesc import CellDescription
from .libfunction import FunctionError

BOUND = 1500  # transients a landing, tt and ss together (Library design, section 10)
BUILD = Path("build")


def budget_name(root: Path) -> str:
    """The count's name: the library's is "characterisation"; another folder's names the folder, so that
    its count is printed apart from the library's."""
    return "characterisation" if Path(root).resolve() == celldesc.CELLS else f"characterisation of {root}"


def describe(name: str, root: Path = celldesc.CELLS) -> CellDescription:
    """A logic cell's description; a cell with none, a bad one or one of no logic class stops the run."""
    try:
        cell = celldesc.describe(name, root)
    except celldesc.DescriptionError as error:
        raise SystemExit(f"characterise: {error}") from None
    if cell.kind != "logic":
        raise SystemExit(f"characterise: {name} is a {cell.kind} cell: only logic cells are characterised")
    return cell


def characterise(cells: list[CellDescription], corners: list[template.Corner], netlists: dict[str, Netlist], budget: spice.Budget,
                 runs: Path, workers: int | None = None, out: Path | None = None, command: str = "") -> dict:
    """Plan every job, check the plan against the budget, run, and write one JSON a cell and corner.
    Flip-flops (a description with `flop`) go to anysupply.flipflop, the rest to anysupply.combinational."""
    flops = [c for c in cells if c.flop]
    cells = [c for c in cells if not c.flop]
    plans = {(c.name, k.name): combinational.plan_rows(c, k) for c in cells for k in corners}
    flop_plans = [flipflop.plan_flop(c, k) for c in flops for k in corners]
    transients = sum(len(row.loads) for rows in plans.values() for row in rows)
    flop_transients = sum(p.transients for p in flop_plans)
    landing = transients + flop_transients
    names = ", ".join(k.name for k in corners)
    if flops:
        print(f"characterise: {landing} transients planned for {len(cells) + len(flops)} cell(s) at {names}: {transients} for "
              f"the combinational tables, at most {flop_transients} for the flip-flops ({flipflop.MAX_STEPS} a search) "
              f"(bound {budget.limit}, {budget.planned} already planned)")
    else:
        print(f"characterise: {transients} transients planned for {len(cells)} cell(s) at {names} "
              f"(bound {budget.limit}, {budget.planned} already planned)")
    budget.plan(landing)  # fails before anything runs when the plan is over the bound
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    written = {}
    if cells:
        written.update(combinational.run_and_write(cells, corners, plans, netlists, budget, transients, landing, runs, workers,
                                                   out or BUILD / "char", command, date))
    if flops:
        written.update(flipflop.run_and_write(flops, corners, flop_plans, netlists, budget, landing, runs, workers,
                                              out or BUILD / "char", command, date))
    print(f"characterise: {budget.report()}")
    return written


# ---------------------------------------------------------------- command line
def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m anysupply characterise", description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--corner", action="append", help="a Liberty corner (default: every one)")
    parser.add_argument("--netlist", help="use this netlist instead of build/extracted/CELL.spice (one cell only)")
    parser.add_argument("--cells", dest="root", type=Path, default=celldesc.CELLS,
                        help="the description folder: CELL is <folder>/CELL/CELL.toml (default: the project's cells/)")
    parser.add_argument("--out", type=Path, default=BUILD / "char",
                        help="write the records under OUT/<corner>/ and the runs under OUT/runs (default: build/char)")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--bound", type=int, default=BOUND,
                        help=f"transients this run may plan, its corners together (default: {BOUND}, the library's landing)")
    args = parser.parse_args(argv)
    if args.bound < 1:
        print(f"characterise: --bound {args.bound} is no positive count of transients", file=sys.stderr)
        return 2
    cells = [describe(name, args.root) for name in args.cells]
    known = {c.name: c for c in template.liberty_corners()}
    names = args.corner or list(known)
    unknown = [n for n in names if n not in known]
    if unknown:
        print(f"characterise: no Liberty corner {', '.join(unknown)} (known: {', '.join(known)})", file=sys.stderr)
        return 2
    if args.netlist and len(cells) != 1:
        print("characterise: --netlist takes one cell", file=sys.stderr)
        return 2
    try:
        netlists = {c.name: read_netlist(Path(args.netlist) if args.netlist else BUILD / "extracted" / f"{c.name}.spice", c) for c in cells}
        budget = spice.Budget(budget_name(args.root), args.bound)
        command = "python -m anysupply characterise " + " ".join(shlex.quote(a) for a in argv)
        characterise(cells, [known[n] for n in names], netlists, budget, args.out / "runs", args.workers, out=args.out, command=command)
    except (spice.SpiceError, FunctionError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0
