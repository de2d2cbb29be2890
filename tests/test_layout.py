"""Template figures against the kit's rules (anysupply.template.rule_faults), the layout helpers, the PCells' geometry, and the build
of cells/<cell>/<cell>.py into build/gds (anysupply.layout, anysupply.pcells)."""
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from anysupply import layout, template
from anysupply.pcells import StackSpec, TieSpec, stack, tie

ROOT = Path(__file__).resolve().parents[1]


def figures(**changes):
    names = {name: getattr(template, name) for name in dir(template) if name.isupper()}
    return SimpleNamespace(**(names | changes))


def faults(**changes) -> list[str]:
    """The template's rule faults against the kit's rules with some figures changed."""
    return template.rule_faults(f=figures(**changes))


def test_the_template_meets_the_kits_rules():
    assert template.rule_faults() == []
    assert faults() == []


@pytest.mark.parametrize("bottom", [3.495, 3.505])
def test_nw_b1_gap_a_grid_step_either_side_fails(bottom):
    assert any(f.startswith("NW.b1") for f in faults(VDDH_NWELL_BOTTOM=bottom))


@pytest.mark.parametrize("band", [(2.005, 3.19), (2.01, 3.195)])
def test_nmos_band_just_inside_either_nwell_fails_nw_d(band):
    assert any(f.startswith("NW.d") for f in faults(NMOS_BAND=band))


@pytest.mark.parametrize("change", [dict(PMOS_LOW_BAND=(0.27, 1.395)), dict(PMOS_HIGH_BAND=(3.805, 4.98)),
                                    dict(VDDL_NWELL_BOTTOM=-0.035), dict(VDDH_NWELL_TOP=5.285)])
def test_pmos_band_just_outside_nw_c_fails(change):
    assert any(f.startswith("NW.c") for f in faults(**change))


def test_psd_bands_just_past_their_limits_fail():
    assert any(f.startswith("pSD.j") for f in faults(PSD_LOW=(-0.3, 1.715)))
    assert any(f.startswith("pSD.j") for f in faults(PSD_HIGH=(3.485, 5.28)))
    assert any(f.startswith("pSD.d1") for f in faults(PSD_HIGH=(3.5, 5.285)))
    assert any(f.startswith("pSD.d1") for f in faults(PSD_LOW=(-0.615, 1.70)))
    assert any(f.startswith("pSD.b") for f in faults(PSD_LOW=(0.0, 1.70)))
    assert any(f.startswith("pSD.b") for f in faults(PSD_HIGH=(3.5, 5.31)))  # 0.30 from the flipped row's
    assert any(f.startswith("pSD.i") for f in faults(PMOS_HIGH_BAND=(3.81, 4.985)))
    assert any(f.startswith("pSD.i") for f in faults(PSD_LOW=(-0.30, 1.685)))
    assert any(f.startswith("pSD.c") for f in faults(PSD_HIGH=(3.635, 5.28)))


def test_gate_end_cap_just_too_near_the_flipped_row_fails():
    assert any(f.startswith("Gat.b") for f in faults(PMOS_LOW_BAND=(0.265, 1.39)))


def test_vddh_band_top_takes_the_lower_limit_in_either_order():
    # pSD.i binds as drawn; with the upper pSD band raised, Act.b below the VDDH tie binds instead.
    assert any(f.startswith("pSD.i") for f in faults(PMOS_HIGH_BAND=(3.81, 4.985)))
    raised = dict(PSD_HIGH=(3.50, 5.50), VDDH_TIE=(5.31, 5.61))
    assert not any(f.startswith("Act.b") for f in faults(PMOS_HIGH_BAND=(3.81, 5.10), **raised))
    assert any(f.startswith("Act.b") for f in faults(PMOS_HIGH_BAND=(3.81, 5.105), **raised))


@pytest.mark.parametrize("change, rule", [
    (dict(CELL_ACTIV_MARGIN=0.10), "Act.b"),
    (dict(PMOS_GATE_MARGIN=0.295), "pSD.i"),
    (dict(NWELL_EXT=0.235), "NW.e"),
    (dict(VDDH_NWELL_TOP=5.845), "NW.e"),
    (dict(VDDL_TIE=(0.64, 1.465)), "NW.e"),
    (dict(TIE_HEIGHT=0.295), "Cnt.c"),
    (dict(VDDL_TIE=(0.745, 1.04)), "Cnt.c"),
    (dict(VSS_RAIL_WIDTH=0.155), "M1.a"),
    (dict(VDDH_RAIL_WIDTH=0.155), "M1.a"),
    (dict(TRACK=0.335), "M1.a, M1.b"),
    (dict(SITE_WIDTH=0.405), "Mn.a, Mn.b"),
    (dict(VDDL_RAIL_WIDTH=0.285), "Mn.c1"),
    (dict(PIN_Y_MIN=0.985), "pins"),
    (dict(PIN_Y_MAX=5.065), "M1.b"),
    (dict(PIN_Y_MIN=0.395, VDDL_RAIL_Y=0.0, VDDL_RAIL_WIDTH=0.0), "M1.b"),
    (dict(TAP_PITCH_MAX=40.01), "LU.a, LU.b"),
    (dict(VDDL_RAIL_Y=0.842), "grid"),
    (dict(NMOS_BAND=(2.01, 2.01)), "the nMOS band is empty"),
])
def test_each_bound_just_past_its_limit_fails(change, rule):
    assert any(f.startswith(rule) for f in faults(**change)), faults(**change)


def test_bands_hold_the_kit_inverters_fingers():
    assert template.PMOS_LOW_BAND[1] - template.PMOS_LOW_BAND[0] >= 1.12 - 1e-9
    assert template.NMOS_BAND[1] - template.NMOS_BAND[0] >= 0.74


# ---------------------------------------------------------------- PCell geometry

def test_parallel_stack_shares_its_drain():
    s = stack(StackSpec("n", 0.74, diffusions="CCC"))
    assert sorted(s.columns) == [0, 1, 2]
    assert s.columns[1] - s.columns[0] == pytest.approx(0.51)  # Cont, Cnt.f, gate, Cnt.f
    assert s.activ == (0.0, 0.0, 1.32, 0.74)
    assert len(s.contacts) == 3 * 2


def test_series_stack_leaves_the_middle_uncontacted():
    s = stack(StackSpec("n", 0.74, diffusions="C-C"))
    assert sorted(s.columns) == [0, 2]
    assert s.gates[1][0] - s.gates[0][2] == pytest.approx(0.18)  # Gat.b


@pytest.mark.parametrize("spec, match", [
    (StackSpec("n", 0.295), "leaves"),  # just under Cont plus Cnt.c on both sides
    (StackSpec("x", 0.74), "neither"),
    (StackSpec("n", 0.74, diffusions="-CC"), "both ends"),
    (StackSpec("n", 0.74, diffusions="CXC"), "each C or -"),
    (StackSpec("n", 0.74, l=0.125), "Gat.a"),
    (StackSpec("n", 0.743), "grid"),
])
def test_bad_stacks_fail(spec, match):
    with pytest.raises(ValueError, match=match):
        stack(spec)


def test_narrowest_contacted_stack_passes():
    assert len(stack(StackSpec("n", 0.30)).contacts) == 2


def test_ties():
    t = tie(TieSpec("ntap", 0.96, 0.30, contact_x=(0.24, 0.72), metal1=False))
    assert [c[0] for c in t.contacts] == [0.16, 0.64] and t.metal1 is None
    p = tie(TieSpec("ptap", 0.65, 0.64))
    assert p.implants == [("pSD", (-0.03, -0.03, 0.68, 0.67))]
    with pytest.raises(ValueError, match="closer than Cnt.b"):
        tie(TieSpec("ntap", 0.96, 0.30, contact_x=(0.24, 0.575)))
    with pytest.raises(ValueError, match="Cnt.c"):
        tie(TieSpec("ntap", 0.96, 0.30, contact_x=(0.145,)))
    with pytest.raises(ValueError, match="holds no Cont"):
        tie(TieSpec("ptap", 0.295, 0.64))


# ---------------------------------------------------------------- the layout helpers

def test_off_grid_and_empty_boxes_fail():
    cell = layout.CellLayout("x", 1)
    with pytest.raises(ValueError, match="grid"):
        cell.rect("Metal1", (0, 0, 0.162, 0.3))
    with pytest.raises(ValueError, match="empty"):
        cell.rect("Metal1", (0.2, 0, 0.1, 0.3))


def test_label_off_its_pin_fails():
    cell = layout.CellLayout("x", 1)
    with pytest.raises(ValueError, match="on none of its shapes"):
        cell.pin("A", "Metal1", [(0.1, 1.5, 0.4, 1.9)], label_at=(0.1, 2.0))


def texts(cell, layer):
    index = cell.layout().find_layer(*layer)
    return sorted(s.text.string for s in cell.shapes(index).each() if s.is_text()) if index is not None else []


def test_template_draws_rails_wells_labels_and_boundary():
    made = layout.CellLayout("x", 2)
    made.template()
    cell = made.finished()
    assert texts(cell, (31, 0)) == ["VDDH", "VDDL"]  # design review, finding O1
    assert texts(cell, (8, 25)) == ["VDDH", "VSS"] and texts(cell, (10, 25)) == ["VDDL"]
    boundary = db.Region(cell.shapes(cell.layout().find_layer(189, 4)))
    assert boundary.bbox() == db.Box(0, 0, 960, 5460)
    pins = db.Region(cell.shapes(cell.layout().find_layer(8, 2)))
    assert pins.area() == 2 * 960 * 440


def test_build_fails_on_a_missing_script(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout.build_cell("none", root=tmp_path)
    assert layout.build_main([], root=tmp_path) == 2


def test_build_fails_on_a_script_without_build_or_with_another_cell(tmp_path):
    folder = tmp_path / "cells" / "y"
    folder.mkdir(parents=True)
    (folder / "y.py").write_text("X = 1\n")
    with pytest.raises(RuntimeError, match="no build"):
        layout.build_cell("y", root=tmp_path)
    (folder / "y.py").write_text("from anysupply.layout import CellLayout\ndef build():\n    return CellLayout('z', 1)\n")
    with pytest.raises(RuntimeError, match="not 'y'"):
        layout.build_cell("y", root=tmp_path)


@pytest.mark.parametrize("name", ["tap", "inv_2"])
def test_cells_build_with_labelled_wells_and_ports(tmp_path, name):
    (tmp_path / "cells" / name).mkdir(parents=True)
    (tmp_path / "cells" / name / f"{name}.py").write_text((ROOT / "cells" / name / f"{name}.py").read_text())
    path = layout.build_cell(name, root=tmp_path)
    read = db.Layout()
    read.read(str(path))
    cell = read.cell(name)
    assert [c.name for c in read.each_cell()] == [name]  # flat, no PCell below it
    assert texts(cell, (31, 0)) == ["VDDH", "VDDL"]
    ports = {"tap": ["VDDH", "VSS", "VSS"], "inv_2": ["A", "VDDH", "VSS", "VSS", "Y"]}[name]
    assert texts(cell, (8, 25)) == ports
