"""anysupply.rows: rows of gates whose widths differ (dfflc_mscc_1's and cclc_1's layouts draw their bands with them).

The Activ of two neighbouring gates of one width parts half way between them; where the widths differ it
steps Act.c from the wider gate (step "wider") or Gat.d from the narrower one (step "narrower"), either of
which needs Act.c plus Gat.d between the gates; a contact column holds the Cont that fit in the lower of the
parts it touches, so that with step "narrower" a column Cnt.c clear of the step holds the wider gate's rows;
`keep` limits a column's Cont to a y range; an end gate narrower than a Cont's Activ gets a flare that holds
its end column's Cont, Gat.d from the gate; a column too near a gate, an end column whose Cont does not fit in
its flare, an uncontacted diffusion under Gat.b, a row whose ends are not contacted, a column with no room for
a Cont and a garbled row are refused; a Via1 island reaches M1.d's area. The figures are the kit's rules, read
by name."""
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


@pytest.mark.parametrize("first, second", [(1.0, 0.30), (0.30, 1.0)])
def test_contacts_fit_the_lower_part_in_either_order(first, second):
    # A contacted diffusion between a 1.0 um and a 0.30 um gate: one Cont row, inside the 0.30 um part.
    row = draw_row(cell(), Row("n", [Gate("A", 0.5, first), Gate("B", 1.01, second)], [0.245, 0.755, 1.265], 3.19,
                               "top"))
    metal = row.metal[1]
    assert metal[1] >= 3.19 - 0.30 + R["Cnt_c"] - R["M1_c1"] - 1e-9
    assert metal[3] - metal[1] == pytest.approx(R["Cnt_a"] + 2 * R["M1_c1"])


def narrower_step(first: float, second: float, nearer: float = 0.0) -> Row:
    """Two gates, 1.00 and 0.30 um wide in either order, on a contacted diffusion whose column stands Gat.d
    and Cnt.c from the narrower gate (less `nearer`) and Cnt.f from the wider one, step "narrower"."""
    a = Gate("A", 0.5, first)
    clear = r(R["Gat_d"] + R["Cnt_c"] - nearer)  # the column's Cont from the narrower gate
    if first < second:
        column = r(a.right + clear + R["Cnt_a"] / 2)
        b = Gate("B", r(column + R["Cnt_a"] / 2 + R["Cnt_f"] + R["Gat_a"] / 2), second)
    else:
        column = r(a.right + R["Cnt_f"] + R["Cnt_a"] / 2)
        b = Gate("B", r(column + R["Cnt_a"] / 2 + clear + R["Gat_a"] / 2), second)
    end = r(b.right + R["Cnt_f"] + R["Cnt_a"] / 2)
    return draw_row(cell(), Row("n", [a, b], [0.245, column, end], 3.19, "top"), step="narrower")


@pytest.mark.parametrize("first, second", [(0.30, 1.0), (1.0, 0.30)])
def test_narrower_step_lies_gat_d_from_the_narrower_gate_in_either_order(first, second):
    row = narrower_step(first, second)
    a, b = row.gates
    narrow, wide = (a, b) if first < second else (b, a)
    step = row.parts[0][2]
    assert step == (r(narrow.right + R["Gat_d"]) if narrow is a else r(narrow.left - R["Gat_d"]))
    assert min(abs(step - wide.left), abs(step - wide.right)) >= R["Act_c"] - 1e-9
    # The column holds the wider gate's Cont rows: its Metal1 is as tall as the wider gate's end column's.
    wide_end = row.metal[2 if wide is b else 0]
    assert row.metal[1][1] == wide_end[1] and row.metal[1][3] == wide_end[3]
    assert row.metal[1][3] - row.metal[1][1] > R["Cnt_a"] + 2 * R["M1_c1"] + 1e-9


@pytest.mark.parametrize("first, second", [(0.30, 1.0), (1.0, 0.30)])
def test_narrower_step_column_just_under_cnt_c_holds_the_lower_rows(first, second):
    """A column one grid step nearer the narrower gate touches its part: one Cont row, as step "wider" gives."""
    row = narrower_step(first, second, nearer=R["grid"])
    assert row.metal[1][3] - row.metal[1][1] == pytest.approx(R["Cnt_a"] + 2 * R["M1_c1"])
    assert row.metal[1][1] >= 3.19 - 0.30 + R["Cnt_c"] - R["M1_c1"] - 1e-9


@pytest.mark.parametrize("step", ["wider", "narrower"])
def test_either_step_refuses_gates_just_too_near(step):
    a, b = Gate("A", 0.5, 0.75), Gate("B", round(0.5 + 0.13 + 0.295, 3), 1.0)
    with pytest.raises(ValueError, match="differ in width"):
        draw_row(cell(), Row("n", [a, b], [0.245, None, round(b.x + 0.255, 3)], 3.19, "top"), step=step)
    ok = Gate("B", round(0.5 + 0.13 + 0.30, 3), 1.0)
    draw_row(cell(), Row("n", [a, ok], [0.245, None, round(ok.x + 0.255, 3)], 3.19, "top"), step=step)


LEAST = round(R["Cnt_a"] + 2 * R["Cnt_c"], 3)  # the least Activ that holds a Cont
FLARE_CLEAR = r(R["Gat_d"] + R["Cnt_c"] + R["Cnt_a"] / 2)  # an end column's centre from a narrow end gate


def narrow_gate_row(width: float, align: str = "top", nearer: tuple[float, float] = (0.0, 0.0)) -> Row:
    """One gate, 1.00 um long, with an end column FLARE_CLEAR from each side (less `nearer`, left and right)."""
    g = Gate("A", 1.0, width, 1.0)
    columns = [r(g.left - FLARE_CLEAR + nearer[0]), r(g.right + FLARE_CLEAR - nearer[1])]
    return draw_row(cell(), Row("p", [g], columns, 4.98 if align == "top" else 3.81, align))


def test_least_contacted_width_gets_no_flare():
    row = draw_row(cell(), Row("n", [Gate("A", 0.5, LEAST)], [0.245, 0.755], 3.19, "top"))
    assert row.parts == [(0.095, 2.89, 0.905, 3.19)]


@pytest.mark.parametrize("align", ["top", "bottom"])
def test_narrow_end_gate_gets_a_flare_at_both_ends(align):
    row = narrow_gate_row(0.15, align)
    g = row.gates[0]
    low, high = row.span(LEAST)
    narrow_low, narrow_high = row.span(0.15)
    left_end = r(row.diffusions[0] - R["Cnt_a"] / 2 - R["Cnt_c"])
    right_end = r(row.diffusions[1] + R["Cnt_a"] / 2 + R["Cnt_c"])
    # The gate's own part runs between the flares, which end Gat.d from its GatPoly.
    assert row.parts[0] == (r(g.left - R["Gat_d"]), narrow_low, r(g.right + R["Gat_d"]), narrow_high)
    assert row.parts[1:] == [(left_end, low, r(g.left - R["Gat_d"]), high),
                             (r(g.right + R["Gat_d"]), low, right_end, high)]
    # Each end column holds one Cont, Cnt.c inside its flare.
    for metal in row.metal.values():
        assert metal[3] - metal[1] == pytest.approx(R["Cnt_a"] + 2 * R["M1_c1"])
        assert metal[1] == r(low + R["Cnt_c"] - R["M1_c1"])


def test_just_under_the_least_contacted_width_gets_a_flare():
    row = narrow_gate_row(round(LEAST - R["grid"], 3))
    assert len(row.parts) == 3


@pytest.mark.parametrize("nearer", [(R["grid"], 0.0), (0.0, R["grid"])])
def test_end_column_just_inside_gat_d_and_cnt_c_is_refused_at_either_end(nearer):
    with pytest.raises(ValueError, match="Gat.d"):
        narrow_gate_row(0.15, nearer=nearer)


@pytest.mark.parametrize("side", [0, 1])
def test_end_column_just_inside_cnt_f_of_a_narrow_gate_is_refused_at_either_end(side):
    just = r(FLARE_CLEAR - (R["Cnt_f"] + R["Cnt_a"] / 2) + R["grid"])
    with pytest.raises(ValueError, match="Cnt.f"):
        narrow_gate_row(0.15, nearer=(just, 0.0) if side == 0 else (0.0, just))


def test_interior_column_between_narrow_gates_has_no_room():
    a, b = Gate("A", 1.0, 0.15, 0.5), Gate("B", 2.0, 0.15, 0.5)
    with pytest.raises(ValueError, match="no room for a Cont"):
        draw_row(cell(), Row("p", [a, b], [r(a.left - FLARE_CLEAR), 1.5, r(b.right + FLARE_CLEAR)], 4.98, "top"))


def test_flare_beside_an_interior_narrower_step():
    # A narrow end gate beside a wider one: a flare at the left end only; the step between them is unchanged.
    a = Gate("A", 1.0, 0.15, 1.0)
    column = r(a.right + FLARE_CLEAR)
    b = Gate("B", r(column + R["Cnt_a"] / 2 + R["Cnt_f"] + R["Gat_a"] / 2), 0.30)
    row = draw_row(cell(), Row("p", [a, b], [r(a.left - FLARE_CLEAR), column, r(b.right + 0.255)], 4.98, "top"),
                   step="narrower")
    assert len(row.parts) == 3
    assert row.parts[0][2] == row.parts[1][0] == r(a.right + R["Gat_d"])
    assert row.parts[2] == (r(a.left - FLARE_CLEAR - R["Cnt_a"] / 2 - R["Cnt_c"]), 4.68, r(a.left - R["Gat_d"]), 4.98)


def test_keep_drops_rows_and_an_empty_keep_fails():
    row = draw_row(cell(), Row("n", [Gate("A", 0.5, 1.17)], [0.245, 0.755], 2.01, "bottom"), keep={0: (2.40, 3.19)})
    assert row.metal[0][1] >= 2.40 - R["M1_c1"] - 1e-9
    assert row.metal[0][3] - row.metal[0][1] < row.metal[1][3] - row.metal[1][1]
    with pytest.raises(ValueError, match="no Cont inside"):
        draw_row(cell(), Row("n", [Gate("A", 0.5, 1.17)], [0.245, 0.755], 2.01, "bottom"), keep={0: (3.5, 4.0)})


@pytest.mark.parametrize("row, keep, step, message", [
    (Row("x", [Gate("A", 0.5, 0.6)], [0.245, 0.755], 3.19, "top"), None, "wider", "kind"),
    (Row("n", [Gate("A", 0.5, 0.6)], [0.245, 0.755], 3.19, "middle"), None, "wider", "align"),
    (Row("n", [Gate("A", 0.5, 0.6)], [0.245, 0.755], 3.19, "top"), None, "sideways", "step"),
    (Row("n", [Gate("A", 0.5025, 0.6)], [0.245, 0.755], 3.19, "top"), None, "wider", "off the"),
    (Row("n", [Gate("A", 0.5, 0.603)], [0.245, 0.755], 3.19, "top"), None, "wider", "off the"),
    (Row("n", [Gate("A", 0.5, 0.6)], [0.2475, 0.755], 3.19, "top"), None, "wider", "off the"),
    (Row("n", [Gate("A", 0.5, 0.6, 0.12)], [0.245, 0.755], 3.19, "top"), None, "wider", "Gat.a"),
    (Row("n", [Gate("A", 0.5, 0.6)], [0.245, 0.755, 1.0], 3.19, "top"), None, "wider", "both ends"),
    (Row("n", [Gate("A", 0.5, 0.6), Gate("B", 0.81, 0.6)], [0.245, None, 1.065], 3.19, "top"), {1: (2.6, 3.19)},
     "wider", "keep 1"),
    (Row("n", [Gate("A", 0.5, 0.6)], [0.245, 0.755], 3.19, "top"), {0: (3.19, 2.6)}, "wider", "keep 0"),
])
def test_garbled_rows_are_refused(row, keep, step, message):
    with pytest.raises(ValueError, match=message):
        draw_row(cell(), row, keep=keep, step=step)


def test_top_alignment_puts_tops_on_y_and_gates_are_found_by_name():
    row = draw_row(cell(), Row("p", [Gate("A", 0.5, 0.30), Gate("B", 1.01, 1.17)], [0.245, 0.755, 1.265], 4.98,
                               "top"))
    assert [(p[1], p[3]) for p in row.parts] == [(4.68, 4.98), (3.81, 4.98)]
    assert row.gate("B").w == 1.17
    with pytest.raises(KeyError):
        row.gate("C")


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
