"""Pin access: the Via1 points at which a router reaches each signal pin of a cell, counted from its LEF.

    python -m anysupply pin-access LEF...

An access point of a signal pin is a point of the routing grid in the cell's own coordinates where a
Via1 can land on the pin with no Metal1 added:

- the grid: x a multiple of the site width (0.48 um, the Metal2 pitch), y a multiple of the Metal1
  track pitch (0.42 um), both from the cell's origin. The block's flow makes its tracks at those pitches
  from the die's origin (block/flow.tcl, make_tracks with offset 0.0 on every layer; the kit's technology
  LEF gives Metal1 and Metal2 OFFSET 0.0 as well), every cell sits on whole sites, and a row is a whole
  number of tracks high (13), so these points are on the block's tracks in every row and flip;
- Metal1: the Via1 (V1.a square) with V1.c of Metal1 on two opposite sides and V1.c1 on the other two,
  either way round, lies inside the pin's Metal1 (its PORT rectangles together);
- Via1 and Metal2: the cut keeps V1.b from every Via1 of the cell, and the Metal2 over it (Mn.c on two
  opposite sides, Mn.c1 on the other two, either way round) keeps Mn.b from every Metal2 of the cell that
  is not the pin's own (the VDDL rail, other pins, OBS), so that the router has no other shape to clear.

The rules are the kit's, read by name (anysupply.kitrules). Each signal pin needs MIN_POINTS points; the
check prints every pin's points and fails a pin with fewer. A missing or garbled LEF, a LEF with no MACRO
and a pin that states no USE fail too (the reader is anysupply.lefread). Supply pins are reached by
the block's grid and are not counted.
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kitrules, lefread
from . import template as t

GENERATOR = "python -m anysupply pin-access"
MIN_POINTS = 2
NM = lefread.NM
X_PITCH = round(t.SITE_WIDTH * NM)  # 480
Y_PITCH = round(t.TRACK * NM)  # 420
X_OFFSET = 0  # block/flow.tcl: make_tracks -x_offset 0.0 -y_offset 0.0
Y_OFFSET = 0
SUPPLY_USES = ("POWER", "GROUND")
Rect = lefread.Rect


class PinAccessError(RuntimeError):
    """The LEF cannot be judged; the message names the file."""


@dataclass(frozen=True)
class Rules:
    """The figures of an access point, in nm."""
    cut: int  # V1.a
    m1_side: int  # V1.c
    m1_end: int  # V1.c1
    cut_space: int  # V1.b
    m2_side: int  # Mn.c
    m2_end: int  # Mn.c1
    m2_space: int  # Mn.b

    @classmethod
    def of_kit(cls, rules: kitrules.KitRules | None = None) -> "Rules":
        r = kitrules.kit_rules() if rules is None else rules
        nm = {name: round(r[name] * NM) for name in ("V1_a", "V1_c", "V1_c1", "V1_b", "Mn_c", "Mn_c1", "Mn_b")}
        return cls(nm["V1_a"], nm["V1_c"], nm["V1_c1"], nm["V1_b"], nm["Mn_c"], nm["Mn_c1"], nm["Mn_b"])


@dataclass
class PinPoints:
    cell: str
    pin: str
    points: list[tuple[int, int]]  # nm
    blocked: list[tuple[int, int]]  # Metal1 fits, but a Via1 or Metal2 of the cell is too near

    @property
    def passes(self) -> bool:
        return len(self.points) >= MIN_POINTS


def um(value: int) -> str:
    text = f"{value / NM:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def enclosures(x: int, y: int, half_cut: int, side: int, end: int) -> list[Rect]:
    """The two rectangles around a cut centred at (x, y): `end` past it left and right and `side` above and
    below, then the other way round."""
    a, b = half_cut + end, half_cut + side
    return [(x - a, y - b, x + a, y + b), (x - b, y - a, x + b, y + a)]


def covered(box: Rect, rects: list[Rect]) -> bool:
    """Whether the rectangles together cover box (touching rectangles join)."""
    left, bottom, right, top = box
    xs = sorted({left, right, *(v for r in rects for v in (r[0], r[2]) if left < v < right)})
    ys = sorted({bottom, top, *(v for r in rects for v in (r[1], r[3]) if bottom < v < top)})
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            if not any(r[0] <= cx <= r[2] and r[1] <= cy <= r[3] for r in rects):
                return False
    return True


def distance(a: Rect, b: Rect) -> float:
    """The least distance between two rectangles (0 where they touch or overlap)."""
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def clear(box: Rect, others: list[Rect], space: int) -> bool:
    return all(distance(box, other) >= space for other in others)


def pin_points(macro: lefread.Macro, name: str, rules: Rules) -> PinPoints:
    """The access points of one pin of a macro."""
    pin = macro.pins[name]
    metal1 = pin.shapes.get("Metal1", [])
    cuts = list(macro.obstructions.get("Via1", []))
    for other in macro.pins.values():
        cuts += other.shapes.get("Via1", [])
    metal2 = list(macro.obstructions.get("Metal2", []))
    for other in macro.pins.values():
        if other.name != name:
            metal2 += other.shapes.get("Metal2", [])
    half = rules.cut // 2
    if 2 * half != rules.cut:
        raise PinAccessError(f"V1.a ({rules.cut} nm) is no even number of nm: a cut has no centre on the nm grid")
    points, blocked = [], []
    if metal1:
        left, bottom = min(r[0] for r in metal1), min(r[1] for r in metal1)
        right, top = max(r[2] for r in metal1), max(r[3] for r in metal1)
        for j in range(math.ceil((bottom - Y_OFFSET) / Y_PITCH), math.floor((top - Y_OFFSET) / Y_PITCH) + 1):
            for i in range(math.ceil((left - X_OFFSET) / X_PITCH), math.floor((right - X_OFFSET) / X_PITCH) + 1):
                x, y = X_OFFSET + i * X_PITCH, Y_OFFSET + j * Y_PITCH
                if not any(covered(box, metal1) for box in enclosures(x, y, half, rules.m1_side, rules.m1_end)):
                    continue
                cut = (x - half, y - half, x + half, y + half)
                pads = enclosures(x, y, half, rules.m2_side, rules.m2_end)
                if clear(cut, cuts, rules.cut_space) and any(clear(pad, metal2, rules.m2_space) for pad in pads):
                    points.append((x, y))
                else:
                    blocked.append((x, y))
    return PinPoints(macro.name, name, points, blocked)


def signal_pins(macro: lefread.Macro) -> list[str]:
    """The names of the macro's signal pins; a pin that states no USE fails."""
    names = []
    for pin in macro.pins.values():
        if not pin.use:
            raise PinAccessError(f"{pin.where}: PIN {pin.name} of {macro.name} states no USE")
        if pin.use not in SUPPLY_USES:
            names.append(pin.name)
    return names


def check_lef(path: Path, rules: Rules | None = None) -> list[PinPoints]:
    """The access points of every signal pin of every MACRO in a LEF file."""
    rules = Rules.of_kit() if rules is None else rules
    try:
        found = lefread.macros(path)
    except lefread.LefError as error:
        raise PinAccessError(str(error)) from None
    return [pin_points(macro, name, rules) for macro in found for name in signal_pins(macro)]


def line(found: PinPoints) -> str:
    points = " ".join(f"({um(x)}, {um(y)})" for x, y in found.points)
    text = f"{found.cell} {found.pin}: {len(found.points)} point{'' if len(found.points) == 1 else 's'}"
    text += f": {points}" if points else ""
    if found.blocked:
        text += f"; {len(found.blocked)} more under another Via1 or Metal2: " + " ".join(f"({um(x)}, {um(y)})" for x, y in found.blocked)
    return text + ("" if found.passes else f": FAIL, fewer than {MIN_POINTS}")


def least(found: list[PinPoints]) -> PinPoints | None:
    """The pin with the fewest points (the first of equals, in the order given)."""
    return min(found, key=lambda p: len(p.points)) if found else None


def main(argv: list[str]) -> int:
    if not argv or any(a.startswith("-") for a in argv):
        print(f"usage: {GENERATOR} LEF...", file=sys.stderr)
        return 2
    every: list[PinPoints] = []
    try:
        rules = Rules.of_kit()
        for name in argv:
            found = check_lef(Path(name), rules)
            if not found:
                print(f"pin-access: {name}: no signal pin")
            for pin in found:
                print(f"pin-access: {name}: {line(pin)}")
            every += found
    except (PinAccessError, kitrules.KitRuleError) as error:
        print(f"pin-access: error: {error}", file=sys.stderr)
        return 2
    failed = [p for p in every if not p.passes]
    worst = least(every)
    summary = f"{len(every)} signal pins in {len(argv)} LEF files"
    if worst is not None:
        summary += f", the fewest points {len(worst.points)} ({worst.cell} {worst.pin})"
    print(f"pin-access: {summary}: " + (f"FAIL, {len(failed)} pins with fewer than {MIN_POINTS} points" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
