"""A row of gates of unequal widths on one Activ: diffusion shared between neighbours that differ in width.

mos_stack (anysupply.pcells.mosstack) draws gates of one width. Where two neighbours on a shared diffusion
differ in width, the Activ steps between them. This module computes such a row and draws it with plain
shapes (Activ, GatPoly, Cont, Metal1) into a CellLayout:

    row = gate_row([Gate("XPX", 0.30), Gate("XPUR", 0.40)], "CCC", x=0.105, y=4.98, align="top")
    row.draw(cell)

`diffusions` has one letter a diffusion, as in mos_stack: `C` contacted, `-` shared and uncontacted. Gate
ranges are aligned on y, at their Activ bottoms (align "bottom") or tops ("top"). At a step the narrow
gate's range must lie inside the wide one's. The step's edge lies Gat.d from the narrow gate, so that the
narrow gate's GatPoly beyond its Activ keeps Gat.d from the wide part; a contacted diffusion at a step
is Gat.d + Cnt.c - Cnt.f wider on the narrow side, so that its Cont keep Cnt.c from the step's edge over
the wide gate's whole width; an uncontacted one is Gat.d + Act.c long, so that the wide gate keeps
Act.c of drain extension (projection) from the step's edge. A column's Cont rows are those of the wider
neighbour, spread as mos_stack spreads them; the caller may keep only those inside a y range.
Every rule is the kit's, read by name (anysupply.kitrules).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from . import kitrules

rule = kitrules.kit_rules()
Box = tuple[float, float, float, float]


@dataclass(frozen=True)
class Gate:
    name: str  # the device it belongs to, for messages and for the caller
    w: float  # its width, um
    l: float = rule["Gat_a"]  # its length, um


@dataclass
class GateRow:
    gates: list[Gate]
    diffusions: str
    gate_boxes: list[Box]  # GatPoly of each gate, with Gat.c past its Activ at both ends
    ranges: list[tuple[float, float]]  # each gate's Activ y range
    columns: dict[int, float]  # contacted diffusion index: x of its Cont centre
    contacts: dict[int, list[Box]]
    metal1: dict[int, Box]  # contacted diffusion index: Metal1 over its Cont
    activ: list[Box] = field(default_factory=list)  # the rectangles that make up the Activ

    def gate(self, name: str) -> Box:
        found = [b for g, b in zip(self.gates, self.gate_boxes) if g.name == name]
        if len(found) != 1:
            raise KeyError(f"the row has {len(found)} gates of {name}")
        return found[0]

    def draw(self, cell) -> None:
        for box in self.activ:
            cell.rect("Activ", box)
        for box in self.gate_boxes:
            cell.rect("GatPoly", box)
        for boxes in self.contacts.values():
            for box in boxes:
                cell.rect("Cont", box)
        for box in self.metal1.values():
            cell.rect("Metal1", box)


def _r(value: float) -> float:
    return round(value, 3)


def _rows(low: float, high: float) -> list[float]:
    """Cont bottoms in an Activ y range, as mos_stack spreads them (Cnt.c from both ends, Cnt.b apart)."""
    first, last = low + rule["Cnt_c"], high - rule["Cnt_c"] - rule["Cnt_a"]
    if last < first - 1e-9:
        raise ValueError(f"a {high - low:.3f} um wide diffusion holds no Cont")
    count = int((last - first) / (rule["Cnt_a"] + rule["Cnt_b"]) + 1e-9) + 1
    if count == 1:
        return [rule.snap((first + last) / 2)]
    step = rule.snap_down((last - first) / (count - 1))
    return [_r(first + n * step) for n in range(count)]


def _nested(a: tuple[float, float], b: tuple[float, float]) -> bool:
    return (a[0] >= b[0] - 1e-9 and a[1] <= b[1] + 1e-9) or (b[0] >= a[0] - 1e-9 and b[1] <= a[1] + 1e-9)


def gate_row(gates: list[Gate], diffusions: str, x: float, y: float, align: str = "bottom",
             keep: dict[int, tuple[float, float]] | None = None) -> GateRow:
    """The row with its Activ's left end at x and its gates aligned on y; `keep` limits the Cont of a
    column (diffusion index) to a y range."""
    if len(diffusions) != len(gates) + 1 or set(diffusions) - {"C", "-"}:
        raise ValueError(f"diffusions {diffusions!r}: one letter, C or -, for each of the {len(gates) + 1} diffusions")
    if diffusions[0] != "C" or diffusions[-1] != "C":
        raise ValueError(f"diffusions {diffusions!r}: both ends of a row are contacted")
    if align not in ("bottom", "top"):
        raise ValueError(f"align {align!r} is neither 'bottom' nor 'top'")
    for g in gates:
        if g.w < rule["Cnt_a"] + 2 * rule["Cnt_c"] - 1e-9 or g.l < rule["Gat_a"] - 1e-9:
            raise ValueError(f"{g.name}: {g.w}/{g.l} um is under the least contacted width or Gat.a")
        if abs(rule.snap(g.w) - g.w) > 1e-9 or abs(rule.snap(g.l) - g.l) > 1e-9:
            raise ValueError(f"{g.name}: {g.w}/{g.l} um is off the {rule['grid']} um grid")
    keep = keep or {}
    ranges = [(_r(y), _r(y + g.w)) if align == "bottom" else (_r(y - g.w), _r(y)) for g in gates]
    step_extra = _r(rule["Gat_d"] + rule["Cnt_c"] - rule["Cnt_f"])  # a contacted diffusion at a step
    series_step = _r(max(rule["Gat_b"], rule["Gat_d"] + rule["Act_c"]))  # an uncontacted one at a step

    gate_boxes, columns, contacts, metal1, activ = [], {}, {}, {}, []
    cursor = x
    left_edges: list[float] = []  # each diffusion's left end
    for k, letter in enumerate(diffusions):
        left_edges.append(cursor)
        before = ranges[k - 1] if k > 0 else None
        after = ranges[k] if k < len(gates) else None
        if before and after and before != after and not _nested(before, after):
            raise ValueError(f"{gates[k - 1].name} and {gates[k].name}: neither width range holds the other")
        wide = max((r for r in (before, after) if r), key=lambda r: r[1] - r[0])
        if letter == "C":
            narrow_left = before is not None and after is not None and (before[1] - before[0]) < (after[1] - after[0])
            narrow_right = before is not None and after is not None and (after[1] - after[0]) < (before[1] - before[0])
            margin = rule["Cnt_c"] if before is None else rule["Cnt_f"] + (step_extra if narrow_left else 0.0)
            left = _r(cursor + margin)
            right = _r(left + rule["Cnt_a"])
            columns[k] = _r(left + rule["Cnt_a"] / 2)
            low, high = keep.get(k, (-1e9, 1e9))
            rows = [b for b in _rows(*wide) if b >= low - 1e-9 and b + rule["Cnt_a"] <= high + 1e-9]
            if not rows:
                raise ValueError(f"diffusion {k}: no Cont inside {keep.get(k)}")
            contacts[k] = [(left, b, right, _r(b + rule["Cnt_a"])) for b in rows]
            half = rule["M1_a"] / 2
            metal1[k] = (_r(columns[k] - half), _r(rows[0] - rule["M1_c1"]), _r(columns[k] + half),
                         _r(rows[-1] + rule["Cnt_a"] + rule["M1_c1"]))
            cursor = right + (rule["Cnt_c"] if after is None else rule["Cnt_f"] + (step_extra if narrow_right else 0.0))
        else:
            cursor += series_step if before != after else rule["Gat_b"]
        cursor = _r(cursor)
        if after is not None:
            g = gates[k]
            gate_boxes.append((cursor, _r(after[0] - rule["Gat_c"]), _r(cursor + g.l), _r(after[1] + rule["Gat_c"])))
            activ.append((cursor, after[0], _r(cursor + g.l), after[1]))
            cursor = _r(cursor + g.l)
    right_end = cursor

    # The diffusions' Activ: the narrow range over the whole diffusion, the wide one from Gat.d past the
    # narrow gate's side (a step), or over the whole diffusion where the neighbours match.
    for k in range(len(diffusions)):
        x0 = left_edges[k] if k == 0 else gate_boxes[k - 1][2]
        x1 = right_end if k == len(gates) else gate_boxes[k][0]
        before = ranges[k - 1] if k > 0 else None
        after = ranges[k] if k < len(gates) else None
        if before is None or after is None or before == after:
            r = before or after
            activ.append((_r(x0), r[0], _r(x1), r[1]))
            continue
        if (before[1] - before[0]) < (after[1] - after[0]):
            narrow, wide, wx0, wx1 = before, after, _r(x0 + rule["Gat_d"]), x1
        else:
            narrow, wide, wx0, wx1 = after, before, x0, _r(x1 - rule["Gat_d"])
        activ.append((_r(x0), narrow[0], _r(x1), narrow[1]))
        activ.append((_r(wx0), wide[0], _r(wx1), wide[1]))
    return GateRow(list(gates), diffusions, gate_boxes, ranges, columns, contacts, metal1, activ)


def length(gates: list[Gate], diffusions: str) -> float:
    """The row's Activ length, um."""
    row = gate_row(gates, diffusions, 0.0, 0.0)
    return max(b[2] for b in row.activ)
