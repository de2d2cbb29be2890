"""The block's placement (python -m anysupply block-place): gapless rows of summed widths, fixed.

Until fill_1, fill_2 and buf_4 exist (step 3), the generator places the cells itself (Library design,
section 11; design review, finding O3). The rules it keeps:

- The block's units (an inv_2 with the instance it drives, or one instance) are put in a fixed,
  stated order (ORDERS, the argument --order) and dealt to ROWS rows; within a row they keep that
  order. Rows alternate R0, MX, R0, ... from the bottom, as OpenROAD's initialize_floorplan makes them.
  Two orders exist, so that the block is routed twice with every flip-flop beside other cells:
    chain  the netlist's order: stages 0 to 7, then sout's inv_2 and cclc_1, then sinh's cclc_1.
           The rows hold runs of the shift chain, so most flip-flops sit beside the stage before or
           after them.
    kinds  the units grouped by the cell that ends them, in the order of the cells' names (cclc_1,
           dfflc_mscc_1, dfflc_phl_1), the netlist's order within a group: sout, sinh, stages 0, 2,
           4, 6, then 1, 3, 5, 7. The rows hold runs of this sequence, in which no flip-flop's unit
           sits beside a unit that it sits beside in chain's. In the placed rows no flip-flop keeps
           a neighbour that it has in chain (neighbours(): the units beside its own in its row,
           taps skipped); tests/test_block_placement.py shows it for the cells' LEF widths and for
           other widths of dfflc_mscc_1, dfflc_phl_1 and cclc_1.
           Reversing chain would keep every neighbour: a reversed run holds the same pairs, and the
           row cut chooses the same rows.
- Every row is filled edge to edge by cells and taps and every row has one width: a short row is
  made up with extra taps (0.96 um each). cclc_1 is 11 sites wide and every other cell an even
  number of sites, so the run of each row must hold an odd number of cclc_1 in every row or an even
  number in every row; the cut is chosen among those that do.
- Taps: adjacent tap centres at most TAP_PITCH_MAX (35 um, docs/template.md) apart, and each row end
  at most half that from a tap centre. Taps sit between cells, and no tap overlaps in x a tap of the
  row below; among the arrangements that keep those bounds, the one chosen makes the taps of a row
  and of the row below interleave most evenly (the largest x distance between neighbouring tap
  centres of the two rows together is the smallest), which checkers them between rows. Where a row
  could have no such arrangement, the rows below take others (arrange_rows, which weighs at most
  ARRANGEMENTS_KEPT arrangements a row); where no arrangement of the rows clears them all, the next
  choice of rows is taken (row_choices, best first).
- Core origin (CORE_X, CORE_Y) = (10.08, 10.92) um in the die, and the same margins above and to the
  right: room for the block's pins and the Metal4 straps' vias. 10.08 is 21 sites; 10.92 is two
  rows, because initialize_floorplan snaps the core's lower edge to a multiple of the row height
  (IFP-0028: a core asked at 10.08 starts at 10.92; studies/block/core_snap.tcl shows it).

Outputs: placement.tcl (place_inst, one line an instance, to be sourced after initialize_floorplan
and link_design) and placement.json (die, core, rows, instances). All lengths inside are integer nm.
"""
from __future__ import annotations

import argparse
import heapq
import itertools
import json
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import lefread, template
from . import netlist

GENERATOR = "python -m anysupply block-place"
OUT = netlist.OUT
ROWS = 3
NM = 1000  # nm per um
SITE = round(template.SITE_WIDTH * NM)  # 480
ROW_H = round(template.HEIGHT * NM)  # 5460
TAP = "tap"
TAP_PITCH = round(template.TAP_PITCH_MAX * NM)  # 35000
CORE_X = 21 * SITE  # 10080
CORE_Y = 2 * ROW_H  # 10920
ORIENTS = ("R0", "MX")  # row 0, row 1, then again
# The fixed row orders: name -> what it does (the module's docstring says why there are two).
ORDERS = {
    "chain": "the netlist's order: stages 0 to 7, then sout's inv_2 and cclc_1, then sinh's cclc_1",
    "kinds": "the units grouped by the cell that ends them (cclc_1, dfflc_mscc_1, dfflc_phl_1), netlist order within a group",
}
FIRST, SECOND = "chain", "kinds"
# The most tap arrangements of one row that the rows' joint choice weighs (arrange_rows): a bound by count, so
# that a row of many extra taps, with millions of arrangements, is not weighed pair by pair.
ARRANGEMENTS_KEPT = 1000


class PlacementError(RuntimeError):
    pass


def um(nm: int) -> float:
    return round(nm / NM, 3)


def lef_width(path: Path, cell: str) -> int:
    """The width of MACRO `cell` in a LEF file, in nm; it must be a whole number of sites."""
    try:
        width_um, height_um = lefread.macro_size(path, cell)
    except lefread.LefError as error:
        raise PlacementError(str(error)) from None
    width = round(width_um * NM)
    if width % SITE or round(height_um * NM) != ROW_H:
        raise PlacementError(f"{path}: {cell} is {width_um:g} x {height_um:g} um, not whole sites of {um(SITE)} x {um(ROW_H)}")
    return width


def cell_widths(cells, root: Path = Path(".")) -> dict[str, int]:
    return {cell: lef_width(root / "cells" / cell / f"{cell}.lef", cell) for cell in sorted(set(cells))}


@dataclass
class Placed:
    name: str
    cell: str
    x: int  # lower-left of the placed outline, nm, die coordinates
    y: int
    orient: str
    width: int
    row: int
    unit: str  # the name of the unit's last instance (stage3_ff, sout_ls); a tap's own name


def tap_centres(items: list[tuple[str, str]], widths: dict[str, int]) -> list[int]:
    x, centres = 0, []
    for _, cell in items:
        if cell == TAP:
            centres.append(x + widths[TAP] // 2)
        x += widths[cell]
    return centres


def taps_ok(centres: list[int], row_width: int) -> bool:
    if not centres:
        return False
    if centres[0] > TAP_PITCH // 2 or row_width - centres[-1] > TAP_PITCH // 2:
        return False
    return all(b - a <= TAP_PITCH for a, b in zip(centres, centres[1:]))


def min_taps(logic_width: int, tap_width: int) -> int:
    n = 1
    while (n - 1) * TAP_PITCH + TAP_PITCH < logic_width + n * tap_width:
        n += 1
    return n


def interleave_gap(centres: list[int], below: list[int]) -> int:
    merged = sorted(centres + below)
    return max((b - a for a, b in zip(merged, merged[1:])), default=0)


def shares_column(centres: list[int], below: list[int], tap_width: int) -> bool:
    """A tap of this row overlaps, in x, a tap of the row below."""
    return any(abs(a - b) < tap_width for a in centres for b in below)


@dataclass(frozen=True)
class Arrangement:
    choice: tuple[int, ...]  # the slot of each tap among the row's cells
    items: list[tuple[str, str]]
    centres: list[int]  # tap centres from the row's start, nm
    widest_gap: int  # the largest distance between neighbouring tap centres or a row end


def row_arrangements(cells: list[tuple[str, str]], taps: int, row: int, widths: dict[str, int]) -> list[Arrangement]:
    """Every way to insert `taps` taps between the row's cells that keeps the tap bounds."""
    return list(arrangements(cells, taps, row, widths))


def arrangements(cells: list[tuple[str, str]], taps: int, row: int, widths: dict[str, int]):
    """row_arrangements, one at a time."""
    slots = len(cells) + 1
    row_width = sum(widths[c] for _, c in cells) + taps * widths[TAP]
    for choice in itertools.combinations_with_replacement(range(slots), taps):
        items: list[tuple[str, str]] = []
        t = 0
        for slot in range(slots):
            while t < taps and choice[t] == slot:
                items.append((f"tap_r{row}_{t}", TAP))
                t += 1
            if slot < len(cells):
                items.append(cells[slot])
        centres = tap_centres(items, widths)
        if taps_ok(centres, row_width):
            gaps = [b - a for a, b in zip([0] + centres, centres + [row_width])]
            yield Arrangement(choice, items, centres, max(gaps))


def ranked(options: list[Arrangement], below: list[int], tap_width: int) -> list[Arrangement]:
    """The arrangements whose taps keep out of the columns of `below`'s, those that interleave best with `below` first."""
    fit = [a for a in options if not shares_column(a.centres, below, tap_width)]
    return sorted(fit, key=lambda a: (interleave_gap(a.centres, below) if below else 0, a.widest_gap, a.choice))


def arrange_row(cells: list[tuple[str, str]], taps: int, row: int, widths: dict[str, int], below: list[int]):
    """Insert `taps` taps between the row's cells; the arrangement that keeps the tap bounds and interleaves best with `below`."""
    best = ranked(row_arrangements(cells, taps, row, widths), below, widths[TAP])
    if not best:
        raise PlacementError(f"row {row}: no arrangement of {taps} taps keeps them at most {um(TAP_PITCH)} um apart"
                             " and out of the columns of the row below's taps")
    return best[0].items, best[0].centres


def row_fits(run: list[tuple[str, str]], width: int, widths: dict[str, int]) -> bool:
    """Some arrangement of taps fills the run to `width` and keeps the tap bounds. Found slot by slot, without
    listing the arrangements: for each count of taps placed so far, the latest possible last tap centre (the cells
    after it lie where the count puts them, so a later last tap never hurts)."""
    tap = widths[TAP]
    logic = sum(widths[c] for _, c in run)
    if width < logic or (width - logic) % tap:
        return False
    taps = (width - logic) // tap
    before = [0]  # the cells' width before each slot
    for _, cell in run:
        before.append(before[-1] + widths[cell])
    latest: dict[int, int | None] = {0: None}  # taps placed -> the latest last centre (None: no tap yet)
    for x in before:
        grown = dict(latest)  # no tap in this slot
        for k, last in latest.items():
            first = x + k * tap + tap // 2
            if first > TAP_PITCH // 2 if last is None else first - last > TAP_PITCH:
                continue
            for more in range(1, taps - k + 1):  # `more` taps side by side in this slot
                centre = first + (more - 1) * tap
                if grown.get(k + more) is None or centre > grown[k + more]:
                    grown[k + more] = centre
        latest = grown
    last = latest.get(taps)
    return last is not None and width - last <= TAP_PITCH // 2


def units(block: netlist.Block) -> list[list[tuple[str, str]]]:
    """The block's instances in netlist order, grouped so that each stage's inv_2 stays beside its flip-flop
    and the sout inv_2 beside its cclc_1: a unit is one instance, or an inv_2 with the instance that it drives next."""
    groups: list[list[tuple[str, str]]] = []
    for inst in block.instances:
        if groups and groups[-1][-1][1] == "inv_2" and len(groups[-1]) == 1:
            groups[-1].append((inst.name, inst.cell))
        else:
            groups.append([(inst.name, inst.cell)])
    return groups


def ordered(groups: list[list[tuple[str, str]]], order: str) -> list[list[tuple[str, str]]]:
    """The units in the named order (ORDERS)."""
    if order == "chain":
        return list(groups)
    if order == "kinds":
        return sorted(groups, key=lambda g: g[-1][1])  # a stable sort: the netlist's order within a cell
    raise PlacementError(f"unknown order {order!r}: the orders are " + ", ".join(ORDERS))


def row_choices(groups: list[list[tuple[str, str]]], rows: int, widths: dict[str, int], spare: int = 4):
    """Each way (runs, width) to put every unit in a row, every row of one width with its taps in bounds, best
    first: the narrowest width, then the fewest extra taps, then the fewest breaks of the order (neighbouring units
    in different rows), then the first in order. Within a row the units keep the order given. Widths up to `spare`
    taps past the least are tried."""
    tap_w = widths[TAP]
    sizes = [sum(widths[c] for _, c in g) for g in groups]
    candidates = []
    for rows_of in itertools.product(range(rows), repeat=len(groups)):
        if rows_of[0] != 0 or len(set(rows_of)) != rows:
            continue
        logic = [0] * rows
        for r, w in zip(rows_of, sizes):
            logic[r] += w
        if len({(w // SITE) % 2 for w in logic}) != 1:
            continue  # rows of one width need one parity of sites
        least = max(w + min_taps(w, tap_w) * tap_w for w in logic)
        breaks = sum(a != b for a, b in zip(rows_of, rows_of[1:]))
        for width in range(least, least + (spare + 1) * tap_w, tap_w):
            extra = sum(width - w for w in logic) // tap_w
            candidates.append((width, extra, breaks, rows_of))
    candidates.sort()
    fits: dict[tuple, bool] = {}  # (run, width) -> row_fits, as many candidates share a row
    for width, _, _, rows_of in candidates:
        runs = [[item for g, r in zip(groups, rows_of) if r == row for item in g] for row in range(rows)]
        for run in runs:
            key = (tuple(run), width)
            if key not in fits:
                fits[key] = row_fits(run, width, widths)
        if all(fits[(tuple(run), width)] for run in runs):
            yield runs, width


def assign_rows(groups: list[list[tuple[str, str]]], rows: int, widths: dict[str, int], spare: int = 4) -> tuple[list[list[tuple[str, str]]], int]:
    """The best of row_choices."""
    for choice in row_choices(groups, rows, widths, spare):
        return choice
    raise PlacementError(f"no assignment of {len(groups)} units to {rows} rows gives rows of one width with taps in bounds")


def arrange_rows(runs: list[list[tuple[str, str]]], row_width: int, widths: dict[str, int]):
    """Each row's items and tap centres, from the bottom: the chain snakes (odd rows reversed), and each row's
    taps keep out of the columns of the row below's. From the top down, an arrangement is kept only where the row
    above has a kept one that clears it; then, from the bottom up, each row takes the best-ranked kept arrangement
    that clears the row below. A row with more than ARRANGEMENTS_KEPT arrangements (a row of many extra taps)
    offers only that many, those with the smallest widest gap; if none of them serves, the next choice of rows
    is taken."""
    options = []
    for r, run in enumerate(runs):
        run = run if r % 2 == 0 else list(reversed(run))  # snake: the chain turns at the row ends
        taps = (row_width - sum(widths[c] for _, c in run)) // widths[TAP]
        options.append(heapq.nsmallest(ARRANGEMENTS_KEPT, arrangements(run, taps, r, widths),
                                       key=lambda a: (a.widest_gap, a.choice)))

    kept = [options[-1]]
    for r in range(len(options) - 2, -1, -1):
        kept.insert(0, [a for a in options[r] if any(not shares_column(b.centres, a.centres, widths[TAP]) for b in kept[0])])
    arranged, below = [], []
    for r, choices in enumerate(kept):
        best = ranked(choices, below, widths[TAP])
        if not best:
            raise PlacementError(f"rows of {um(row_width)} um: no arrangement keeps every row's taps out of the columns of the row below's")
        arranged.append((best[0].items, best[0].centres))
        below = best[0].centres
    return arranged


def place(block: netlist.Block, widths: dict[str, int], rows: int = ROWS, order: str = FIRST) -> dict:
    groups = ordered(units(block), order)
    unit_of = {name: g[-1][0] for g in groups for name, _ in g}
    arranged, found = None, False
    for runs, row_width in row_choices(groups, rows, widths):
        found = True
        try:
            arranged = arrange_rows(runs, row_width, widths)
            break
        except PlacementError:
            continue
    if arranged is None:
        why = "keeps every row's taps out of the columns of the row below's" if found else "gives rows of one width with taps in bounds"
        raise PlacementError(f"no assignment of {len(groups)} units to {rows} rows {why}")
    placed: list[Placed] = []
    row_list = []
    for r, (items, below) in enumerate(arranged):
        orient = ORIENTS[r % 2]
        y = CORE_Y + r * ROW_H
        x = CORE_X
        for name, cell in items:
            placed.append(Placed(name, cell, x, y, orient, widths[cell], r, unit_of.get(name, name)))
            x += widths[cell]
        row_list.append({"index": r, "x": CORE_X, "y": y, "width": row_width, "sites": row_width // SITE,
                         "orient": orient, "tap_centres": [CORE_X + c for c in below]})
    core = {"x0": CORE_X, "y0": CORE_Y, "x1": CORE_X + row_width, "y1": CORE_Y + rows * ROW_H}
    die = {"x0": 0, "y0": 0, "x1": core["x1"] + CORE_X, "y1": core["y1"] + CORE_Y}
    counts: dict[str, int] = {}
    for p in placed:
        counts[p.cell] = counts.get(p.cell, 0) + 1
    return {
        "generated": f"Generated by {GENERATOR}; do not edit.",
        "units": "nm",
        "design": block.module,
        "order": order,
        "site": {"name": template.SITE_NAME, "width": SITE, "height": ROW_H},
        "die": die,
        "core": core,
        "margins": {"left": CORE_X, "bottom": CORE_Y, "right": CORE_X, "top": CORE_Y},
        "tap_pitch_max": TAP_PITCH,
        "cells": {c: widths[c] for c in sorted(widths)},
        "counts": dict(sorted(counts.items())),
        "rows": row_list,
        "instances": [asdict(p) for p in placed],
    }


def neighbours(plan: dict) -> dict[str, set[str]]:
    """Each flip-flop's unit -> the units beside it in its row, left and right, taps skipped."""
    flops = set(netlist.FLOP_KINDS)
    out: dict[str, set[str]] = {}
    for r in {p["row"] for p in plan["instances"]}:
        seq: list[str] = []
        for p in sorted((p for p in plan["instances"] if p["row"] == r and p["cell"] != TAP), key=lambda p: p["x"]):
            if not seq or seq[-1] != p["unit"]:
                seq.append(p["unit"])
        for i, unit in enumerate(seq):
            if any(p["unit"] == unit and p["cell"] in flops for p in plan["instances"]):
                out[unit] = set(seq[max(i - 1, 0):i] + seq[i + 1:i + 2])
    return out


def kept_neighbours(first: dict, second: dict) -> dict[str, set[str]]:
    """The flip-flops of `second` that keep a neighbour of `first` or have none, with what they keep."""
    a, b = neighbours(first), neighbours(second)
    return {u: b.get(u, set()) & a.get(u, set()) for u in sorted(set(a) | set(b))
            if not b.get(u) or b.get(u, set()) & a.get(u, set())}


def tcl(plan: dict) -> str:
    c, d = plan["core"], plan["die"]
    lines = [
        f"# Generated by {GENERATOR}; do not edit.",
        f"# {plan['design']}: {len(plan['rows'])} gapless rows of {um(plan['rows'][0]['width'])} um, fixed, order {plan['order']}; source after initialize_floorplan",
        f"#   -die_area {{{um(d['x0'])} {um(d['y0'])} {um(d['x1'])} {um(d['y1'])}}} -core_area {{{um(c['x0'])} {um(c['y0'])} {um(c['x1'])} {um(c['y1'])}}} -site {plan['site']['name']}",
        "# -location is the lower-left corner of the placed outline (DEF's component location); taps are created here (-cell tap).",
    ]
    for p in plan["instances"]:
        cell = f" -cell {p['cell']}" if p["cell"] == TAP else ""
        lines.append(f"place_inst -name {p['name']}{cell} -location {{{um(p['x'])} {um(p['y'])}}} -orientation {p['orient']} -status FIRM")
    return "\n".join(lines) + "\n"


def write(out: Path = OUT, root: Path = Path("."), rows: int = ROWS, order: str = FIRST) -> tuple[Path, Path, dict]:
    block = netlist.shift_register()
    widths = cell_widths([i.cell for i in block.instances] + [TAP], root)
    plan = place(block, widths, rows, order)
    out.mkdir(parents=True, exist_ok=True)
    js, tc = out / "placement.json", out / "placement.tcl"
    js.write_text(json.dumps(plan, indent=1) + "\n")
    tc.write_text(tcl(plan))
    return js, tc, plan


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description="place the block in gapless rows; write placement.tcl and placement.json")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--rows", type=int, default=ROWS)
    parser.add_argument("--order", choices=list(ORDERS), default=FIRST,
                        help="the fixed row order: " + "; ".join(f"{k}: {v}" for k, v in ORDERS.items()) + f" (default {FIRST})")
    args = parser.parse_args(argv)
    try:
        js, tc, plan = write(args.out, rows=args.rows, order=args.order)
    except PlacementError as error:
        print(f"block-place: {error}", file=sys.stderr)
        return 1
    d, c, row = plan["die"], plan["core"], plan["rows"][0]
    print(f"block-place: wrote {tc} and {js}: order {plan['order']}, {len(plan['rows'])} rows of {um(row['width'])} um ({row['sites']} sites), "
          f"core {um(c['x1'] - c['x0'])} x {um(c['y1'] - c['y0'])} um, die {um(d['x1'])} x {um(d['y1'])} um, "
          + ", ".join(f"{n} {cell}" for cell, n in plan["counts"].items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
