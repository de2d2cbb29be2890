"""The characterised record read against the cell's description (anysupply.charrecord): a record made from
another description fails, naming the record, the description and what differs."""
import json
from pathlib import Path

import pytest

from anysupply import celldesc, charrecord

CASES = Path(__file__).parent / "cases" / "liberty"


def written(tmp_path, name, edit):
    data = json.loads((CASES / f"{name}_tt.json").read_text())
    edit(data)
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("name", ["inv_2", "cclc_1", "dfflc_mscc_1", "dfflc_phl_1"])
def test_each_case_record_agrees_with_its_description(name):
    charrecord.read(CASES / f"{name}_tt.json", celldesc.describe(name))


@pytest.mark.parametrize("name, edit, message", [
    ("dfflc_phl_1", lambda d: d["pins"]["D"].update(tolerates="VDDH"), "pin D is .*'VDDH'.* in the record, .*'VDDL'.* in .*dfflc_phl_1.toml"),
    ("inv_2", lambda d: d["pins"]["Y"].update(function="A"), "pin Y is .* in the record"),
    ("inv_2", lambda d: d["pins"].pop("A"), "pins Y, .*describes A, Y"),
    ("cclc_1", lambda d: d.pop("level_shifter"), "level_shifter None, .*cclc_1.toml says LH"),
    ("dfflc_mscc_1", lambda d: d["flop"].update(next_state="!D"), r"flip-flop \('CLK', 'D', '!D'"),
    ("inv_2", lambda d: d.update(cell="inv_3"), "a record of inv_3, not of inv_2"),
], ids=["tolerance", "function", "pins", "level-shifter", "next-state", "cell"])
def test_a_record_from_another_description_fails(tmp_path, name, edit, message):
    path = written(tmp_path, name, edit)
    with pytest.raises(charrecord.RecordError, match=rf"{path}: {message}"):
        charrecord.read(path, celldesc.describe(name))


def test_a_flip_flop_record_for_a_cell_described_with_no_flip_flop_fails(tmp_path):
    cell = celldesc.describe("dfflc_phl_1")
    plain = celldesc.CellDescription(cell.name, cell.kind, cell.about, cell.supplies, cell.grounds, cell.levels, cell.pins)
    with pytest.raises(charrecord.RecordError, match="a flip-flop, .* describes none"):
        charrecord.read(CASES / "dfflc_phl_1_tt.json", plain)


def test_a_pin_with_no_direction_fails(tmp_path):
    path = written(tmp_path, "inv_2", lambda d: d["pins"]["A"].pop("direction"))
    with pytest.raises(charrecord.RecordError, match=rf"{path}: pin A has no direction"):
        charrecord.read(path)


def test_a_tied_pin_enters_the_record_with_its_level_and_no_tolerance():
    cell = celldesc.describe("sg13g2_dfrbp_1", Path(__file__).parent / "cases" / "kitcells")
    entries = charrecord.pin_entries(cell)
    assert list(entries) == ["Q", "Q_N", "CLK", "D", "RESET_B"]
    assert entries["RESET_B"] == {"direction": "input", "related_power": "VDD", "related_ground": "VSS", "tied": "VDD"}
    assert entries["D"] == {"direction": "input", "related_power": "VDD", "related_ground": "VSS", "tolerates": "VDD"}
