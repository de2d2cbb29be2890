"""The characterise verb on another description folder (the kit's own cells in kitref/cells): its own count
bound, printed apart from the library's, its records and runs under --out, the kit cells' descriptions
against signoff/kitref.toml, the kit inverter's own index and the Makefile's count bound.

The ngspice case runs on tests/cases/kitref/sg13g2_inv_2_standin.spice, the kit's inverter at the device
sizes of its layout, so that it needs no extraction."""
import json
import re
import tomllib
from pathlib import Path

import pytest

from anysupply import celldesc, combinational, flipflop, template
from anysupply import characterise as verb
from anysupply.charconditions import LOADS, SLEWS, loads_of, slews_of

ROOT = Path(__file__).parent.parent
KIT = ROOT / "kitref" / "cells"
STANDIN = Path(__file__).parent / "cases" / "kitref" / "sg13g2_inv_2_standin.spice"


def run(tmp_path, monkeypatch, *extra):
    """The verb on the kit's inverter at tt, from an empty folder, writing under out/."""
    monkeypatch.chdir(tmp_path)
    return verb.main(["sg13g2_inv_2", "--cells", str(KIT), "--netlist", str(STANDIN), "--corner", "tt", "--out", "out", *extra])


def test_kit_cells_one_transient_over_their_bound_fail_before_running(tmp_path, monkeypatch, capsys):
    """The kit inverter states its own 9 x 9 index: 81 transients at tt."""
    assert run(tmp_path, monkeypatch, "--bound", "80") == 1
    err = capsys.readouterr().err
    assert f"budget characterisation of {KIT}: plan of 81 transients exceeds the bound of 80" in err
    assert not (tmp_path / "out").exists()


def test_kit_cells_at_their_bound_run_apart_and_write_under_out(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, "--bound", "81") == 0
    printed = capsys.readouterr().out
    assert "81 transients planned for 1 cell(s) at tt (bound 81, 0 already planned)" in printed
    assert f"characterisation of {KIT}: 81 of 81 transients done (bound 81)" in printed
    data = json.loads((tmp_path / "out" / "tt" / "sg13g2_inv_2.json").read_text())
    assert data["supplies"] == {"VDD": 1.2, "VSS": 0.0}
    assert len(data["index_slew"]) == len(data["index_load"]) == 9 and len(data["arcs"][0]["cell_fall"]) == 9
    assert data["run"]["command"].endswith("--bound 81")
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


# ---------------------------------------------------------------- the kit inverter's own index and the count bound
def with_midpoints(points):
    """The points with the midpoint of each pair of neighbours between them."""
    found = [points[0]]
    for before, after in zip(points, points[1:]):
        found += [(before + after) / 2, after]
    return tuple(found)


def test_the_kit_inverter_states_the_librarys_index_with_every_midpoint_and_the_others_keep_the_librarys():
    inverter = celldesc.describe("sg13g2_inv_2", KIT)
    assert slews_of(inverter) == pytest.approx(with_midpoints(SLEWS), rel=1e-12)
    assert loads_of(inverter) == pytest.approx(with_midpoints(LOADS), rel=1e-12)
    for name in ("sg13g2_mux2_1", "sg13g2_dfrbp_1"):
        cell = celldesc.describe(name, KIT)
        assert (slews_of(cell), loads_of(cell)) == (SLEWS, LOADS), name


def test_the_makefiles_kit_bound_is_the_plans_count():
    """KITREF_BOUND is the count that the plan of the kit cells at tt and ss prints: a grown plan stops the run."""
    (bound,) = re.findall(r"^KITREF_BOUND\s*:=\s*(\d+)\s*$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    cells = celldesc.described(KIT)
    corners = template.liberty_corners()
    rows = sum(len(row.loads) for c in cells if not c.flop for k in corners for row in combinational.plan_rows(c, k))
    searches = sum(flipflop.plan_flop(c, k).transients for c in cells if c.flop for k in corners)
    assert (rows, searches) == (462, 718)
    assert int(bound) == rows + searches
