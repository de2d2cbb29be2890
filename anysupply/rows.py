"""Rows of gates whose widths differ, for cell scripts: a row of gates with shared diffusions, and the
Metal1, Metal2, Via1 and GatPoly contact shapes that a script routes with (dfflc_mscc_1 and cclc_1 use them).

A row is drawn from its gates' centres, lengths and widths and the diffusions between them, so that a
row's gates can sit on the columns that the other band's gates use (a VDDL gate's pMOS under its nMOS,
a VDDH gate's pMOS over its nMOS). Where two neighbouring gates differ in width, the Activ steps
between them: Act.c from the wider gate (step "wider", the default), or Gat.d from the narrower gate
(step "narrower": the wider gate's Activ runs on toward the narrower gate). A contact column holds as
many Cont as fit in the lower of the parts that it and its Activ enclosure touch; with step "narrower",
a column Cnt.c clear of the step touches the wider part only and holds the wider gate's Cont rows.
An end gate narrower than a Cont's Activ (Cnt.a with Cnt.c on both sides) gets a flare at its end: a
part of that height from the row's end to Gat.d short of the gate, which holds the end column's Cont;
an end column whose Cont with Cnt.c does not fit in its flare is refused.
`keep` limits a column's Cont to a y range. Every rule is the kit's, read by its name (anysupply.kitrules).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from anysupply import template as t

R = t.RULES
GRID = R["grid"]
CNT = R["Cnt_a"]  # 0.16
CNT_IN = R["Cnt_c"]  # Activ around a Cont
CNT_GATE = R["Cnt_f"]  # Cont to gate
POLY_END = R["Gat_c"]  # GatPoly past the Activ
HALF_WIRE = round(R["M1_a"] / 2, 3)  # 0.08
CAP = R["M1_c1"]  # Metal1 past a Cont on two opposite sides
CONTACTED = round(CNT + 2 * CNT_IN, 3)  # 0.30: the least Activ that holds a Cont


def r(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


@dataclass
class Gate:
    name: str  # the device, as in the schematic
    x: float  # centre
    w: float
    l: float = R["Gat_a"]

    @property
    def left(self) -> float:
        return r(self.x - self.l / 2)

    @property
    def right(self) -> float:
        return r(self.x + self.l / 2)


@dataclass
class Row:
    """One band's row: gates left to right and, between and around them, diffusions: a float is a
    contact column's centre, None an uncontacted diffusion."""
    kind: str  # "n" or "p"
    gates: list[Gate]
    diffusions: list[float | None]  # len(gates) + 1; both ends contacted
    y: float  # the aligned edge of the Activ
    align: str  # "bottom" (y is every gate's Activ bottom) or "top" (y is every gate's Activ top)
    poly: dict[str, tuple] = field(default_factory=dict)  # gate name: its GatPoly box
    metal: dict[int, tuple] = field(default_factory=dict)  # diffusion index: the Metal1 over its Cont
    parts: list[tuple] = field(default_factory=list)  # Activ: one part a gate, in order, then the end flares

    def span(self, w: float) -> tuple[float, float]:
        return (self.y, r(self.y + w)) if self.align == "bottom" else (r(self.y - w), self.y)

    def gate(self, name: str) -> Gate:
        for g in self.gates:
            if g.name == name:
                return g
        raise KeyError(name)


STEPS = ("wider", "narrower")  # where the Activ steps between gates of unequal width: see the module's docstring


def _refuse_garbled(row: Row, keep: dict, step: str) -> None:
    """A row that draw_row cannot draw as asked: an unknown kind, alignment or step, a figure off the grid,
    a gate under Gat.a, or a keep on a diffusion that is not a contact column."""
    names = [g.name for g in row.gates]
    if row.kind not in ("n", "p") or row.align not in ("bottom", "top"):
        raise ValueError(f"row {names}: kind {row.kind!r} is neither 'n' nor 'p', or align {row.align!r} "
                         "neither 'bottom' nor 'top'")
    if step not in STEPS:
        raise ValueError(f"row {names}: step {step!r} is none of {STEPS}")
    figures = [row.y] + [d for d in row.diffusions if d is not None]
    figures += [v for g in row.gates for v in (g.x - g.l / 2, g.w, g.l)]
    if not all(R.on_grid(round(v, 9)) for v in figures):
        raise ValueError(f"row {names}: a figure is off the {GRID} um grid")
    for g in row.gates:
        if g.l < R["Gat_a"] - 1e-9 or g.w <= 0:
            raise ValueError(f"{g.name}: {g.w}/{g.l} um is under Gat.a or not a width")
    for i, span in keep.items():
        if not (0 <= i < len(row.diffusions)) or row.diffusions[i] is None or len(span) != 2 or span[1] <= span[0]:
            raise ValueError(f"row {names}: keep {i}: {span} is not a y range on a contact column")


def draw_row(cell, row: Row, keep: dict[int, tuple[float, float]] | None = None, step: str = "wider") -> Row:
    """Activ, GatPoly, Cont and the Metal1 over each contact column. keep: contact column (diffusion index):
    the y range its Cont must lie in. step: "wider" or "narrower" (see the module's docstring)."""
    gates, diffs = row.gates, row.diffusions
    keep = keep or {}
    if len(diffs) != len(gates) + 1 or diffs[0] is None or diffs[-1] is None:
        raise ValueError(f"row {[g.name for g in gates]}: {len(diffs)} diffusions, both ends contacted")
    _refuse_garbled(row, keep, step)
    # Part boundaries: half way between neighbouring gates of one width; where the widths differ, Act.c
    # (the Activ past a gate) from the wider gate and Gat.d (GatPoly to Activ) from the narrower one's
    # end cap; the step lies at the first (step "wider") or at the second (step "narrower").
    # The ends lie CNT_IN past the end columns.
    edges = [r(diffs[0] - CNT / 2 - CNT_IN)]
    for a, b in zip(gates, gates[1:]):
        if abs(a.w - b.w) < 1e-9:
            edges.append(r((a.right + b.left) / 2))
            continue
        if step == "wider":
            edge = r(a.right + R["Act_c"]) if a.w > b.w else r(b.left - R["Act_c"])
        else:
            edge = r(b.left - R["Gat_d"]) if a.w > b.w else r(a.right + R["Gat_d"])
        narrow = b if a.w > b.w else a
        wide = a if a.w > b.w else b
        if (min(abs(edge - wide.left), abs(edge - wide.right)) < R["Act_c"] - 1e-9
                or min(abs(edge - narrow.left), abs(edge - narrow.right)) < R["Gat_d"] - 1e-9):
            raise ValueError(f"{a.name} and {b.name} differ in width and stand {r(b.left - a.right)} um apart: "
                             f"Act.c and Gat.d ask {R['Act_c'] + R['Gat_d']:.2f} um")
        edges.append(edge)
    edges.append(r(diffs[-1] + CNT / 2 + CNT_IN))
    # A flare (x0, x1) at each end whose gate is narrower than CONTACTED: from the row's end to Gat.d short
    # of the gate; the gate's own part starts at the flare's inner edge.
    flares = {}
    if gates[0].w < CONTACTED - 1e-9:
        flares[0] = (edges[0], r(gates[0].left - R["Gat_d"]))
        edges[0] = flares[0][1]
    if gates[-1].w < CONTACTED - 1e-9:
        flares[len(diffs) - 1] = (r(gates[-1].right + R["Gat_d"]), edges[-1])
        edges[-1] = flares[len(diffs) - 1][0]
    for i, g in enumerate(gates):
        lo, hi = row.span(g.w)
        part = (edges[i], lo, edges[i + 1], hi)
        row.parts.append(part)
        cell.rect("Activ", part)
        box = (g.left, r(lo - POLY_END), g.right, r(hi + POLY_END))
        cell.rect("GatPoly", box)
        row.poly[g.name] = box
    for x0, x1 in flares.values():
        lo, hi = row.span(CONTACTED)
        row.parts.append((x0, lo, x1, hi))
        cell.rect("Activ", row.parts[-1])
    # Checks of the spacing that the kit's rules ask between gates and contact columns.
    for i, d in enumerate(diffs):
        left = gates[i - 1] if i > 0 else None
        right = gates[i] if i < len(gates) else None
        if d is None:
            if left is None or right is None or r(right.left - left.right) < R["Gat_b"] - 1e-9:
                raise ValueError(f"uncontacted diffusion {i} of {[g.name for g in gates]} is under Gat.b")
            continue
        if left is not None and r(d - CNT / 2 - left.right) < CNT_GATE - 1e-9:
            raise ValueError(f"contact column {d} is nearer than Cnt.f to {left.name}")
        if right is not None and r(right.left - d - CNT / 2) < CNT_GATE - 1e-9:
            raise ValueError(f"contact column {d} is nearer than Cnt.f to {right.name}")
        # The parts that the column and its Activ enclosure touch; Cont rows fit the lowest of them.
        x0, x1 = r(d - CNT / 2 - CNT_IN), r(d + CNT / 2 + CNT_IN)
        if i in flares and (x0 < flares[i][0] - 1e-9 or x1 > flares[i][1] + 1e-9):
            gate = left or right
            raise ValueError(f"end column {d}: its Cont with Cnt.c does not fit in the flare that ends Gat.d "
                             f"from {gate.name} ({gate.w} um wide, under {CONTACTED} um)")
        touched = [p for p in row.parts if p[0] < x1 - 1e-9 and p[2] > x0 + 1e-9]
        lo = max(p[1] for p in touched)
        hi = min(p[3] for p in touched)
        low_edge = r(lo + CNT_IN)
        if row.kind == "p" and row.align == "bottom":
            # The lowest Cont keeps its Metal1 M1.b clear of the VSS rail.
            low_edge = max(low_edge, r(t.VSS_RAIL_WIDTH / 2 + R["M1_b"] + CAP))
        high_edge = r(hi - CNT_IN - CNT)
        if high_edge < low_edge - 1e-9:
            raise ValueError(f"contact column {d}: no room for a Cont in {lo}..{hi}")
        count = int((high_edge - low_edge) / (CNT + R["Cnt_b"]) + 1e-9) + 1
        if count == 1:
            ys = [r((low_edge + high_edge) / 2)]
        else:
            pitch = r(int((high_edge - low_edge) / (count - 1) / GRID) * GRID)
            ys = [r(low_edge + k * pitch) for k in range(count)]
        if i in keep:
            ys = [y for y in ys if y >= keep[i][0] - 1e-9 and y + CNT <= keep[i][1] + 1e-9]
            if not ys:
                raise ValueError(f"contact column {d}: no Cont inside {keep[i]}")
        for y in ys:
            cell.rect("Cont", (r(d - CNT / 2), y, r(d + CNT / 2), r(y + CNT)))
        row.metal[i] = (r(d - HALF_WIRE), r(ys[0] - CAP), r(d + HALF_WIRE), r(ys[-1] + CNT + CAP))
        cell.rect("Metal1", row.metal[i])
    return row


# ---------------------------------------------------------------- wiring
def m1(cell, x0: float, y0: float, x1: float, y1: float) -> tuple:
    return cell.wire("Metal1", (r(min(x0, x1)), r(min(y0, y1)), r(max(x0, x1)), r(max(y0, y1))))


def vline(cell, x: float, y0: float, y1: float, layer: str = "Metal1") -> tuple:
    """A vertical wire of the layer's least width, centred on x."""
    half = HALF_WIRE if layer == "Metal1" else round(R["Mn_a"] / 2, 3)
    return cell.wire(layer, (r(x - half), r(min(y0, y1)), r(x + half), r(max(y0, y1))))


def hline(cell, y: float, x0: float, x1: float, layer: str = "Metal1") -> tuple:
    """A horizontal wire of the layer's least width, centred on y."""
    half = HALF_WIRE if layer == "Metal1" else round(R["Mn_a"] / 2, 3)
    return cell.wire(layer, (r(min(x0, x1)), r(y - half), r(max(x0, x1)), r(y + half)))


def pad(cell, gate_poly: tuple, x: float, y: float, caps: str = "h") -> tuple:
    """A GatPoly contact centred at (x, y) on a gate line (its GatPoly box), the line run on to the pad,
    and its Metal1 (M1.c1 past the Cont left and right for caps "h", above and below for "v").
    Returns the Metal1."""
    cell.gate_contact(x, y)
    half = r(CNT / 2 + R["Cnt_d"])
    lo, hi = r(y - half), r(y + half)
    g0, g1 = gate_poly[1], gate_poly[3]
    if hi > g1:
        cell.rect("GatPoly", (gate_poly[0], r(g1 - GRID * 2), gate_poly[2], hi))
    if lo < g0:
        cell.rect("GatPoly", (gate_poly[0], lo, gate_poly[2], r(g0 + GRID * 2)))
    ex, ey = (CAP, 0.0) if caps == "h" else (0.0, CAP)
    return cell.wire("Metal1", (r(x - CNT / 2 - ex), r(y - CNT / 2 - ey), r(x + CNT / 2 + ex), r(y + CNT / 2 + ey)))


def via(cell, x: float, y: float, caps: str = "v", island: bool | str = False) -> tuple:
    """A Via1 at (x, y): Metal1 V1.c1 past it above and below ("v") or left and right ("h"), V1.c on the
    other sides; Metal2 Mn.c1 left and right, Mn.c above and below. With island, the Metal1 is drawn
    taller (caps "v") or wider (caps "h") to M1.d's least area, for a Via1 whose Metal1 joins nothing long;
    island "up" grows it upward only."""
    if caps == "v":
        m1e = (R["V1_c"], R["V1_c1"])
    else:
        m1e = (R["V1_c1"], R["V1_c"])
    cut = cell.via1(x, y, m1=m1e)
    if island:
        short = R["V1_a"] + 2 * R["V1_c"]
        long = r(R["M1_d"] / short + GRID)
        half_s, half_l = r(short / 2), r(long / 2)
        if island == "up":
            low = r(y - R["V1_a"] / 2 - R["V1_c1"])
            box = (x - half_s, low, x + half_s, low + long)
        elif caps == "v":
            box = (x - half_s, y - half_l, x + half_s, y + half_l)
        else:
            box = (x - half_l, y - half_s, x + half_l, y + half_s)
        cell.wire("Metal1", tuple(r(v) for v in box))
    return cut


def m2_drop(cell, x: float, y0: float, y1: float) -> tuple:
    """A vertical Metal2 from a Via1 at (x, y0) to one at (x, y1), as wide as the Via1s' Metal2."""
    half = r(R["V1_a"] / 2 + R["Mn_c1"])
    cap = r(R["V1_a"] / 2 + R["Mn_c"])
    return cell.wire("Metal2", (r(x - half), r(min(y0, y1) - cap), r(x + half), r(max(y0, y1) + cap)))
