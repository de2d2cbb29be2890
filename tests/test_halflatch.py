"""The half-latch keeper PCell (anysupply.pcells.halflatch): its shapes against the kit's rules that it
draws to, the dog-bone code path for a narrow pMOS, the PCell drawing what the geometry says, and its
failure on bad parameters."""
from __future__ import annotations

import klayout.db as db
import pytest

from anysupply import template as t
from anysupply.kitrules import kit_rules
from anysupply.pcells import library
from anysupply.pcells.halflatch import HalfLatchSpec, half_latch
from anysupply.pcells.mosstack import CONTACTED

rule = kit_rules()


def region(found, layer: str) -> db.Region:
    reg = db.Region()
    for box in found.boxes(layer):
        reg.insert(db.Box(*(round(v * 1000) for v in box)))
    return reg.merged()


def test_four_gates_over_activ():
    found = half_latch(HalfLatchSpec())
    gates = region(found, "GatPoly") & region(found, "Activ")
    assert gates.count() == 4


def test_gate_sizes_match_the_spec():
    spec = HalfLatchSpec(wn=0.30, lnf=0.13, lnk=0.20, wp=0.15, lpf=0.80, lpk=0.70)
    found = half_latch(spec)
    boxes = [p.bbox() for p in (region(found, "GatPoly") & region(found, "Activ")).each()]
    sizes = sorted((b.width(), b.height()) for b in boxes)
    assert sizes == sorted([(130, 300), (200, 300), (800, 150), (700, 150)])


def test_devices_stay_in_their_bands():
    found = half_latch(HalfLatchSpec())
    for box in found.boxes("Activ"):
        inside_n = t.NMOS_BAND[0] - 1e-9 <= box[1] and box[3] <= t.NMOS_BAND[1] + 1e-9
        inside_p = t.PMOS_HIGH_BAND[0] - 1e-9 <= box[1] and box[3] <= t.PMOS_HIGH_BAND[1] + 1e-9
        assert inside_n or inside_p, box


def test_narrow_pmos_is_a_dog_bone_and_a_wide_one_is_not():
    narrow = half_latch(HalfLatchSpec(wp=0.15))
    wide = half_latch(HalfLatchSpec(wp=0.30))
    p_activ = lambda f: [b for b in f.boxes("Activ") if b[1] >= t.PMOS_HIGH_BAND[0] - 1e-9]
    assert len(p_activ(narrow)) == 6  # two widened ends and a neck for each of XPF and XPK
    assert len(p_activ(wide)) == 2
    # The widening keeps Gat.d from the gate.
    gates = region(narrow, "GatPoly")
    for box in p_activ(narrow):
        if round(box[3] - box[1], 3) == CONTACTED:
            piece = db.Region(db.Box(*(round(v * 1000) for v in box)))
            assert piece.separation_check(gates, round(rule["Gat_d"] * 1000)).count() == 0


def test_the_pcell_draws_the_geometry():
    library.register()
    layout = db.Layout()
    layout.dbu = 0.001
    spec = HalfLatchSpec()
    cell = layout.create_cell("half_latch", library.NAME, {"wn": spec.wn, "lnf": spec.lnf, "lnk": spec.lnk,
                                                           "wp": spec.wp, "lpf": spec.lpf, "lpk": spec.lpk})
    found = half_latch(spec)
    for layer in ("Activ", "GatPoly", "Cont", "Metal1"):
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(*t.LAYERS[layer]))).merged()
        assert (drawn ^ region(found, layer)).is_empty(), layer


@pytest.mark.parametrize("change, message", [
    (dict(wp=0.145), "under Act.a"),
    (dict(wn=0.295), "need 0.3"),
    (dict(lpf=0.125), "under Gat.a"),
    (dict(lpk=0.702), "off the"),
    (dict(wn=1.185), "nMOS band"),
    (dict(wp=1.175), "VDDH band"),
])
def test_bad_parameters_fail(change, message):
    with pytest.raises(ValueError, match=message):
        half_latch(HalfLatchSpec(**change))


def test_parameters_at_their_limits_pass():
    half_latch(HalfLatchSpec(wp=0.15, wn=0.30, lpf=0.13, lpk=0.13))
    half_latch(HalfLatchSpec(wn=1.18, wp=1.17))
