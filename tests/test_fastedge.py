"""The circuit studies of both output edges fast (studies/cclc/fastedge.py, studies/mscc/fastedge.py), on written
inputs (no ngspice run).

- Each study's objective: the slower edge in both orders; a charge just past its search bound costs 10 ps for
  each 0.01 fF, one at the bound nothing; a miss at the cross corner costs 1000 ps; a failed run never wins.
- A search point read end to end from the figure lines of the studies' own runs (tests/cases/fastedge/): the
  tt row and the cross corner's -40 C run give the figures, the objective and the printed line; a run that
  misses at the cross corner costs its 1000 ps.
- The candidates: every one builds; the chosen circuits' study decks, committed in studies/, are what the
  candidates' sizes write (dfflc_mscc_1's candidates are written as their parent and the sizes that changed);
  cclc_1's schematic holds direct_c's devices, but XND and XPUK at the cell's sizes.
- cclc_1's heavy-load figures (`--heavy`): a candidate by name or a netlist by path; an unknown name or a
  missing file fails; a corner's figures are the row's transitions and delays at 150 fF and the reach times.
"""
import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

from anysupply import spice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "fastedge"



def load(folder: str):
    spec = importlib.util.spec_from_file_location(f"fastedge_{folder}", ROOT / "studies" / folder / "fastedge.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cclc = load("cclc")
mscc = load("mscc")


def values(name: str, may_fail=()) -> spice.Values:
    path = CASES / name
    return spice.parse_log(path.read_text(), path, may_fail=may_fail)


# ---------------------------------------------------------------- objectives
CCLC = {"rise_ps": 140.0, "fall_ps": 170.0, "cin_ff": 2.0, "converts": 1, "cross_tpd_max_ps": 400.0}
MSCC = {"rise_ps": 220.0, "fall_ps": 210.0, "clk_ff": 2.0, "d_ff": 2.0, "captures": 1, "cross_tcq_max_ps": 800.0}


@pytest.mark.parametrize("rise, fall", [(140.0, 170.0), (170.0, 140.0)])
def test_cclc_objective_is_the_slower_edge_in_both_orders(rise, fall):
    assert cclc.objective(dict(CCLC, rise_ps=rise, fall_ps=fall)) == 170.0


@pytest.mark.parametrize("rise, fall", [(220.0, 210.0), (210.0, 220.0)])
def test_mscc_objective_is_the_slower_edge_in_both_orders(rise, fall):
    assert mscc.objective(dict(MSCC, rise_ps=rise, fall_ps=fall)) == 220.0


def test_cclc_objective_at_and_just_past_the_bound_on_a():
    assert cclc.A_SEARCH_FF == 2.5
    assert cclc.objective(dict(CCLC, cin_ff=2.5)) == 170.0
    assert cclc.objective(dict(CCLC, cin_ff=2.51)) == pytest.approx(180.0)
    assert cclc.objective(dict(CCLC, converts=0)) == 1170.0


@pytest.mark.parametrize("pin, bound", [("clk_ff", 2.6), ("d_ff", 2.5)])
def test_mscc_objective_at_and_just_past_each_bound(pin, bound):
    assert {"clk_ff": mscc.CLK_SEARCH_FF, "d_ff": mscc.D_SEARCH_FF}[pin] == bound
    assert mscc.objective(dict(MSCC, **{pin: bound})) == 220.0
    assert mscc.objective(dict(MSCC, **{pin: bound + 0.01})) == pytest.approx(230.0)
    assert mscc.objective(dict(MSCC, captures=0)) == 1220.0


@pytest.mark.parametrize("study, good", [(cclc, CCLC), (mscc, MSCC)])
def test_a_failed_run_never_wins(study, good):
    miss = dict(study.MISS, error="run.log:3: ngspice: timestep too small")
    assert study.objective(miss) == float("inf") > study.objective(dict(good, rise_ps=5000.0))
    assert "MISSES (worst inf ps) | run.log:3: ngspice: timestep too small" in study.line("p", miss)


# ---------------------------------------------------------------- a search point end to end
def test_cclc_search_point_from_the_runs_figures():
    """The figures of the margin run's first point (`--margin direct_b`, direct_b_x100), its printed line again."""
    jobs, read = cclc.plan("case", ROOT / "studies" / "cclc" / "cclc_1_direct_b.spice")
    assert [j.name for j in jobs] == ["case.row", "case.convert_tm40"]
    row = values("cclc_1_search_row_tt.log")
    f = read([row, values("cclc_1_convert_tm40.log", ("tplh", "tphl"))])
    assert f["rise_ps"] == pytest.approx(143.5365, abs=1e-4) and f["fall_ps"] == pytest.approx(173.0831, abs=1e-4)
    t = 2.10333e-09 - 2.00000e-10  # A's rising edge gives the greater charge
    assert f["cin_ff"] == pytest.approx((2.00225e-15 + 1.029405e-08 * t) / 0.825 * 1e15, rel=1e-4)
    assert f["converts"] == 1 and f["cross_tpd_max_ps"] == pytest.approx(404.108)
    assert cclc.objective(f) == pytest.approx(173.0831, abs=1e-4)
    assert cclc.line("case", f) == "case: rise 143.5 ps, fall 173.1 ps (8 fF) | A 2.451 fF | cross converts (worst 404 ps)"
    missed = read([row, values("cclc_1_convert_tm40_miss.log", ("tplh", "tphl"))])
    assert missed["converts"] == 0 and cclc.objective(missed) == pytest.approx(1173.0831, abs=1e-4)
    assert cclc.line("case", missed).endswith("| cross MISSES (worst inf ps)")


def test_mscc_search_point_from_the_runs_figures():
    jobs, read = mscc.plan("case", ROOT / "studies" / "mscc" / "dfflc_mscc_1_cond_top_d.spice")
    assert [j.name for j in jobs] == ["case.row", "case.convert_tm40_s100"]
    row = values("dfflc_mscc_1_row_tt.log")
    f = read([row, values("dfflc_mscc_1_convert_tm40_s100.log", ("tcq1", "tcq0"))])
    assert f["rise_ps"] == pytest.approx(222.1771, abs=1e-4) and f["fall_ps"] == pytest.approx(217.1063, abs=1e-4)
    assert f["clk_ff"] == pytest.approx(2.5487, abs=1e-3) and f["d_ff"] == pytest.approx(2.5404, abs=1e-3)
    assert f["captures"] == 1 and f["cross_tcq_max_ps"] == pytest.approx(790.258)
    # CLK under its bound; D 0.04 fF over D_SEARCH_FF, 10 ps each 0.01 fF
    assert mscc.objective(f) == pytest.approx(222.1771 + 1000.0 * (f["d_ff"] - 2.5), abs=1e-4)
    assert mscc.objective(f) == pytest.approx(262.58, abs=0.1)
    assert mscc.line("case", f) == "case: rise 222.2 ps, fall 217.1 ps | CLK 2.549 fF, D 2.540 fF | cross captures (worst 790 ps)"
    missed = read([row, values("dfflc_mscc_1_convert_tm40_s100_miss.log", ("tcq1", "tcq0"))])
    assert missed["captures"] == 0 and missed["cross_tcq_max_ps"] == float("inf")
    assert mscc.objective(missed) == pytest.approx(mscc.objective(f) + 1000.0, abs=1e-4)


# ---------------------------------------------------------------- candidates and study decks
@pytest.mark.parametrize("study", [cclc, mscc])
def test_every_candidate_builds(study):
    for name, (topology, sz) in study.CANDIDATES.items():
        devices, bands = study.build(topology, sz)
        assert devices and bands, name


@pytest.mark.parametrize("study, name, deck", [
    (cclc, "direct_b", "studies/cclc/cclc_1_direct_b.spice"),
    (mscc, "cond_top_d", "studies/mscc/dfflc_mscc_1_cond_top_d.spice"),
    (mscc, "cond_top_e", "studies/mscc/dfflc_mscc_1_cond_top_e.spice"),
])
def test_the_committed_study_decks_are_what_the_candidates_write(study, name, deck):
    topology, sz = study.CANDIDATES[name]
    assert study.STUDY.schematic(name, topology, sz) == (ROOT / deck).read_text()


def test_mscc_chosen_sizes():
    """cond_top_d, from cond_top through four changes (cells/dfflc_mscc_1/sizing.md gives each run)."""
    assert mscc.CANDIDATES["cond_top_d"] == ("cond_top", {
        "lpk0": 1.8, "lpk1": 1.01, "mb2": 0, "wc0": 1.2, "wc1": 1.5, "wf": 0.6, "wkn": 0.3, "wkp": 0.38, "wn0": 1.5,
        "wn1": 2.0, "wnb": 0.45, "wnc1": 0.3, "wnc2": 0.3, "wnd": 0.6, "wnf": 0.3, "wnm": 0.45, "wnq": 1.25,
        "wnqb": 0.3, "wnz": 0.3, "wpb": 0.6, "wpc1": 0.3, "wpc2": 0.45, "wpd": 0.84, "wpf": 0.3, "wpk0": 0.3,
        "wpk1": 0.3, "wpm": 1.4, "wpq": 1.5, "wpqb": 0.3, "wpr0": 0.3, "wpr1": 0.3, "wpz": 0.6})


def test_mscc_round_2_sizes():
    """cond_top_e, the cell's sizes after round 2: cond_top_d with XNT1 and XNT0 narrowed and both keepers
    lengthened, and nothing else."""
    topology, sz = mscc.CANDIDATES["cond_top_e"]
    base = mscc.CANDIDATES["cond_top_d"][1]
    assert topology == "cond_top"
    assert {k: v for k, v in sz.items() if base[k] != v} == {"wf": 0.36, "lpk1": 1.6, "lpk0": 2.2}


def test_a_candidate_missing_a_size_fails():
    topology, sz = cclc.CANDIDATES["direct_b"]
    with pytest.raises(KeyError, match="wpu"):
        cclc.build(topology, {k: v for k, v in sz.items() if k != "wpu"})


def test_r3_reads_the_study_deck():
    assert cclc.r3(ROOT / "studies" / "cclc" / "cclc_1_direct_b.spice") == []
    assert mscc.r3(ROOT / "studies" / "mscc" / "dfflc_mscc_1_cond_top_d.spice") == []
    assert re.search(r"^\.subckt cclc_1 A X VDDH VDDL VSS$", (ROOT / "studies" / "cclc" / "cclc_1_direct_b.spice").read_text(), re.M)


# The sizes in which cclc_1's schematic differs from direct_c (its header says why): XND 2.36 um, XPUK 0.15 um.
CELL_FROM_DIRECT_C = {"wnd": 2.36, "wpuk": 0.15}


def test_the_cells_schematic_is_direct_c_but_xnd_and_xpuk():
    """cells/cclc_1/cclc_1.spice holds the devices that direct_c's sizes write, card for card, with XND and XPUK
    at the cell's sizes; direct_c's own XND and XPUK are not the cell's."""
    topology, sz = cclc.CANDIDATES["direct_c"]
    assert set(CELL_FROM_DIRECT_C) <= set(sz)
    cards = lambda text: sorted(l for l in text.splitlines() if l and not l.startswith(("*", ".")))
    cell = cards((ROOT / "cells" / "cclc_1" / "cclc_1.spice").read_text())
    assert cards(cclc.STUDY.schematic("direct_c", topology, {**sz, **CELL_FROM_DIRECT_C})) == cell
    assert cards(cclc.STUDY.schematic("direct_c", topology, sz)) != cell


def test_heavy_takes_a_candidate_or_a_netlist_file():
    assert cclc.heavy_netlist("direct_c").name == "direct_c.spice"
    path = ROOT / "cells" / "cclc_1" / "cclc_1.spice"
    assert cclc.heavy_netlist(str(path)) == path


@pytest.mark.parametrize("item", ["direct_z", str(ROOT / "build" / "nokit" / "cclc_1.spice")])
def test_heavy_with_an_unknown_candidate_or_a_missing_file_fails(item):
    with pytest.raises(FileNotFoundError, match="neither a candidate nor a netlist file"):
        cclc.heavy_netlist(item)


def test_heavy_figures_of_one_corner():
    row = {cclc.HEAVY_LOAD: {"rise_ps": 540.0, "fall_ps": 790.0, "rise_slew_ps": 805.0, "fall_slew_ps": 903.0,
                             "cin_ff": 2.4}}
    reach = {"rise_90_ps": 2325.0, "rise_98_ps": 4998.0, "fall_90_ps": 1433.0, "fall_98_ps": 1730.0}
    assert cclc.heavy_figures(row, reach) == {"rise_tr_ps": 805.0, "fall_tr_ps": 903.0, "rise_ps": 540.0,
                                              "fall_ps": 790.0, **reach}


def test_heavy_figures_without_the_heavy_load_fail():
    with pytest.raises(KeyError):
        cclc.heavy_figures({8e-15: {"rise_ps": 1.0, "fall_ps": 1.0, "rise_slew_ps": 1.0, "fall_slew_ps": 1.0}}, {})
