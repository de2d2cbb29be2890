"""studies/fastedge_search.py, the coordinate search of the circuit studies, on a toy study whose figures are
scripted (no ngspice run).

- The bounds: a size just past each bound is held to it; a move that the bounds undo is not tried.
- Accept and reject: a move that gains exactly GAIN_PS is rejected, one that gains a little more is kept; of
  two unequal moves the lower wins in both orders; a miss (infinite objective) loses to any figure.
- The stop: a search that gains at every batch stops after len(STEPS) x MAX_ROUNDS batches.
- Garbled figures: an objective that is not a number, or a batch with too few results, fails.
- The margin run and the search point: the margin devices narrowed (held to the least width), the others kept.
- The pool evaluator: a failed run is the study's miss with its first error line.
"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import converter_benches as cb  # noqa: E402  (studies/converter_benches.py)
import fastedge_search as fs  # noqa: E402  (studies/fastedge_search.py)
from anysupply import spice  # noqa: E402

START = {"wa": 1.00, "wb": 0.50, "la": 0.50}
SEARCHED = ("wa", "wb", "la")


def toy(sz: dict):
    return ([cb.Device("XA", "n", "Y", "A", "VSS", sz["wa"], sz["la"]), cb.Device("XB", "ph", "Y", "A", "VDDH", sz["wb"])],
            {"n": "XA", "ph": "XB"})


def sizes_of(path: Path) -> dict:
    """The toy schematic's sizes, read back from its cards."""
    cards = {name: (w, l) for name, w, l in re.findall(r"^(X\w+) .* w=(\S+)u l=(\S+)u", path.read_text(), re.M)}
    return {"wa": float(cards["XA"][0]), "la": float(cards["XA"][1]), "wb": float(cards["XB"][0])}


class Script:
    """An evaluate that gives each batch's objectives from a function of the batch number and the point."""

    def __init__(self, figure):
        self.figure, self.batches = figure, []

    def __call__(self, batch):
        self.batches.append(batch)
        n = len(self.batches) - 1
        return [{"obj": self.figure(n, item[0], sizes_of(item[1]))} for item in batch]


def study(tmp_path, monkeypatch, evaluate, margin_keys=("wa",)) -> fs.Study:
    monkeypatch.setattr(cb, "RUNS", tmp_path / "runs")
    return fs.Study("toy", "A Y VDDH VDDL VSS", tmp_path / "here", {"t": toy}, {"t": START}, {"t": SEARCHED},
                    {"toy_a": ("t", dict(START, wb=0.35))}, {"t": margin_keys},
                    lambda name, topology: [f"toy study deck {name} ({topology})"],
                    evaluate, lambda f: f["obj"], lambda name, f: f"{name}: {f['obj']}")


# ---------------------------------------------------------------- bounds
@pytest.mark.parametrize("key, value, held", [
    ("wa", 0.29, 0.30), ("wa", 0.30, 0.30), ("wa", 2.36, 2.36), ("wa", 2.37, 2.36),
    ("la", 0.12, 0.13), ("la", 0.13, 0.13), ("la", 2.00, 2.00), ("la", 2.01, 2.00),
    ("wb", 0.504, 0.50), ("wb", 0.506, 0.51),
])
def test_clamp_holds_a_size_just_past_each_bound(key, value, held):
    assert fs.clamp(key, value) == held


def test_a_move_the_bounds_undo_is_not_tried(tmp_path, monkeypatch):
    s = study(tmp_path, monkeypatch, None)
    inside = s.moves("t", START, 0.25, 1)
    assert [n for n, _ in inside] == ["t_b1_wa+", "t_b1_wa-", "t_b1_wb+", "t_b1_wb-", "t_b1_la+", "t_b1_la-"]
    assert dict(inside)["t_b1_wa-"] == dict(START, wa=0.75)
    at_bounds = s.moves("t", {"wa": 2.36, "wb": 0.30, "la": 0.13}, 0.25, 1)
    assert [n for n, _ in at_bounds] == ["t_b1_wa-", "t_b1_wb+", "t_b1_la+"]


# ---------------------------------------------------------------- accept and reject
def one_better(value, at=0):
    """Batch 0 (the start) 100 ps; in batch 1 the move `at` gives `value`, the others 200 ps; later batches 200 ps."""
    def figure(n, name, sz):
        if n == 0:
            return 100.0
        return value if n == 1 and name == MOVES[at] else 200.0
    return figure


MOVES = ["t_b1_wa+", "t_b1_wa-", "t_b1_wb+", "t_b1_wb-", "t_b1_la+", "t_b1_la-"]


def test_a_move_that_gains_exactly_the_least_gain_is_rejected(tmp_path, monkeypatch, capsys):
    s = study(tmp_path, monkeypatch, Script(one_better(100.0 - fs.GAIN_PS)))
    assert s.search("t") == START
    assert len(s.evaluate.batches) == 1 + len(fs.STEPS)  # each step ends after its first batch


def test_a_move_just_past_the_least_gain_is_kept(tmp_path, monkeypatch, capsys):
    s = study(tmp_path, monkeypatch, Script(one_better(100.0 - fs.GAIN_PS - 0.01)))
    assert s.search("t") == dict(START, wa=1.25)
    assert "chosen t: 99.49" in capsys.readouterr().out


@pytest.mark.parametrize("first, second", [(90.0, 95.0), (95.0, 90.0)])
def test_the_lower_of_two_unequal_moves_wins_in_both_orders(tmp_path, monkeypatch, capsys, first, second):
    def figure(n, name, sz):
        if n == 1 and name == "t_b1_wb+":
            return first
        if n == 1 and name == "t_b1_la-":
            return second
        return 100.0 if n == 0 else 200.0
    s = study(tmp_path, monkeypatch, Script(figure))
    assert s.search("t") == (dict(START, wb=0.62) if first < second else dict(START, la=0.38))


def test_a_miss_loses_to_any_figure_and_a_missed_start_takes_one(tmp_path, monkeypatch, capsys):
    def figure(n, name, sz):
        if n == 0:
            return float("inf")
        return 5000.0 if n == 1 and name == "t_b1_wb-" else float("inf")
    s = study(tmp_path, monkeypatch, Script(figure))
    assert s.search("t") == dict(START, wb=0.38)


# ---------------------------------------------------------------- the stop
def test_a_search_that_always_gains_stops_at_its_bound(tmp_path, monkeypatch, capsys):
    s = study(tmp_path, monkeypatch, Script(lambda n, name, sz: 1000.0 - 10.0 * n - sz["wa"]))
    s.search("t")
    assert len(s.evaluate.batches) == 1 + len(fs.STEPS) * fs.MAX_ROUNDS


# ---------------------------------------------------------------- garbled figures
def test_an_objective_that_is_not_a_number_fails(tmp_path, monkeypatch, capsys):
    s = study(tmp_path, monkeypatch, Script(lambda n, name, sz: float("nan") if n == 1 and name == "t_b1_wb-" else 100.0 + n))
    with pytest.raises(ValueError, match="not a number"):
        s.search("t")


def test_a_batch_with_too_few_results_fails(tmp_path, monkeypatch, capsys):
    def evaluate(batch):
        return [{"obj": 100.0}]
    s = study(tmp_path, monkeypatch, evaluate)
    with pytest.raises(ValueError, match="1 results for 6 points"):
        s.search("t")


def test_figures_without_the_objectives_figure_fail(tmp_path, monkeypatch, capsys):
    s = study(tmp_path, monkeypatch, lambda batch: [{"rise_ps": 1.0} for _ in batch])
    with pytest.raises(KeyError):
        s.search("t")


# ---------------------------------------------------------------- margin run and search point
def test_margined_narrows_only_the_margin_devices_and_holds_the_least_width(tmp_path, monkeypatch):
    s = study(tmp_path, monkeypatch, None, margin_keys=("wa", "wb"))
    assert s.margined(START, "t") == {"wa": 0.75, "wb": 0.38, "la": 0.50}
    assert s.margined(dict(START, wb=0.35), "t") == {"wa": 0.75, "wb": 0.30, "la": 0.50}  # 0.26 held to 0.30
    assert s.margined(START, "t", 0.5) == {"wa": 0.50, "wb": 0.30, "la": 0.50}


def test_a_search_point_is_its_schematic_and_the_narrowed_one(tmp_path, monkeypatch):
    s = study(tmp_path, monkeypatch, None)
    name, path, narrowed = s.point("p", "t", START)
    assert name == "p" and path.name == "p.spice" and narrowed.name == "p_m75.spice"
    assert sizes_of(path) == START and sizes_of(narrowed) == dict(START, wa=0.75)
    assert path.read_text().startswith("* toy study deck p (t)\n.subckt toy A Y VDDH VDDL VSS\n")


def test_margin_run_asks_each_share_in_order(tmp_path, monkeypatch, capsys):
    s = study(tmp_path, monkeypatch, Script(lambda n, name, sz: sz["wa"]))
    s.margin("toy_a")
    assert capsys.readouterr().out.splitlines() == ["toy_a_x100: 1.0", "toy_a_x75: 0.75", "toy_a_x60: 0.6",
                                                    "toy_a_x50: 0.5"]


def test_write_deck_writes_the_candidate_beside_the_study(tmp_path, monkeypatch):
    s = study(tmp_path, monkeypatch, None)
    path = s.write_deck("toy_a")
    assert path == tmp_path / "here" / "toy_toy_a.spice" and sizes_of(path) == dict(START, wb=0.35)
    with pytest.raises(KeyError):
        s.write_deck("nosuch")


# ---------------------------------------------------------------- the pool evaluator
def test_a_failed_run_is_the_studys_miss_with_its_first_error_line(tmp_path, monkeypatch):
    seen = {}

    def run_plans(plans, folder, workers):
        seen.update(plans=plans, folder=folder, workers=workers)
        return [{"obj": 1.0}, spice.SpiceError("run.log:12: ngspice: timestep too small\nsecond line"),
                spice.SpiceError("")]

    monkeypatch.setattr(cb, "RUNS", tmp_path)
    monkeypatch.setattr(cb, "run_plans", run_plans)
    miss = {"obj": float("inf")}
    evaluate = fs.pool_evaluator("toy", lambda *point: point, miss, workers=3)
    out = evaluate([("a", "pa"), ("b", "pb", "pb_m75"), ("c", "pc")])
    assert seen == {"plans": [("a", "pa"), ("b", "pb", "pb_m75"), ("c", "pc")], "folder": tmp_path / "toy" / "search",
                    "workers": 3}
    assert out == [{"obj": 1.0}, {"obj": float("inf"), "error": "run.log:12: ngspice: timestep too small"},
                   {"obj": float("inf"), "error": "SpiceError"}]
    assert miss == {"obj": float("inf")}  # the study's miss is not changed


def test_the_pool_evaluator_stops_on_an_error_that_is_no_run_failure(monkeypatch):
    def run_plans(plans, folder, workers):
        raise KeyError("converts")

    monkeypatch.setattr(cb, "run_plans", run_plans)
    with pytest.raises(KeyError):
        fs.pool_evaluator("toy", lambda *point: point, {}, workers=1)([("a", "pa")])


# ---------------------------------------------------------------- the command line
def test_command_line_without_an_option_does_nothing(tmp_path, monkeypatch):
    s = study(tmp_path, monkeypatch, None)
    args = fs.parser("doc", s).parse_args([])
    assert fs.run(args, s, lambda names: pytest.fail("table ran"), "toy") is False


def test_bare_table_asks_the_committed_cell_and_every_candidate(tmp_path, monkeypatch):
    s = study(tmp_path, monkeypatch, None)
    asked = []
    assert fs.run(fs.parser("doc", s).parse_args(["--table"]), s, asked.extend, "toy") is True
    assert asked == ["toy", "toy_a"]
