"""The Liberty writer on a level shifter: cclc_1 as the characteriser gave it on the stand-in netlist
(tests/cases/liberty/cclc_1_tt.json, at VDDL_NOM = 0.825 V) and a LEF macro of 3.84 x 5.46 um."""
import json
import re
from pathlib import Path

import pytest

from anysupply import charrecord, liberty, template
from liberty_text import group

# The case cclc_1_tt.json was characterised at VDDL_NOM = 0.825 V; the corners are built from that.
CASE_VDDL = 0.825

CASES = Path(__file__).parent / "cases" / "liberty"
CHAR = CASES / "cclc_1_tt.json"
LEF = CASES / "cclc_1.lef"


def tt():
    return template.corners(CASE_VDDL)["tt"]


def rendered(data=None):
    data = data or charrecord.read(CHAR)
    area = (liberty.area_from_lef(LEF, "cclc_1"), "cells/cclc_1/cclc_1.lef")
    return liberty.render(tt(), [data], {"cclc_1": area}, ["build/char/tt/cclc_1.json"])


def numbers(body):
    return [float(v) for v in re.findall(r"[-\d.e+]+", body.replace("values", ""))]


def edited(tmp_path, change):
    data = json.loads(CHAR.read_text())
    change(data)
    path = tmp_path / "cclc_1.json"
    path.write_text(json.dumps(data, indent=1))
    return path


# ---------------------------------------------------------------- the level shifter's attributes
def test_cell_is_a_low_to_high_level_shifter_with_the_corner_levels():
    cell = group(rendered(), "cell (cclc_1)")
    head = cell[:cell.index("pg_pin")]
    for line in ("is_level_shifter : true;", "level_shifter_type : LH;",
                 "input_voltage_range (0.825, 0.825);", "output_voltage_range (1.2, 1.2);", "area : 20.9664;"):
        assert line in head


def test_a_is_the_data_pin_at_vddl_and_x_swings_to_vddh():
    text = rendered()
    cell = group(text, "cell (cclc_1)")
    a, x = group(cell, "pin (A)"), group(cell, "pin (X)")
    assert "level_shifter_data_pin : true;" in a and "level_shifter_data_pin" not in x
    assert "related_power_pin : VDDL;" in a and "input_voltage : vddl_in_vddh_tolerant;" in a
    assert "related_power_pin : VDDH;" in x and "output_voltage : vddh_out;" in x
    assert 'function : "A";' in x and "timing_sense : positive_unate;" in x
    tolerant = group(text, "input_voltage (vddl_in_vddh_tolerant)")
    assert "vih : 0.5775;" in tolerant and "vil : 0.2475;" in tolerant and "vimax : 1.2;" in tolerant
    out = group(text, "output_voltage (vddh_out)")
    assert "vomax : 1.2;" in out and "voh : 1.08;" in out and "vol : 0.12;" in out
    assert "capacitance : 0.00516105;" in a


def test_inverter_gets_no_level_shifter_attribute():
    data = charrecord.read(CASES / "inv_2_tt.json")
    text = liberty.render(template.corners(0.90)["tt"], [data], {"inv_2": (10.4832, "cells/inv_2/inv_2.lef")}, ["x"])
    assert "level_shifter" not in text and "voltage_range" not in text


def test_tables_energy_by_supply_and_leakage_by_state():
    data = json.loads(CHAR.read_text())
    arc = data["arcs"][0]
    x = group(group(rendered(), "cell (cclc_1)"), "pin (X)")
    timing = group(x, "timing ()")
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert numbers(group(timing, f"{kind} (delay_5x5)")) == pytest.approx([v / 1e-9 for row in arc[kind] for v in row], rel=1e-5)
    powers = re.findall(r"internal_power \(\) \{.*?related_pg_pin : (\w+);", x, re.S)
    assert powers == ["VDDH", "VDDL"]
    for supply in ("VDDH", "VDDL"):
        body = x[x.index(f"related_pg_pin : {supply};"):]
        assert numbers(group(body, "fall_power (energy_5x5)"))[0] == pytest.approx(arc["fall_energy"][supply][0][0] / 1e-12, rel=1e-5)
    cell = group(rendered(), "cell (cclc_1)")
    for state in data["leakage"]:
        for supply, watts in state["supplies_w"].items():
            if supply == "VSS":
                continue
            m = re.search(rf'when : "{re.escape(state["when"])}";\s*related_pg_pin : {supply};\s*value : ([\d.e+-]+);', cell)
            assert m and float(m.group(1)) == pytest.approx(watts / 1e-12, rel=1e-5)


# ---------------------------------------------------------------- refusals
def swap(data):
    data["pins"]["A"]["related_power"], data["pins"]["X"]["related_power"] = "VDDH", "VDDL"


def test_swapped_related_supplies_are_refused_naming_the_file(tmp_path):
    with pytest.raises(charrecord.RecordError, match=r"cclc_1.json: cclc_1: level_shifter LH, but its data pins swing to 1.2 V and its outputs to 0.825 V"):
        charrecord.read(edited(tmp_path, swap))


@pytest.mark.parametrize("pin", ["A", "X"])
def test_a_level_shifter_on_one_level_is_refused(tmp_path, pin):
    """Just past the limit: data pin and output on the same supply are no LH shifter."""
    other = {"A": "VDDH", "X": "VDDL"}[pin]

    def change(data):
        data["pins"][pin]["related_power"] = other

    with pytest.raises(charrecord.RecordError, match=r"level_shifter LH, but its data pins swing to (1.2|0.825) V and its outputs to \1 V"):
        charrecord.read(edited(tmp_path, change))


def test_the_same_levels_pass_as_high_to_low_only_when_swapped(tmp_path):
    def change(data):
        swap(data)
        data["level_shifter"] = "HL"

    assert charrecord.read(edited(tmp_path, change))["level_shifter"] == "HL"
    with pytest.raises(charrecord.RecordError, match="level_shifter HL, but its data pins swing to 0.825 V and its outputs to 1.2 V"):
        charrecord.read(edited(tmp_path, lambda data: data.update(level_shifter="HL")))


def test_an_unknown_level_shifter_type_is_refused(tmp_path):
    with pytest.raises(charrecord.RecordError, match=r"cclc_1.json: cclc_1: level_shifter 'LHX' is none of LH, HL"):
        charrecord.read(edited(tmp_path, lambda data: data.update(level_shifter="LHX")))


def test_a_pin_related_to_no_supply_is_refused(tmp_path):
    def change(data):
        data["pins"]["X"]["related_power"] = "VDDIO"

    with pytest.raises(charrecord.RecordError, match=r"cclc_1.json: cclc_1: pin X is related to VDDIO, no supply of the data"):
        charrecord.read(edited(tmp_path, change))


def test_a_level_shifter_with_no_data_pin_is_refused(tmp_path):
    def change(data):
        del data["pins"]["A"]["level_shifter_data_pin"]

    with pytest.raises(charrecord.RecordError, match=r"needs its data pins on one level .*data pins at \[\] V"):
        charrecord.read(edited(tmp_path, change))
