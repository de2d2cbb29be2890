"""The characterise verb on another description folder (the kit's own cells in kitref/cells): its own count
bound, printed apart from the library's, its records and runs under --out, and the kit cells' descriptions
against signoff/kitref.toml.

The ngspice case runs on tests/cases/kitref/sg13g2_inv_2_standin.spice, the kit's inverter at the device
sizes of its layout, so that it needs no extraction."""
import json
import tomllib
from pathlib import Path

import pytest

from anysupply import celldesc
from anysupply import characterise as verb

ROOT = Path(__file__).parent.parent
KIT = ROOT / "kitref" / "cells"
STANDIN = Path(__file__).parent / "cases" / "kitref" / "sg13g2_inv_2_standin.spice"


def run(tmp_path, monkeypatch, *extra):
    """The verb on the kit's inverter at tt, from an empty folder, writing under out/."""
    monkeypatch.chdir(tmp_path)
    return verb.main(["sg13g2_inv_2", "--cells", str(KIT), "--netlist", str(STANDIN), "--corner", "tt", "--out", "out", *extra])


def test_kit_cells_one_transient_over_their_bound_fail_before_running(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, "--bound", "24") == 1
    err = capsys.readouterr().err
    assert f"budget characterisation of {KIT}: plan of 25 transients exceeds the bound of 24" in err
    assert not (tmp_path / "out").exists()


def test_kit_cells_at_their_bound_run_apart_and_write_under_out(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, "--bound", "25") == 0
    printed = capsys.readouterr().out
    assert "25 transients planned for 1 cell(s) at tt (bound 25, 0 already planned)" in printed
    assert f"characterisation of {KIT}: 25 of 25 transients done (bound 25)" in printed
    data = json.loads((tmp_path / "out" / "tt" / "sg13g2_inv_2.json").read_text())
    assert data["supplies"] == {"VDD": 1.2, "VSS": 0.0}
    assert data["run"]["command"].endswith("--bound 25")
    assert (tmp_path / "out" / "runs").is_dir()
    assert not (tmp_path / "build").exists()  # nothing under the library's build/char


def test_the_librarys_count_keeps_its_name_and_another_folders_names_the_folder():
    assert verb.budget_name(celldesc.CELLS) == "characterisation"
    assert verb.budget_name(Path("kitref/cells")) == "characterisation of kitref/cells"


@pytest.mark.parametrize("bound", ["0", "-5"])
def test_a_bound_that_is_no_count_is_refused(tmp_path, monkeypatch, capsys, bound):
    assert run(tmp_path, monkeypatch, "--bound", bound) == 2
    assert f"--bound {bound} is no positive count" in capsys.readouterr().err


def test_a_cell_missing_from_the_other_folder_names_its_file():
    with pytest.raises(SystemExit, match=r"kitref/cells/sg13g2_nand2_1/sg13g2_nand2_1.toml: missing"):
        verb.main(["sg13g2_nand2_1", "--cells", str(KIT)])


def test_a_kit_cell_is_not_taken_from_the_projects_folder():
    with pytest.raises(SystemExit, match=r"cells/sg13g2_inv_2/sg13g2_inv_2.toml: missing"):
        verb.main(["sg13g2_inv_2"])


# ---------------------------------------------------------------- the descriptions and the configuration
def configuration() -> dict:
    return tomllib.loads((ROOT / "signoff" / "kitref.toml").read_text())


def test_the_kit_cells_described_are_those_signoff_judges():
    listed = configuration()["library"]["cells"]
    described = [c.name for c in celldesc.described(KIT)]
    assert celldesc.differences(listed, described, "signoff/kitref.toml") == []


def test_each_tied_pin_is_a_port_that_signoff_holds_at_its_level():
    """A tied pin is held at its supply in the characterisation; signoff must hold it there too (bias)."""
    bias = {c["name"]: c.get("bias", {}) for c in configuration().get("cell", [])}
    for cell in celldesc.described(KIT):
        wanted = {p.name: "0" if p.tied in cell.grounds else "vdd" for p in cell.tied}
        assert all(cell.level_of(p.tied) == "vddh" for p in cell.tied if p.tied in cell.supplies)  # signoff's vdd
        assert bias.get(cell.name, {}) == wanted, cell.name
