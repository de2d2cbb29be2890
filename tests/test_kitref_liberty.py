"""The Liberty writer for a library other than the project's: the kit's own cells (kitref/cells), from a record
of sg13g2_inv_2 (tests/cases/liberty/sg13g2_inv_2_tt.json, made by the characteriser on
tests/cases/kitref/sg13g2_inv_2_standin.spice), named after the kit's pattern from the cells' own supplies,
its areas from a library LEF, a tied pin written with its direction only, and a cell left out at a corner."""
import copy
import json
import shutil
from pathlib import Path

import pytest

from anysupply import celldesc, charrecord, liberty, template
from liberty_text import group

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "liberty"
RECORD = CASES / "sg13g2_inv_2_tt.json"
KIT = liberty.Library("kitref", "kitref: a test library", Path("kitref/cells"), Path("build/kitref/char"), "$PDK_ROOT/cells.lef")
LEF = """VERSION 5.8 ;
MACRO sg13g2_inv_2
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END sg13g2_inv_2
END LIBRARY
"""


def corner(name="tt"):
    return {c.name: c for c in template.liberty_corners()}[name]


def record():
    return charrecord.read(RECORD, celldesc.describe("sg13g2_inv_2", ROOT / "kitref" / "cells"))


def rendered(data=None):
    data = data or record()
    return liberty.render(corner(), [data], {data["cell"]: (7.2576, KIT.lef)}, ["build/kitref/char/tt/sg13g2_inv_2.json"], KIT)


# ---------------------------------------------------------------- the library's name
@pytest.mark.parametrize("name", ["tt", "ss"])
def test_the_projects_library_keeps_its_name(name):
    k = corner(name)
    assert liberty.library_name(liberty.PROJECT, k, {"VDDH": k.vddh, "VDDL": k.vddl, "VSS": 0.0}) + ".lib" == template.liberty_name(k)


@pytest.mark.parametrize("name, expected", [("tt", "kitref_typ_1p20V_25C"), ("ss", "kitref_slow_1p08V_125C")])
def test_a_kit_library_is_named_from_its_cells_one_supply(name, expected):
    k = corner(name)
    assert liberty.library_name(KIT, k, {"VDD": k.vddh, "VSS": 0.0}) == expected


@pytest.mark.parametrize("supplies", [{"A": 0.9, "B": 1.2, "VSS": 0.0}, {"B": 1.2, "A": 0.9, "VSS": 0.0}])
def test_two_levels_are_named_highest_first_in_either_order(supplies):
    assert liberty.library_name(KIT, corner(), supplies) == "kitref_typ_1p20V_0p90V_25C"


def test_a_library_with_no_supply_above_ground_fails():
    with pytest.raises(liberty.LibertyError, match="no supply above 0 V"):
        liberty.library_name(KIT, corner(), {"VSS": 0.0})


# ---------------------------------------------------------------- what the library says
def test_the_kit_library_states_its_cells_own_supplies():
    text = rendered()
    assert "library (kitref_typ_1p20V_25C)" in text and 'comment : "kitref: a test library";' in text
    assert "voltage_map (VDD, 1.2);" in text and "voltage_map (VSS, 0);" in text
    assert "VDDH" not in text and "VDDL" not in text
    cell = group(text, "cell (sg13g2_inv_2)")
    assert "/* area from $PDK_ROOT/cells.lef */" in cell and "area : 7.2576;" in cell
    assert "related_power_pin : VDD;" in group(cell, "pin (A)")


def test_a_tied_pin_is_written_with_its_direction_only():
    data = copy.deepcopy(record())
    data["pins"]["RESET_B"] = {"direction": "input", "related_power": "VDD", "related_ground": "VSS", "tied": "VDD"}
    text = rendered(data)
    assert group(text, "pin (RESET_B)") == "\n      direction : input;\n    "
    assert "capacitance" in group(text, "pin (A)")


def test_a_tied_pin_adds_no_input_level():
    """A tied pin related to a supply that no driven pin uses makes no input_voltage group."""
    data = copy.deepcopy(record())
    data["supplies"]["VDDX"] = 1.2
    data["pins"]["RESET_B"] = {"direction": "input", "related_power": "VDDX", "related_ground": "VSS", "tied": "VDDX"}
    assert "vddx_in" not in rendered(data)


# ---------------------------------------------------------------- areas from a library LEF
def test_area_from_a_library_lef_under_the_kit_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "cells.lef").write_text(LEF)
    assert liberty.area_of("sg13g2_inv_2", tmp_path, library_lef="$PDK_ROOT/cells.lef") == (pytest.approx(7.2576), "$PDK_ROOT/cells.lef")


def test_a_missing_library_lef_names_the_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(liberty.LibertyError, match=f"{tmp_path}/cells.lef: no such file"):
        liberty.area_of("sg13g2_inv_2", tmp_path, library_lef="$PDK_ROOT/cells.lef")


def test_a_library_lef_without_the_cell_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "cells.lef").write_text(LEF)
    with pytest.raises(liberty.LibertyError, match="no MACRO sg13g2_mux2_1"):
        liberty.area_of("sg13g2_mux2_1", tmp_path, library_lef="$PDK_ROOT/cells.lef")


# ---------------------------------------------------------------- writing from the library's folders
def kit_tree(tmp_path, monkeypatch):
    """A project root with the kit's inverter described, characterised at tt, and its macro in a LEF."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "cells.lef").write_text(LEF)
    shutil.copytree(ROOT / "kitref" / "cells" / "sg13g2_inv_2", tmp_path / "kitref" / "cells" / "sg13g2_inv_2")
    (tmp_path / "build" / "kitref" / "char" / "tt").mkdir(parents=True)
    shutil.copy(RECORD, tmp_path / "build" / "kitref" / "char" / "tt" / "sg13g2_inv_2.json")


def test_write_takes_the_librarys_folders_and_names_the_file_after_it(tmp_path, monkeypatch):
    kit_tree(tmp_path, monkeypatch)
    target = liberty.write(corner(), root=tmp_path, out=tmp_path / "build" / "kitref", library=KIT)
    assert target == tmp_path / "build" / "kitref" / "lib" / "kitref_typ_1p20V_25C.lib"
    first = target.read_text().splitlines()[0]
    assert first.startswith("/* Generated by `python -m anysupply liberty` from the characterised tables (build/kitref/char/tt/sg13g2_inv_2.json)")


def test_a_record_whose_cell_the_librarys_folder_does_not_describe_fails(tmp_path, monkeypatch):
    kit_tree(tmp_path, monkeypatch)
    shutil.rmtree(tmp_path / "kitref" / "cells" / "sg13g2_inv_2")
    with pytest.raises(celldesc.DescriptionError, match="kitref/cells/sg13g2_inv_2/sg13g2_inv_2.toml: missing"):
        liberty.write(corner(), root=tmp_path, out=tmp_path / "build" / "kitref", library=KIT)


def test_an_empty_records_folder_fails_naming_it(tmp_path, monkeypatch):
    kit_tree(tmp_path, monkeypatch)
    (tmp_path / "build" / "kitref" / "char" / "tt" / "sg13g2_inv_2.json").unlink()
    with pytest.raises(liberty.LibertyError, match="build/kitref/char/tt: no characterised cell"):
        liberty.write(corner(), root=tmp_path, out=tmp_path / "build" / "kitref", library=KIT)


def test_a_garbled_record_of_the_kit_library_names_the_file(tmp_path, monkeypatch):
    kit_tree(tmp_path, monkeypatch)
    path = tmp_path / "build" / "kitref" / "char" / "tt" / "sg13g2_inv_2.json"
    data = json.loads(path.read_text())
    del data["arcs"][0]["cell_rise"]
    path.write_text(json.dumps(data))
    with pytest.raises(charrecord.RecordError, match="sg13g2_inv_2.json: arc A->Y has no 9 x 9 cell_rise table"):
        liberty.write(corner(), root=tmp_path, out=tmp_path / "build" / "kitref", library=KIT)


# ---------------------------------------------------------------- leaving a cell out at a corner
def two_cell_tree(tmp_path, monkeypatch):
    """The kit tree with a second record: sg13g2_inv_2's, renamed sg13g2_inv_2b and described so."""
    kit_tree(tmp_path, monkeypatch)
    cells = tmp_path / "kitref" / "cells"
    (cells / "sg13g2_inv_2b").mkdir()
    text = (cells / "sg13g2_inv_2" / "sg13g2_inv_2.toml").read_text().replace('name = "sg13g2_inv_2"', 'name = "sg13g2_inv_2b"')
    (cells / "sg13g2_inv_2b" / "sg13g2_inv_2b.toml").write_text(text)
    data = json.loads(RECORD.read_text())
    data["cell"] = "sg13g2_inv_2b"
    (tmp_path / "build" / "kitref" / "char" / "tt" / "sg13g2_inv_2b.json").write_text(json.dumps(data))
    with open(tmp_path / "cells.lef", "a") as lef:
        lef.write(LEF.replace("sg13g2_inv_2", "sg13g2_inv_2b"))


def leaving(*entries):
    return liberty.Library(KIT.stem, KIT.comment, KIT.cells, KIT.char, KIT.lef, entries)


def test_a_cell_left_out_at_a_corner_is_not_written_and_the_library_says_so(tmp_path, monkeypatch):
    two_cell_tree(tmp_path, monkeypatch)
    text = liberty.write(corner(), root=tmp_path, out=tmp_path / "out", library=leaving("sg13g2_inv_2/tt")).read_text()
    assert "cell (sg13g2_inv_2b)" in text and "cell (sg13g2_inv_2)" not in text
    assert "/* Left out of this library though characterised: sg13g2_inv_2 (listed in signoff/pending). */" in text


def test_a_cell_left_out_at_another_corner_is_written(tmp_path, monkeypatch):
    two_cell_tree(tmp_path, monkeypatch)
    text = liberty.write(corner(), root=tmp_path, out=tmp_path / "out", library=leaving("sg13g2_inv_2/ss")).read_text()
    assert "cell (sg13g2_inv_2)" in text and "Left out" not in text


def test_leaving_out_a_cell_with_no_record_fails(tmp_path, monkeypatch):
    kit_tree(tmp_path, monkeypatch)
    with pytest.raises(liberty.LibertyError, match="no record of sg13g2_mux2_1, which --leave-out names"):
        liberty.write(corner(), root=tmp_path, out=tmp_path / "out", library=leaving("sg13g2_mux2_1/tt"))


def test_leaving_out_every_cell_fails(tmp_path, monkeypatch):
    kit_tree(tmp_path, monkeypatch)
    with pytest.raises(liberty.LibertyError, match="every characterised cell is left out at tt"):
        liberty.write(corner(), root=tmp_path, out=tmp_path / "out", library=leaving("sg13g2_inv_2/tt"))


# ---------------------------------------------------------------- the command line
@pytest.mark.parametrize("argv, says", [
    (["--cells", "kitref/cells"], "--cells: another library's options: give --library too"),
    (["--library", "anysupply"], "--library anysupply is the project's own library"),
    (["--library", "kitref", "--cells", "kitref/cells"], "library kitref: --cells and --char are needed"),
    (["--leave-out", "sg13g2_inv_2/tt"], "--leave-out: another library's options: give --library too"),
    (["--library", "kitref", "--cells", "kitref/cells", "--char", "x", "--leave-out", "sg13g2_inv_2"],
     "--leave-out sg13g2_inv_2: not CELL/CORNER"),
    (["--library", "kitref", "--cells", "kitref/cells", "--char", "x", "--leave-out", "sg13g2_inv_2/ff"],
     "--leave-out sg13g2_inv_2/ff: not CELL/CORNER"),
    (["--library", "kitref", "--cells", "kitref/cells", "--char", "x", "--leave-out", "sg13g2_nand2_1/tt"],
     "kitref/cells/sg13g2_nand2_1/sg13g2_nand2_1.toml: missing"),
])
def test_the_other_librarys_options_go_together(argv, says, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert liberty.main(argv) == 1
    assert says in capsys.readouterr().err
