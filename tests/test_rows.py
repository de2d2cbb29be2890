"""anysupply.rows: rows of gates whose widths differ (dfflc_mscc_1's layout draws its bands with them).

The Activ of two neighbouring gates of one width parts half way between them; where the widths differ it
steps Act.c from the wider gate, which needs Act.c plus Gat.d between the gates; a contact column holds the
Cont that fit in the lower of the parts it touches; a column too near a gate, an uncontacted diffusion under
Gat.b and a row whose ends are not contacted are refused; a Via1 island reaches M1.d's area."""
import pytest

from anysupply import template as t
from anysupply.layout import CellLayout
from anysupply.rows import Gate, Row, draw_row, r, via

R = t.RULES


def cell():
    return CellLayout("rows_test", 10)


def test_equal_widths_part_half_way():
    row = draw_row(cell(), Row("n", [Gate("A", 0.5, 0.6), Gate("B", 0.81, 0.6)], [0.245, None, 1.065], 3.19, "top"))
    assert row.parts[0][2] == row.parts[1][0] == r((0.565 + 0.745) / 2)


@pytest.mark.parametrize("first, second", [(0.75, 1.0), (1.0, 0.75)])
def test_unequal_widths_step_act_c_from_the_wider_gate_in_either_order(first, second):
    a, b = Gate("A", 0.5, first), Gate("B", round(0.5 + 0.13 + 0.30, 3), second)
    row = draw_row(cell(), Row("n", [a, b], [0.245, None, round(b.x + 0.255, 3)], 3.19, "top"))
    step = row.parts[0][2]
    wider, narrower = (a, b) if first > second else (b, a)
    edge = wider.right if wider is a else wider.left
    assert abs(step - edge) == pytest.approx(R["Act_c"])
    assert min(abs(step - narrower.left), abs(step - narrower.right)) >= R["Gat_d"] - 1e-9


def test_unequal_widths_just_too_near_are_refused():
    a, b = Gate("A", 0.5, 0.75), Gate("B", round(0.5 + 0.13 + 0.295, 3), 1.0)
    with pytest.raises(ValueError, match="differ in width"):
        draw_row(cell(), Row("n", [a, b], [0.245, None, round(b.x + 0.255, 3)], 3.19, "top"))


def test_contacts_fit_the_lower_part():
    # A contacted diffusion between a 1.0 um and a 0.30 um gate: one Cont row, inside the 0.30 um part.
    row = draw_row(cell(), Row("n", [Gate("A", 0.5, 1.0), Gate("B", 1.01, 0.30)], [0.245, 0.755, 1.265], 3.19, "top"))
    metal = row.metal[1]
    assert metal[1] >= 3.19 - 0.30 + R["Cnt_c"] - R["M1_c1"] - 1e-9
    assert metal[3] - metal[1] == pytest.approx(R["Cnt_a"] + 2 * R["M1_c1"])


def test_column_nearer_than_cnt_f_is_refused():
    with pytest.raises(ValueError, match="Cnt.f"):
        draw_row(cell(), Row("n", [Gate("A", 0.5, 0.6)], [0.245, 0.74], 3.19, "top"))


def test_uncontacted_end_is_refused():
    with pytest.raises(ValueError, match="both ends contacted"):
        draw_row(cell(), Row("n", [Gate("A", 0.5, 0.6)], [0.245, None], 3.19, "top"))


def test_uncontacted_diffusion_under_gat_b_is_refused():
    with pytest.raises(ValueError, match="Gat.b"):
        draw_row(cell(), Row("n", [Gate("A", 0.5, 0.6), Gate("B", 0.79, 0.6)], [0.245, None, 1.045], 3.19, "top"))


def test_via_island_reaches_m1_d():
    c = cell()
    via(c, 1.0, 2.0, island=True)
    region = c.cell.shapes(c.layer("Metal1"))
    import klayout.db as db
    merged = db.Region(region).merged()
    assert merged.area() * c.layout.dbu ** 2 >= R["M1_d"] - 1e-9
