"""Well and substrate ties: the shapes of ntap1 (N+ Activ in an NWell) and ptap1 (P+ Activ in the
substrate), with no nBuLay. To sign-off's LVS a tie is a wire between its Metal1 and its well.

The geometry is computed in um with the Activ's lower left corner at (0, 0), and drawn by the
PCell `well_tie` of the library `anysupply`. Every rule is the kit's, read by its name (anysupply.kitrules).
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import kitrules
from .mosstack import CONTACTED, Box

rule = kitrules.kit_rules()  # the kit's rules by the kit's names


@dataclass(frozen=True)
class TieSpec:
    kind: str  # "ntap" or "ptap"
    w: float  # Activ width, um
    h: float  # Activ height, um
    contact_x: tuple[float, ...] = ()  # Cont centres from the Activ's left side; () fills the Activ
    metal1: bool = True  # a Metal1 plate over the contacts (off where a rail covers them)
    implant: bool = True  # a ptap's pSD (pSD.c1 around its Activ)
    well: bool = False  # an ntap's own NWell (NW.e around its Activ); the template's wells usually serve


@dataclass
class Tie:
    spec: TieSpec
    activ: Box
    contacts: list[Box]
    metal1: Box | None
    implants: list[tuple[str, Box]]


def _spread(low: float, high: float) -> list[float]:
    """Lower edges of as many Cont as fit between low and high (the space for their lower edges)."""
    count = int((high - low) / (rule["Cnt_a"] + rule["Cnt_b"]) + 1e-9) + 1
    if count == 1:
        return [rule.snap((low + high) / 2)]
    step = rule.snap_down((high - low) / (count - 1))
    return [round(low + n * step, 3) for n in range(count)]


def tie(spec: TieSpec) -> Tie:
    if spec.kind not in ("ntap", "ptap"):
        raise ValueError(f"tie kind {spec.kind!r} is neither 'ntap' nor 'ptap'")
    if spec.w < CONTACTED - 1e-9 or spec.h < CONTACTED - 1e-9:
        raise ValueError(f"a tie of {spec.w} x {spec.h} um holds no Cont: each side needs {CONTACTED:.2f} um")
    if spec.w * spec.h < rule["Act_d"] - 1e-9:
        raise ValueError(f"a tie of {spec.w} x {spec.h} um is under Act.d {rule['Act_d']} um2")
    for value in (spec.w, spec.h, *spec.contact_x):
        if abs(rule.snap(value) - value) > 1e-9:
            raise ValueError(f"{value} um is off the {rule['grid']} um grid")
    rows = _spread(rule["Cnt_c"], spec.h - rule["Cnt_c"] - rule["Cnt_a"])
    if spec.contact_x:
        lefts = [round(x - rule["Cnt_a"] / 2, 3) for x in sorted(spec.contact_x)]
        if lefts[0] < rule["Cnt_c"] - 1e-9 or lefts[-1] + rule["Cnt_a"] > spec.w - rule["Cnt_c"] + 1e-9:
            raise ValueError(f"contacts at {spec.contact_x} do not keep Cnt.c {rule['Cnt_c']} um inside {spec.w} um of Activ")
        if any(b - a < rule["Cnt_a"] + rule["Cnt_b"] - 1e-9 for a, b in zip(lefts, lefts[1:])):
            raise ValueError(f"contacts at {spec.contact_x} are closer than Cnt.b {rule['Cnt_b']} um")
    else:
        lefts = _spread(rule["Cnt_c"], spec.w - rule["Cnt_c"] - rule["Cnt_a"])
    contacts = [(x, y, round(x + rule["Cnt_a"], 3), round(y + rule["Cnt_a"], 3)) for x in lefts for y in rows]
    metal1 = None
    if spec.metal1:
        metal1 = (round(lefts[0] - rule["M1_c1"], 3), round(rows[0] - rule["M1_c1"], 3),
                  round(lefts[-1] + rule["Cnt_a"] + rule["M1_c1"], 3), round(rows[-1] + rule["Cnt_a"] + rule["M1_c1"], 3))
    implants = []
    if spec.kind == "ptap" and spec.implant:
        implants.append(("pSD", (-rule["pSD_c1"], -rule["pSD_c1"], round(spec.w + rule["pSD_c1"], 3), round(spec.h + rule["pSD_c1"], 3))))
    if spec.kind == "ntap" and spec.well:
        implants.append(("NWell", (-rule["NW_e"], -rule["NW_e"], round(spec.w + rule["NW_e"], 3), round(spec.h + rule["NW_e"], 3))))
    return Tie(spec, (0.0, 0.0, spec.w, spec.h), contacts, metal1, implants)
