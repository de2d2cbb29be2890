"""The flip-flops' bench at the ss crossing (benches/convert_ss_lcff.py, one run per cell and sample).

Its parts on written inputs: the corner, the header rewrite that keeps a mismatch section and its seed, the
stated CLK high time and its timing, the deck's loads, slews and reads, the 10% levels for Q and for QN at
both reads of each edge (a case just past each), the worst delay in both orders, the seed, and missing or
impossible measures. Then the bench as signoff runs it, on stand-ins in tests/cases/benches/: an MSCC that
captures, one whose keepers the VDDL-gated discharge cannot overpower, and a PHL whose description states no
CLK high time; and with a mismatch header, where one seed gives one draw and two seeds give two. Its
clock-to-output delays are compared at one point with a second transient written apart
(tests/cases/benches/lcff_convert_ss_second.sp).
"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from anysupply import template
from benchtools import cell_file, crossing, figures, load_bench, second_waves

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "convert_ss_lcff.py"

sb = load_bench("convert_ss_lcff")
SS = template.corners()["ss_cross"]
V = SS.vddh
MSCC = sb.lcff("dfflc_mscc_1")[0]
PHL = sb._cross.lcff("dfflc_phl_1")
HIGH = 6.0


# ---------------------------------------------------------------- corner, header, timing, deck
def test_the_ss_crossing_is_process_ss_cold_with_the_supplies_crossed():
    assert (SS.process, SS.temps, SS.liberty) == ("ss", (-40.0,), False)
    assert SS.vddh == pytest.approx(1.1 * template.VDDH) and SS.vddl == pytest.approx(round(0.9 * template.VDDL_NOM, 3))


def test_header_keeps_the_mismatch_sections_and_the_seed(cases):
    text = (cases / "benches" / "convert_header_mismatch.spice").read_text().replace("@SEED@", "7")
    lines = sb.corner_header(text, SS.process).splitlines()
    assert ".lib cornerMOSlv.lib mos_ss_mismatch" in lines and ".lib cornerMOShv.lib mos_ss_mismatch" in lines
    assert ".lib cornerRES.lib res_typ_mismatch" in lines and ".option seed=7" in lines
    assert not any(line.startswith((".temp", ".param")) for line in lines)


def test_header_of_nominal_devices_stays_nominal(cases):
    text = sb.corner_header((cases / "benches" / "convert_header.spice").read_text(), SS.process)
    assert ".lib cornerMOSlv.lib mos_ss" in text.splitlines() and "mismatch" not in text and "mos_tt" not in text


def test_the_cross_corner_header_still_drops_a_mismatch_suffix(cases):
    text = (cases / "benches" / "convert_header_mismatch.spice").read_text().replace("@SEED@", "7")
    assert ".lib cornerMOSlv.lib mos_sf" in sb._cclc.cross_header(text, "sf").splitlines()


def test_a_header_with_no_mos_section_is_an_error(cases):
    with pytest.raises(sb.HeaderError, match="0 cornerMOSlv.lib lines"):
        sb.corner_header((cases / "benches" / "convert_header_no_mos.spice").read_text(), SS.process)


def test_the_stated_high_time_and_an_unstated_one():
    assert sb.lcff("dfflc_mscc_1")[1] == pytest.approx(HIGH)
    with pytest.raises(sb.BenchError, match="dfflc_phl_1 states no CLK high time"):
        sb.lcff("dfflc_phl_1")
    with pytest.raises(sb.BenchError, match="no bench for cell 'nokit_dff'"):
        sb.lcff("nokit_dff")


def test_timing_holds_and_a_short_low_phase_is_an_error(monkeypatch):
    sb.check_timing(HIGH)
    with pytest.raises(sb.BenchError, match="no time"):
        sb.check_timing(0.0)
    monkeypatch.setattr(sb, "LOW_NS", 5.0)  # D would change as the slow CLK ends its fall: 5 ns is not more than 2.5 + 2.5
    with pytest.raises(sb.BenchError, match="before CLK's fall ends"):
        sb.check_timing(HIGH)


def test_reads_fall_at_the_end_of_the_high_time_and_before_the_next_edge():
    reads = sb.read_times(1500.0, HIGH)
    # 1.5 ns from 20% to 80% is a 2.5 ns ramp; the first edge's falling ramp starts at 4 + 6 ns, passes 50% 1.25 ns later
    assert reads["keep_end"] == pytest.approx(11.25) and reads["keep_next"] == pytest.approx(15.9)
    assert reads["d1_end"] == pytest.approx(23.25) and reads["d0_next"] == pytest.approx(39.9)
    assert sb.stop_ns(HIGH) == pytest.approx(40.0)


def test_deck_carries_the_ss_crossing_load_slew_start_and_reads(cases):
    header = sb.corner_header((cases / "benches" / "convert_header.spice").read_text(), SS.process)
    ports = ["CLK", "D", "Q", "VDDH", "VDDL", "VSS"]
    deck = sb.deck(MSCC, header, "cell.spice", ports, 150.0, 1500.0, HIGH, SS)
    assert ".lib cornerMOSlv.lib mos_ss\n" in deck and ".temp -40\n" in deck
    assert f"VH vh 0 {V}\n" in deck and f"VL vl 0 {SS.vddl}\n" in deck and "CL out 0 150.0f\n" in deck
    assert f"pwl(0 0 4.0000n 0 6.5000n {SS.vddl} 10.0000n {SS.vddl} 12.5000n 0 16.0000n 0 " in deck
    assert ".ic v(out)=0.0\n" in deck  # D = 0 leaves Q low
    assert "td=16.0000n rise=1" in deck and "td=28.0000n fall=1" in deck
    assert ".meas tran d1_end find v(out) at=23.2500n" in deck
    qn = sb.deck(PHL, header, "cell.spice", ["CLK", "D", "QN", "VDDH", "VDDL", "VSS"], 17.0, 100.0, HIGH, SS)
    assert f".ic v(out)={V}\n" in qn and "td=16.0000n fall=1" in qn and "CL out 0 17.0f\n" in qn


# ---------------------------------------------------------------- figures from measures
def measures(keep=0.0, d1=V, d0=0.0, tcq1=900e-12, tcq0=800e-12, **reads):
    out = {"keep_end": keep, "keep_next": keep, "d1_end": d1, "d1_next": d1, "d0_end": d0, "d0_next": d0}
    out.update(reads)
    if tcq1 is not None:
        out["tcq1"] = tcq1
    if tcq0 is not None:
        out["tcq0"] = tcq0
    return out


def run(cell, per_run):
    return dict(sb.figures(cell, per_run, V))


INSIDE_HIGH, PAST_HIGH = 0.9 * V + 1e-4, 0.9 * V - 1e-4
INSIDE_LOW, PAST_LOW = 0.1 * V - 1e-4, 0.1 * V + 1e-4


@pytest.mark.parametrize("read, value, check, ok", [
    ("d1_end", INSIDE_HIGH, "capture1", 1), ("d1_end", PAST_HIGH, "capture1", 0),
    ("d1_next", INSIDE_HIGH, "capture1", 1), ("d1_next", PAST_HIGH, "capture1", 0),
    ("d0_end", INSIDE_LOW, "capture0", 1), ("d0_end", PAST_LOW, "capture0", 0),
    ("d0_next", INSIDE_LOW, "capture0", 1), ("d0_next", PAST_LOW, "capture0", 0),
    ("keep_end", INSIDE_LOW, "keep", 1), ("keep_end", PAST_LOW, "keep", 0),
    ("keep_next", INSIDE_LOW, "keep", 1), ("keep_next", PAST_LOW, "keep", 0),
])
def test_q_levels_at_each_read_just_inside_and_just_past(read, value, check, ok):
    f = run(MSCC, {(150.0, 1500.0): measures(**{read: value})})
    assert f[f"l150_s1500_{check}_ok"] == ok and f["captures"] == ok
    assert ("tcq_max_ps" in f) == bool(ok)


@pytest.mark.parametrize("read, value, check, ok", [
    ("d1_end", INSIDE_LOW, "capture1", 1), ("d1_end", PAST_LOW, "capture1", 0),
    ("d0_next", INSIDE_HIGH, "capture0", 1), ("d0_next", PAST_HIGH, "capture0", 0),
    ("keep_end", INSIDE_HIGH, "keep", 1), ("keep_end", PAST_HIGH, "keep", 0),
])
def test_qn_levels_just_inside_and_just_past(read, value, check, ok):
    f = run(PHL, {(17.0, 100.0): measures(keep=V, d1=0.0, d0=V, **{read: value})})
    assert f[f"l17_s100_{check}_ok"] == ok and f["captures"] == ok


def test_q_levels_read_as_qn_fail():
    """A swapped sense: Q's levels judged as QN's keep and capture nothing."""
    f = run(PHL, {(17.0, 100.0): measures()})
    assert (f["l17_s100_keep_ok"], f["l17_s100_capture1_ok"], f["l17_s100_capture0_ok"], f["captures"]) == (0, 0, 0, 0)


def test_output_at_its_rail_without_a_crossing_does_not_capture():
    f = run(MSCC, {(17.0, 100.0): measures(tcq1=None)})
    assert f["l17_s100_capture1_ok"] == 0 and f["captures"] == 0 and "l17_s100_tcq1_ps" not in f


def test_a_capture_finished_only_after_the_clock_fell_fails():
    """Q reaches its rail before the next edge but not within the stated high time."""
    f = run(MSCC, {(150.0, 1500.0): measures(d1_end=0.6 * V)})
    assert f["l150_s1500_capture1_ok"] == 0 and f["captures"] == 0


@pytest.mark.parametrize("tcq1, tcq0", [(2500e-12, 3100e-12), (3100e-12, 2500e-12)])
def test_worst_delay_in_both_orders(tcq1, tcq0):
    per_run = {(150.0, 1500.0): measures(tcq1=tcq1, tcq0=tcq0), (17.0, 100.0): measures(tcq1=900e-12, tcq0=1000e-12)}
    f = run(MSCC, per_run)
    assert f["tcq_max_ps"] == pytest.approx(3100.0)
    assert f["l150_s1500_tcq1_ps"] == pytest.approx(tcq1 * 1e12)


def test_one_run_failing_fails_the_row():
    f = run(MSCC, {(17.0, 100.0): measures(), (150.0, 1500.0): measures(d1=0.0, tcq1=None)})
    assert f["l17_s100_capture1_ok"] == 1 and f["l150_s1500_capture1_ok"] == 0 and f["captures"] == 0


@pytest.mark.parametrize("delay", [0.0, -1e-12])
def test_zero_or_negative_delay_is_an_error(delay):
    with pytest.raises(sb.BenchError, match="not a delay"):
        sb.figures(MSCC, {(17.0, 100.0): measures(tcq0=delay)}, V)


def test_missing_read_or_no_run_is_an_error():
    values = measures()
    del values["keep_next"]
    with pytest.raises(sb.BenchError, match="keep_next was not measured"):
        sb.figures(MSCC, {(17.0, 100.0): values}, V)
    with pytest.raises(sb.BenchError, match="no run"):
        sb.figures(MSCC, {}, V)


@pytest.mark.parametrize("text, seed", [("", 0), ("  ", 0), ("17", 17)])
def test_seed_of_nominal_and_of_a_sample(text, seed):
    assert sb.seed_of(text) == seed


@pytest.mark.parametrize("text", ["x", "1.5", "0", "-3"])
def test_a_garbled_seed_is_an_error(text):
    with pytest.raises(sb.BenchError, match="SIGNOFF_SEED"):
        sb.seed_of(text)


# ---------------------------------------------------------------- the bench on netlists (ngspice)
def run_bench(cases, tmp_path, cell, netlist, header=None, seed=None, args=None):
    env = dict(os.environ)
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(cell_file(cases, netlist)))
    if header is None:
        env["SIGNOFF_HEADER"] = str(cases / "benches" / "convert_header.spice")
    else:
        tmp_path.mkdir(parents=True, exist_ok=True)
        path = tmp_path / "header.spice"
        path.write_text(header)
        env["SIGNOFF_HEADER"] = str(path)
    if seed is not None:
        env["SIGNOFF_SEED"] = str(seed)
    argv = [sys.executable, str(SCRIPT), *(args if args is not None else [cell])]
    return subprocess.run(argv, capture_output=True, text=True, cwd=ROOT, env=env)


TAGS = [sb.tag(load, slew) for load in sb.LOADS_FF for slew in sb.CLK_SLEWS_PS]


def test_stand_in_captures_at_both_loads_and_slews(cases, tmp_path):
    out = run_bench(cases, tmp_path, "dfflc_mscc_1", "dfflc_mscc_1_standin.spice")
    assert out.returncode == 0, out.stderr
    f = figures(out.stdout)
    assert f["captures"] == 1 and f["seed"] == 0 and f["clk_high_ns"] == pytest.approx(HIGH)
    for name in TAGS:
        assert f[f"{name}_keep_ok"] == 1 and f[f"{name}_capture1_ok"] == 1 and f[f"{name}_capture0_ok"] == 1
        assert 0 < f[f"{name}_tcq1_ps"] < HIGH * 1000 and 0 < f[f"{name}_tcq0_ps"] < HIGH * 1000
    assert f["tcq_max_ps"] == pytest.approx(max(v for k, v in f.items() if k.endswith(("_tcq1_ps", "_tcq0_ps"))))


def test_keepers_that_the_discharge_cannot_overpower_print_zero(cases, tmp_path):
    out = run_bench(cases, tmp_path, "dfflc_mscc_1", "dfflc_mscc_1_strong_pmos.spice")
    assert out.returncode == 0, out.stderr
    f = figures(out.stdout)
    assert f["captures"] == 0 and "tcq_max_ps" not in f


def test_one_seed_gives_one_draw_and_two_seeds_two(cases, tmp_path):
    """The header's mismatch sections reach the devices: the same seed twice gives the same figures, another
    seed other figures."""
    text = (cases / "benches" / "convert_header_mismatch.spice").read_text()
    runs = {}
    for name, seed in (("a", 3), ("b", 3), ("c", 4)):
        out = run_bench(cases, tmp_path / name, "dfflc_mscc_1", "dfflc_mscc_1_standin.spice",
                        header=text.replace("@SEED@", str(seed)), seed=seed)
        assert out.returncode == 0, out.stderr
        runs[name] = figures(out.stdout)
    assert runs["a"] == runs["b"] and runs["a"]["seed"] == 3
    delays = [k for k in runs["a"] if k.endswith("_ps")]
    assert any(runs["a"][k] != runs["c"][k] for k in delays)


def test_failed_simulation_exits_non_zero(cases, tmp_path):
    out = run_bench(cases, tmp_path, "dfflc_mscc_1", "dfflc_phl_1_nokit.spice")
    assert out.returncode != 0 and "captures" not in out.stdout


def test_wrong_cell_in_the_netlist_exits_non_zero(cases, tmp_path):
    out = run_bench(cases, tmp_path, "dfflc_mscc_1", "dfflc_phl_1_standin.spice")
    assert out.returncode != 0 and "no .subckt dfflc_mscc_1" in out.stderr


@pytest.mark.parametrize("args", [[], ["nokit_dff"], ["dfflc_phl_1"], ["dfflc_mscc_1", "extra"]])
def test_bad_arguments_exit_non_zero(cases, tmp_path, args):
    out = run_bench(cases, tmp_path, None, "dfflc_mscc_1_standin.spice", args=args)
    assert out.returncode != 0 and out.stdout == ""


def test_garbled_seed_exits_non_zero(cases, tmp_path):
    out = run_bench(cases, tmp_path, "dfflc_mscc_1", "dfflc_mscc_1_standin.spice", seed="x")
    assert out.returncode != 0 and "SIGNOFF_SEED" in out.stderr and "captures" not in out.stdout


def test_missing_environment_exits_non_zero():
    env = {"PATH": os.environ.get("PATH", os.defpath), "PDK_ROOT": os.environ["PDK_ROOT"]}
    out = subprocess.run([sys.executable, str(SCRIPT), "dfflc_mscc_1"], capture_output=True, text=True, cwd=ROOT, env=env)
    assert out.returncode != 0 and "SIGNOFF_DIR" in out.stderr


# ---------------------------------------------------------------- second transient, written apart
def test_second_transient_gives_the_same_delays(cases, tmp_path):
    netlist, load, slew = "dfflc_mscc_1_standin.spice", 150.0, 1500.0
    out = run_bench(cases, tmp_path / "bench", "dfflc_mscc_1", netlist)
    assert out.returncode == 0, out.stderr
    f = figures(out.stdout)
    ramp, d_ramp = sb.ramp_ns(slew), sb.ramp_ns(sb.D_SLEW_PS)
    period = sb.period_ns(HIGH)
    fields = {
        "@TEMP@": f"{SS.temp:g}",
        "@CELL@": str(cell_file(cases, netlist)),
        "@CELLNAME@": "dfflc_mscc_1",
        "@VDDH@": f"{V}",
        "@VDDL@": f"{SS.vddl}",
        "@CLKDELAY@": f"{sb.FIRST_EDGE_NS}",
        "@CLKRAMP@": f"{ramp:.4f}",
        "@CLKWIDTH@": f"{HIGH - ramp:.4f}",
        "@PERIOD@": f"{period}",
        "@DDELAY@": f"{sb.FIRST_EDGE_NS + period - sb.D_LEAD_NS}",
        "@DRAMP@": f"{d_ramp:.4f}",
        "@DWIDTH@": f"{period - d_ramp:.4f}",
        "@LOAD@": f"{load}",
        "@START@": "0",
        "@STOP@": f"{sb.stop_ns(HIGH)}",
        "@OUT@": "waves.txt",
    }
    waves = second_waves(cases, "lcff_convert_ss_second.sp", fields, tmp_path / "second")
    t, vc, vo = ([row[k] for row in waves] for k in (0, 1, 3))
    for name, edge, rises in (("tcq1", 1, True), ("tcq0", 2, False)):
        start = sb.edge_ns(edge, HIGH) * 1e-9
        second_ps = (crossing(t, vo, V / 2, rises, start) - crossing(t, vc, SS.vddl / 2, True, start)) * 1e12
        assert f[f"{sb.tag(load, slew)}_{name}_ps"] == pytest.approx(second_ps, rel=0.02), name
