"""The cross-corner bench of the flip-flops (benches/convert_lcff.py, one run per cell).

Its parts on written inputs: the cells it knows and their ports, the deck's corner, slews, load and timing,
the 10% levels for Q and for QN (a case just past each), the worst delay in both orders, and missing or
impossible measures. Then the bench as signoff runs it, on the cells' schematics and on stand-ins in
tests/cases/benches/: the study's provisional schematics, an MSCC whose cross-coupled pMOS the write stacks
cannot overpower, a PHL whose keeper the pass gate cannot write over, and a PHL whose devices name models
of a made-up kit. Its clock-to-output delays are compared at one point per cell with a second transient
written apart (tests/cases/benches/lcff_convert_second.sp).
"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from anysupply import template
from benchtools import cell_file, crossing, figures, header, load_bench, second_waves

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "convert_lcff.py"


cb = load_bench("convert_lcff")
CROSS = template.corners()["cross"]
V = CROSS.vddh
MSCC, PHL = cb.lcff("dfflc_mscc_1"), cb.lcff("dfflc_phl_1")


# ---------------------------------------------------------------- cells, ports, deck
def test_known_cells_and_an_unknown_one():
    assert (MSCC.output, MSCC.inverted) == ("Q", False)
    assert (PHL.output, PHL.inverted) == ("QN", True)
    with pytest.raises(cb.BenchError, match="no bench for cell 'nokit_dff'"):
        cb.lcff("nokit_dff")


def test_ports_by_name_in_the_netlists_order():
    assert cb.instance(MSCC, ["CLK", "D", "Q", "VDDH", "VDDL", "VSS"]) == "XDUT clk d out vh vl 0 dfflc_mscc_1"
    assert cb.instance(PHL, ["VSS", "QN", "D", "VDDL", "CLK", "VDDH"]) == "XDUT 0 out d vl clk vh dfflc_phl_1"
    with pytest.raises(cb.BenchError, match="has ports"):
        cb.instance(PHL, ["CLK", "D", "Q", "VDDH", "VDDL", "VSS"])


def test_missing_cell_in_the_netlist_is_an_error(cases):
    with pytest.raises(cb.HeaderError, match="no .subckt dfflc_phl_1"):
        cb.subckt_ports((cases / "benches" / "dfflc_mscc_1_standin.spice").read_text(), "dfflc_phl_1")


def test_deck_carries_the_cross_corner_slew_and_load(cases):
    header = cb.cross_header((cases / "benches" / "convert_header.spice").read_text(), CROSS.process)
    deck = cb.deck(PHL, header, "cell.spice", ["CLK", "D", "QN", "VDDH", "VDDL", "VSS"], 125.0, 1500.0, V, CROSS.vddl)
    assert ".lib cornerMOSlv.lib mos_sf" in deck and "mos_tt" not in deck
    assert f"VH vh 0 {V}\n" in deck and f"VL vl 0 {CROSS.vddl}\n" in deck and ".temp 125\n" in deck
    assert "CL out 0 17.0f\n" in deck
    # 1.5 ns from 20% to 80% is a 2.5 ns ramp from rail to rail, starting at 4 ns
    assert f"pwl(0 0 4.0000n 0 6.5000n {CROSS.vddl} " in deck
    # capturing 1 moves QN down, capturing 0 moves it up
    assert "td=16.0n fall=1" in deck and "td=28.0n rise=1" in deck
    deck = cb.deck(MSCC, header, "cell.spice", ["CLK", "D", "Q", "VDDH", "VDDL", "VSS"], -40.0, 100.0, V, CROSS.vddl)
    assert "td=16.0n rise=1" in deck and "td=28.0n fall=1" in deck and ".temp -40\n" in deck


def test_data_timing_holds_and_a_late_data_edge_is_an_error(monkeypatch):
    cb.check_timing()
    monkeypatch.setattr(cb, "D_LEAD_NS", 5.0)  # D would change while the slow CLK still falls
    with pytest.raises(cb.BenchError, match="before CLK's fall ends"):
        cb.check_timing()


# ---------------------------------------------------------------- figures from measures
def measures(out_d1, out_d0, tcq1=300e-12, tcq0=400e-12):
    out = {"out_d1": out_d1, "out_d0": out_d0}
    if tcq1 is not None:
        out["tcq1"] = tcq1
    if tcq0 is not None:
        out["tcq0"] = tcq0
    return out


def run(cell, **per_run):
    return dict(cb.figures(cell, per_run, V))


@pytest.mark.parametrize("out_d1, ok", [(0.9 * V + 1e-4, 1), (0.9 * V - 1e-4, 0)], ids=["just_inside", "just_past"])
def test_q_high_after_capturing_one(out_d1, ok):
    f = dict(cb.figures(MSCC, {(125.0, 100.0): measures(out_d1, 0.0)}, V))
    assert f["t125_s100_capture1_ok"] == ok and f["captures"] == ok
    assert ("tcq_max_ps" in f) == bool(ok)


@pytest.mark.parametrize("out_d0, ok", [(0.1 * V - 1e-4, 1), (0.1 * V + 1e-4, 0)], ids=["just_inside", "just_past"])
def test_q_low_after_capturing_zero(out_d0, ok):
    f = dict(cb.figures(MSCC, {(-40.0, 1500.0): measures(V, out_d0)}, V))
    assert f["tm40_s1500_capture0_ok"] == ok and f["captures"] == ok


@pytest.mark.parametrize("out_d1, ok", [(0.1 * V - 1e-4, 1), (0.1 * V + 1e-4, 0)], ids=["just_inside", "just_past"])
def test_qn_low_after_capturing_one(out_d1, ok):
    f = dict(cb.figures(PHL, {(125.0, 1500.0): measures(out_d1, V)}, V))
    assert f["t125_s1500_capture1_ok"] == ok and f["captures"] == ok


@pytest.mark.parametrize("out_d0, ok", [(0.9 * V + 1e-4, 1), (0.9 * V - 1e-4, 0)], ids=["just_inside", "just_past"])
def test_qn_high_after_capturing_zero(out_d0, ok):
    f = dict(cb.figures(PHL, {(-40.0, 100.0): measures(0.0, out_d0)}, V))
    assert f["tm40_s100_capture0_ok"] == ok and f["captures"] == ok


def test_q_levels_read_as_qn_fail():
    """A swapped sense: Q's levels judged as QN's capture nothing."""
    f = dict(cb.figures(PHL, {(125.0, 100.0): measures(V, 0.0)}, V))
    assert f["t125_s100_capture1_ok"] == 0 and f["t125_s100_capture0_ok"] == 0 and f["captures"] == 0


@pytest.mark.parametrize("tcq1, tcq0", [(500e-12, 700e-12), (700e-12, 500e-12)])
def test_worst_delay_in_both_orders(tcq1, tcq0):
    per_run = {(125.0, 100.0): measures(V, 0.0, tcq1, tcq0), (-40.0, 1500.0): measures(V, 0.0, 200e-12, 300e-12)}
    f = dict(cb.figures(MSCC, per_run, V))
    assert f["tcq_max_ps"] == pytest.approx(700.0)
    assert f["t125_s100_tcq1_ps"] == pytest.approx(tcq1 * 1e12)


def test_one_run_failing_fails_the_row():
    per_run = {(-40.0, 100.0): measures(V, 0.0), (125.0, 1500.0): measures(0.0, 0.0, tcq1=None)}
    f = dict(cb.figures(MSCC, per_run, V))
    assert f["tm40_s100_capture1_ok"] == 1 and f["t125_s1500_capture1_ok"] == 0 and f["captures"] == 0
    assert "t125_s1500_tcq1_ps" not in f and "tcq_max_ps" not in f


def test_output_at_its_rail_without_a_crossing_does_not_capture():
    """Q stuck high: at its rail after capturing 1, but it never crossed 50%."""
    f = dict(cb.figures(MSCC, {(125.0, 100.0): measures(V, V, tcq1=None, tcq0=None)}, V))
    assert f["t125_s100_capture1_ok"] == 0 and f["captures"] == 0


@pytest.mark.parametrize("delay", [0.0, -1e-12])
def test_zero_or_negative_delay_is_an_error(delay):
    with pytest.raises(cb.BenchError, match="not a delay"):
        cb.figures(MSCC, {(125.0, 100.0): measures(V, 0.0, tcq0=delay)}, V)


def test_missing_level_or_no_run_is_an_error():
    with pytest.raises(cb.BenchError, match="out_d0 was not measured"):
        cb.figures(MSCC, {(125.0, 100.0): {"out_d1": V}}, V)
    with pytest.raises(cb.BenchError, match="no run"):
        cb.figures(MSCC, {}, V)


# ---------------------------------------------------------------- the bench on netlists (ngspice)
def run_bench(cases, tmp_path, cell, netlist, header="convert_header.spice", args=None):
    env = dict(os.environ)
    env.update(
        SIGNOFF_DIR=str(tmp_path),
        SIGNOFF_HEADER=str(cases / "benches" / header),
        SIGNOFF_NETLIST=str(cell_file(cases, netlist)),
    )
    argv = [sys.executable, str(SCRIPT), *(args if args is not None else [cell])]
    return subprocess.run(argv, capture_output=True, text=True, cwd=ROOT, env=env)


TAGS = [f"{cb.temp_tag(t)}_s{s:g}" for t in CROSS.temps for s in cb.CLK_SLEWS_PS]


@pytest.mark.parametrize(
    "cell, netlist",
    [
        ("dfflc_mscc_1", "dfflc_mscc_1_standin.spice"),
        ("dfflc_phl_1", "dfflc_phl_1_standin.spice"),
    ],
)
def test_cell_captures_at_both_temperatures_and_slews(cases, tmp_path, cell, netlist):
    out = run_bench(cases, tmp_path, cell, netlist)
    assert out.returncode == 0, out.stderr
    f = figures(out.stdout)
    assert f["captures"] == 1
    for tag in TAGS:
        assert f[f"{tag}_capture1_ok"] == 1 and f[f"{tag}_capture0_ok"] == 1
        assert 0 < f[f"{tag}_tcq1_ps"] < 5000 and 0 < f[f"{tag}_tcq0_ps"] < 5000
    assert f["tcq_max_ps"] == pytest.approx(max(v for k, v in f.items() if k.endswith(("_tcq1_ps", "_tcq0_ps"))))


@pytest.mark.parametrize(
    "cell, netlist", [("dfflc_mscc_1", "dfflc_mscc_1_strong_pmos.spice"), ("dfflc_phl_1", "dfflc_phl_1_strong_keeper.spice")]
)
def test_cell_that_cannot_be_written_prints_zero(cases, tmp_path, cell, netlist):
    out = run_bench(cases, tmp_path, cell, netlist)
    assert out.returncode == 0, out.stderr
    f = figures(out.stdout)
    assert f["captures"] == 0 and "tcq_max_ps" not in f


def test_failed_simulation_exits_non_zero(cases, tmp_path):
    out = run_bench(cases, tmp_path, "dfflc_phl_1", "dfflc_phl_1_nokit.spice")
    assert out.returncode != 0
    assert "captures" not in out.stdout and "convert_dfflc_phl_1:" in out.stderr


def test_bad_header_or_wrong_cell_exits_non_zero(cases, tmp_path):
    out = run_bench(cases, tmp_path / "a", "dfflc_phl_1", "dfflc_phl_1_standin.spice", header="convert_header_no_mos.spice")
    assert out.returncode != 0 and "captures" not in out.stdout
    out = run_bench(cases, tmp_path / "b", "dfflc_mscc_1", "dfflc_phl_1_standin.spice")
    assert out.returncode != 0 and "no .subckt dfflc_mscc_1" in out.stderr


@pytest.mark.parametrize("args", [[], ["nokit_dff"], ["dfflc_mscc_1", "extra"]])
def test_bad_arguments_exit_non_zero(cases, tmp_path, args):
    out = run_bench(cases, tmp_path, None, "dfflc_phl_1_standin.spice", args=args)
    assert out.returncode != 0 and out.stdout == ""


def test_missing_environment_exits_non_zero():
    # PDK_ROOT stays: the template reads the kit's rules when it is imported, before the bench reads SIGNOFF_DIR.
    env = {"PATH": os.environ.get("PATH", os.defpath), "PDK_ROOT": os.environ["PDK_ROOT"]}
    out = subprocess.run([sys.executable, str(SCRIPT), "dfflc_phl_1"], capture_output=True, text=True, cwd=ROOT, env=env)
    assert out.returncode != 0 and "SIGNOFF_DIR" in out.stderr


# ---------------------------------------------------------------- second transient, written apart
@pytest.mark.parametrize(
    "cell, netlist, temp, slew",
    [
        ("dfflc_mscc_1", "cells/dfflc_mscc_1/dfflc_mscc_1.spice", 125.0, 100.0),
        ("dfflc_phl_1", "cells/dfflc_phl_1/dfflc_phl_1.spice", -40.0, 1500.0),
    ],
)
def test_second_transient_gives_the_same_delays(cases, tmp_path, cell, netlist, temp, slew):
    out = run_bench(cases, tmp_path / "bench", cell, netlist)
    assert out.returncode == 0, out.stderr
    f = figures(out.stdout)
    tag = f"{cb.temp_tag(temp)}_s{slew:g}"
    ramp = slew * cb.RAMP_PER_SLEW * 1e-3
    d_ramp = cb.D_SLEW_PS * cb.RAMP_PER_SLEW * 1e-3
    d_start = cb.edge_ns(1) - cb.D_LEAD_NS
    fields = {
        "@TEMP@": f"{temp:g}",
        "@CELL@": str(cell_file(cases, netlist)),
        "@CELLNAME@": cell,
        "@VDDH@": f"{V}",
        "@VDDL@": f"{CROSS.vddl}",
        "@CLKDELAY@": f"{cb.FIRST_EDGE_NS}",
        "@CLKRAMP@": f"{ramp:.4f}",
        "@CLKWIDTH@": f"{cb.PERIOD_NS / 2 - ramp:.4f}",
        "@PERIOD@": f"{cb.PERIOD_NS}",
        "@DDELAY@": f"{d_start}",
        "@DRAMP@": f"{d_ramp:.4f}",
        "@DWIDTH@": f"{cb.PERIOD_NS - d_ramp:.4f}",
        "@LOAD@": f"{cb.LOAD_FF}",
        "@STOP@": f"{cb.stop_ns()}",
        "@OUT@": "waves.txt",
    }
    waves = second_waves(cases, "lcff_convert_second.sp", fields, tmp_path / "second")
    t, vc, vo = ([row[k] for row in waves] for k in (0, 1, 3))
    inverted = cb.lcff(cell).inverted
    for name, edge, output_rises in (("tcq1", 1, not inverted), ("tcq0", 2, inverted)):
        start = cb.edge_ns(edge) * 1e-9
        t_clk = crossing(t, vc, CROSS.vddl / 2, True, start)
        t_out = crossing(t, vo, V / 2, output_rises, start)
        second_ps = (t_out - t_clk) * 1e12
        assert f[f"{tag}_{name}_ps"] == pytest.approx(second_ps, rel=0.02), name
