"""The anysupply template: the one source of every figure that scripts, benches and views read.

Units are micrometres and volts unless a name says otherwise. The vertical figures are measured
from the cell's bottom edge (the centre of the VSS rail). `docs/template.md`, `lef/anysupply_site.lef`
and `block/template.tcl` are written from this module by `python -m anysupply template`.

The kit's rules are not typed here: they are read by the kit's names (anysupply.kitrules), and the
template's figures are checked against them when this module is imported (rule_faults). A figure
that breaks a rule raises TemplateRefused, so that nothing imports a template the kit refuses.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass

from . import kitrules

KIT = kitrules.KIT
TECHNOLOGY = "sg13g2"
LIBRARY = "anysupply"

# ---------------------------------------------------------------- supplies
VDDH = 1.20
# The chosen low supply. It is set by the VDDL sweep (studies/vddl, docs/vddl.md) and is the one
# figure that corners, Liberty names and benches read. Corner values are factors of it, never
# fixed volts (second review of the plan, case 2).
VDDL_NOM = 0.825

# ---------------------------------------------------------------- the kit's rules
# Every rule is read from the kit's technology parameters by the kit's name (anysupply.kitrules):
# RULES["NW_b1"] is NW.b1 of the SG13G2 layout rules. No rule value is typed here. The figures below
# are the template's own layout positions; each says the rule that fixes or bounds it, and
# rule_faults() compares each with the kit's rule. The check runs when this module is imported:
# a template that breaks a rule of the kit it is read with refuses to load, so that no script,
# bench or view is made from it.
RULES = kitrules.kit_rules()
GRID = RULES["grid"]  # the kit's manufacturing grid; every figure below lies on it

# ---------------------------------------------------------------- grid and site
SITE_NAME = "anysupply_site"
SITE_WIDTH = 0.48  # the Metal2 pitch, as the kit's CoreSite; holds Mn.a plus Mn.b
TRACK = 0.42  # the Metal1 pitch across the row; holds M1.a plus M1.b
# 13 tracks: two NWells of different nets with NW.b1 of PWell between them, exactly (see VDDH_NWELL_BOTTOM).
TRACKS = 13
HEIGHT = round(TRACKS * TRACK, 3)  # 5.46

# ---------------------------------------------------------------- rails
VSS_RAIL_WIDTH = 0.44  # Metal1 (M1.a), centred on y = 0, shared with the row below
VDDH_RAIL_WIDTH = 0.44  # Metal1 (M1.a), centred on y = HEIGHT, shared with the row above
VDDL_RAIL_Y = 0.84  # Metal2 rail centre, on track 2, over the middle of the VDDL pMOS band
VDDL_RAIL_WIDTH = 0.30  # Metal2 (Mn.a) that holds a Via1 (V1.a) with Metal2's end cap (Mn.c1) on both sides

# ---------------------------------------------------------------- ties (tap cell)
TIE_HEIGHT = 0.30  # Activ around one Cont: Cnt.a with Cnt.c on both sides
# The VDDH tie lies under the VDDH rail, centred on the row edge, so that a flipped row's tie
# mirrors onto it. Its contacts sit on the site centres and its Activ runs to the tap's sides.
VDDH_TIE = (round(HEIGHT - TIE_HEIGHT / 2, 3), round(HEIGHT + TIE_HEIGHT / 2, 3))  # (5.31, 5.61)
VDDL_TIE = (round(VDDL_RAIL_Y - 0.20, 3), round(VDDL_RAIL_Y + 0.20, 3))  # (0.64, 1.04), under the VDDL rail; NW.e inside its NWell
TAP_SITES = 2  # a VSS strap and the VDDL tie's Metal1 side by side need more than one site

# ---------------------------------------------------------------- wells
NWELL_EXT = 0.24  # NWell past each side of the cell (merges along the row; NW.e around a tie at the side)
VDDL_NWELL_BOTTOM = -0.39  # past the VSS edge, NW.c below the VDDL pMOS band: merges with the flipped row's VDDL NWell
# VDDL_NWELL_TOP was about 1.48 in the plan. It sits 0.22 higher so that the VDDL pMOS band holds
# 1.12 um, the kit inverter's pMOS finger; the VDDH band keeps 1.17 um.
VDDL_NWELL_TOP = 1.70
# NW.b1 exactly above the VDDL NWell's top: the PWell band between the NWells is the kit's NW.b1 and no
# more, and the 13-track height rests on it. The template was derived for that value of NW.b1. A kit whose
# NW.b1 differs refuses either way: a larger one because the wells would break it, a smaller one because
# the height, the bands and the reasons in docs/template.md rest on the old value (derive the template again).
VDDH_NWELL_BOTTOM = 3.50
VDDH_NWELL_TOP = 5.85  # NW.e above the VDDH tie
WELL_LABEL_LAYER = (31, 0)  # NWell drawing: Magic reads well labels on 31/0 and 31/2, not 31/25

# ---------------------------------------------------------------- device bands (Activ y ranges)
# The VDDL pMOS band starts where its gates' end caps (Gat.c) keep Gat.b from the flipped row's,
# and ends NW.c inside the VDDL NWell's top.
PMOS_LOW_BAND = (0.27, 1.39)
NMOS_BAND = (2.01, 3.19)  # NW.d from each NWell
CELL_ACTIV_MARGIN = 0.105  # Activ keeps half of Act.b from a cell's sides (but the VDDH tie's)
PMOS_GATE_MARGIN = 0.30  # a pMOS gate keeps pSD.i from a cell's sides: a tap beside it has no lower pSD

# ---------------------------------------------------------------- pSD bands (y ranges, full cell width)
# The lower band runs past the VSS edge and merges with the flipped row's; it reaches the NWell's
# edge, pSD.j clear of any nMOS gate. The tap has none, being cut back around its VDDL tie.
PSD_LOW = (-0.30, VDDL_NWELL_TOP)
# The upper band stops pSD.d1 short of the VDDH tie, which a flipped row's tap may put under the
# VDDH rail of any cell; the flipped row's band is then 0.36 away (pSD.b).
PSD_HIGH = (VDDH_NWELL_BOTTOM, 5.28)
# The VDDH pMOS band: NW.c inside the VDDH NWell; its top is pSD.i inside the upper pSD band (a gate's
# end lies on the Activ's edge) and Act.b below the VDDH tie, whichever is lower (pSD.i binds).
PMOS_HIGH_BAND = (3.81, 4.98)

# ---------------------------------------------------------------- pins
# Metal1 pins lie between the VDDL rail and the VDDH rail, 0.20 um from each rail's edge: a pin under
# the Metal2 rail has no access point for the router, and a pin keeps M1.b or more from the VDDH rail.
PIN_Y_MIN = 1.19
PIN_Y_MAX = 5.04

# ---------------------------------------------------------------- taps
TAP_PITCH_MAX = 35.0  # um between taps in a row: half of it is within LU.a and LU.b (the farthest a device may lie from a tie)


# ---------------------------------------------------------------- the rule check
class TemplateRefused(ValueError):
    """The template's figures break a rule of the kit they are read with."""


# The figures that lie on the manufacturing grid, by name.
GRID_FIGURES = (
    "SITE_WIDTH", "TRACK", "HEIGHT", "VSS_RAIL_WIDTH", "VDDH_RAIL_WIDTH", "VDDL_RAIL_Y", "VDDL_RAIL_WIDTH", "TIE_HEIGHT",
    "VDDH_TIE", "VDDL_TIE", "NWELL_EXT", "VDDL_NWELL_BOTTOM", "VDDL_NWELL_TOP", "VDDH_NWELL_BOTTOM", "VDDH_NWELL_TOP",
    "PMOS_LOW_BAND", "NMOS_BAND", "CELL_ACTIV_MARGIN", "PMOS_GATE_MARGIN", "PSD_LOW", "PSD_HIGH", "PMOS_HIGH_BAND",
    "PIN_Y_MIN", "PIN_Y_MAX",
)
EPS = 1e-9


def rule_faults(rules: kitrules.KitRules | None = None, f=None) -> list[str]:
    """The kit's rules that the template's figures break by themselves, before any layout: one line for
    each, starting with the rule's name. `rules` is the kit's (RULES by default) or another copy of its
    technology parameters; `f` is this module or a namespace with the same figures."""
    r = RULES if rules is None else rules
    f = _THIS if f is None else f
    faults = []

    def need(ok: bool, text: str) -> None:
        if not ok:
            faults.append(text)

    def um(v: float) -> str:
        return f"{v:.3f}"

    gap = round(f.VDDH_NWELL_BOTTOM - f.VDDL_NWELL_TOP, 3)
    need(gap >= r["NW_b1"] - EPS,
         f"NW.b1: {um(gap)} um of PWell between the NWells, under the kit's NW.b1 {um(r['NW_b1'])} um")
    need(gap <= r["NW_b1"] + EPS,
         f"NW.b1: the kit's NW.b1 is {um(r['NW_b1'])} um, but the template was derived for {um(gap)} um, its PWell band "
         "between the NWells: its height and reasons rest on that figure; derive the template again")
    need(f.NMOS_BAND[0] - f.VDDL_NWELL_TOP >= r["NW_d"] - EPS,
         f"NW.d: the nMOS band starts {um(f.NMOS_BAND[0] - f.VDDL_NWELL_TOP)} um above the VDDL NWell")
    need(f.VDDH_NWELL_BOTTOM - f.NMOS_BAND[1] >= r["NW_d"] - EPS,
         f"NW.d: the nMOS band ends {um(f.VDDH_NWELL_BOTTOM - f.NMOS_BAND[1])} um below the VDDH NWell")
    need(f.NMOS_BAND[1] > f.NMOS_BAND[0], "the nMOS band is empty")
    need(f.VDDL_NWELL_TOP - f.PMOS_LOW_BAND[1] >= r["NW_c"] - EPS, "NW.c: the VDDL pMOS band reaches too near the VDDL NWell's top")
    need(f.PMOS_LOW_BAND[0] - f.VDDL_NWELL_BOTTOM >= r["NW_c"] - EPS, "NW.c: the VDDL pMOS band reaches too near the VDDL NWell's bottom")
    need(f.PMOS_HIGH_BAND[0] - f.VDDH_NWELL_BOTTOM >= r["NW_c"] - EPS, "NW.c: the VDDH pMOS band reaches too near the VDDH NWell's bottom")
    need(f.VDDH_NWELL_TOP - f.PMOS_HIGH_BAND[1] >= r["NW_c"] - EPS, "NW.c: the VDDH pMOS band reaches too near the VDDH NWell's top")
    need(f.PMOS_LOW_BAND[0] - r["Gat_c"] >= r["Gat_b"] / 2 - EPS, "Gat.b: a VDDL pMOS gate's end cap is too near the flipped row's")
    need(f.VDDH_TIE[0] - f.PMOS_HIGH_BAND[1] >= r["Act_b"] - EPS, "Act.b: the VDDH pMOS band reaches too near the VDDH tie")
    need(f.CELL_ACTIV_MARGIN >= r["Act_b"] / 2 - EPS, "Act.b: Activ inside a cell's side keeps less than half of Act.b")
    need(f.VDDH_NWELL_TOP - f.VDDH_TIE[1] >= r["NW_e"] - EPS, "NW.e: the VDDH NWell ends too near the VDDH tie")
    need(f.VDDL_TIE[0] - f.VDDL_NWELL_BOTTOM >= r["NW_e"] - EPS and f.VDDL_NWELL_TOP - f.VDDL_TIE[1] >= r["NW_e"] - EPS,
         "NW.e: the VDDL tie is too near its NWell's edge")
    need(f.NWELL_EXT >= r["NW_e"] - EPS, "NW.e: the NWells end too near a tie at a cell's side")
    contacted = r["Cnt_a"] + 2 * r["Cnt_c"]
    need(f.TIE_HEIGHT >= contacted - EPS, "Cnt.c: the VDDH tie's Activ is lower than a Cont with Cnt.c on both sides")
    need(f.VDDL_TIE[1] - f.VDDL_TIE[0] >= contacted - EPS, "Cnt.c: the VDDL tie's Activ is lower than a Cont with Cnt.c on both sides")
    need(f.VDDL_TIE[0] + f.PSD_LOW[0] >= r["pSD_d1"] - EPS, "pSD.d1: the flipped row's lower pSD band reaches the tap's VDDL tie")
    need(f.PSD_LOW[0] < 0, "pSD.b: the lower pSD band does not run past the VSS edge to merge with the flipped row's")
    need(f.PMOS_LOW_BAND[0] - f.PSD_LOW[0] >= r["pSD_i"] - EPS and f.PSD_LOW[1] - f.PMOS_LOW_BAND[1] >= r["pSD_i"] - EPS,
         "pSD.i: the lower pSD band encloses a VDDL pMOS gate by too little")
    need(f.PMOS_GATE_MARGIN >= r["pSD_i"] - EPS, "pSD.i: a pMOS gate keeps too little from a cell's side, where a tap has no lower pSD")
    need(f.NMOS_BAND[0] - f.PSD_LOW[1] >= r["pSD_j"] - EPS, "pSD.j: the lower pSD band reaches too near the nMOS band")
    need(f.PSD_HIGH[0] - f.NMOS_BAND[1] >= r["pSD_j"] - EPS, "pSD.j: the upper pSD band reaches too near the nMOS band")
    need(f.PMOS_HIGH_BAND[0] - f.PSD_HIGH[0] >= r["pSD_c"] - EPS and f.PSD_HIGH[1] - f.PMOS_HIGH_BAND[1] >= r["pSD_c"] - EPS,
         "pSD.c: the upper pSD band encloses the VDDH pMOS band by too little")
    need(f.PMOS_HIGH_BAND[0] - f.PSD_HIGH[0] >= r["pSD_i"] - EPS and f.PSD_HIGH[1] - f.PMOS_HIGH_BAND[1] >= r["pSD_i"] - EPS,
         "pSD.i: the upper pSD band encloses a VDDH pMOS gate by too little")
    need(f.VDDH_TIE[0] - f.PSD_HIGH[1] >= r["pSD_d1"] - EPS, "pSD.d1: the upper pSD band reaches the VDDH tie")
    need(2 * (f.HEIGHT - f.PSD_HIGH[1]) >= r["pSD_b"] - EPS, "pSD.b: the upper pSD band is too near the flipped row's")
    need(f.VSS_RAIL_WIDTH >= r["M1_a"] - EPS and f.VDDH_RAIL_WIDTH >= r["M1_a"] - EPS, "M1.a: a Metal1 rail is narrower than M1.a")
    need(f.TRACK >= r["M1_a"] + r["M1_b"] - EPS, "M1.a, M1.b: a Metal1 track holds less than one wire and one space")
    need(f.SITE_WIDTH >= r["Mn_a"] + r["Mn_b"] - EPS, "Mn.a, Mn.b: a site holds less than one Metal2 wire and one space")
    need(f.VDDL_RAIL_WIDTH >= r["Mn_a"] - EPS, "Mn.a: the VDDL rail is narrower than Mn.a")
    need(f.VDDL_RAIL_WIDTH >= r["V1_a"] + 2 * r["Mn_c1"] - EPS, "Mn.c1: the VDDL rail does not hold a Via1 with Metal2's end caps")
    need(f.PIN_Y_MIN >= f.VDDL_RAIL_Y + f.VDDL_RAIL_WIDTH / 2 - EPS, "pins: the lowest pin track lies under the VDDL rail")
    need(f.PIN_Y_MAX + r["M1_b"] <= f.HEIGHT - f.VDDH_RAIL_WIDTH / 2 + EPS, "M1.b: the highest pin track is too near the VDDH rail")
    need(f.PIN_Y_MIN >= f.VSS_RAIL_WIDTH / 2 + r["M1_b"] - EPS, "M1.b: the lowest pin track is too near the VSS rail")
    need(f.TAP_PITCH_MAX / 2 <= min(r["LU_a"], r["LU_b"]) + EPS, "LU.a, LU.b: half the tap pitch is farther than a tie may be")
    for name in GRID_FIGURES:
        value = getattr(f, name)
        if not all(r.on_grid(v) for v in (value if isinstance(value, tuple) else (value,))):
            faults.append(f"grid: {name} = {value} is off the kit's {r['grid']} um grid")
    return faults


def refuse_faults(rules: kitrules.KitRules | None = None, f=None) -> None:
    """Raise TemplateRefused when the figures break a rule of the kit."""
    r = RULES if rules is None else rules
    faults = rule_faults(r, f)
    if faults:
        raise TemplateRefused(f"the template's figures break the kit's rules ({r.path}): " + "; ".join(faults))


def grid_x(site: int) -> float:
    """The centre of a site: where the tap's contacts lie. The block's Metal2 tracks lie on the site edges
    (multiples of SITE_WIDTH from the die origin, block/flow.tcl), not here."""
    return round((site + 0.5) * SITE_WIDTH, 3)


def grid_y(track: int) -> float:
    """A Metal1 track: multiples of TRACK from the VSS edge."""
    return round(track * TRACK, 3)


# ---------------------------------------------------------------- layers (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.label": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.label": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "NWell.pin": (31, 2),
    "prBoundary": (189, 4),
}


# ---------------------------------------------------------------- corners
@dataclass(frozen=True)
class Corner:
    """One operating corner. `vddl` is a factor of VDDL_NOM times VDDL_NOM, never fixed volts."""

    name: str
    process: str
    temps: tuple[float, ...]
    vddh: float
    vddl: float
    liberty: bool  # a Liberty file is written for this corner

    @property
    def temp(self) -> float:
        if len(self.temps) != 1:
            raise ValueError(f"corner {self.name} has {len(self.temps)} temperatures")
        return self.temps[0]


# (name, process, temperatures in C, VDDH factor, VDDL factor, Liberty written)
CORNER_PLAN = (
    ("tt", "tt", (25.0,), 1.0, 1.0, True),
    ("ss", "ss", (125.0,), 0.9, 0.9, True),
    ("cross", "sf", (-40.0, 125.0), 1.1, 0.9, False),
    ("ss_cross", "ss", (-40.0,), 1.1, 0.9, False),
    ("ff", "ff", (-40.0,), 1.1, 1.1, False),
)

LIBERTY_PREFIX = {"tt": "typ", "ss": "slow", "ff": "fast", "cross": "cross"}


def volts(v: float) -> float:
    """A supply value rounded to the millivolt."""
    return round(v + 0.0, 3)


def corners(vddl_nom: float = VDDL_NOM, vddh: float = VDDH) -> dict[str, Corner]:
    """The corner table, built from VDDH and the chosen VDDL alone."""
    if not 0 < vddl_nom < vddh:
        raise ValueError(f"VDDL_NOM {vddl_nom} V must lie between 0 and VDDH {vddh} V")
    table = {}
    for name, process, temps, fh, fl, lib in CORNER_PLAN:
        table[name] = Corner(name, process, temps, volts(fh * vddh), volts(fl * vddl_nom), lib)
    return table


def _vtag(v: float) -> str:
    """1.2 -> 1p20V, 0.825 -> 0p825V: two decimals as the kit's names, three where the millivolts need them."""
    text = f"{v:.3f}"
    if text.endswith("0"):
        text = text[:-1]
    return text.replace(".", "p") + "V"


def _ttag(t: float) -> str:
    return (f"m{int(-t)}" if t < 0 else f"{int(t)}") + "C"


def library_name(library: str, corner: Corner, levels: list[float]) -> str:
    """A Liberty library's name after the kit's pattern (sg13g2_stdcell_typ_1p20V_25C): its stem, the
    corner's kind, each supply level in the order given, and the temperature."""
    return f"{library}_{LIBERTY_PREFIX[corner.name]}_{'_'.join(_vtag(v) for v in levels)}_{_ttag(corner.temp)}"


def liberty_name(corner: Corner) -> str:
    """Liberty file name after the kit's pattern, with both supplies."""
    return library_name(LIBRARY, corner, [corner.vddh, corner.vddl]) + ".lib"


def liberty_corners(vddl_nom: float = VDDL_NOM) -> list[Corner]:
    return [c for c in corners(vddl_nom).values() if c.liberty]


@dataclass(frozen=True)
class OperatingPoint:
    """One simulation condition: a corner at one of its temperatures. `tag` names it in run folders."""

    tag: str
    process: str
    temp: float
    vddh: float
    vddl: float


def operating_points(vddl_nom: float = VDDL_NOM, names: tuple[str, ...] = ("tt", "ss", "cross")) -> list[OperatingPoint]:
    """tt, ss and the cross corner at each of its temperatures (tags tt, ss, cross_m40C, cross_125C)."""
    table = corners(vddl_nom)
    out = []
    for name in names:
        corner = table[name]
        for temp in corner.temps:
            tag = name if len(corner.temps) == 1 else f"{name}_{_ttag(temp)}"
            out.append(OperatingPoint(tag, corner.process, temp, corner.vddh, corner.vddl))
    return out


# The check runs on import: a template that breaks the kit's rules is never read.
_THIS = sys.modules[__name__]
refuse_faults()
