"""The D and CLK capacitance benches of the flip-flops (benches/cin_dfflc_mscc_1.sp, benches/cin_dfflc_phl_1.sp)
and their post script (benches/cin_charge.py --pins d,clk).

Written logs in tests/cases/benches/lcff_cin_*.log hold, for D and for CLK (lcff_cin_clk_*.log) alike, an
edge just past the limit of 3 fF and one just under it, unequal edges in both orders, a state not held, and
missing, garbled, not-a-number, negative, zero and doubled lines, and no line of the pin at all; one names
an edge for both pins. The ngspice tests run each deck with a header written here in place of signoff's on
the cells' schematics, on the study's provisional schematics (stand-ins) and on the extracted netlists that
`make extract` writes. Two second computations, written apart: for D, operating points and a small-signal AC
analysis over D's swing (tests/cases/benches/lcff_cin_second_ac.sp, no transient) give D's charge over swing
in each clock state; for CLK, the characteriser's CLK capacitance in the tt Liberty (lib/), read from the
committed file, stands against the bench's two edges that the characteriser measures.
"""
import os
import shutil
from pathlib import Path

import pytest

from anysupply import template
from benchtools import cell_file, figures, header, liberty_capacitance, load_bench, ngspice, run_script

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "cin_charge.py"
PINS = ("d", "clk")  # the flip-flops' benches: post = "python3 benches/cin_charge.py --pins d,clk"
LIMIT = 3.0  # fF, the locked rows cin_<cell> (D) and cin_clk_<cell> (CLK)


cc = load_bench("cin_charge")


def report(cases, name):
    return figures(cc.report((cases / "benches" / name).read_text(), PINS))


def edges_of(text, pin):
    return cc.read_edges(text, PINS)[pin]


# ---------------------------------------------------------------- the post script on written logs
def test_pass_log(cases):
    f = report(cases, "lcff_cin_pass.log")
    assert f["d_ff"] == pytest.approx(1.0) and f["clk_ff"] == pytest.approx(1.0)


def test_just_past_and_just_under_the_limit(cases):
    f = report(cases, "lcff_cin_past_limit.log")
    assert f["d_ff"] == pytest.approx(3.01) and f["d_ff"] > LIMIT
    assert f["d_edge_q1_clk0_fall"] == 1
    f = report(cases, "lcff_cin_under_limit.log")
    assert f["d_ff"] == pytest.approx(2.99) and f["d_ff"] < LIMIT


def test_clk_just_past_and_just_under_the_limit(cases):
    f = report(cases, "lcff_cin_clk_past_limit.log")
    assert f["clk_ff"] == pytest.approx(3.01) and f["clk_ff"] > LIMIT
    assert f["clk_edge_q1_d0_fall"] == 1 and f["d_ff"] == pytest.approx(1.0)
    f = report(cases, "lcff_cin_clk_under_limit.log")
    assert f["clk_ff"] == pytest.approx(2.99) and f["clk_ff"] < LIMIT


@pytest.mark.parametrize(
    "name, edge", [("lcff_cin_worst_first.log", "q0_clk0_rise"), ("lcff_cin_worst_last.log", "q0_clk1_fall")]
)
def test_greatest_edge_in_both_orders(cases, name, edge):
    text = (cases / "benches" / name).read_text()
    assert cc.greatest(edges_of(text, "d")) == (edge, pytest.approx(2.5))
    f = figures(cc.report(text, PINS))
    assert f["d_ff"] == pytest.approx(2.5) and f[f"d_edge_{edge}"] == 1


@pytest.mark.parametrize(
    "name, edge", [("lcff_cin_clk_worst_first.log", "q0_d0_fall"), ("lcff_cin_clk_worst_last.log", "q1_d1_rise")]
)
def test_greatest_clk_edge_in_both_orders(cases, name, edge):
    text = (cases / "benches" / name).read_text()
    assert cc.greatest(edges_of(text, "clk")) == (edge, pytest.approx(2.5))
    f = figures(cc.report(text, PINS))
    assert f["clk_ff"] == pytest.approx(2.5) and f[f"clk_edge_{edge}"] == 1 and f["d_ff"] == pytest.approx(1.0)


def test_greatest_of_nothing_is_an_error():
    with pytest.raises(cc.CinError):
        cc.greatest({})


@pytest.mark.parametrize(
    "name, message",
    [
        ("lcff_cin_not_held.log", "edge q1_clk1_fall: held = 0"),
        ("lcff_cin_missing_held.log", "held_q0_clk1_rise is missing"),
        ("lcff_cin_missing_cap.log", "held_q1_clk0_rise has no capacitance line"),
        ("lcff_cin_garbled.log", "line 5: unparsed line"),
        ("lcff_cin_nan.log", "line 5: unparsed line"),
        ("lcff_cin_negative.log", "must be positive"),
        ("lcff_cin_zero.log", "must be positive"),
        ("lcff_cin_twice.log", "printed twice"),
        ("lcff_cin_no_edges.log", "no line 'cd_"),
        ("lcff_cin_clk_not_held.log", "edge q1_d0_fall: held = 0"),
        ("lcff_cin_clk_missing_held.log", "held_q0_d0_rise is missing"),
        ("lcff_cin_clk_missing_cap.log", "held_q1_d1_fall has no capacitance line"),
        ("lcff_cin_clk_garbled.log", "line 21: unparsed line"),
        ("lcff_cin_clk_nan.log", "line 21: unparsed line"),
        ("lcff_cin_clk_negative.log", "cclk_q1_d0_rise_ff = -1 fF; a capacitance must be positive"),
        ("lcff_cin_clk_zero.log", "cclk_q1_d0_rise_ff = 0 fF; a capacitance must be positive"),
        ("lcff_cin_clk_twice.log", "line 35: cclk_q0_d0_fall_ff printed twice"),
        ("lcff_cin_clk_none.log", "no line 'cclk_<edge>_ff = number'"),
        ("lcff_cin_clk_two_pins.log", "edge q0_clk0_rise is named for two pins, d and clk"),
    ],
)
def test_bad_logs_are_errors(cases, name, message):
    with pytest.raises(cc.CinError) as error:
        cc.report((cases / "benches" / name).read_text(), PINS)
    assert message in str(error.value)


def test_a_line_of_a_pin_the_bench_does_not_measure_is_an_error(cases):
    """cclc_1's A line in a flip-flop's log, or the flip-flop's lines read as cclc_1's."""
    text = (cases / "benches" / "lcff_cin_pass.log").read_text() + "ca_rise_ff = 1.0\n"
    with pytest.raises(cc.CinError, match="pin a is not one this bench measures"):
        cc.report(text, PINS)
    with pytest.raises(cc.CinError, match="line 3: cd_q0_clk0_rise_ff: pin d is not one"):
        cc.report((cases / "benches" / "lcff_cin_pass.log").read_text(), ("a",))


@pytest.mark.parametrize(
    "name", ["lcff_cin_garbled.log", "lcff_cin_not_held.log", "lcff_cin_no_edges.log", "lcff_cin_clk_garbled.log",
             "lcff_cin_clk_none.log"]
)
def test_script_exits_non_zero_naming_the_log(cases, name):
    path = cases / "benches" / name
    out = run_script(POST, ["--pins", "d,clk", str(path)])
    assert out.returncode == 1 and out.stdout == ""
    assert f"cin_charge: {path}:" in out.stderr


def test_script_reads_run_log_in_signoff_dir(cases, tmp_path):
    shutil.copy(cases / "benches" / "lcff_cin_clk_past_limit.log", tmp_path / "run.log")
    out = run_script(POST, ["--pins", "d,clk"], env={"SIGNOFF_DIR": str(tmp_path), "PATH": os.defpath})
    assert out.returncode == 0, out.stderr
    f = figures(out.stdout)
    assert f["clk_ff"] == pytest.approx(3.01) and f["d_ff"] == pytest.approx(1.0)


def test_script_without_a_log_is_an_error(tmp_path):
    out = run_script(POST, ["--pins", "d,clk"], env={"SIGNOFF_DIR": str(tmp_path), "PATH": os.defpath})
    assert out.returncode == 1 and str(tmp_path / "run.log") in out.stderr
    out = run_script(POST, ["--pins", "d,clk"], env={"PATH": os.defpath})
    assert out.returncode == 1 and "SIGNOFF_DIR" in out.stderr


@pytest.mark.parametrize("args", [[], ["--pins"], ["--pins", "d,q"], ["--pins", "d,d"], ["--pins", ""],
                                  ["lcff_cin_pass.log"], ["--pins", "d,clk", "one.log", "two.log"]])
def test_script_without_its_pins_is_an_error(cases, args):
    """--pins names the pins the bench measures; without it, the script cannot tell a missing pin."""
    out = run_script(POST, [str(cases / "benches" / a) if a.endswith(".log") else a for a in args])
    assert out.returncode == 1 and out.stdout == "" and "usage: cin_charge.py --pins" in out.stderr


# ---------------------------------------------------------------- the decks (ngspice)
def run_deck(cases, cell, netlist, corner, folder) -> str:
    title, body = (ROOT / "benches" / f"cin_{cell}.sp").read_text().split("\n", 1)
    return ngspice(f"{title}\n{header(corner, cell_file(cases, netlist))}{body}", folder)


CORNERS = [template.corners()["tt"], template.corners()["ss"]]
SCHEMATICS = [("dfflc_mscc_1", "cells/dfflc_mscc_1/dfflc_mscc_1.spice"), ("dfflc_phl_1", "cells/dfflc_phl_1/dfflc_phl_1.spice")]


@pytest.mark.parametrize("cell", ["dfflc_mscc_1", "dfflc_phl_1"])
def test_standin_gives_eight_held_edges_a_pin(cases, tmp_path, cell):
    """The stand-ins load D over the bound: MSCC's input clocked inverter at twice the cell's width, PHL's
    provisional sizes."""
    edges = cc.read_edges(run_deck(cases, cell, f"{cell}_standin.spice", CORNERS[0], tmp_path), PINS)
    assert len(edges["d"]) == 8 and cc.greatest(edges["d"])[1] > LIMIT
    assert sorted(edges["clk"]) == sorted(f"q{q}_d{d}_{e}" for q in (0, 1) for d in (0, 1) for e in ("rise", "fall"))


def test_cell_that_does_not_hold_is_an_error(cases, tmp_path):
    text = run_deck(cases, "dfflc_phl_1", "dfflc_phl_1_no_keeper.spice", CORNERS[0], tmp_path)
    with pytest.raises(cc.CinError, match="held = 0"):
        cc.report(text, PINS)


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
    edges = cc.read_edges(run_deck(cases, cell, netlist, corner, tmp_path / "bench"), PINS)["d"]
    for clk in (0, 1):
        bench = [e["cap"] for name, e in edges.items() if f"_clk{clk}_" in name]
        assert len(bench) == 4
        ac = ac_charge_over_swing(cases, cell, netlist, corner, clk == 1, tmp_path / f"ac{clk}")
        assert sum(bench) / 4 == pytest.approx(ac, rel=0.15), (clk, bench, ac)


# ---------------------------------------------------------------- CLK against the characteriser's figure
# The characteriser (anysupply/flipflop.py) takes CLK's capacitance as the mean of two edges with D low and
# the stored value 0, CLK rising and falling, at 1 fF on the output, less the standing current: the bench's
# edges q0_d0_rise and q0_d0_fall, at 17 fF (the output does not move on them). Both run on the extracted
# netlist at tt. On dfflc_mscc_1 the two gave 15.49 and 15.26 fF, on dfflc_phl_1 7.77 and 7.75 fF (this test,
# ngspice): within 10% each way, where a factor of 2 falls far outside.
EXTRACTED = ROOT / "build" / "extracted"  # from `signoff extract` (make extract); not committed
AGREE = 0.10


@pytest.mark.parametrize("cell", ["dfflc_mscc_1", "dfflc_phl_1"])
def test_clk_against_the_characteriser(cases, tmp_path, cell):
    netlist = EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: it is built by `signoff extract` (make extract), which `make test` runs first")
    edges = cc.read_edges(run_deck(cases, cell, str(netlist.relative_to(ROOT)), CORNERS[0], tmp_path), PINS)["clk"]
    bench = (edges["q0_d0_rise"]["cap"] + edges["q0_d0_fall"]["cap"]) / 2
    liberty = liberty_capacitance(cell, "CLK")
    assert bench == pytest.approx(liberty, rel=AGREE), (bench, liberty)


def test_liberty_reader_finds_each_pin():
    """The reader (tests/benchtools.py) on the committed tt Liberty: D and CLK of one cell are not mixed up."""
    assert liberty_capacitance("dfflc_mscc_1", "D") != liberty_capacitance("dfflc_mscc_1", "CLK")
    with pytest.raises(AssertionError, match="no pin CK"):
        liberty_capacitance("dfflc_mscc_1", "CK")
