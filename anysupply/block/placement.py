"""The block's placement (python -m anysupply block-place): gapless rows of summed widths, fixed.

Until fill_1, fill_2 and buf_4 exist (step 3), the generator places the cells itself (Library design,
section 11; design review, finding O3). The rules it keeps:

- The block's instances, in the netlist's order (stage 0 to 7, then the output cells), are cut into
  ROWS contiguous runs, one a row; rows alternate R0, MX, R0, ... from the bottom, as OpenROAD's
  initialize_floorplan makes them.
- Every row is filled edge to edge by cells and taps and every row has one width: a short row is
  made up with extra taps (0.96 um each). cclc_1 is 11 sites wide and every other cell an even
  number of sites, so the run of each row must hold an odd number of cclc_1 in every row or an even
  number in every row; the cut is chosen among those that do.
- Taps: adjacent tap centres at most TAP_PITCH_MAX (35 um, docs/template.md) apart, and each row end
  at most half that from a tap centre. Taps sit between cells; among the arrangements that keep those
  bounds, the one chosen makes the taps of a row and of the row below interleave most evenly (the
  largest x distance between neighbouring tap centres of the two rows together is the smallest),
  which checkers them between rows.
- Core origin (CORE_X, CORE_Y) = (10.08, 10.92) um in the die, and the same margins above and to the
  right: room for the block's pins and the Metal4 straps' vias. 10.08 is 21 sites; 10.92 is two
  rows, because initialize_floorplan snaps the core's lower edge to a multiple of the row height
  (IFP-0028: a core asked at 10.08 starts at 10.92; studies/block/core_snap.tcl shows it).

Outputs: placement.tcl (place_inst, one line an instance, to be sourced after initialize_floorplan
and link_design) and placement.json (die, core, rows, instances). All lengths inside are integer nm.
"""
from __future__ import annotations

import argparse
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


def arrange_row(cells: list[tuple[str, str]], taps: int, row: int, widths: dict[str, int], below: list[int]):
    """Insert `taps` taps between the row's cells; the arrangement that keeps the tap bounds and interleaves best with `below`."""
    slots = len(cells) + 1
    row_width = sum(widths[c] for _, c in cells) + taps * widths[TAP]
    best = None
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
        if not taps_ok(centres, row_width):
            continue
        gaps = [b - a for a, b in zip([0] + centres, centres + [row_width])]
        score = (interleave_gap(centres, below) if below else 0, max(gaps), choice)
        if best is None or score < best[0]:
            best = (score, items, centres)
    if best is None:
        raise PlacementError(f"row {row}: no arrangement of {taps} taps keeps them at most {um(TAP_PITCH)} um apart")
    return best[1], best[2]


def row_fits(run: list[tuple[str, str]], width: int, widths: dict[str, int]) -> bool:
    logic = sum(widths[c] for _, c in run)
    if width < logic or (width - logic) % widths[TAP]:
        return False
    try:
        arrange_row(run, (width - logic) // widths[TAP], 0, widths, [])
    except PlacementError:
        return False
    return True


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


def assign_rows(groups: list[list[tuple[str, str]]], rows: int, widths: dict[str, int], spare: int = 4) -> tuple[list[list[tuple[str, str]]], int]:
    """Every unit to a row, every row of one width with its taps in bounds. Chosen: the narrowest width, then the
    fewest extra taps, then the fewest breaks of the chain (neighbouring units in different rows), then the
    first in order. Within a row the units keep the netlist's order. Widths up to `spare` taps past the least are tried."""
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
        extra = sum(least - w for w in logic) // tap_w
        breaks = sum(a != b for a, b in zip(rows_of, rows_of[1:]))
        candidates.append((least, extra, breaks, rows_of, logic))
    candidates.sort()
    for least, _, _, rows_of, logic in candidates:
        runs = [[item for g, r in zip(groups, rows_of) if r == row for item in g] for row in range(rows)]
        for width in range(least, least + (spare + 1) * tap_w, tap_w):
            if all(row_fits(run, width, widths) for run in runs):
                return runs, width
    raise PlacementError(f"no assignment of {len(groups)} units to {rows} rows gives rows of one width with taps in bounds")


def place(block: netlist.Block, widths: dict[str, int], rows: int = ROWS) -> dict:
    runs, row_width = assign_rows(units(block), rows, widths)
    placed: list[Placed] = []
    row_list = []
    below: list[int] = []
    for r, run in enumerate(runs):
        run = run if r % 2 == 0 else list(reversed(run))  # snake: the chain turns at the row ends
        taps = (row_width - sum(widths[c] for _, c in run)) // widths[TAP]
        items, below = arrange_row(run, taps, r, widths, below)
        orient = ORIENTS[r % 2]
        y = CORE_Y + r * ROW_H
        x = CORE_X
        for name, cell in items:
            placed.append(Placed(name, cell, x, y, orient, widths[cell], r))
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


def tcl(plan: dict) -> str:
    c, d = plan["core"], plan["die"]
    lines = [
        f"# Generated by {GENERATOR}; do not edit.",
        f"# {plan['design']}: {len(plan['rows'])} gapless rows of {um(plan['rows'][0]['width'])} um, fixed; source after initialize_floorplan",
        f"#   -die_area {{{um(d['x0'])} {um(d['y0'])} {um(d['x1'])} {um(d['y1'])}}} -core_area {{{um(c['x0'])} {um(c['y0'])} {um(c['x1'])} {um(c['y1'])}}} -site {plan['site']['name']}",
        "# -location is the lower-left corner of the placed outline (DEF's component location); taps are created here (-cell tap).",
    ]
    for p in plan["instances"]:
        cell = f" -cell {p['cell']}" if p["cell"] == TAP else ""
        lines.append(f"place_inst -name {p['name']}{cell} -location {{{um(p['x'])} {um(p['y'])}}} -orientation {p['orient']} -status FIRM")
    return "\n".join(lines) + "\n"


def write(out: Path = OUT, root: Path = Path("."), rows: int = ROWS) -> tuple[Path, Path, dict]:
    block = netlist.shift_register()
    widths = cell_widths([i.cell for i in block.instances] + [TAP], root)
    plan = place(block, widths, rows)
    out.mkdir(parents=True, exist_ok=True)
    js, tc = out / "placement.json", out / "placement.tcl"
    js.write_text(json.dumps(plan, indent=1) + "\n")
    tc.write_text(tcl(plan))
    return js, tc, plan


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description="place the block in gapless rows; write placement.tcl and placement.json")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--rows", type=int, default=ROWS)
    args = parser.parse_args(argv)
    try:
        js, tc, plan = write(args.out, rows=args.rows)
    except PlacementError as error:
        print(f"block-place: {error}", file=sys.stderr)
        return 1
    d, c, row = plan["die"], plan["core"], plan["rows"][0]
    print(f"block-place: wrote {tc} and {js}: {len(plan['rows'])} rows of {um(row['width'])} um ({row['sites']} sites), "
          f"core {um(c['x1'] - c['x0'])} x {um(c['y1'] - c['y0'])} um, die {um(d['x1'])} x {um(d['y1'])} um, "
          + ", ".join(f"{n} {cell}" for cell, n in plan["counts"].items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
