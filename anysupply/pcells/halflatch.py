"""The half-latch keeper: a VDDH forward inverter (X to XB) and a weak, long keeper pair (XB to X), with
their cross-coupling drawn ("Level conversion for dual-supply systems", Section IV-D, as the text describes
the half-latch of MSHL and PHL).

Left to right, in the template's nMOS band and VDDH pMOS band:

    nMOS band   [VSS | X  | XB]  [X | XB | VSS]      XNF (gate X), XNK (gate XB)
    VDDH band   [VDDH| X  | XB]  [X | XB | VDDH]     XPF (gate X), XPK (gate XB)

Each half is one column of two stacks whose drains line up: XB's Metal1 strip joins XNF's and XPF's drains,
X's strip joins XNK's and XPK's. The gates of each half are one GatPoly through the gap between the bands.
The gate X reaches the X strip by a GatPoly contact in that gap, between the two strips; the gate XB reaches
the XB strip by a GatPoly contact below the nMOS stacks and a Metal1 bar under the end of the X strip.

The nMOS sit at the top of the nMOS band, the pMOS at the bottom of the VDDH band. A pMOS narrower than a
Cont allows (w under Cnt.a plus Cnt.c on both sides) is drawn as a dog-bone: a w-high Activ neck under the
gate, widened to that height under each column of Cont, the widening Gat.d clear of the gate and its Cont
Cnt.f or more from it. mos_stack draws no dog-bone; this module is the only code path that does.
Every rule is the kit's, read by its name (anysupply.kitrules).

The geometry is in um in cell coordinates with the PCell's left edge at x = 0 and the cell's VSS edge at
y = 0 (the PCell is placed at y = 0). It is drawn by the PCell `half_latch` of the library `anysupply`.
The caller draws the source straps to the rails from the returned source columns.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .. import kitrules
from .. import template as t
from .mosstack import CONTACTED, Box

rule = kitrules.kit_rules()  # the kit's rules by the kit's names

NECK_MIN = rule["Act_a"]  # Act.a: the narrowest Activ, and the narrowest sg13_lv_pmos


@dataclass(frozen=True)
class HalfLatchSpec:
    wn: float = 0.30  # XNF and XNK width, um
    lnf: float = 0.13  # XNF length
    lnk: float = 0.13  # XNK length
    wp: float = 0.15  # XPF and XPK width (the neck of a dog-bone where it is under CONTACTED)
    lpf: float = 0.80  # XPF length
    lpk: float = 0.56  # XPK length


@dataclass
class HalfLatch:
    spec: HalfLatchSpec
    shapes: list[tuple[str, Box]]  # (layer name, box)
    xb_x: float  # the XB strip's centre
    x_x: float  # the X strip's centre
    strip_bottom: float  # the XB strip's lowest point (the X strip ends higher)
    vss_x: tuple[float, float]  # XNF's and XNK's source columns
    vddh_x: tuple[float, float]  # XPF's and XPK's source columns
    source_metal: dict[str, list[Box]] = field(default_factory=dict)  # net: Metal1 over the source contacts
    width: float = 0.0  # from x = 0 to the right edge of the rightmost Activ plus Act.b / 2

    def boxes(self, layer: str) -> list[Box]:
        return [b for name, b in self.shapes if name == layer]


def _r(v: float) -> float:
    return round(v, 3)


def _check(spec: HalfLatchSpec) -> None:
    for name in ("wn", "lnf", "lnk", "wp", "lpf", "lpk"):
        value = getattr(spec, name)
        if abs(rule.snap(value) - value) > 1e-9:
            raise ValueError(f"half_latch {name} = {value} um is off the {rule['grid']} um grid")
    for name in ("lnf", "lnk", "lpf", "lpk"):
        if getattr(spec, name) < rule["Gat_a"] - 1e-9:
            raise ValueError(f"half_latch {name} = {getattr(spec, name)} um is under Gat.a {rule['Gat_a']} um")
    if spec.wn < CONTACTED - 1e-9:
        raise ValueError(f"half_latch wn = {spec.wn} um: the nMOS need {CONTACTED} um for a Cont")
    if spec.wn > t.NMOS_BAND[1] - t.NMOS_BAND[0] + 1e-9:
        raise ValueError(f"half_latch wn = {spec.wn} um does not fit the nMOS band {t.NMOS_BAND}")
    if spec.wp < NECK_MIN - 1e-9:
        raise ValueError(f"half_latch wp = {spec.wp} um is under Act.a {NECK_MIN} um")
    if spec.wp > t.PMOS_HIGH_BAND[1] - t.PMOS_HIGH_BAND[0] + 1e-9:
        raise ValueError(f"half_latch wp = {spec.wp} um does not fit the VDDH band {t.PMOS_HIGH_BAND}")


def _contacts(x_left: float, bottom: float, top: float) -> list[Box]:
    """A column of Cont with its left edge at x_left, spread evenly between bottom and top (Cnt.c inside)."""
    low, high = bottom + rule["Cnt_c"], top - rule["Cnt_c"] - rule["Cnt_a"]
    count = int((high - low) / (rule["Cnt_a"] + rule["Cnt_b"]) + 1e-9) + 1
    step = rule.snap_down((high - low) / (count - 1)) if count > 1 else 0.0
    ys = [rule.snap((low + high) / 2)] if count == 1 else [_r(low + n * step) for n in range(count)]
    return [(_r(x_left), y, _r(x_left + rule["Cnt_a"]), _r(y + rule["Cnt_a"])) for y in ys]


def _device(shapes, kind: str, x0: float, bottom: float, w: float, length: float, gate_left: bool):
    """One transistor: [column | gate | column] from x0; returns (left column x, gate box, right column x,
    right edge of Activ, contact-area bottom and top). With gate_left the drain column is on the right."""
    narrow = w < CONTACTED - 1e-9
    # Cont to gate: Cnt.f, or for a dog-bone the widening's Gat.d plus Cnt.c.
    gap = _r(rule["Gat_d"] + rule["Cnt_c"]) if narrow else rule["Cnt_f"]
    height = CONTACTED if narrow else w
    left_c = _r(x0 + rule["Cnt_c"])
    gate = (_r(left_c + rule["Cnt_a"] + gap), 0.0, _r(left_c + rule["Cnt_a"] + gap + length), 0.0)
    right_c = _r(gate[2] + gap)
    right = _r(right_c + rule["Cnt_a"] + rule["Cnt_c"])
    if narrow:
        neck_bottom = _r(bottom + (CONTACTED - w) / 2)
        neck_bottom = rule.snap(neck_bottom)
        neck = (neck_bottom, _r(neck_bottom + w))
        shapes.append(("Activ", (_r(x0), bottom, _r(gate[0] - rule["Gat_d"]), _r(bottom + height))))
        shapes.append(("Activ", (_r(gate[2] + rule["Gat_d"]), bottom, right, _r(bottom + height))))
        shapes.append(("Activ", (_r(gate[0] - rule["Gat_d"]), neck[0], _r(gate[2] + rule["Gat_d"]), neck[1])))
    else:
        neck = (bottom, _r(bottom + w))
        shapes.append(("Activ", (_r(x0), bottom, right, _r(bottom + w))))
    gate = (gate[0], _r(neck[0] - rule["Gat_c"]), gate[2], _r(neck[1] + rule["Gat_c"]))
    shapes.append(("GatPoly", gate))
    for x in (left_c, right_c):
        for c in _contacts(x, bottom, bottom + height):
            shapes.append(("Cont", c))
    cols = (_r(left_c + rule["Cnt_a"] / 2), _r(right_c + rule["Cnt_a"] / 2))
    conts = _contacts(left_c, bottom, bottom + height)
    m1 = (_r(conts[0][1] - rule["M1_c1"]), _r(conts[-1][3] + rule["M1_c1"]))
    return cols, gate, right, m1


def half_latch(spec: HalfLatchSpec) -> HalfLatch:
    """The geometry of the half-latch keeper."""
    _check(spec)
    shapes: list[tuple[str, Box]] = []
    n_bottom = _r(t.NMOS_BAND[1] - spec.wn)  # nMOS at the top of their band
    p_bottom = t.PMOS_HIGH_BAND[0]  # pMOS at the bottom of theirs
    half = rule["M1_a"] / 2

    # The forward inverter: the drain (XB) columns of XNF and XPF line up on xb_x.
    margin = _r(rule["Act_b"] / 2)
    # x of each stack's left edge chosen so that the right (drain) columns meet at one x.
    n_span = _r(rule["Cnt_c"] + rule["Cnt_a"] + rule["Cnt_f"] + spec.lnf + rule["Cnt_f"])  # left edge to the drain Cont's left edge
    p_gap = _r(rule["Gat_d"] + rule["Cnt_c"]) if spec.wp < CONTACTED - 1e-9 else rule["Cnt_f"]
    p_span_f = _r(rule["Cnt_c"] + rule["Cnt_a"] + p_gap + spec.lpf + p_gap)
    xb_left = _r(margin + max(n_span, p_span_f))  # the XB Cont's left edge
    (nf_src, nf_drn), nf_gate, nf_right, nf_m1 = _device(shapes, "n", _r(xb_left - n_span), n_bottom, spec.wn, spec.lnf, True)
    (pf_src, pf_drn), pf_gate, pf_right, pf_m1 = _device(shapes, "p", _r(xb_left - p_span_f), p_bottom, spec.wp, spec.lpf, True)
    xb_x = nf_drn
    assert abs(pf_drn - xb_x) < 1e-6

    # The keeper: the X columns of XNK and XPK line up on x_x, Act.b right of the forward inverter's Activ.
    x_left = _r(max(nf_right, pf_right) + rule["Act_b"] + rule["Cnt_c"])  # the X Cont's left edge
    # Room between the strips for the gate X's contact and its Metal1 (M1.b from the XB strip).
    x_left = max(x_left, _r(xb_x + half + rule["M1_b"] + rule["Cnt_a"] + 0.01))
    (nk_drn, nk_src), nk_gate, nk_right, nk_m1 = _device(shapes, "n", _r(x_left - rule["Cnt_c"]), n_bottom, spec.wn, spec.lnk, False)
    (pk_drn, pk_src), pk_gate, pk_right, pk_m1 = _device(shapes, "p", _r(x_left - rule["Cnt_c"]), p_bottom, spec.wp, spec.lpk, False)
    x_x = nk_drn

    # Metal1 over every column: the sources' pads and the two drain strips.
    source_metal = {
        "VSS": [(_r(nf_src - half), nf_m1[0], _r(nf_src + half), nf_m1[1]), (_r(nk_src - half), nk_m1[0], _r(nk_src + half), nk_m1[1])],
        "VDDH": [(_r(pf_src - half), pf_m1[0], _r(pf_src + half), pf_m1[1]), (_r(pk_src - half), pk_m1[0], _r(pk_src + half), pk_m1[1])],
    }
    for boxes in source_metal.values():
        shapes += [("Metal1", b) for b in boxes]

    # Gate X: XNF's and XPF's GatPoly joined through the gap; a GatPoly contact between the strips.
    gap_low, gap_high = t.NMOS_BAND[1], t.PMOS_HIGH_BAND[0]
    cy = _r(gap_low + rule["Cnt_e"] + rule["Cnt_a"] / 2)  # Cnt.e above the nMOS Activ
    cx = _r(xb_x + half + rule["M1_b"] + rule["Cnt_a"] / 2)
    cont_x = (_r(cx - rule["Cnt_a"] / 2), _r(cy - rule["Cnt_a"] / 2), _r(cx + rule["Cnt_a"] / 2), _r(cy + rule["Cnt_a"] / 2))
    pad_x = (_r(cont_x[0] - rule["Cnt_d"]), _r(cont_x[1] - rule["Cnt_d"]), _r(cont_x[2] + rule["Cnt_d"]), _r(cont_x[3] + rule["Cnt_d"]))
    shapes.append(("Cont", cont_x))
    shapes.append(("GatPoly", pad_x))
    # A GatPoly bar from the gates across under the XB strip to the pad, and a riser joining both gates.
    left = min(nf_gate[0], pf_gate[0])
    shapes.append(("GatPoly", (left, pad_x[1], pad_x[2], pad_x[3])))
    shapes.append(("GatPoly", (nf_gate[0], _r(nf_gate[3] - 0.05), nf_gate[2], pad_x[3])))
    shapes.append(("GatPoly", (pf_gate[0], pad_x[1], pf_gate[2], _r(pf_gate[1] + 0.05))))
    # Its Metal1 runs right into the X strip (M1.c1 end caps above and below the Cont).
    shapes.append(("Metal1", (cont_x[0], _r(cont_x[1] - rule["M1_c1"]), _r(x_x + half), _r(cont_x[3] + rule["M1_c1"]))))

    # Gate XB: XNK's and XPK's GatPoly joined through the gap; a GatPoly contact below the nMOS.
    # The riser lies inside the pMOS gate's span (a dog-bone gate starts further from the X column than the
    # nMOS gate) and is at least Gat.a wide.
    riser_left = max(nk_gate[0], pk_gate[0])
    riser_right = _r(max(nk_gate[2], riser_left + rule["Gat_a"]))
    shapes.append(("GatPoly", (riser_left, _r(nk_gate[3] - 0.05), riser_right, _r(pk_gate[1] + 0.05))))
    # Where the riser leaves XNK's gate end it steps aside by less than Gat.a: one GatPoly rectangle over
    # both, from Gat.d above the nMOS Activ (whose top is Gat.c below the gate's end) to 0.20 um higher,
    # moves the steps apart.
    step_bottom = _r(nk_gate[3] - rule["Gat_c"] + rule["Gat_d"])
    shapes.append(("GatPoly", (min(nk_gate[0], riser_left), step_bottom, max(nk_gate[2], riser_right),
                               _r(step_bottom + 0.20))))
    x_strip_bottom = nk_m1[0]
    cont_top = _r(min(n_bottom - rule["Cnt_e"], x_strip_bottom - rule["M1_b"] - rule["M1_c1"]))
    cont_top = rule.snap_down(cont_top)
    # The Cont sits under the gate's left part; its Metal1 reaches left to the XB strip and stays M1.b
    # clear of XNK's source column on the right.
    gx = _r(min(nk_gate[0] + rule["Cnt_a"] / 2, nk_src - half - rule["M1_b"] - rule["Cnt_a"] / 2))
    gx = max(gx, _r(x_x - half + rule["Cnt_a"] / 2 - 0.08))
    cont_b = (_r(gx - rule["Cnt_a"] / 2), _r(cont_top - rule["Cnt_a"]), _r(gx + rule["Cnt_a"] / 2), cont_top)
    pad_b = (_r(cont_b[0] - rule["Cnt_d"]), _r(cont_b[1] - rule["Cnt_d"]), _r(cont_b[2] + rule["Cnt_d"]), _r(cont_b[3] + rule["Cnt_d"]))
    shapes.append(("Cont", cont_b))
    shapes.append(("GatPoly", pad_b))
    shapes.append(("GatPoly", (min(nk_gate[0], pad_b[0]), pad_b[1], max(nk_gate[2], pad_b[2]), _r(nk_gate[1] + 0.05))))
    bar = (_r(xb_x - half), _r(cont_b[1] - rule["M1_c1"]), cont_b[2], _r(cont_b[3] + rule["M1_c1"]))
    shapes.append(("Metal1", bar))

    # The drain strips: XB from the bar (or its nMOS pad) to XPF's drain; X from XNK's drain to XPK's.
    shapes.append(("Metal1", (_r(xb_x - half), bar[1], _r(xb_x + half), pf_m1[1])))
    shapes.append(("Metal1", (_r(x_x - half), nk_m1[0], _r(x_x + half), pk_m1[1])))

    width = _r(max(nk_right, pk_right) + margin)
    return HalfLatch(spec, shapes, xb_x, x_x, bar[1], (nf_src, nk_src), (pf_src, pk_src), source_metal, width)
