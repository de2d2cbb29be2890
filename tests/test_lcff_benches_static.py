"""The static-current benches of the flip-flops (benches/static_dfflc_mscc_1.sp, benches/static_dfflc_phl_1.sp)
and the checks they add to benches/static_ratio.py (held_ and isettle_ lines).

Written logs in tests/cases/benches/lcff_static_*.log hold a ratio just past the limit of 10 and one just
under it, unequal states in both orders, a state not held, a state moved 1.5% (and 0.9%) over the last
half of its hold, and missing, garbled, not-a-number, stray and truncated lines. The ngspice tests run each
deck with a header written here in place of signoff's (models, temperature, vdd and vddl of
template.corners()) on the cells' schematics and on stand-ins: the studies' schematics, a fault
of each with a VDDH pMOS of its output stage driven through an internal VDDL buffer (second review of the plan, case 1),
and a PHL without its keeper. A second operating-point deck, written apart
(tests/cases/benches/lcff_static_second_op.sp), gives the same state's currents.
"""
import subprocess
import sys
from pathlib import Path

import pytest

from anysupply import template
from benchtools import cell_file, figures, header, load_bench, ngspice

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "static_ratio.py"
LIMIT = 10.0  # the locked rows static_dfflc_mscc_1 and static_dfflc_phl_1: at most 10
CELLS = ("dfflc_mscc_1", "dfflc_phl_1")
OUTPUT = {"dfflc_mscc_1": "q", "dfflc_phl_1": "qn"}


sr = load_bench("static_ratio")


def report(cases, name):
    return figures(sr.report((cases / "benches" / name).read_text()))


# ---------------------------------------------------------------- the post script on written logs
def test_pass_log_gives_eight_states(cases):
    f = report(cases, "lcff_static_pass.log")
    assert len([k for k in f if k.startswith("ratio_")]) == 8
    assert f["ivddh_ratio"] == pytest.approx(1.0)
    assert f["ivddh_max_na"] == pytest.approx(0.1)


def test_just_past_and_just_under_the_limit(cases):
    assert report(cases, "lcff_static_past_limit.log")["ivddh_ratio"] == pytest.approx(10.01, rel=1e-6)
    assert report(cases, "lcff_static_past_limit.log")["ivddh_ratio"] > LIMIT
    assert report(cases, "lcff_static_under_limit.log")["ivddh_ratio"] == pytest.approx(9.99, rel=1e-6)
    assert report(cases, "lcff_static_under_limit.log")["ivddh_ratio"] < LIMIT


@pytest.mark.parametrize(
    "name, state", [("lcff_static_worst_first.log", "q0_clk1_d0"), ("lcff_static_worst_last.log", "q1_clk0_d1")]
)
def test_worst_state_in_both_orders(cases, name, state):
    text = (cases / "benches" / name).read_text()
    assert sr.worst(sr.ratios(sr.read_currents(text))) == (state, pytest.approx(50.0))
    f = figures(sr.report(text))
    assert f["ivddh_ratio"] == pytest.approx(50.0)
    assert f["ivddh_max_na"] == pytest.approx(5.0)  # nA


def test_settled_within_one_percent_passes(cases):
    assert report(cases, "lcff_static_just_settled.log")["ivddh_ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize(
    "name, message",
    [
        ("lcff_static_not_held.log", r"state q1_clk0_d0 \(ref\): held = 0"),
        ("lcff_static_not_settled.log", r"state q0_clk0_d0 \(run\).*not settled"),
        ("lcff_static_missing_settle.log", "isettle_q1_clk1_d0_run is missing"),
        ("lcff_static_missing_held.log", "held_q0_clk1_d1_ref is missing"),
        ("lcff_static_garbled_held.log", "line 5: unparsed check line"),
        ("lcff_static_nan_settle.log", "line 4: unparsed check line"),
        ("lcff_static_stray_check.log", "state q2_clk0_d0"),
        ("lcff_static_truncated.log", "ivddh_q0_clk1_d0_ref is missing"),
    ],
)
def test_bad_logs_are_errors(cases, name, message):
    with pytest.raises(sr.RatioError, match=message):
        sr.report((cases / "benches" / name).read_text())


def test_script_names_the_log_and_line(cases):
    path = cases / "benches" / "lcff_static_garbled_held.log"
    out = subprocess.run([sys.executable, str(POST), str(path)], capture_output=True, text=True, cwd=ROOT)
    assert out.returncode == 1 and out.stdout == ""
    assert f"{path}: line 5:" in out.stderr


def test_script_on_a_missing_log_names_it(tmp_path):
    path = tmp_path / "run.log"
    out = subprocess.run([sys.executable, str(POST), str(path)], capture_output=True, text=True, cwd=ROOT)
    assert out.returncode == 1 and out.stdout == "" and str(path) in out.stderr


# ---------------------------------------------------------------- the decks (ngspice)
def run_deck(cases, cell: str, netlist: str, corner: template.Corner, folder: Path) -> str:
    title, body = (ROOT / "benches" / f"static_{cell}.sp").read_text().split("\n", 1)
    return ngspice(f"{title}\n{header(corner, cell_file(cases, netlist))}{body}", folder)


CORNERS = [template.corners()["tt"], template.corners()["ss"]]


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
@pytest.mark.parametrize(
    "cell, netlist",
    [
        ("dfflc_mscc_1", "dfflc_mscc_1_standin.spice"),
        ("dfflc_phl_1", "dfflc_phl_1_standin.spice"),
    ],
)
def test_cell_passes_in_every_state(cases, tmp_path, corner, cell, netlist):
    log = run_deck(cases, cell, netlist, corner, tmp_path)
    f = figures(sr.report(log))
    assert len([k for k in f if k.startswith("ratio_")]) == 8
    assert f["ivddh_ratio"] < 2


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
@pytest.mark.parametrize(
    "cell, netlist, faulty",
    [
        ("dfflc_mscc_1", "dfflc_mscc_1_vddl_buffer.spice", "q0"),  # Q low: U1L at VDDL on XPQ's gate
        ("dfflc_phl_1", "dfflc_phl_1_vddl_buffer.spice", "q1"),  # X high: XL at VDDL on XPO's gate
    ],
)
def test_internal_vddl_buffer_is_caught(cases, tmp_path, corner, cell, netlist, faulty):
    """Raising D and CLK alone would leave the buffer's output at VDDL in the reference run too."""
    f = figures(sr.report(run_deck(cases, cell, netlist, corner, tmp_path)))
    assert f["ivddh_ratio"] > 10 * LIMIT
    for name, value in f.items():
        if name.startswith("ratio_"):
            state = name[len("ratio_"):]
            assert (value > 10 * LIMIT) == state.startswith(faulty), name


def test_cell_that_does_not_hold_is_an_error(cases, tmp_path):
    log = run_deck(cases, "dfflc_phl_1", "dfflc_phl_1_no_keeper.spice", CORNERS[0], tmp_path)
    with pytest.raises(sr.RatioError, match="not settled|held = 0"):
        sr.report(log)


# ---------------------------------------------------------------- second deck, written apart
def second_current(cases, cell, netlist, corner, vddl, state, folder) -> float:
    stored, clk, d = (int(part[-1]) for part in state.split("_"))
    out_high = bool(stored) != (cell == "dfflc_phl_1")
    vh = corner.vddh
    outer = {}
    if cell == "dfflc_mscc_1":  # Q, a port, and QB = !Q; U1 and U0 stand high between edges, so Z = !U0 is low
        nodes = {"qb": vh * (1 - stored), "u1": vh, "u0": vh, "z": 0.0}
        outer = {"pin_o": vh * stored}
    else:  # QN = !X; X holds D; XB = !X
        nodes = {"x": vh * stored, "xb": vh * (1 - stored)}
    text = (cases / "benches" / "lcff_static_second_op.sp").read_text()
    for key, value in {
        "@PROCESS@": corner.process,
        "@TEMP@": f"{corner.temp:g}",
        "@CELL@": str(cell_file(cases, netlist)),
        "@VDDH@": f"{vh}",
        "@VDDL@": f"{vddl}",
        "@CLK@": f"{vddl * clk}",
        "@D@": f"{vddl * d}",
        "@CELLNAME@": cell,
        "@NODESET@": " ".join([f"v(xcell.{n})={v}" for n, v in nodes.items()] + [f"v({n})={v}" for n, v in outer.items()]),
    }.items():
        text = text.replace(key, value)
    log = ngspice(text, folder)
    values = {}
    for line in log.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2 and parts[0].strip() in ("i(vmeas)", "v(pin_o)"):
            values[parts[0].strip()] = float(parts[1])
    # the operating point holds the state the bench names
    assert (values["v(pin_o)"] > 0.9 * vh) == out_high
    return values["i(vmeas)"]


@pytest.mark.parametrize(
    "cell, netlist, state",
    [
        ("dfflc_mscc_1", "dfflc_mscc_1_standin.spice", "q1_clk0_d1"),
        ("dfflc_mscc_1", "dfflc_mscc_1_vddl_buffer.spice", "q0_clk0_d0"),
        ("dfflc_phl_1", "dfflc_phl_1_vddl_buffer.spice", "q1_clk1_d0"),
        ("dfflc_phl_1", "cells/dfflc_phl_1/dfflc_phl_1.spice", "q0_clk0_d1"),
        ("dfflc_mscc_1", "cells/dfflc_mscc_1/dfflc_mscc_1.spice", "q1_clk0_d0"),
    ],
)
def test_second_deck_gives_the_same_state(cases, tmp_path, cell, netlist, state):
    corner = CORNERS[0]
    log = run_deck(cases, cell, netlist, corner, tmp_path / "bench")
    currents = sr.read_currents(log)[state]
    run = second_current(cases, cell, netlist, corner, corner.vddl, state, tmp_path / "run")
    ref = second_current(cases, cell, netlist, corner, corner.vddh, state, tmp_path / "ref")
    assert currents["run"] == pytest.approx(run, rel=0.01)
    assert currents["ref"] == pytest.approx(ref, rel=0.01)
    if "vddl_buffer" in netlist:  # a swapped sense would print below 1
        assert run / ref > 10 * LIMIT
