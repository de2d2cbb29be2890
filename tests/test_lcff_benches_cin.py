"""The D-capacitance benches of the flip-flops (benches/cin_dfflc_mscc_1.sp, benches/cin_dfflc_phl_1.sp) and
their post script (benches/cin_charge.py).

Written logs in tests/cases/benches/lcff_cin_*.log hold an edge just past the limit of 3 fF and one just
under it, unequal edges in both orders, a state not held, and missing, garbled, not-a-number, negative,
zero and doubled lines. The ngspice tests run each deck with a header written here in place of signoff's on
the cells' schematics and on the study's provisional schematics (stand-ins). A second computation, written
apart (tests/cases/benches/lcff_cin_second_ac.sp: operating points and a small-signal AC analysis over D's
swing, no transient), gives D's charge over swing in each clock state.
"""
import shutil
import os
from pathlib import Path

import pytest

from anysupply import template
from benchtools import cell_file, figures, header, load_bench, ngspice, run_script

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "cin_charge.py"
LIMIT = 3.0  # fF, the locked rows cin_dfflc_mscc_1 and cin_dfflc_phl_1


cc = load_bench("cin_charge")


def report(cases, name):
    return figures(cc.report((cases / "benches" / name).read_text()))


# ---------------------------------------------------------------- the post script on written logs
def test_pass_log(cases):
    f = report(cases, "lcff_cin_pass.log")
    assert f["d_ff"] == pytest.approx(1.0)


def test_just_past_and_just_under_the_limit(cases):
    f = report(cases, "lcff_cin_past_limit.log")
    assert f["d_ff"] == pytest.approx(3.01) and f["d_ff"] > LIMIT
    assert f["d_edge_q1_clk0_fall"] == 1
    f = report(cases, "lcff_cin_under_limit.log")
    assert f["d_ff"] == pytest.approx(2.99) and f["d_ff"] < LIMIT


@pytest.mark.parametrize(
    "name, edge", [("lcff_cin_worst_first.log", "q0_clk0_rise"), ("lcff_cin_worst_last.log", "q0_clk1_fall")]
)
def test_greatest_edge_in_both_orders(cases, name, edge):
    text = (cases / "benches" / name).read_text()
    assert cc.greatest(cc.read_edges(text)) == (edge, pytest.approx(2.5))
    f = figures(cc.report(text))
    assert f["d_ff"] == pytest.approx(2.5) and f[f"d_edge_{edge}"] == 1


def test_greatest_of_nothing_is_an_error():
    with pytest.raises(cc.CinError):
        cc.greatest({})


@pytest.mark.parametrize(
    "name, message",
    [
        ("lcff_cin_not_held.log", "edge q1_clk1_fall: held = 0"),
        ("lcff_cin_missing_held.log", "held_q0_clk1_rise is missing"),
        ("lcff_cin_missing_cap.log", "cd_q1_clk0_rise_ff is missing"),
        ("lcff_cin_garbled.log", "line 5: unparsed line"),
        ("lcff_cin_nan.log", "line 5: unparsed line"),
        ("lcff_cin_negative.log", "must be positive"),
        ("lcff_cin_zero.log", "must be positive"),
        ("lcff_cin_twice.log", "printed twice"),
        ("lcff_cin_no_edges.log", "no line"),
    ],
)
def test_bad_logs_are_errors(cases, name, message):
    with pytest.raises(cc.CinError, match=message):
        cc.report((cases / "benches" / name).read_text())


@pytest.mark.parametrize("name", ["lcff_cin_garbled.log", "lcff_cin_not_held.log", "lcff_cin_no_edges.log"])
def test_script_exits_non_zero_naming_the_log(cases, name):
    path = cases / "benches" / name
    out = run_script(POST, [str(path)])
    assert out.returncode == 1 and out.stdout == ""
    assert f"cin_charge: {path}:" in out.stderr


def test_script_reads_run_log_in_signoff_dir(cases, tmp_path):
    shutil.copy(cases / "benches" / "lcff_cin_past_limit.log", tmp_path / "run.log")
    out = run_script(POST, [], env={"SIGNOFF_DIR": str(tmp_path), "PATH": os.defpath})
    assert out.returncode == 0, out.stderr
    assert figures(out.stdout)["d_ff"] == pytest.approx(3.01)


def test_script_without_a_log_is_an_error(tmp_path):
    out = run_script(POST, [], env={"SIGNOFF_DIR": str(tmp_path), "PATH": os.defpath})
    assert out.returncode == 1 and str(tmp_path / "run.log") in out.stderr
    out = run_script(POST, [], env={"PATH": os.defpath})
    assert out.returncode == 1 and "SIGNOFF_DIR" in out.stderr


# ---------------------------------------------------------------- the decks (ngspice)
def run_deck(cases, cell, netlist, corner, folder) -> str:
    title, body = (ROOT / "benches" / f"cin_{cell}.sp").read_text().split("\n", 1)
    return ngspice(f"{title}\n{header(corner, cell_file(cases, netlist))}{body}", folder)


CORNERS = [template.corners()["tt"], template.corners()["ss"]]
SCHEMATICS = [("dfflc_mscc_1", "cells/dfflc_mscc_1/dfflc_mscc_1.spice"), ("dfflc_phl_1", "cells/dfflc_phl_1/dfflc_phl_1.spice")]


@pytest.mark.parametrize("cell", ["dfflc_mscc_1", "dfflc_phl_1"])
def test_standin_gives_eight_held_edges(cases, tmp_path, cell):
    """The study's provisional sizes (write stacks and MN2-MN3 of 2 to 3 um) load D with some 6 to 7 fF."""
    edges = cc.read_edges(run_deck(cases, cell, f"{cell}_standin.spice", CORNERS[0], tmp_path))
    assert len(edges) == 8 and cc.greatest(edges)[1] > LIMIT


def test_cell_that_does_not_hold_is_an_error(cases, tmp_path):
    text = run_deck(cases, "dfflc_phl_1", "dfflc_phl_1_no_keeper.spice", CORNERS[0], tmp_path)
    with pytest.raises(cc.CinError, match="held = 0"):
        cc.report(text)


# ---------------------------------------------------------------- second computation, written apart
# 65 levels, 13 mV apart at tt: where D crosses the switching point of the gate it drives, C(V) has a
# narrow Miller peak, and 17 levels gave 1.26 fF on dfflc_mscc_1's schematic where 33, 65 and 129 gave
# 1.11, 1.06 and 1.07 fF (tt, CLK low).
POINTS = 65


def ac_charge_over_swing(cases, cell, netlist, corner, clk_high, folder) -> float:
    """D's charge over swing from C(V) at POINTS levels of D (trapezoids), in fF."""
    text = (cases / "benches" / "lcff_cin_second_ac.sp").read_text()
    for key, value in {
        "@PROCESS@": corner.process,
        "@TEMP@": f"{corner.temp:g}",
        "@CELL@": str(cell_file(cases, netlist)),
        "@VDDH@": f"{corner.vddh}",
        "@VDDL@": f"{corner.vddl}",
        "@CLK@": f"{corner.vddl if clk_high else 0}",
        "@CELLNAME@": cell,
        "@LAST@": f"{POINTS - 1}",
        "@POINTS@": f"{POINTS}",
    }.items():
        text = text.replace(key, value)
    log = ngspice(text, folder)
    points = [line.split()[1:] for line in log.splitlines() if line.startswith("point ")]
    assert len(points) == POINTS, log
    volts = [float(p[1]) for p in points]
    caps = [float(p[2]) for p in points]
    assert volts[0] == pytest.approx(0) and volts[-1] == pytest.approx(corner.vddl)
    charge = sum((caps[i] + caps[i + 1]) / 2 * (volts[i + 1] - volts[i]) for i in range(POINTS - 1))
    return charge / corner.vddl * 1e15


@pytest.mark.parametrize(
    "cell, netlist",
    [("dfflc_mscc_1", "dfflc_mscc_1_standin.spice"), *SCHEMATICS],
)
def test_second_computation_gives_the_same_capacitance(cases, tmp_path, cell, netlist):
    """Each clock state's mean over its four edges, against the AC figure in that clock state."""
    corner = CORNERS[0]
    edges = cc.read_edges(run_deck(cases, cell, netlist, corner, tmp_path / "bench"))
    for clk in (0, 1):
        bench = [e["cap"] for name, e in edges.items() if f"_clk{clk}_" in name]
        assert len(bench) == 4
        ac = ac_charge_over_swing(cases, cell, netlist, corner, clk == 1, tmp_path / f"ac{clk}")
        assert sum(bench) / 4 == pytest.approx(ac, rel=0.15), (clk, bench, ac)
