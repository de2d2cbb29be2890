"""The static-current bench of cclc_1 (benches/static_cclc_1.sp) and its post script (benches/static_ratio.py).

Logs in tests/cases/benches/ hold a case just past the row's limit of 10 and one just under it,
unequal states in both orders, zero, negative, missing, not-a-number, garbled and doubled currents.
The ngspice tests run the bench deck with a header written here in place of signoff's (models,
temperature, vdd and vddl of template.corners()) on cclc_1's schematic and on three stand-ins of it:
the cell, the fault cclc_as_inverter, and an internal VDDL inverter driving a VDDH pMOS gate (second
review of the plan, case 1). A second operating-point deck, written apart, gives the same state's
currents on the two faults and on the schematic.
"""
import shutil
import os
from pathlib import Path

import pytest

from anysupply import template
from benchtools import cell_file, figures, header, load_bench, ngspice, run_script

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "static_cclc_1.sp"
POST = ROOT / "benches" / "static_ratio.py"
LIMIT = 10.0  # the locked row static_cclc_1: at most 10


sr = load_bench("static_ratio")


def report(cases, name):
    return figures(sr.report((cases / "benches" / name).read_text()))


# ---------------------------------------------------------------- the post script on written logs
def test_pass_log_gives_each_state_and_the_worst(cases):
    f = report(cases, "static_pass.log")
    assert f["ratio_a0"] == pytest.approx(1.0, rel=1e-6)
    assert f["ratio_a1"] == pytest.approx(1.0, rel=1e-6)
    assert f["ivddh_ratio"] == pytest.approx(max(f["ratio_a0"], f["ratio_a1"]))


def test_just_past_the_limit_is_printed_past_it(cases):
    f = report(cases, "static_past_limit.log")
    assert f["ivddh_ratio"] == pytest.approx(10.01, rel=1e-6)
    assert f["ivddh_ratio"] > LIMIT


def test_just_under_the_limit_is_printed_under_it(cases):
    f = report(cases, "static_under_limit.log")
    assert f["ivddh_ratio"] == pytest.approx(9.99, rel=1e-6)
    assert f["ivddh_ratio"] < LIMIT


@pytest.mark.parametrize("name, state", [("static_worst_a0.log", "a0"), ("static_worst_a1.log", "a1")])
def test_worst_state_in_both_orders(cases, name, state):
    text = (cases / "benches" / name).read_text()
    ratios = sr.ratios(sr.read_currents(text))
    assert sr.worst(ratios) == (state, pytest.approx(50.0))
    assert figures(sr.report(text))["ivddh_ratio"] == pytest.approx(50.0)


def test_reference_printed_before_its_run(cases):
    f = report(cases, "static_ref_first.log")
    assert f["ratio_a0"] == pytest.approx(3.0)
    assert f["ratio_a1"] == pytest.approx(50.0)
    assert f["ivddh_ratio"] == pytest.approx(50.0)


def test_worst_of_nothing_is_an_error():
    with pytest.raises(sr.RatioError):
        sr.worst({})


@pytest.mark.parametrize(
    "name, message",
    [
        ("static_zero_ref.log", "must be positive"),
        ("static_zero_run.log", "must be positive"),
        ("static_negative.log", "must be positive"),
        ("static_missing_ref.log", "ivddh_a1_ref is missing"),
        ("static_nan.log", "unparsed current line"),
        ("static_garbled.log", "unparsed current line"),
        ("static_twice.log", "printed twice"),
        ("static_no_currents.log", "no line"),
    ],
)
def test_bad_logs_are_errors(cases, name, message):
    with pytest.raises(sr.RatioError, match=message):
        sr.report((cases / "benches" / name).read_text())


@pytest.mark.parametrize("name", ["static_zero_ref.log", "static_garbled.log", "static_missing_ref.log"])
def test_script_exits_non_zero_and_prints_no_figure(cases, name):
    out = run_script(POST, [str(cases / "benches" / name)])
    assert out.returncode == 1
    assert out.stdout == ""
    assert "static_ratio:" in out.stderr


def test_script_reads_run_log_in_signoff_dir(cases, tmp_path):
    shutil.copy(cases / "benches" / "static_past_limit.log", tmp_path / "run.log")
    out = run_script(POST, [], env={"SIGNOFF_DIR": str(tmp_path), "PATH": os.defpath})
    assert out.returncode == 0, out.stderr
    assert figures(out.stdout)["ivddh_ratio"] == pytest.approx(10.01, rel=1e-6)


def test_script_without_a_log_is_an_error(tmp_path):
    out = run_script(POST, [], env={"SIGNOFF_DIR": str(tmp_path), "PATH": os.defpath})
    assert out.returncode == 1
    out = run_script(POST, [], env={"PATH": os.defpath})
    assert out.returncode == 1 and "SIGNOFF_DIR" in out.stderr


# ---------------------------------------------------------------- the deck on stand-ins (ngspice)
def run_bench(cases, standin: str, corner: template.Corner, folder: Path) -> tuple[dict[str, float], str]:
    title, body = BENCH.read_text().split("\n", 1)
    deck = f"{title}\n{header(corner, cell_file(cases, standin))}{body}"
    log = ngspice(deck, folder)
    return figures(sr.report(log)), log


CORNERS = [template.corners()["tt"], template.corners()["ss"]]


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
@pytest.mark.parametrize("cell", ["cclc_1_standin.spice"])
def test_cell_passes(cases, tmp_path, corner, cell):
    f, _ = run_bench(cases, cell, corner, tmp_path)
    assert f["ivddh_ratio"] < 2


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_fault_cclc_as_inverter_is_caught_with_a_high(cases, tmp_path, corner):
    f, _ = run_bench(cases, "cclc_1_as_inverter.spice", corner, tmp_path)
    assert f["ivddh_ratio"] > 10 * LIMIT
    assert f["ivddh_ratio"] == pytest.approx(f["ratio_a1"])


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.name)
def test_fault_internal_vddl_inverter_is_caught_with_a_low(cases, tmp_path, corner):
    """Raising A alone would leave the VDDH pMOS gate at VDDL in the reference run too (ratio 1)."""
    f, _ = run_bench(cases, "cclc_1_vddl_inverter.spice", corner, tmp_path)
    assert f["ivddh_ratio"] > 10 * LIMIT
    assert f["ivddh_ratio"] == pytest.approx(f["ratio_a0"])


# ---------------------------------------------------------------- second deck, written apart
def second_current(cases, standin: str, corner: template.Corner, vddl: float, vin: float, folder: Path) -> float:
    text = (cases / "benches" / "static_second_op.sp").read_text()
    for key, value in {
        "@PROCESS@": corner.process,
        "@TEMP@": f"{corner.temp:g}",
        "@CELL@": str(cell_file(cases, standin)),
        "@VDDH@": f"{corner.vddh}",
        "@VDDL@": f"{vddl}",
        "@VIN@": f"{vin}",
    }.items():
        text = text.replace(key, value)
    log = ngspice(text, folder)
    lines = log.splitlines()
    head = next(i for i, line in enumerate(lines) if line.split()[:2] == ["Index", "v-sweep"])
    assert lines[head].split()[2] == "vmeas#branch"
    row = lines[head + 2].split()
    assert row[0] == "0"
    return float(row[2])


@pytest.mark.parametrize(
    "standin, state",
    [("cclc_1_as_inverter.spice", "a1"), ("cclc_1_vddl_inverter.spice", "a0"), ("cells/cclc_1/cclc_1.spice", "a1")],
)
def test_second_deck_gives_the_same_state(cases, tmp_path, standin, state):
    corner = template.corners()["tt"]
    f, log = run_bench(cases, standin, corner, tmp_path / "bench")
    currents = sr.read_currents(log)[state]
    vin_run = corner.vddl if state == "a1" else 0.0
    vin_ref = corner.vddh if state == "a1" else 0.0
    run = second_current(cases, standin, corner, corner.vddl, vin_run, tmp_path / "run")
    ref = second_current(cases, standin, corner, corner.vddh, vin_ref, tmp_path / "ref")
    assert currents["run"] == pytest.approx(run, rel=0.01)
    assert currents["ref"] == pytest.approx(ref, rel=0.01)
    assert f[f"ratio_{state}"] == pytest.approx(run / ref, rel=0.01)
    if "/" not in standin:  # the faults: a swapped sense would print below 1
        assert run / ref > 10 * LIMIT


# ---------------------------------------------------------------- the absolute figure, ivddh_max_na
@pytest.mark.parametrize("first, second", [(3e-9, 11e-9), (11e-9, 3e-9)])
def test_greatest_run_current_in_both_orders(first, second):
    text = (f"ivddh_a0_run = {first}\nivddh_a0_ref = {first}\n"
            f"ivddh_a1_run = {second}\nivddh_a1_ref = {second}\n")
    f = figures(sr.report(text))
    assert f["ivddh_max_na"] == pytest.approx(11.0)  # nA, not A: a factor of 1e9 shows
    assert f["ivddh_ratio"] == pytest.approx(1.0)  # a current in both runs leaves the ratio at 1


def test_greatest_run_current_just_past_ten_nanoamperes():
    text = "ivddh_a0_run = 10.01e-9\nivddh_a0_ref = 10.01e-9\n"
    assert figures(sr.report(text))["ivddh_max_na"] == pytest.approx(10.01)


def test_greatest_run_of_nothing_is_an_error():
    with pytest.raises(sr.RatioError):
        sr.greatest_run({})
