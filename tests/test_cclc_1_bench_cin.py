"""cclc_1's A capacitance bench (benches/cin_cclc_1.sp) and its post script (benches/cin_charge.py --pins a).

Written logs in tests/cases/benches/cclc_cin_*.log hold an edge just past the limit of 3 fF and one just
under it, unequal edges in both orders, X not at A's level before an edge, and missing and garbled lines,
and no edge at all. The ngspice tests run the deck with a header written here in place of signoff's on the
cell's schematic, on a stand-in wired as an inverter (tests/cases/benches/cclc_1_as_inverter.spice) and on
the extracted netlist that `make extract` writes. A second computation: the characteriser's A capacitance in
the tt Liberty (lib/, the committed file), at 1 fF on X, against the bench's mean of its two edges at 10 fF.
"""
import os
import shutil
from pathlib import Path

import pytest

from anysupply import template
from benchtools import cell_file, figures, header, liberty_capacitance, load_bench, ngspice, run_script

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "cin_charge.py"
PINS = ("a",)  # post = "python3 benches/cin_charge.py --pins a"
LIMIT = 3.0  # fF, the locked row cin_cclc_1
TT = template.corners()["tt"]

cc = load_bench("cin_charge")


def text_of(cases, name):
    return (cases / "benches" / name).read_text()


# ---------------------------------------------------------------- the post script on written logs
def test_pass_log(cases):
    f = figures(cc.report(text_of(cases, "cclc_cin_pass.log"), PINS))
    assert f == {"a_ff": pytest.approx(1.0), "a_edge_rise": 1}


def test_just_past_and_just_under_the_limit(cases):
    f = figures(cc.report(text_of(cases, "cclc_cin_past_limit.log"), PINS))
    assert f["a_ff"] == pytest.approx(3.01) and f["a_ff"] > LIMIT and f["a_edge_rise"] == 1
    f = figures(cc.report(text_of(cases, "cclc_cin_under_limit.log"), PINS))
    assert f["a_ff"] == pytest.approx(2.99) and f["a_ff"] < LIMIT and f["a_edge_fall"] == 1


@pytest.mark.parametrize("name, edge", [("cclc_cin_rise_greater.log", "rise"), ("cclc_cin_fall_greater.log", "fall")])
def test_greater_edge_in_both_orders(cases, name, edge):
    text = text_of(cases, name)
    assert cc.greatest(cc.read_edges(text, PINS)["a"]) == (edge, pytest.approx(2.5))
    f = figures(cc.report(text, PINS))
    assert f["a_ff"] == pytest.approx(2.5) and f[f"a_edge_{edge}"] == 1


@pytest.mark.parametrize(
    "name, message",
    [
        ("cclc_cin_garbled.log", "line 5: unparsed line: ca_fall_ff = 2.85e"),
        ("cclc_cin_missing_cap.log", "held_rise has no capacitance line"),
        ("cclc_cin_missing_held.log", "edge fall: held_fall is missing"),
        ("cclc_cin_not_held.log", "edge rise: held = 0"),
        ("cclc_cin_no_edges.log", "no line 'ca_<edge>_ff = number'"),
    ],
)
def test_bad_logs_are_errors(cases, name, message):
    with pytest.raises(cc.CinError) as error:
        cc.report(text_of(cases, name), PINS)
    assert message in str(error.value)


def test_a_flip_flop_log_is_not_cclc_1s(cases):
    with pytest.raises(cc.CinError, match="pin d is not one this bench measures"):
        cc.report(text_of(cases, "lcff_cin_pass.log"), PINS)


def test_script_reads_run_log_in_signoff_dir(cases, tmp_path):
    shutil.copy(cases / "benches" / "cclc_cin_past_limit.log", tmp_path / "run.log")
    out = run_script(POST, ["--pins", "a"], env={"SIGNOFF_DIR": str(tmp_path), "PATH": os.defpath})
    assert out.returncode == 0, out.stderr
    assert figures(out.stdout) == {"a_ff": pytest.approx(3.01), "a_edge_rise": 1}


@pytest.mark.parametrize("name", ["cclc_cin_garbled.log", "cclc_cin_no_edges.log", "lcff_cin_pass.log"])
def test_script_exits_non_zero_naming_the_log(cases, name):
    path = cases / "benches" / name
    out = run_script(POST, ["--pins", "a", str(path)])
    assert out.returncode == 1 and out.stdout == ""
    assert f"cin_charge: {path}:" in out.stderr


# ---------------------------------------------------------------- the deck (ngspice)
def run_deck(cases, netlist, folder) -> str:
    title, body = (ROOT / "benches" / "cin_cclc_1.sp").read_text().split("\n", 1)
    return ngspice(f"{title}\n{header(TT, cell_file(cases, netlist))}{body}", folder)


def test_schematic_gives_two_held_edges(cases, tmp_path):
    edges = cc.read_edges(run_deck(cases, "cells/cclc_1/cclc_1.spice", tmp_path), PINS)["a"]
    assert sorted(edges) == ["fall", "rise"]
    assert all(0 < e["cap"] < 2 * LIMIT for e in edges.values()), edges


def test_a_cell_whose_x_does_not_follow_a_is_an_error(cases, tmp_path):
    """The stand-in wired as an inverter: X is high before A rises."""
    text = run_deck(cases, "cclc_1_as_inverter.spice", tmp_path)
    with pytest.raises(cc.CinError, match="edge rise: held = 0"):
        cc.report(text, PINS)


# ---------------------------------------------------------------- A against the characteriser's figure
# The characteriser (anysupply/combinational.py) takes A's capacitance as the mean of its rise and fall at
# 1 fF on X, less the standing current; the bench carries 10 fF on X. Both run on the extracted netlist at
# tt: 2.85 fF and 2.85 fF (this test, ngspice). Within 10% each way; a factor of 2 falls far outside.
AGREE = 0.10


def test_a_against_the_characteriser(cases, tmp_path):
    netlist = ROOT / "build" / "extracted" / "cclc_1.spice"  # from `signoff extract` (make extract); not committed
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: it is built by `signoff extract` (make extract), which `make test` runs first")
    edges = cc.read_edges(run_deck(cases, str(netlist.relative_to(ROOT)), tmp_path), PINS)["a"]
    bench = (edges["rise"]["cap"] + edges["fall"]["cap"]) / 2
    assert bench == pytest.approx(liberty_capacitance("cclc_1", "A"), rel=AGREE)
