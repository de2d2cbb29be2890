"""cclc_1's bench at the ss crossing (benches/convert_ss_cclc_1.py, one run per sample).

Its parts on written inputs: the stated settling time, the header rewrite that keeps a mismatch section and
its seed, the deck's loads, slews and reads, the 10% levels at both reads of each edge (a case just past
each), the worst delay in both orders, and missing or impossible measures. Then the bench as signoff runs it,
on stand-ins of cclc_1 in tests/cases/benches/: one that converts, one whose cross-coupled pMOS the VDDL-driven
pull-downs cannot overpower, one whose devices name a model of a made-up kit; and with a mismatch header,
where one seed gives one draw and two seeds give two. Its delays are compared at one point with a second
transient written apart (tests/cases/benches/convert_ss_second.sp).
"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from anysupply import template
from benchtools import cell_file, crossing, figures, load_bench, second_waves

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "convert_ss_cclc_1.py"

sb = load_bench("convert_ss_cclc_1")
SS = template.corners()["ss_cross"]
V = SS.vddh
SETTLE = 8.0


# ---------------------------------------------------------------- settling time, timing, deck
def test_the_stated_settling_time_and_a_cell_with_none():
    assert sb.settle_ns() == pytest.approx(SETTLE)
    with pytest.raises(sb.BenchError, match="inv_2 states no settling time"):
        sb.settle_ns("inv_2")
    with pytest.raises(sb.BenchError, match="nokit_cell"):
        sb.settle_ns("nokit_cell")


def test_reads_fall_at_the_settling_time_and_before_each_phase_ends():
    k = sb.times(1500.0, SETTLE)
    # 1.5 ns from 20% to 80% is a 2.5 ns ramp from 1 ns; each phase is 8 + 4 ns, 50% to 50%
    assert (k["rise_50"], k["fall"], k["stop"]) == pytest.approx((2.25, 13.0, 25.0))
    assert k["x_high_settle"] == pytest.approx(10.25) and k["x_high_end"] == pytest.approx(12.9)
    assert k["x_low_settle"] == pytest.approx(22.25) and k["x_low_end"] == pytest.approx(24.9)


def test_a_settling_time_that_is_no_time_is_an_error(cases, monkeypatch):
    header = sb.corner_header((cases / "benches" / "convert_header.spice").read_text(), SS.process)
    with pytest.raises(sb.BenchError, match="no time"):
        sb.deck(header, "cell.spice", ["A", "X", "VDDH", "VDDL", "VSS"], 10.0, 100.0, 0.0, SS)
    monkeypatch.setattr(sb, "PHASE_EXTRA_NS", 1.0)  # the 1.5 ns slew's read would fall after its phase
    with pytest.raises(sb.BenchError, match="no second read"):
        sb.times(1500.0, SETTLE)


def test_deck_carries_the_ss_crossing_load_slew_and_reads(cases):
    text = (cases / "benches" / "convert_header_mismatch.spice").read_text().replace("@SEED@", "5")
    header = sb.corner_header(text, SS.process)
    deck = sb.deck(header, "cell.spice", ["A", "X", "VDDH", "VDDL", "VSS"], 150.0, 100.0, SETTLE, SS)
    assert ".lib cornerMOSlv.lib mos_ss_mismatch\n" in deck and ".option seed=5\n" in deck and ".temp -40\n" in deck
    assert f"VH vh 0 {V}\n" in deck and f"VL vl 0 {SS.vddl}\n" in deck and "CL x 0 150.0f\n" in deck
    assert "XDUT a x vh vl 0 cclc_1\n" in deck
    assert ".meas tran x_high_settle find v(x) at=9.0833n" in deck and ".meas tran x_low_end find v(x) at=24.9000n" in deck


# ---------------------------------------------------------------- figures from measures
def measures(high=V, low=0.0, tplh=900e-12, tphl=1200e-12, **reads):
    out = {"x_high_settle": high, "x_high_end": high, "x_low_settle": low, "x_low_end": low}
    out.update(reads)
    if tplh is not None:
        out["tplh"] = tplh
    if tphl is not None:
        out["tphl"] = tphl
    return out


@pytest.mark.parametrize("read, value, check, ok", [
    ("x_high_settle", 0.9 * V + 1e-4, "rise", 1), ("x_high_settle", 0.9 * V - 1e-4, "rise", 0),
    ("x_high_end", 0.9 * V + 1e-4, "rise", 1), ("x_high_end", 0.9 * V - 1e-4, "rise", 0),
    ("x_low_settle", 0.1 * V - 1e-4, "fall", 1), ("x_low_settle", 0.1 * V + 1e-4, "fall", 0),
    ("x_low_end", 0.1 * V - 1e-4, "fall", 1), ("x_low_end", 0.1 * V + 1e-4, "fall", 0),
])
def test_levels_at_each_read_just_inside_and_just_past(read, value, check, ok):
    f = dict(sb.figures({(150.0, 1500.0): measures(**{read: value})}, V))
    assert f[f"l150_s1500_{check}_ok"] == ok and f["converts"] == ok
    assert ("tpd_max_ps" in f) == bool(ok)


def test_a_stall_between_the_rails_does_not_convert():
    """X held at 0.78 V after A falls: crossed 50% of VDDH, but never within 10% of VSS."""
    f = dict(sb.figures({(10.0, 100.0): measures(low=0.78)}, V))
    assert f["l10_s100_fall_ok"] == 0 and f["converts"] == 0


@pytest.mark.parametrize("tplh, tphl", [(700e-12, 4000e-12), (4000e-12, 700e-12)])
def test_worst_delay_in_both_orders(tplh, tphl):
    per_run = {(150.0, 1500.0): measures(tplh=tplh, tphl=tphl), (10.0, 100.0): measures(tplh=300e-12, tphl=500e-12)}
    f = dict(sb.figures(per_run, V))
    assert f["tpd_max_ps"] == pytest.approx(4000.0) and f["l150_s1500_tplh_ps"] == pytest.approx(tplh * 1e12)


def test_an_edge_without_a_crossing_does_not_convert():
    f = dict(sb.figures({(10.0, 100.0): measures(tplh=None)}, V))
    assert f["l10_s100_rise_ok"] == 0 and f["converts"] == 0 and "l10_s100_tplh_ps" not in f


@pytest.mark.parametrize("delay", [0.0, -1e-12])
def test_zero_or_negative_delay_is_an_error(delay):
    with pytest.raises(sb.BenchError, match="not a delay"):
        sb.figures({(10.0, 100.0): measures(tphl=delay)}, V)


def test_missing_read_or_no_run_is_an_error():
    values = measures()
    del values["x_low_end"]
    with pytest.raises(sb.BenchError, match="x_low_end was not measured"):
        sb.figures({(10.0, 100.0): values}, V)
    with pytest.raises(sb.BenchError, match="no run"):
        sb.figures({}, V)


# ---------------------------------------------------------------- the bench on stand-ins (ngspice)
def run_bench(cases, tmp_path, netlist, header=None, seed=None, args=()):
    env = dict(os.environ)
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(cell_file(cases, netlist)))
    if header is None:
        env["SIGNOFF_HEADER"] = str(cases / "benches" / "convert_header.spice")
    else:
        tmp_path.mkdir(parents=True, exist_ok=True)
        (tmp_path / "header.spice").write_text(header)
        env["SIGNOFF_HEADER"] = str(tmp_path / "header.spice")
    if seed is not None:
        env["SIGNOFF_SEED"] = str(seed)
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, cwd=ROOT, env=env)


TAGS = [sb.tag(load, slew) for load in sb.LOADS_FF for slew in sb.A_SLEWS_PS]


def test_standin_converts_at_both_loads_and_slews(cases, tmp_path):
    out = run_bench(cases, tmp_path, "cclc_1_standin.spice")
    assert out.returncode == 0, out.stderr
    f = figures(out.stdout)
    assert f["converts"] == 1 and f["seed"] == 0 and f["settle_ns"] == pytest.approx(SETTLE)
    for name in TAGS:
        assert f[f"{name}_rise_ok"] == 1 and f[f"{name}_fall_ok"] == 1
        assert 0 < f[f"{name}_tplh_ps"] < SETTLE * 1000 and 0 < f[f"{name}_tphl_ps"] < SETTLE * 1000
    assert f["tpd_max_ps"] == pytest.approx(max(v for k, v in f.items() if k.endswith(("_tplh_ps", "_tphl_ps"))))


def test_standin_that_cannot_convert_prints_zero(cases, tmp_path):
    out = run_bench(cases, tmp_path, "cclc_1_strong_pmos.spice")
    assert out.returncode == 0, out.stderr
    f = figures(out.stdout)
    assert f["converts"] == 0 and "tpd_max_ps" not in f


def test_one_seed_gives_one_draw_and_two_seeds_two(cases, tmp_path):
    text = (cases / "benches" / "convert_header_mismatch.spice").read_text()
    runs = {}
    for name, seed in (("a", 2), ("b", 2), ("c", 9)):
        out = run_bench(cases, tmp_path / name, "cclc_1_standin.spice", header=text.replace("@SEED@", str(seed)), seed=seed)
        assert out.returncode == 0, out.stderr
        runs[name] = figures(out.stdout)
    assert runs["a"] == runs["b"] and runs["a"]["seed"] == 2
    assert any(runs["a"][k] != runs["c"][k] for k in runs["a"] if k.endswith("_ps"))


def test_failed_simulation_exits_non_zero(cases, tmp_path):
    out = run_bench(cases, tmp_path, "cclc_1_nokit.spice")
    assert out.returncode != 0 and "converts" not in out.stdout and "convert_ss_cclc_1:" in out.stderr


def test_arguments_or_a_garbled_seed_exit_non_zero(cases, tmp_path):
    out = run_bench(cases, tmp_path / "a", "cclc_1_standin.spice", args=("extra",))
    assert out.returncode != 0 and out.stdout == ""
    out = run_bench(cases, tmp_path / "b", "cclc_1_standin.spice", seed="-1")
    assert out.returncode != 0 and "SIGNOFF_SEED" in out.stderr and "converts" not in out.stdout


def test_missing_environment_exits_non_zero():
    env = {"PATH": os.environ.get("PATH", os.defpath), "PDK_ROOT": os.environ["PDK_ROOT"]}
    out = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT, env=env)
    assert out.returncode != 0 and "SIGNOFF_DIR" in out.stderr


# ---------------------------------------------------------------- second transient, written apart
def test_second_transient_gives_the_same_delays(cases, tmp_path):
    netlist, load, slew = "cclc_1_standin.spice", 150.0, 1500.0
    out = run_bench(cases, tmp_path / "bench", netlist)
    assert out.returncode == 0, out.stderr
    f = figures(out.stdout)
    k, ramp = sb.times(slew, SETTLE), sb.ramp_ns(slew)
    fields = {
        "@TEMP@": f"{SS.temp:g}", "@CELL@": str(cell_file(cases, netlist)), "@VDDH@": f"{V}", "@VDDL@": f"{SS.vddl}",
        "@DELAY@": f"{k['rise']}", "@RAMP@": f"{ramp:.4f}", "@WIDTH@": f"{k['fall'] - k['rise'] - ramp:.4f}",
        "@LOAD@": f"{load}", "@STOP@": f"{k['stop']}", "@OUT@": "waves.txt",
    }
    waves = second_waves(cases, "convert_ss_second.sp", fields, tmp_path / "second")
    t, va, vx = ([row[i] for row in waves] for i in (0, 1, 3))
    for name, start, rising in (("tplh", k["rise"], True), ("tphl", k["fall"], False)):
        second = (crossing(t, vx, V / 2, rising, start * 1e-9) - crossing(t, va, SS.vddl / 2, rising, start * 1e-9)) * 1e12
        assert f[f"{sb.tag(load, slew)}_{name}_ps"] == pytest.approx(second, rel=0.02), name


# ---------------------------------------------------------------- benches/benchload.py
def test_benchload_gives_the_loaded_bench_and_refuses_a_missing_one():
    load = load_bench("benchload")
    assert load.beside("convert_cclc_1") is load.beside("convert_cclc_1")
    assert load.beside("convert_cclc_1").CELL == "cclc_1"
    with pytest.raises(ImportError, match="no bench script"):
        load.beside("nokit_bench")
