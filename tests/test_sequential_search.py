"""The flip-flop characteriser's bisection: its bounds and count, brackets that do not bracket, and failed
captures, which are errors at the loose end and "too close" inside, never a pass. The trials here are
Python functions that stand for one transient each; no ngspice runs."""
from pathlib import Path

import pytest

from anysupply import celldesc, combinational, spice, template
from anysupply import characterise as verb
from anysupply import flipflop as sq

PS = 1e-12


def boundary_trial(boundary, miss_below=None, calls=None):
    """A cell that passes at offsets at or above `boundary`; below `miss_below` it fails to capture."""

    def trial(offset, step):
        if calls is not None:
            calls.append(offset)
        if miss_below is not None and offset < miss_below:
            return spice.Miss("captured = 0", {"captured": 0.0}, Path(f"step{step}.log"))
        return sq.Outcome(offset >= boundary, f"offset {offset / PS:.3f} ps")

    return trial


# ---------------------------------------------------------------- count and bounds
def test_steps_needed_counts_the_loose_end_and_each_halving():
    assert sq.steps_needed(0, 128 * PS, 1 * PS) == 8  # the loose end, then 7 halvings
    assert sq.steps_needed(0, 129 * PS, 1 * PS) == 9
    assert sq.steps_needed(0, 1 * PS, 1 * PS) == 1


def test_a_search_at_eight_steps_finds_the_boundary_within_its_tolerance():
    calls = []
    search = sq.Search("probe", 0.0, 128 * PS, 1 * PS)
    found = search.run(boundary_trial(37.3 * PS, calls=calls))
    assert len(calls) == 8 and calls[0] == 128 * PS
    assert 37.3 * PS <= found <= 38.3 * PS  # the passing end: the cell works at the figure


def test_a_search_that_needs_a_ninth_step_fails_before_it_runs():
    calls = []
    search = sq.Search("probe", 0.0, 129 * PS, 1 * PS)
    with pytest.raises(sq.SearchError, match="needs 9 steps, more than 8"):
        search.run(boundary_trial(37.3 * PS, calls=calls))
    assert calls == []


def test_budget_is_spent_one_transient_a_step():
    budget = spice.Budget("characterisation", 8)
    budget.plan(8)
    sq.Search("probe", 0.0, 128 * PS, 1 * PS).run(boundary_trial(50 * PS), budget)
    assert budget.done == 8


def test_a_search_over_its_budget_fails():
    budget = spice.Budget("characterisation", 7)
    budget.plan(7)
    with pytest.raises(spice.SpiceError, match="8 transients done, only 7 planned"):
        sq.Search("probe", 0.0, 128 * PS, 1 * PS).run(boundary_trial(50 * PS), budget)


def test_an_empty_or_reversed_bracket_fails():
    for tight, loose in ((10 * PS, 10 * PS), (20 * PS, 10 * PS)):
        with pytest.raises(sq.SearchError, match="empty or reversed"):
            sq.Search("probe", tight, loose, 1 * PS).run(boundary_trial(0))


# ---------------------------------------------------------------- brackets that do not bracket
def test_a_loose_end_that_captures_late_does_not_bracket():
    with pytest.raises(sq.SearchError, match="does not bracket: the loose end, 64 ps, fails"):
        sq.Search("probe", 0.0, 64 * PS, 1 * PS).run(boundary_trial(65 * PS))


def test_a_tight_end_that_passes_does_not_bracket():
    """The boundary lies below the bracket: every step passes, and no step showed the tight end failing."""
    with pytest.raises(sq.SearchError, match="every step passed"):
        sq.Search("probe", 10 * PS, 74 * PS, 1 * PS).run(boundary_trial(0.0))


def test_a_boundary_one_step_inside_the_tight_end_is_found():
    found = sq.Search("probe", 10 * PS, 74 * PS, 1 * PS).run(boundary_trial(11.4 * PS))
    assert 11.4 * PS <= found <= 12.4 * PS


def test_a_boundary_within_one_tolerance_of_the_tight_end_is_not_bracketed():
    """The tight end is never simulated: with the boundary inside the last tolerance above it, no step
    fails, and the search cannot tell this from a bracket that lies wholly above the boundary."""
    with pytest.raises(sq.SearchError, match="every step passed"):
        sq.Search("probe", 10 * PS, 74 * PS, 1 * PS).run(boundary_trial(10.4 * PS))


# ---------------------------------------------------------------- failed captures
def test_a_failed_capture_at_the_loose_end_is_an_error():
    with pytest.raises(sq.SearchError, match="failed to capture at the loose end"):
        sq.Search("probe", 0.0, 64 * PS, 1 * PS).run(boundary_trial(0.0, miss_below=100 * PS))


def test_a_failed_capture_inside_the_bracket_reads_as_too_close():
    """Below 30 ps the cell does not capture at all; between 30 and 41 ps it captures late; the search
    must land at 41 ps, not at a miss."""
    search = sq.Search("probe", 0.0, 128 * PS, 1 * PS)
    found = search.run(boundary_trial(41 * PS, miss_below=30 * PS))
    assert 41 * PS <= found <= 42 * PS
    assert all(not ok for offset, ok, _ in search.steps if offset < 30 * PS)


def test_a_miss_is_never_a_pass_even_where_it_would_be_on_time():
    """A trial that misses everywhere below the loose end (though a pass would be on time) leaves the
    search at its loose end's neighbourhood, never below a miss."""
    search = sq.Search("probe", 0.0, 128 * PS, 1 * PS)
    found = search.run(boundary_trial(0.0, miss_below=127.5 * PS))
    assert found >= 127.5 * PS


# ---------------------------------------------------------------- the planner's brackets
def test_every_planned_bracket_reaches_its_tolerance_within_eight_steps():
    ref = 600 * PS
    values = {}
    for point, seed in sq.chain_order():
        tight, loose, tol = sq.bracket_of(point, seed, values.get(seed) if seed else None, ref)
        assert sq.steps_needed(tight, loose, tol) <= sq.MAX_STEPS
        values[point] = (tight + loose) / 2


def test_seeded_bracket_is_centred_on_its_seed_and_widens_with_the_ramps():
    near = sq.bracket_of((0, 1), (0, 0), 100 * PS, 600 * PS)
    far = sq.bracket_of((0, 2), (0, 1), 100 * PS, 600 * PS)
    assert (near[0] + near[1]) / 2 == pytest.approx(100 * PS) and (far[0] + far[1]) / 2 == pytest.approx(100 * PS)
    assert far[1] - far[0] > near[1] - near[0]


def test_chain_seeds_each_point_from_one_already_searched():
    seen = set()
    for point, seed in sq.chain_order():
        assert seed is None or seed in seen
        seen.add(point)
    assert len(seen) == len(sq.CONSTRAINT_SLEW_INDEX) ** 2


@pytest.mark.parametrize("kind, edge, value", [("setup", "rise", 1), ("setup", "fall", 0), ("hold", "rise", 0), ("hold", "fall", 1)])
def test_captured_value_of_each_constraint(kind, edge, value):
    """Setup of a rising D captures 1; hold of a rising D (it rises after the clock) captures 0."""
    assert sq.captured_value(kind, edge) == value


# ---------------------------------------------------------------- the landing's plan against its bound
def landing():
    names = ("inv_2", "cclc_1", "dfflc_mscc_1", "dfflc_phl_1")
    cells = [celldesc.describe(n) for n in names]
    corners = template.liberty_corners()
    rows = sum(len(r.loads) for c in cells if not c.flop for k in corners for r in combinational.plan_rows(c, k))
    flops = sum(sq.plan_flop(c, k).transients for c in cells if c.flop for k in corners)
    return cells, corners, rows, flops


def test_landing_of_the_four_cells_at_tt_and_ss_plans_at_most_1500_transients():
    _, corners, combinational, flops = landing()
    assert [k.name for k in corners] == ["tt", "ss"]
    assert combinational == 100
    # Per flip-flop and corner: 25 table transients, 1 leakage walk, 4 references (3 constraint slews and the
    # pulse searches' 50 ps), 38 searches of at most 8.
    assert flops == 2 * 2 * (25 + 1 + 4 + 38 * 8) == 1336
    assert combinational + flops == 1436 <= 1500


def test_landing_one_transient_over_its_bound_fails_before_anything_runs(tmp_path):
    cells, corners, combinational, flops = landing()
    budget = spice.Budget("characterisation", combinational + flops - 1)
    netlists = {c.name: None for c in cells}
    with pytest.raises(spice.SpiceError, match=f"plan of {combinational + flops} transients exceeds the bound of {combinational + flops - 1}"):
        verb.characterise(cells, corners, netlists, budget, tmp_path / "runs", out=tmp_path / "char")
    assert not (tmp_path / "runs").exists() and budget.done == 0
