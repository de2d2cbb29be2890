"""anysupply.gaterow: a row of gates of unequal widths on one Activ, stepped between neighbours.

The figures are the kit's rules, read by name, so the tests compare with those rules, not with numbers."""
from __future__ import annotations

import pytest

from anysupply.gaterow import Gate, gate_row, rule
from anysupply.pcells.mosstack import StackSpec, stack


def test_equal_widths_draw_as_mos_stack():
    row = gate_row([Gate("A", 0.74), Gate("B", 0.74)], "CCC", 0.0, 0.0)
    ref = stack(StackSpec("n", 0.74, diffusions="CCC"))
    assert [g[0] for g in row.gate_boxes] == [g[0] for g in ref.gates]
    assert row.columns == ref.columns
    assert max(b[2] for b in row.activ) == ref.activ[2]


@pytest.mark.parametrize("widths", [(0.30, 0.80), (0.80, 0.30)])
def test_contacted_step_either_way(widths):
    """The Cont keep Cnt.c from the step's edge, which lies Gat.d from the narrow gate, in both orders."""
    row = gate_row([Gate("L", widths[0]), Gate("R", widths[1])], "CCC", 0.0, 0.0)
    left, right = row.gate_boxes
    narrow_side = left[2] if widths[0] < widths[1] else right[0]
    step = narrow_side + rule["Gat_d"] if widths[0] < widths[1] else narrow_side - rule["Gat_d"]
    wide = [b for b in row.activ if b[0] >= left[2] - 1e-9 and b[2] <= right[0] + 1e-9 and b[3] == max(widths)]
    assert len(wide) == 1 and round(wide[0][0 if widths[0] < widths[1] else 2], 3) == round(step, 3)
    cont = row.contacts[1]
    gap = min(abs(c[0] - step) for c in cont) if widths[0] < widths[1] else min(abs(step - c[2]) for c in cont)
    assert gap >= rule["Cnt_c"] - 1e-9
    assert len(cont) == len(row.contacts[0 if widths[0] > widths[1] else 2])  # the wider gate's rows


@pytest.mark.parametrize("widths", [(0.80, 1.00), (1.00, 0.80)])
def test_series_step_keeps_act_c(widths):
    row = gate_row([Gate("L", widths[0]), Gate("R", widths[1])], "C-C", 0.0, 0.0)
    left, right = row.gate_boxes
    assert round(right[0] - left[2], 3) == round(rule["Gat_d"] + rule["Act_c"], 3)
    same = gate_row([Gate("L", 0.80), Gate("R", 0.80)], "C-C", 0.0, 0.0)
    assert round(same.gate_boxes[1][0] - same.gate_boxes[0][2], 3) == rule["Gat_b"]


def test_top_alignment_puts_tops_on_y():
    row = gate_row([Gate("A", 0.30), Gate("B", 1.17)], "CCC", 0.0, 4.98, "top")
    assert row.ranges == [(4.68, 4.98), (3.81, 4.98)]


def test_least_width_and_just_under():
    least = round(rule["Cnt_a"] + 2 * rule["Cnt_c"], 3)
    gate_row([Gate("A", least)], "CC", 0.0, 0.0)
    with pytest.raises(ValueError, match="least contacted width"):
        gate_row([Gate("A", round(least - rule["grid"], 3))], "CC", 0.0, 0.0)


def test_keep_drops_rows_and_an_empty_keep_fails():
    row = gate_row([Gate("A", 1.17)], "CC", 0.0, 0.0, keep={0: (0.40, 1.17)})
    assert all(c[1] >= 0.40 for c in row.contacts[0]) and len(row.contacts[0]) < len(row.contacts[1])
    with pytest.raises(ValueError, match="no Cont"):
        gate_row([Gate("A", 1.17)], "CC", 0.0, 0.0, keep={0: (2.0, 3.0)})


@pytest.mark.parametrize("gates, diffusions, align, message", [
    ([Gate("A", 0.5)], "C", "bottom", "one letter"),
    ([Gate("A", 0.5)], "CX", "bottom", "one letter"),
    ([Gate("A", 0.5), Gate("B", 0.5)], "-CC", "bottom", "both ends"),
    ([Gate("A", 0.5)], "CC", "middle", "neither"),
    ([Gate("A", 0.503)], "CC", "bottom", "grid"),
])
def test_garbled_rows_fail(gates, diffusions, align, message):
    with pytest.raises(ValueError, match=message):
        gate_row(gates, diffusions, 0.0, 0.0, align)


def test_gate_lookup_by_name():
    row = gate_row([Gate("A", 0.5), Gate("B", 0.5)], "CCC", 0.0, 0.0)
    assert row.gate("B") == row.gate_boxes[1]
    with pytest.raises(KeyError):
        row.gate("C")
