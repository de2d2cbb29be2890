"""Transistor stacks: gates in a row over one Activ strip, shared diffusions between them.

A stack is described by its gates and the diffusions between them. `diffusions` holds one letter
per diffusion, gates + 1 of them, left to right: `C` a contacted diffusion (a source or drain with
a column of Cont and a Metal1 strip), `-` an uncontacted one (two gates in series, GatPoly space
apart). So "CCC" is two fingers in parallel with a shared drain, "C-C" two gates in series, and
"C-CC" two in series beside a third.

The geometry is computed here in um, with the Activ's lower left corner at (0, 0), and drawn by
the PCell `mos_stack` of the library `anysupply` (anysupply.pcells.library). Cell scripts read the
same geometry to route to the columns and gates. Every rule is the kit's, read by its name
(anysupply.kitrules), as the kit's own PCells read theirs.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .. import kitrules

rule = kitrules.kit_rules()  # the kit's rules by the kit's names: rule["Cnt_a"] is Cnt.a

Box = tuple[float, float, float, float]  # left, bottom, right, top in um
CONTACTED = round(rule["Cnt_a"] + 2 * rule["Cnt_c"], 3)  # the least Activ around one Cont: Cnt.a, Cnt.c on both sides


@dataclass(frozen=True)
class StackSpec:
    kind: str  # "n" or "p"
    w: float  # width of each gate, um
    l: float = rule["Gat_a"]  # gate length, um: the shortest (Gat.a) unless given
    diffusions: str = "CC"  # one letter per diffusion: C contacted, - shared and uncontacted
    cont_bottom: float = rule["Cnt_c"]  # least distance from the Activ's bottom to the lowest Cont
    cont_top: float = rule["Cnt_c"]  # least distance from the Activ's top to the highest Cont
    poly_bottom: float = rule["Gat_c"]  # GatPoly below the Activ
    poly_top: float = rule["Gat_c"]  # GatPoly above the Activ
    m1_width: float = rule["M1_a"]  # width of the Metal1 strip over each contacted column
    implant: bool = False  # draw pSD (and NWell) around a p stack; the template's bands usually do

    @property
    def gates(self) -> int:
        return len(self.diffusions) - 1


@dataclass
class Stack:
    spec: StackSpec
    activ: Box
    gates: list[Box]  # GatPoly of each gate, left to right
    columns: dict[int, float]  # diffusion index: x of its contacts' centre
    contacts: list[Box]
    metal1: dict[int, Box]  # diffusion index: the Metal1 strip over its contacts
    implants: list[tuple[str, Box]] = field(default_factory=list)  # (layer name, box)

    @property
    def gate_x(self) -> list[float]:
        return [round((g[0] + g[2]) / 2, 4) for g in self.gates]

    @property
    def width(self) -> float:
        return self.activ[2] - self.activ[0]


def _check(spec: StackSpec) -> None:
    if spec.kind not in ("n", "p"):
        raise ValueError(f"stack kind {spec.kind!r} is neither 'n' nor 'p'")
    if len(spec.diffusions) < 2 or set(spec.diffusions) - {"C", "-"}:
        raise ValueError(f"diffusions {spec.diffusions!r}: give two or more letters, each C or -")
    if spec.diffusions[0] != "C" or spec.diffusions[-1] != "C":
        raise ValueError(f"diffusions {spec.diffusions!r}: both ends of a stack are contacted")
    if spec.l < rule["Gat_a"] - 1e-9:
        raise ValueError(f"gate length {spec.l} um is under Gat.a {rule['Gat_a']} um")
    if spec.m1_width < rule["M1_a"] - 1e-9:
        raise ValueError(f"Metal1 width {spec.m1_width} um is under M1.a {rule['M1_a']} um")
    if min(spec.poly_bottom, spec.poly_top) < rule["Gat_c"] - 1e-9:
        raise ValueError(f"GatPoly past the Activ must be at least Gat.c {rule['Gat_c']} um")
    if min(spec.cont_bottom, spec.cont_top) < rule["Cnt_c"] - 1e-9:
        raise ValueError(f"Cont must keep Cnt.c {rule['Cnt_c']} um inside the Activ")
    room = spec.w - spec.cont_bottom - spec.cont_top
    if room < rule["Cnt_a"] - 1e-9:
        raise ValueError(f"w = {spec.w} um leaves {room:.3f} um for Cont; a contacted stack needs {rule['Cnt_a']} um "
                         f"(w at least {rule['Cnt_a'] + spec.cont_bottom + spec.cont_top:.3f} um)")
    for value in (spec.w, spec.l, spec.cont_bottom, spec.cont_top, spec.poly_bottom, spec.poly_top, spec.m1_width):
        if abs(rule.snap(value) - value) > 1e-9:
            raise ValueError(f"{value} um is off the {rule['grid']} um grid")


def contact_rows(spec: StackSpec) -> list[float]:
    """The bottom edges of the Cont rows in a column: as many as fit, spread evenly, on the grid."""
    low, high = spec.cont_bottom, spec.w - spec.cont_top - rule["Cnt_a"]
    count = int((high - low) / (rule["Cnt_a"] + rule["Cnt_b"]) + 1e-9) + 1
    if count == 1:
        return [rule.snap((low + high) / 2)]
    step = rule.snap_down((high - low) / (count - 1))
    return [round(low + n * step, 3) for n in range(count)]


def stack(spec: StackSpec) -> Stack:
    """The geometry of one stack."""
    _check(spec)
    x = 0.0
    gates, columns, contacts, metal1 = [], {}, [], {}
    rows = contact_rows(spec)
    m1_low = round(rows[0] - rule["M1_c1"], 3)
    m1_high = round(rows[-1] + rule["Cnt_a"] + rule["M1_c1"], 3)
    for index, letter in enumerate(spec.diffusions):
        if letter == "C":
            left = x + (rule["Cnt_c"] if index == 0 else rule["Cnt_f"])
            centre = round(left + rule["Cnt_a"] / 2, 3)
            columns[index] = centre
            contacts += [(round(left, 3), y, round(left + rule["Cnt_a"], 3), round(y + rule["Cnt_a"], 3)) for y in rows]
            half = spec.m1_width / 2
            metal1[index] = (round(centre - half, 3), m1_low, round(centre + half, 3), m1_high)
            x = left + rule["Cnt_a"] + (rule["Cnt_c"] if index == spec.gates else rule["Cnt_f"])
        else:
            x += rule["Gat_b"]
        if index < spec.gates:
            gates.append((round(x, 3), round(-spec.poly_bottom, 3), round(x + spec.l, 3), round(spec.w + spec.poly_top, 3)))
            x += spec.l
    activ = (0.0, 0.0, round(x, 3), spec.w)
    implants = []
    if spec.implant and spec.kind == "p":
        # pSD.c around the Activ's sides, pSD.i past the gates' ends; NW.c around it all.
        implants.append(("pSD", (-rule["pSD_c"], -rule["pSD_i"], round(x + rule["pSD_c"], 3), round(spec.w + rule["pSD_i"], 3))))
        implants.append(("NWell", (-rule["NW_c"], -rule["NW_c"], round(x + rule["NW_c"], 3), round(spec.w + rule["NW_c"], 3))))
    return Stack(spec, activ, gates, columns, contacts, metal1, implants)


def moved(box: Box, dx: float, dy: float) -> Box:
    return (round(box[0] + dx, 3), round(box[1] + dy, 3), round(box[2] + dx, 3), round(box[3] + dy, 3))
