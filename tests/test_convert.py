"""The cross-corner bench of cclc_1 (benches/convert_cclc_1.py).

Its parts on written inputs: the header rewrite to the cross corner, the ports of the netlist,
the 10% levels (a case just past each), the worst delay in both orders, and missing or impossible
measures. Then the bench as signoff runs it, on stand-ins of cclc_1 in tests/cases/benches/: one that
converts, one that cannot (its cross-coupled pMOS overpower the pull-downs), one whose devices name a
model of a made-up kit, and one whose ports are in another order. Its delays are compared at 125 C,
on the stand-in and on cclc_1's schematic, with a second transient written apart
(tests/cases/benches/convert_second.sp).
"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from anysupply import template
from benchtools import cell_file, crossing, figures, header, load_bench, second_waves

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "convert_cclc_1.py"


cb = load_bench("convert_cclc_1")
CROSS = template.corners()["cross"]


# ---------------------------------------------------------------- header and ports
def test_header_takes_the_cross_process_and_drops_corner_values(cases):
    text = cb.cross_header((cases / "benches" / "convert_header.spice").read_text(), CROSS.process)
    lines = text.splitlines()
    assert ".lib cornerMOSlv.lib mos_sf" in lines and ".lib cornerMOShv.lib mos_sf" in lines
    assert ".lib cornerRES.lib res_typ" in lines and ".option seed=1" in lines
    assert "mos_tt" not in text and ".temp" not in text and ".param" not in text


def test_deck_carries_the_cross_corner(cases):
    header = cb.cross_header((cases / "benches" / "convert_header.spice").read_text(), CROSS.process)
    deck = cb.deck(header, "cell.spice", ["A", "X", "VDDH", "VDDL", "VSS"], -40.0, CROSS.vddh, CROSS.vddl)
    assert f"VH vh 0 {CROSS.vddh}\n" in deck and f"VL vl 0 {CROSS.vddl}\n" in deck
    assert ".temp -40\n" in deck and "XDUT a x vh vl 0 cclc_1\n" in deck


@pytest.mark.parametrize(
    "name, message",
    [("convert_header_no_mos.spice", "0 cornerMOSlv.lib lines"), ("convert_header_mixed_param.spice", "other parameters")],
)
def test_bad_headers_are_errors(cases, name, message):
    with pytest.raises(cb.BenchError, match=message):
        cb.cross_header((cases / "benches" / name).read_text(), CROSS.process)


def test_ports_by_name_in_the_netlists_order(cases):
    ports = cb.subckt_ports((cases / "benches" / "cclc_1_ports_reordered.spice").read_text())
    assert ports == ["VSS", "VDDL", "X", "A", "VDDH"]
    assert cb.instance(ports) == "XDUT 0 vl x a vh cclc_1"


def test_missing_cell_or_wrong_ports_are_errors(cases):
    with pytest.raises(cb.BenchError, match="no .subckt cclc_1"):
        cb.subckt_ports(".subckt inv_2 A Y VDDH VDDL VSS\n.ends\n")
    with pytest.raises(cb.BenchError, match="has ports"):
        cb.instance(["A", "Y", "VDDH", "VDDL", "VSS"])


# ---------------------------------------------------------------- figures from measures
def measures(x_high, x_low, tplh=50e-12, tphl=60e-12):
    out = {"x_high": x_high, "x_low": x_low}
    if tplh is not None:
        out["tplh"] = tplh
    if tphl is not None:
        out["tphl"] = tphl
    return out


def as_dict(lines):
    return dict(lines)


V = CROSS.vddh


@pytest.mark.parametrize(
    "x_high, rise_ok", [(0.9 * V + 1e-4, 1), (0.9 * V - 1e-4, 0)], ids=["just_inside", "just_past"]
)
def test_high_level_just_inside_and_just_past(x_high, rise_ok):
    f = as_dict(cb.figures({125.0: measures(x_high, 0.0)}, V))
    assert f["t125_rise_ok"] == rise_ok and f["converts"] == rise_ok
    assert ("tpd_max_ps" in f) == bool(rise_ok)


@pytest.mark.parametrize(
    "x_low, fall_ok", [(0.1 * V - 1e-4, 1), (0.1 * V + 1e-4, 0)], ids=["just_inside", "just_past"]
)
def test_low_level_just_inside_and_just_past(x_low, fall_ok):
    f = as_dict(cb.figures({-40.0: measures(V, x_low)}, V))
    assert f["tm40_fall_ok"] == fall_ok and f["converts"] == fall_ok


def test_one_temperature_failing_fails_the_row():
    f = as_dict(cb.figures({-40.0: measures(V, 0.0), 125.0: measures(0.5 * V, 0.0, tplh=None)}, V))
    assert f["tm40_rise_ok"] == 1 and f["t125_rise_ok"] == 0 and f["converts"] == 0
    assert "t125_tplh_ps" not in f and "tpd_max_ps" not in f


@pytest.mark.parametrize("tplh, tphl", [(50e-12, 70e-12), (70e-12, 50e-12)])
def test_worst_delay_in_both_orders(tplh, tphl):
    f = as_dict(cb.figures({125.0: measures(V, 0.0, tplh, tphl), -40.0: measures(V, 0.0, 20e-12, 30e-12)}, V))
    assert f["tpd_max_ps"] == pytest.approx(70.0)
    assert f["t125_tplh_ps"] == pytest.approx(tplh * 1e12)


def test_edge_without_a_crossing_does_not_convert():
    """X stuck low: at its rail after A falls, but it never crossed 50%."""
    f = as_dict(cb.figures({125.0: measures(0.0, 0.0, tplh=None, tphl=None)}, V))
    assert f["t125_rise_ok"] == 0 and f["t125_fall_ok"] == 0 and f["converts"] == 0
    f = as_dict(cb.figures({125.0: measures(V, 0.0, tphl=None)}, V))
    assert f["t125_rise_ok"] == 1 and f["t125_fall_ok"] == 0 and f["converts"] == 0


@pytest.mark.parametrize("delay", [0.0, -1e-12])
def test_zero_or_negative_delay_is_an_error(delay):
    with pytest.raises(cb.BenchError, match="not a delay"):
        cb.figures({125.0: measures(V, 0.0, tplh=delay)}, V)


def test_missing_level_or_no_run_is_an_error():
    with pytest.raises(cb.BenchError, match="x_low was not measured"):
        cb.figures({125.0: {"x_high": V}}, V)
    with pytest.raises(cb.BenchError, match="no temperature"):
        cb.figures({}, V)


# ---------------------------------------------------------------- the bench on stand-ins (ngspice)
def run_bench(cases, tmp_path, netlist: str, header: str = "convert_header.spice"):
    env = dict(os.environ)
    env.update(
        SIGNOFF_DIR=str(tmp_path),
        SIGNOFF_HEADER=str(cases / "benches" / header),
        SIGNOFF_NETLIST=str(cell_file(cases, netlist)),
    )
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT, env=env)


def test_standin_converts_at_both_temperatures(cases, tmp_path):
    out = run_bench(cases, tmp_path, "cclc_1_standin.spice")
    assert out.returncode == 0, out.stderr
    f = figures(out.stdout)
    assert f["converts"] == 1
    for tag in ("tm40", "t125"):
        assert f[f"{tag}_rise_ok"] == 1 and f[f"{tag}_fall_ok"] == 1
        assert f[f"{tag}_x_high_v"] >= 0.9 * V and f[f"{tag}_x_low_v"] <= 0.1 * V
        assert 0 < f[f"{tag}_tplh_ps"] < 2000 and 0 < f[f"{tag}_tphl_ps"] < 2000
    assert f["tpd_max_ps"] == pytest.approx(max(v for k, v in f.items() if k.endswith(("_tplh_ps", "_tphl_ps"))))


def test_reordered_ports_give_the_same_figures(cases, tmp_path):
    a = figures(run_bench(cases, tmp_path / "a", "cclc_1_standin.spice").stdout)
    b = figures(run_bench(cases, tmp_path / "b", "cclc_1_ports_reordered.spice").stdout)
    assert a == b


def test_standin_that_cannot_convert_prints_zero(cases, tmp_path):
    out = run_bench(cases, tmp_path, "cclc_1_strong_pmos.spice")
    assert out.returncode == 0, out.stderr
    f = figures(out.stdout)
    assert f["converts"] == 0 and "tpd_max_ps" not in f


def test_failed_simulation_exits_non_zero(cases, tmp_path):
    out = run_bench(cases, tmp_path, "cclc_1_nokit.spice")
    assert out.returncode != 0
    assert "converts" not in out.stdout and "convert_cclc_1:" in out.stderr


def test_bad_header_exits_non_zero(cases, tmp_path):
    out = run_bench(cases, tmp_path, "cclc_1_standin.spice", header="convert_header_no_mos.spice")
    assert out.returncode != 0 and "converts" not in out.stdout


def test_missing_environment_exits_non_zero():
    # PDK_ROOT stays: the template reads the kit's rules when it is imported, before the bench reads SIGNOFF_DIR.
    env = {"PATH": os.environ.get("PATH", os.defpath), "PDK_ROOT": os.environ["PDK_ROOT"]}
    out = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT, env=env)
    assert out.returncode != 0 and "SIGNOFF_DIR" in out.stderr


# ---------------------------------------------------------------- second transient, written apart
@pytest.mark.parametrize("cell", ["cclc_1_standin.spice", "cells/cclc_1/cclc_1.spice"])
def test_second_transient_gives_the_same_delays(cases, tmp_path, cell):
    temp = 125.0
    rise, fall = cb.EDGE_NS
    ramp = cb.INPUT_RAMP_PS * 1e-3
    fields = {
        "@TEMP@": f"{temp:g}",
        "@CELL@": str(cell_file(cases, cell)),
        "@VDDH@": f"{CROSS.vddh}",
        "@VDDL@": f"{CROSS.vddl}",
        "@DELAY@": f"{rise}",
        "@RAMP@": f"{ramp}",
        "@WIDTH@": f"{fall - rise - ramp:.4f}",
        "@LOAD@": f"{cb.LOAD_FF}",
        "@STOP@": f"{fall + cb.PHASE_NS}",
        "@OUT@": "waves.txt",
    }
    waves = second_waves(cases, "convert_second.sp", fields, tmp_path / "second")
    t, va, vx = ([row[k] for row in waves] for k in (0, 1, 3))
    half_a, half_x = CROSS.vddl / 2, CROSS.vddh / 2
    tplh = crossing(t, vx, half_x, True, rise * 1e-9) - crossing(t, va, half_a, True, rise * 1e-9 - 1e-12)
    tphl = crossing(t, vx, half_x, False, fall * 1e-9) - crossing(t, va, half_a, False, fall * 1e-9 - 1e-12)

    f = figures(run_bench(cases, tmp_path / "bench", cell).stdout)
    print(f"{cell}: bench tplh {f['t125_tplh_ps']:.1f} ps tphl {f['t125_tphl_ps']:.1f} ps; "
          f"second tplh {tplh * 1e12:.1f} ps tphl {tphl * 1e12:.1f} ps")
    assert f["t125_tplh_ps"] == pytest.approx(tplh * 1e12, rel=0.02)
    assert f["t125_tphl_ps"] == pytest.approx(tphl * 1e12, rel=0.02)
    # the two edges differ by more than the two 2% bounds above together, so that a swap fails them
    assert abs(tplh - tphl) > 0.04 * max(tplh, tphl)
