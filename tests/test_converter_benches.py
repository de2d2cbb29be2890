"""studies/converter_benches.py, the benches of the circuit studies of both output edges fast, on written inputs
(no ngspice run).

- The study's figures from the characteriser's rows, read from the figure lines of two of the study's own runs
  (tests/cases/fastedge/*_row_tt.log): both output edges' delays and transitions and the charge over swing of
  each input edge, against a hand calculation (-q + i x T over VDDL, the greater edge); the greater edge in both
  orders; a missing, garbled or unsettled figure and a miss fail.
- The whole swing at a heavy load (`reach_job`, `reach_figures`): the deck's thresholds and times; the figures
  in ps from a run's log (tests/cases/fastedge/cclc_1_reach_tt.log); a time at the window passes and one just
  past it fails; a greater share reached before a lesser fails, in both edges; a missing, non-finite or
  negative figure, a miss, and a cell that is not one positive-unate input fail.
- A bench's printed figures (`figures`): comment and blank lines pass; a garbled, non-finite or repeated
  figure, or none at all, fails.
- The cross-corner verdict: 0 or 1, the worst delay present exactly where it is 1.
- The cross-corner plan: which runs it makes, its figures from a run's log (tests/cases/fastedge/
  cclc_1_convert_tm40*.log), a miss.
- The pool of plans: each plan's reader on its own results, a failed run or reader a SpiceError in its place,
  two jobs of one name refused before anything runs.
- A deck bench with other than one .endc fails before it runs; cin_d reads the cin post script with signoff's
  pins.
- The setup and hold searches: the bracket from the slower reference clock-to-output (both orders), the four
  searches and their figures in ps, a failed search.
"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import converter_benches as cb  # noqa: E402  (studies/converter_benches.py)
from anysupply import flipflop, spice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "fastedge"
CCLC_DECK = ROOT / "studies" / "cclc" / "cclc_1_direct_b.spice"
MSCC_DECK = ROOT / "studies" / "mscc" / "dfflc_mscc_1_cond_top_d.spice"
VDDL_TT = 0.825  # V: VDDL at tt, the swing of A, D and CLK
LOADS = (8e-15, 17e-15)



def values(name: str, text: str | None = None, may_fail=()) -> spice.Values:
    path = CASES / name
    return spice.parse_log(path.read_text() if text is None else text, path, may_fail=may_fail)


def set_figure(text: str, name: str, value: str) -> str:
    """The log with figure `name` given another value (its from= and to= columns kept)."""
    out, n = re.subn(rf"^({re.escape(name)}\s+=\s+)\S+", lambda m: m.group(1) + value, text, flags=re.M)
    assert n == 1, name
    return out


def figure_of(text: str, name: str) -> str:
    return re.search(rf"^{re.escape(name)}\s+=\s+(\S+)", text, re.M).group(1)


def swap_figures(text: str, a: str, b: str) -> str:
    va, vb = figure_of(text, a), figure_of(text, b)
    return set_figure(set_figure(text, a, vb), b, va)


# ---------------------------------------------------------------- the combinational row (cclc_1)
def comb_read(text: str | None = None) -> dict:
    _, read = cb.comb_row_plan(CCLC_DECK, "cclc_1", LOADS, "case")
    return read([values("cclc_1_row_tt.log", text)])


def test_tt_is_the_corner_of_the_hand_calculation():
    assert cb.tt().vddl == pytest.approx(VDDL_TT)


def test_comb_row_delays_and_charge_over_swing_by_hand():
    found = comb_read()
    # X = A: X rises in window 0 (A rises) and falls in window 1; the delays are the d figures in ps.
    assert found[8e-15]["rise_ps"] == pytest.approx(143.5444, abs=1e-4)
    assert found[8e-15]["fall_ps"] == pytest.approx(172.9991, abs=1e-4)
    assert found[17e-15]["rise_ps"] == pytest.approx(169.8346, abs=1e-4)
    # A's charge over each edge: -qi + ii x T, T the window (to - from in the log), over VDDL; the greater.
    t0 = 2.46333e-09 - 2.00000e-10
    t1 = 4.74667e-09 - 2.48333e-09
    rise = abs(1.99921e-15 + 8.298040e-09 * t0) / VDDL_TT * 1e15
    fall = abs(-2.00784e-15 + 3.314626e-12 * t1) / VDDL_TT * 1e15
    assert rise == pytest.approx(2.44605, abs=1e-4) and fall == pytest.approx(2.43376, abs=1e-4)
    assert found[8e-15]["cin_ff"] == pytest.approx(max(rise, fall), rel=1e-4)


@pytest.mark.parametrize("greater", ["rise", "fall"])
def test_comb_row_charge_is_the_greater_edge_in_both_orders(greater):
    text = (CASES / "cclc_1_row_tt.log").read_text()
    if greater == "fall":  # A's two edges' figures exchanged: the greater charge is now A's fall
        text = swap_figures(swap_figures(text, "qi0_0", "qi1_0"), "ii0_0", "ii1_0")
    big = comb_read(text)[8e-15]["cin_ff"]
    assert big == pytest.approx(2.44605, rel=1e-4)
    # the other edge raised past it, by 1%: now that edge stands
    raised = set_figure(text, "qi1_0" if greater == "rise" else "qi0_0",
                        "2.03920e-15" if greater == "rise" else "-2.03920e-15")
    assert comb_read(raised)[8e-15]["cin_ff"] == pytest.approx(2.03920e-15 / VDDL_TT * 1e15, rel=2e-2)
    assert comb_read(raised)[8e-15]["cin_ff"] > big


def test_comb_row_with_a_figure_missing_fails():
    text = re.sub(r"^d1_0 .*\n", "", (CASES / "cclc_1_row_tt.log").read_text(), flags=re.M)
    with pytest.raises(spice.SpiceError, match="d1_0"):
        comb_read(text)


def test_comb_row_with_a_garbled_figure_fails():
    text = set_figure((CASES / "cclc_1_row_tt.log").read_text(), "qi0_0", "nan")
    with pytest.raises(spice.SpiceError, match="unparsed figure line"):
        comb_read(text)


def test_comb_row_whose_output_did_not_settle_fails():
    text = set_figure((CASES / "cclc_1_row_tt.log").read_text(), "y0_0", "1.1")  # 8% under VDDH
    with pytest.raises(spice.SpiceError, match="ends window 0"):
        comb_read(text)


def test_comb_row_of_a_miss_fails():
    _, read = cb.comb_row_plan(CCLC_DECK, "cclc_1", LOADS, "case")
    with pytest.raises(spice.SpiceError, match="unexpected functional miss"):
        read([spice.Miss("x = 0", {}, CASES / "cclc_1_row_tt.log")])


def test_comb_row_transitions_are_the_slew_figures_in_ps():
    text = (CASES / "cclc_1_row_tt.log").read_text()
    found = comb_read()
    # window 0: A rises, X rises; window 1: X falls. s<window>_<load> is 20% to 80% of VDDH, in s.
    assert found[8e-15]["rise_slew_ps"] == pytest.approx(float(figure_of(text, "s0_0")) * 1e12, rel=1e-9)
    assert found[8e-15]["fall_slew_ps"] == pytest.approx(float(figure_of(text, "s1_0")) * 1e12, rel=1e-9)
    assert found[17e-15]["rise_slew_ps"] == pytest.approx(float(figure_of(text, "s0_1")) * 1e12, rel=1e-9)
    assert found[8e-15]["rise_slew_ps"] == pytest.approx(59.57011, abs=1e-4)


# ---------------------------------------------------------------- the whole swing at a heavy load (cclc_1)
REACH_LOG = "cclc_1_reach_tt.log"
REACH_WINDOW = 40e-9


def reach_read(text: str | None = None, window: float = REACH_WINDOW) -> dict:
    return cb.reach_figures(values(REACH_LOG, text), window)


def test_reach_deck_thresholds_and_times():
    job, _ = cb.reach_job(CCLC_DECK, "cclc_1", 150e-15, REACH_WINDOW, "case")
    deck = job.deck
    ramp = 50e-12 / 0.6  # the characteriser's ramp for a 50 ps slew (20% to 80%)
    t0 = 0.2e-9
    t1 = t0 + ramp + REACH_WINDOW
    assert "cn_x n_x 0 1.5e-13" in deck
    # X's 90% and 98% of VDDH (1.2 V at tt) rising after A's rise, and 10% and 2% falling after A's fall
    assert re.search(rf"meas tran rise90 trig at={t0 + ramp / 2:.9g} targ v\(n_x\) val=1.08 rise=1 td={t0:.9g}", deck)
    assert re.search(r"meas tran rise98 .* val=1.176 rise=1", deck)
    assert re.search(rf"meas tran fall90 trig at={t1 + ramp / 2:.9g} targ v\(n_x\) val=0.12 fall=1 td={t1:.9g}", deck)
    assert re.search(r"meas tran fall98 .* val=0.024 fall=1", deck)
    # A: a ramp to VDDL (0.825 V at tt) at t0, down at t1
    assert re.search(rf"va n_a 0 pwl\(0 0 {t0:.12g} 0 {t0 + ramp:.12g} 0.825 {t1:.12g} 0.825 {t1 + ramp:.12g} 0\)", deck)


def test_reach_figures_by_hand():
    found = reach_read()
    assert found == pytest.approx({"rise_90_ps": 2324.752, "rise_98_ps": 4997.532,
                                   "fall_90_ps": 1433.081, "fall_98_ps": 1730.195}, abs=1e-3)


def test_reach_at_the_window_passes_and_just_past_it_fails():
    text = set_figure((CASES / REACH_LOG).read_text(), "rise98", "4.000000e-08")
    assert reach_read(text)["rise_98_ps"] == pytest.approx(40000.0)
    text = set_figure((CASES / REACH_LOG).read_text(), "rise98", "4.000100e-08")
    with pytest.raises(spice.SpiceError, match="not within the window"):
        reach_read(text)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_reach_shares_out_of_order_fail_in_both_edges(edge):
    text = swap_figures((CASES / REACH_LOG).read_text(), f"{edge}90", f"{edge}98")
    with pytest.raises(spice.SpiceError, match=f"{edge}98 .* comes before"):
        reach_read(text)


def test_reach_with_equal_shares_passes():
    text = (CASES / REACH_LOG).read_text()
    text = set_figure(text, "fall98", figure_of(text, "fall90"))
    found = reach_read(text)
    assert found["fall_98_ps"] == found["fall_90_ps"]


@pytest.mark.parametrize("value, message", [("-1.0e-12", "not within the window"), ("nan", "unparsed figure line")])
def test_reach_with_a_garbled_figure_fails(value, message):
    text = set_figure((CASES / REACH_LOG).read_text(), "fall90", value)
    with pytest.raises(spice.SpiceError, match=message):
        reach_read(text)


def test_reach_with_a_figure_missing_fails():
    text = re.sub(r"^rise98 .*\n", "", (CASES / REACH_LOG).read_text(), flags=re.M)
    with pytest.raises(spice.SpiceError, match="rise98"):
        reach_read(text)


def test_reach_of_a_miss_fails():
    with pytest.raises(spice.SpiceError, match="reach"):
        cb.reach_figures(spice.Miss("x = 0", {}, CASES / REACH_LOG), REACH_WINDOW)


def test_reach_of_an_inverting_cell_fails():
    with pytest.raises(ValueError, match="positive-unate"):
        cb.reach_job(ROOT / "cells" / "inv_2" / "inv_2.spice", "inv_2", 150e-15, REACH_WINDOW, "case")


# ---------------------------------------------------------------- the flip-flop row (dfflc_mscc_1)
def flop_read(text: str | None = None) -> dict:
    _, read = cb.flop_row_plan(MSCC_DECK, "dfflc_mscc_1", (17e-15,), "case")
    return read([values("dfflc_mscc_1_row_tt.log", text)])[17e-15]


def test_flop_row_clock_to_q_and_pin_charges_by_hand():
    found = flop_read()
    # window 3 captures 1 (Q rises), window 6 captures 0 (Q falls)
    assert found["rise_ps"] == pytest.approx(222.1771, abs=1e-4)
    assert found["fall_ps"] == pytest.approx(217.1063, abs=1e-4)
    t = 1.39967e-08 - 1.12533e-08  # every window is as long
    clk = {4: abs(-2.10272e-15 + 5.195962e-12 * t), 7: abs(-2.09300e-15 - 3.460938e-12 * t),
           8: abs(2.07606e-15 + 2.781458e-09 * t)}
    d = {2: abs(2.10904e-15 - 4.812989e-09 * t), 5: abs(-2.05342e-15 + 4.347298e-09 * t)}
    assert max(clk, key=clk.get) == 4 and max(d, key=d.get) == 2
    assert found["clk_ff"] == pytest.approx(clk[4] / VDDL_TT * 1e15, rel=1e-4)
    assert found["clk_ff"] == pytest.approx(2.5487, abs=1e-3)
    assert found["d_ff"] == pytest.approx(d[2] / VDDL_TT * 1e15, rel=1e-4)


def test_flop_row_charge_is_the_greater_edge_in_both_orders():
    text = (CASES / "dfflc_mscc_1_row_tt.log").read_text()
    first = flop_read(swap_figures(swap_figures(text, "qclk4_0", "qclk8_0"), "iclk4_0", "iclk8_0"))
    assert first["clk_ff"] == pytest.approx(2.5487, abs=2e-3)
    assert flop_read(swap_figures(swap_figures(text, "qd2_0", "qd5_0"), "id2_0", "id5_0"))["d_ff"] == \
        pytest.approx(2.5404, abs=2e-3)


def test_flop_row_with_a_figure_missing_fails():
    text = re.sub(r"^qclk7_0 .*\n", "", (CASES / "dfflc_mscc_1_row_tt.log").read_text(), flags=re.M)
    with pytest.raises(spice.SpiceError, match="qclk7_0"):
        flop_read(text)


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_pin_charge_in_both_orders_and_by_load(order):
    items = [(("CLK", "fall", 0), -2.0e-15), (("CLK", "rise", 0), 3.0e-15), (("CLK", "rise", 1), 9.0e-15),
             (("D", "rise", 0), 8.0e-15)]
    found = {"pin_charge": dict(items[::order])}
    assert cb.greatest_pin_charge(found, "CLK", 0) == 3.0e-15
    assert cb.greatest_pin_charge(found, "CLK", 1) == 9.0e-15
    found["pin_charge"][("CLK", "fall", 0)] = -3.1e-15  # a falling edge's negative charge counts by its size
    assert cb.greatest_pin_charge(found, "CLK", 0) == 3.1e-15


def test_greatest_pin_charge_of_a_pin_with_no_edge_fails():
    with pytest.raises(spice.SpiceError, match="no charge of D at load 1"):
        cb.greatest_pin_charge({"pin_charge": {("D", "rise", 0): 1e-15}}, "D", 1)


# ---------------------------------------------------------------- a bench's printed figures
def test_figures_pass_comments_and_blank_lines():
    text = "* cross corner: process sf, VDDH 1.32 V\n\nconverts = 1\ntpd_max_ps = 404.108\n"
    assert cb.figures(text, "bench") == {"converts": 1.0, "tpd_max_ps": 404.108}


@pytest.mark.parametrize("line, message", [
    ("converts = yes", "line 2 is not a figure"),
    ("converts = nan", "line 2 is not a figure"),
    ("tpd_max_ps = inf", "line 2 is not a figure"),
    ("converts 1", "line 2 is not a figure"),
    ("a = 1 = 2", "line 2 is not a figure"),
    ("two words = 1", "line 2 is not a figure"),
    ("Traceback (most recent call last):", "line 2 is not a figure"),
    ("tm40_tplh_ps = 3", "tm40_tplh_ps printed twice"),
])
def test_a_garbled_or_repeated_figure_fails(line, message):
    with pytest.raises(spice.SpiceError, match=message):
        cb.figures(f"tm40_tplh_ps = 404.1\n{line}\n", "bench")


@pytest.mark.parametrize("text", ["", "* only a comment\n", "\n\n"])
def test_no_figure_at_all_fails(text):
    with pytest.raises(spice.SpiceError, match="no figure was printed"):
        cb.figures(text, "bench")


# ---------------------------------------------------------------- the cross-corner verdict
def test_verdict_and_worst_delay():
    assert cb.cross_verdict("cclc_1", {"converts": 1.0, "tpd_max_ps": 404.1}, "b") == (1, 404.1)
    assert cb.cross_verdict("cclc_1", {"converts": 0.0, "tm40_tplh_ps": 9.0}, "b") == (0, None)
    assert cb.cross_verdict("dfflc_mscc_1", {"captures": 1.0, "tcq_max_ps": 1767.47}, "b") == (1, 1767.47)


@pytest.mark.parametrize("cell, conv, message", [
    ("cclc_1", {"converts": 0.5}, "converts = 0.5, not 0 or 1"),
    ("cclc_1", {"converts": 1.000001, "tpd_max_ps": 1.0}, "not 0 or 1"),
    ("cclc_1", {"converts": -1.0}, "not 0 or 1"),
    ("cclc_1", {"tpd_max_ps": 404.1}, "no figure converts"),
    ("cclc_1", {"converts": 1.0}, "converts = 1 but no tpd_max_ps"),
    ("cclc_1", {"converts": 0.0, "tpd_max_ps": 404.1}, "converts = 0 but tpd_max_ps printed"),
    ("dfflc_mscc_1", {"converts": 1.0, "tpd_max_ps": 404.1}, "no figure captures"),
    ("dfflc_mscc_1", {"captures": 1.0, "tpd_max_ps": 404.1}, "captures = 1 but no tcq_max_ps"),
])
def test_a_garbled_verdict_fails(cell, conv, message):
    with pytest.raises(spice.SpiceError, match=message):
        cb.cross_verdict(cell, conv, "bench")


# ---------------------------------------------------------------- the cross-corner plan
def test_cross_corner_plans_make_the_runs_asked():
    cold, _ = cb.convert_plan("cclc_1", CCLC_DECK, "case", cold_fast_only=True)
    every, _ = cb.convert_plan("cclc_1", CCLC_DECK, "case")
    assert [j.name for j in cold] == ["case.convert_tm40"]
    assert [j.name for j in every] == ["case.convert_tm40", "case.convert_t125"]
    cold, _ = cb.convert_plan("dfflc_mscc_1", MSCC_DECK, "case", cold_fast_only=True)
    every, _ = cb.convert_plan("dfflc_mscc_1", MSCC_DECK, "case")
    assert [j.name for j in cold] == ["case.convert_tm40_s100"]
    assert sorted(j.name for j in every) == sorted(f"case.convert_{t}_s{s}" for t in ("tm40", "t125") for s in (100, 1500))
    assert all(".temp -40" in j.deck and "mos_sf" in j.deck for j in cold)


def test_cross_corner_plan_reads_a_run_that_converts_and_one_that_misses():
    _, read = cb.convert_plan("cclc_1", CCLC_DECK, "case", cold_fast_only=True)
    good = read([values("cclc_1_convert_tm40.log", may_fail=("tplh", "tphl"))])
    assert good["converts"] == 1 and good["tpd_max_ps"] == pytest.approx(404.108)  # the slower of 404.1 and 370.1 ps
    missed = read([values("cclc_1_convert_tm40_miss.log", may_fail=("tplh", "tphl"))])
    assert missed["converts"] == 0 and "tpd_max_ps" not in missed
    assert cb.cross_verdict("cclc_1", missed, "b") == (0, None)


def test_cross_corner_plan_of_a_run_that_is_no_figure_fails():
    _, read = cb.convert_plan("cclc_1", CCLC_DECK, "case", cold_fast_only=True)
    with pytest.raises(spice.SpiceError, match="convert case"):
        read([spice.Miss("x = 0", {}, CASES / "cclc_1_convert_tm40.log")])


def test_a_search_point_takes_the_row_and_the_verdict():
    def row_plan(path, cell, loads, name):
        return [spice.Job(f"{name}.row", "")], lambda results: {loads[0]: {"rise_ps": 140.0, "fall_ps": 170.0, "cin_ff": 2.4}}

    jobs, read = cb.point_plan("cclc_1", row_plan, 8e-15, "case", CCLC_DECK)
    assert [j.name for j in jobs] == ["case.row", "case.convert_tm40"]
    good = read([None, values("cclc_1_convert_tm40.log", may_fail=("tplh", "tphl"))])
    assert good == {"rise_ps": 140.0, "fall_ps": 170.0, "cin_ff": 2.4, "converts": 1,
                    "cross_tpd_max_ps": pytest.approx(404.108)}
    missed = read([None, values("cclc_1_convert_tm40_miss.log", may_fail=("tplh", "tphl"))])
    assert missed["converts"] == 0 and missed["cross_tpd_max_ps"] == float("inf")


# ---------------------------------------------------------------- the pool of plans
def test_pool_reads_each_plan_on_its_own_results_and_keeps_failures_in_place(monkeypatch, tmp_path):
    def run(job, folder):
        if job.name == "bad":
            raise spice.SpiceError("bad: no convergence\nmore")
        return spice.Values({"x": float(job.deck)}, Path(folder) / "run.log")

    def read_sum(results):
        return sum(r["x"] for r in results)

    def read_refuses(results):
        raise spice.SpiceError("a reader's refusal")

    monkeypatch.setattr(cb.spice, "run", run)
    plans = [([spice.Job("a", "1"), spice.Job("b", "2")], read_sum), ([spice.Job("bad", "0")], read_sum),
             ([spice.Job("c", "4")], read_refuses), ([spice.Job("d", "8")], read_sum)]
    out = cb.run_plans(plans, tmp_path, workers=2)
    assert out[0] == 3.0 and out[3] == 8.0
    assert isinstance(out[1], spice.SpiceError) and "no convergence" in str(out[1])
    assert isinstance(out[2], spice.SpiceError) and "refusal" in str(out[2])


def test_pool_with_two_jobs_of_one_name_runs_nothing(monkeypatch, tmp_path):
    monkeypatch.setattr(cb.spice, "run", lambda job, folder: pytest.fail("a job ran"))
    with pytest.raises(spice.SpiceError, match="share a run folder name"):
        cb.run_plans([([spice.Job("a", "")], sum), ([spice.Job("a", "")], sum)], tmp_path)


def test_pool_stops_on_a_reader_that_is_not_a_spice_error(monkeypatch, tmp_path):
    monkeypatch.setattr(cb.spice, "run", lambda job, folder: spice.Values({}, Path(folder)))
    with pytest.raises(KeyError):
        cb.run_plans([([spice.Job("a", "")], lambda results: results[0].values["x"])], tmp_path)


# ---------------------------------------------------------------- deck benches
@pytest.mark.parametrize("endc", [0, 2])
def test_deck_bench_without_exactly_one_endc_fails_before_it_runs(monkeypatch, tmp_path, endc):
    (tmp_path / "static_cclc_1.sp").write_text("title\n.control\nrun\n" + ".endc\n" * endc + ".end\n")
    monkeypatch.setattr(cb, "BENCHES", tmp_path)
    monkeypatch.setattr(cb.spice, "run", lambda job, folder: pytest.fail("a job ran"))
    with pytest.raises(spice.SpiceError, match="one .endc expected"):
        cb.static("cclc_1", CCLC_DECK, "tt", "case")


def test_cin_d_reads_the_post_script_with_signoffs_pins(monkeypatch, cases):
    log = cases / "benches" / "lcff_cin_worst_last.log"
    jobs = []

    def run(job, folder):
        jobs.append(job)
        return spice.Values({}, log)

    monkeypatch.setattr(cb.spice, "run", run)
    text = log.read_text()
    greatest = max(float(v) for v in re.findall(r"^cd_\w+_ff = (\S+)", text, re.M))
    assert cb.cin_d("dfflc_mscc_1", MSCC_DECK, "case") == pytest.approx(greatest)
    (job,) = jobs
    assert job.deck.count(spice.DONE_MARK) == 1 and str(MSCC_DECK.resolve()) in job.deck


# ---------------------------------------------------------------- setup and hold searches
class FakeRunner:
    """flipflop.Runner's part that flop_constraints uses: a reference, and searches that record their brackets."""

    reference_delays: dict = {}
    calls: list = []

    def __init__(self, plan, netlist, runs, budget):
        self.references = {}

    def reference(self, index):
        return FakeRunner.reference_delays

    def search(self, name, kind, value, tight, loose, tol, d_slew, clk_slew, ref):
        FakeRunner.calls.append((name, kind, value, tight, loose, tol, d_slew, clk_slew))
        if name == "hold_fall" and FakeRunner.fail_hold_fall:
            raise flipflop.SearchError("search hold_fall: the bracket does not bracket")
        return (tight + loose) / 2 + 1e-12 * len(FakeRunner.calls), None


@pytest.mark.parametrize("delays", [{1: 300e-12, 0: 200e-12}, {1: 200e-12, 0: 300e-12}])
def test_constraints_bracket_on_the_slower_reference_in_both_orders(monkeypatch, delays):
    monkeypatch.setattr(cb.flipflop, "Runner", FakeRunner)
    monkeypatch.setattr(FakeRunner, "reference_delays", {"Q": delays})
    monkeypatch.setattr(FakeRunner, "calls", [])
    monkeypatch.setattr(FakeRunner, "fail_hold_fall", False, raising=False)
    out = cb.flop_constraints(MSCC_DECK, "dfflc_mscc_1", "case")
    assert [c[:3] for c in FakeRunner.calls] == [("setup_rise", "setup", 1), ("setup_fall", "setup", 0),
                                                 ("hold_rise", "hold", 0), ("hold_fall", "hold", 1)]
    for n, (name, kind, _, tight, loose, tol, d_slew, clk_slew) in enumerate(FakeRunner.calls, 1):
        span = flipflop.FIRST_SPAN[kind]
        assert (tight, loose) == (pytest.approx(span[0] * 300e-12), pytest.approx(span[1] * 300e-12))
        assert (d_slew, clk_slew) == (10e-12, 10e-12)
        assert out[f"{name}_ps"] == pytest.approx(((tight + loose) / 2 + n * 1e-12) * 1e12)
    assert out["reference_ps"] == {"Q": {v: pytest.approx(d * 1e12) for v, d in delays.items()}}


def test_constraints_keep_each_outputs_reference_apart(monkeypatch):
    monkeypatch.setattr(cb.flipflop, "Runner", FakeRunner)
    monkeypatch.setattr(FakeRunner, "reference_delays", {"Q": {1: 300e-12, 0: 200e-12}, "QN": {1: 250e-12, 0: 350e-12}})
    monkeypatch.setattr(FakeRunner, "calls", [])
    monkeypatch.setattr(FakeRunner, "fail_hold_fall", False, raising=False)
    out = cb.flop_constraints(MSCC_DECK, "dfflc_mscc_1", "case")
    assert out["reference_ps"]["QN"] == {1: pytest.approx(250.0), 0: pytest.approx(350.0)}
    assert FakeRunner.calls[0][3] == pytest.approx(flipflop.FIRST_SPAN["setup"][0] * 350e-12)  # the slowest of both


def test_constraints_with_a_failed_search_fail(monkeypatch):
    monkeypatch.setattr(cb.flipflop, "Runner", FakeRunner)
    monkeypatch.setattr(FakeRunner, "reference_delays", {"Q": {1: 300e-12, 0: 200e-12}})
    monkeypatch.setattr(FakeRunner, "calls", [])
    monkeypatch.setattr(FakeRunner, "fail_hold_fall", True, raising=False)
    with pytest.raises(flipflop.SearchError, match="does not bracket"):
        cb.flop_constraints(MSCC_DECK, "dfflc_mscc_1", "case")
