"""The ngspice runner's three outcomes, its count bound, its time-out, its checks of the kit and the model files
before any run folder is emptied, the place it names for an error in an included file, and one run against a
hand calculation."""
import math
import os
import time

import pytest

from anysupply import spice


def parse(cases, name, **kw):
    path = cases / "spice" / name
    return spice.parse_log(path.read_text(), path, **kw)


def test_values(cases):
    out = parse(cases, "values.log")
    assert isinstance(out, spice.Values)
    assert out["tpd"] == pytest.approx(4.510296e-11)
    assert out["energy"] == pytest.approx(1.25e-15)
    with pytest.raises(spice.SpiceError):
        out["missing"]


def test_undeclared_failed_measure_is_an_error(cases):
    with pytest.raises(spice.SpiceError, match=r"failed_measure.log:4: measure tbad failed"):
        parse(cases, "failed_measure.log")


def test_allowed_failed_measure_is_absent(cases):
    out = parse(cases, "failed_measure.log", may_fail=("tbad",))
    assert "tbad" not in out.values and out["tpd"] > 0


def test_declared_miss(cases):
    out = parse(cases, "declared_miss.log", declared={"captured": 0})
    assert isinstance(out, spice.Miss) and "captured" in out.reason


def test_declared_figure_not_printed_is_an_error(cases):
    with pytest.raises(spice.SpiceError, match="declared figure"):
        parse(cases, "values.log", declared={"captured": 0})


def test_declared_value_not_met_is_a_value(cases):
    out = parse(cases, "declared_miss.log", declared={"captured": 1})
    assert isinstance(out, spice.Values)


def test_non_convergence_is_an_error(cases):
    with pytest.raises(spice.SpiceError, match=r"timestep.log:3: .*Timestep too small"):
        parse(cases, "timestep.log")


def test_unparsed_figure_line_is_an_error(cases):
    with pytest.raises(spice.SpiceError, match=r"unparsed.log:2: unparsed figure line"):
        parse(cases, "unparsed.log")


def test_unfinished_run_is_an_error(cases):
    with pytest.raises(spice.SpiceError, match="did not finish"):
        parse(cases, "unfinished.log")


def test_budget_at_and_past_the_bound():
    b = spice.Budget("probe", 10)
    b.plan(10)
    b.spend(10)
    assert "10 of 10" in b.report()
    b2 = spice.Budget("probe", 10)
    with pytest.raises(spice.SpiceError, match="exceeds the bound of 10"):
        b2.plan(11)
    b3 = spice.Budget("probe", 10)
    b3.plan(4)
    with pytest.raises(spice.SpiceError, match="only 4 planned"):
        b3.spend(5)


def test_run_names_must_differ(tmp_path):
    jobs = [spice.Job("a", "* x\n.end\n"), spice.Job("a", "* y\n.end\n")]
    with pytest.raises(spice.SpiceError, match="share a run folder"):
        spice.run_many(jobs, tmp_path)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="spiceinit"):
        spice.run(spice.Job("x", "* x\n.end\n"), tmp_path / "run")


def test_rc_delay_against_hand_calculation(cases, tmp_path):
    deck = (cases / "spice" / "rc_step.sp").read_text() + spice.control_block("run") + ".end\n"
    out = spice.run(spice.Job("rc", deck), tmp_path / "rc")
    hand = math.log(2) * 10e3 * 100e-15  # 693.1 ps
    assert out["t50"] == pytest.approx(hand, rel=0.01)


def test_garbled_netlist_is_an_error(tmp_path):
    deck = "* garbled\nr1 in out\n" + spice.control_block("run") + ".end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(spice.Job("garbled", deck), tmp_path / "g")


def test_control_mode_failed_measure_is_an_error(cases):
    with pytest.raises(spice.SpiceError, match=r"control_meas_failed.log:2: measure tslow failed"):
        parse(cases, "control_meas_failed.log")


def test_missing_model_names_its_line(tmp_path):
    deck = "* missing model\nx1 d g s b nokit_nmos w=1u l=0.13u\n" + spice.control_block("run") + ".end\n"
    with pytest.raises(spice.SpiceError, match=r"missing.log:\d+: ngspice: .*\(.*missing\.sp:2\)"):
        spice.run(spice.Job("missing", deck), tmp_path / "m")


def test_gmin_stepping_that_recovers_is_no_error(cases):
    assert parse(cases, "gmin_recovered.log")["vx"] == pytest.approx(1.1)


def test_operating_point_that_fails_is_an_error(cases):
    with pytest.raises(spice.SpiceError, match=r"op_failed.log:4: .*Transient op failed"):
        parse(cases, "op_failed.log")


# ---------------------------------------------------------------- the time-out
RC_LONG = "* RC step at a 1 fs step over 1 us: some 1e9 steps\nvin in 0 pwl(0 0 1p 1)\nr1 in out 10k\nc1 out 0 100f\n.tran 1f 1u 0 1f\n"


def test_run_past_its_time_out_is_stopped_and_fails(tmp_path):
    started = time.time()
    with pytest.raises(spice.SpiceError, match=r"long\.sp: ngspice did not finish within the job's time-out of 2 s"):
        spice.run(spice.Job("long", RC_LONG + spice.control_block("run") + ".end\n", timeout_s=2), tmp_path / "long")
    assert time.time() - started < 20
    assert (tmp_path / "long" / "long.log").is_file()


@pytest.mark.parametrize("bound", [0, -1.0, math.inf, math.nan, "600", None])
def test_time_out_that_bounds_nothing_fails_before_the_folder_is_touched(tmp_path, bound):
    folder = earlier_run(tmp_path)
    with pytest.raises(spice.SpiceError, match="bounds nothing"):
        spice.run(spice.Job("rc", "* x\n.end\n", timeout_s=bound), folder)
    assert left_as_it_was(folder)


# ---------------------------------------------------------------- the kit and model files, before any folder is emptied
MOS_DECK = "* one nMOS\n.lib cornerMOSlv.lib mos_tt\nx1 d g 0 0 sg13_lv_nmos w=1u l=0.13u\n" + spice.control_block("op") + ".end\n"


def earlier_run(tmp_path):
    """A run folder that an earlier run left."""
    folder = tmp_path / "runs" / "rc"
    folder.mkdir(parents=True)
    (folder / "rc.log").write_text("an earlier run's log\n")
    return folder


def left_as_it_was(folder):
    return [p.name for p in folder.iterdir()] == ["rc.log"] and (folder / "rc.log").read_text() == "an earlier run's log\n"


def made_kit(tmp_path, spiceinit=None, models=None):
    """PDK_ROOT = tmp/nokit with the kit's folder, a .spiceinit and model files as given."""
    ngspice = tmp_path / "nokit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (ngspice / "models").mkdir(parents=True)
    if spiceinit is not None:
        (ngspice / ".spiceinit").write_text(spiceinit)
    for name, text in (models or {}).items():
        (ngspice / "models" / name).write_text(text)
    return tmp_path / "nokit"


SOURCEPATH = "setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models )\n"


def test_empty_kit_fails_and_leaves_the_run_folder(monkeypatch, tmp_path):
    folder = earlier_run(tmp_path)
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match=r"nokit/ihp-sg13g2/libs.tech/ngspice/.spiceinit: the kit's .spiceinit is missing"):
        spice.run(spice.Job("rc", MOS_DECK), folder)
    assert left_as_it_was(folder)


def test_missing_corner_library_fails_and_leaves_the_run_folder(monkeypatch, tmp_path):
    folder = earlier_run(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(made_kit(tmp_path, SOURCEPATH)))
    with pytest.raises(spice.SpiceError, match=r"rc\.sp:2: cornerMOSlv\.lib is missing .*nokit/ihp-sg13g2/libs.tech/ngspice/models"):
        spice.run(spice.Job("rc", MOS_DECK), folder)
    assert left_as_it_was(folder)


def test_file_that_the_corner_library_includes_must_be_there(monkeypatch, tmp_path):
    folder = earlier_run(tmp_path)
    corner = "* a corner library\n.LIB mos_tt\n  .include nokit_mod.lib\n.ENDL mos_tt\n"
    monkeypatch.setenv("PDK_ROOT", str(made_kit(tmp_path, SOURCEPATH, {"cornerMOSlv.lib": corner})))
    with pytest.raises(spice.SpiceError, match=r"cornerMOSlv\.lib:3: nokit_mod\.lib is missing"):
        spice.run(spice.Job("rc", MOS_DECK), folder)
    assert left_as_it_was(folder)
    with pytest.raises(spice.SpiceError, match=r"rc\.sp:2: .*cornerMOSlv\.lib has no section mos_ss"):
        spice.run(spice.Job("rc", MOS_DECK.replace("mos_tt", "mos_ss")), folder)
    assert left_as_it_was(folder)


def test_only_the_named_section_is_followed(monkeypatch, tmp_path):
    corner = ".LIB mos_tt\n.include mod.lib\n.ENDL mos_tt\n.LIB mos_ss\n.include nokit_mod.lib\n.ENDL mos_ss\n"
    monkeypatch.setenv("PDK_ROOT", str(made_kit(tmp_path, SOURCEPATH, {"cornerMOSlv.lib": corner, "mod.lib": "* models\n"})))
    setup = spice.kit()
    spice.check_files(MOS_DECK, tmp_path / "rc.sp", setup)
    with pytest.raises(spice.SpiceError, match="nokit_mod.lib is missing"):
        spice.check_files(MOS_DECK.replace("mos_tt", "mos_ss"), tmp_path / "rc.sp", setup)


def test_missing_osdi_file_fails(monkeypatch, tmp_path):
    folder = earlier_run(tmp_path)
    spiceinit = "* a kit's start-up file\n" + SOURCEPATH + "osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/nokit.osdi'\n"
    monkeypatch.setenv("PDK_ROOT", str(made_kit(tmp_path, spiceinit)))
    with pytest.raises(spice.SpiceError, match=r"\.spiceinit:3: the OSDI file .*nokit/ihp-sg13g2/libs.tech/ngspice/osdi/nokit.osdi is missing"):
        spice.run(spice.Job("rc", "* x\n.end\n"), folder)
    assert left_as_it_was(folder)


def test_run_many_checks_every_job_before_the_first_folder_is_emptied(cases, tmp_path):
    folder = earlier_run(tmp_path)
    good = spice.Job("rc", (cases / "spice" / "rc_step.sp").read_text() + spice.control_block("run") + ".end\n")
    missing = spice.Job("cell", f'* a missing netlist\n.include "{tmp_path / "nocell.spice"}"\n' + spice.control_block("op") + ".end\n")
    with pytest.raises(spice.SpiceError, match=r"cell\.sp:2: .*nocell\.spice is missing"):
        spice.run_many([good, missing], folder.parent, budget=spice.Budget("probe", 2))
    assert left_as_it_was(folder)
    assert not (folder.parent / "cell").exists()


# ---------------------------------------------------------------- an error in an included file names its place
def including(cases, name, cell):
    path = (cases / "spice" / name).resolve()
    return (f"* a deck that includes {name}\n.lib cornerMOSlv.lib mos_tt\n.include \"{path}\"\n"
            f"vdd vdd 0 1.2\nva a 0 0\nx1 a y vdd 0 {cell}\n" + spice.control_block("op\nprint v(y)") + ".end\n")


def test_error_in_an_included_schematic_names_its_file_and_line(cases, tmp_path):
    with pytest.raises(spice.SpiceError, match=r"cell\.log:\d+: ngspice: Error: too few nodes: r1 y \(/\S+/tests/cases/spice/bad_line\.spice:5\)$"):
        spice.run(spice.Job("cell", including(cases, "bad_line.spice", "bad_line")), tmp_path / "cell")


def test_error_two_includes_down_names_the_file_that_holds_it(cases, tmp_path):
    """ngspice 45 names bad_nested.spice, line 5, which has two lines; the card is bad_line.spice's fifth."""
    with pytest.raises(spice.SpiceError, match=r"\(/\S+/bad_line\.spice:5; ngspice names /\S+/bad_nested\.spice:5\)$"):
        spice.run(spice.Job("cell", including(cases, "bad_nested.spice", "bad_line")), tmp_path / "cell")


def test_unknown_model_in_an_included_schematic_names_its_file_and_line(cases, tmp_path):
    with pytest.raises(spice.SpiceError, match=r"ngspice: Error on line 5 or its substitute: m\.x1\.m5 .*could not find a valid modelname "
                                               r"\(/\S+/bad_model\.spice:5\)$"):
        spice.run(spice.Job("cell", including(cases, "bad_model.spice", "bad_model")), tmp_path / "cell")


def test_place_that_cannot_be_read_is_named_as_ngspice_names_it(cases):
    with pytest.raises(spice.SpiceError, match=r"included_error\.log:2: ngspice: Error: too few nodes: r1 y \(/nokit/cell\.spice:5, as ngspice names it\)"):
        parse(cases, "included_error.log")


def fake_ngspice(tmp_path, monkeypatch, script):
    """An ngspice on PATH that prints the lines given and exits as told (the real one cannot be made to)."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\n" + script)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_bad_exit_with_a_clean_log_names_the_first_error_line(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, f"echo {spice.DONE_MARK}\necho 'Error in a stage the patterns do not know'\nexit 3\n")
    with pytest.raises(spice.SpiceError, match=r"x\.log:2: ngspice: Error in a stage the patterns do not know; ngspice exited with 3$"):
        spice.run(spice.Job("x", "* x\n.end\n"), tmp_path / "x")


def test_bad_exit_with_no_error_line_still_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, f"echo {spice.DONE_MARK}\nexit 2\n")
    with pytest.raises(spice.SpiceError, match=r"x\.log: ngspice exited with 2$"):
        spice.run(spice.Job("x", "* x\n.end\n"), tmp_path / "x")


def test_subckt_without_ends_names_the_file_that_opens_it(cases, tmp_path):
    """ngspice 45 says 'in file cell.sp' (the deck) and quotes the .subckt line, which lies in bad_ends.spice."""
    with pytest.raises(spice.SpiceError, match=r"ngspice: Error: Mismatch of \.subckt \.\.\. \.ends statements! \(/\S+/bad_ends\.spice:2\)$"):
        spice.run(spice.Job("cell", including(cases, "bad_ends.spice", "bad_ends")), tmp_path / "cell")
