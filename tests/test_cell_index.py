"""A combinational cell's own table index ([index] of its description): the reader's limits, the plan and the
decks on it, the record that carries it, and the Liberty writer's one template pair for each distinct index.

The ngspice case runs on tests/cases/kitref/sg13g2_inv_2_standin.spice (the kit's inverter at the device
sizes of its layout) with an index of 2 slews and 3 loads, 6 transients at tt."""
import copy
import dataclasses
import json
import re
from pathlib import Path

import pytest

from anysupply import celldesc, cellnetlist, charrecord, liberty, spice, template
from anysupply import characterise as verb
from anysupply import combinational as ch
from anysupply.charconditions import LOADS, SLEWS, loads_of, slews_of
from liberty_text import group

ROOT = Path(__file__).parent.parent
KIT = ROOT / "kitref" / "cells"
STANDIN = Path(__file__).parent / "cases" / "kitref" / "sg13g2_inv_2_standin.spice"
RECORD = Path(__file__).parent / "cases" / "liberty" / "sg13g2_inv_2_tt.json"
LIBRARY = liberty.Library("kitref", "kitref: a test library", Path("kitref/cells"), Path("build/kitref/char"), "$PDK_ROOT/cells.lef")

# The library's 5 x 5 with every midpoint: 9 slews and 9 loads.
SLEWS_9 = (10e-12, 30e-12, 50e-12, 125e-12, 200e-12, 400e-12, 600e-12, 1050e-12, 1.5e-9)
LOADS_9 = (1e-15, 4.5e-15, 8e-15, 19e-15, 30e-15, 55e-15, 80e-15, 115e-15, 150e-15)


def tt():
    return {c.name: c for c in template.liberty_corners()}["tt"]


def kit_inverter(slews=None, loads=None):
    """The kit inverter's description (kitref/cells), its index replaced by the given one (None: the library's)."""
    cell = celldesc.describe("sg13g2_inv_2", KIT)
    return dataclasses.replace(cell, index_slews=slews, index_loads=loads)


# ---------------------------------------------------------------- the description
def with_index(tmp_path, body, name="sg13g2_mux2_1", root=KIT):
    """The description of `name` with an [index] table of `body` added at its end, written to a file."""
    path = tmp_path / f"{name}.toml"
    path.write_text((root / name / f"{name}.toml").read_text() + "\n[index]\n" + body + "\n")
    return path


def test_a_stated_index_reads_and_the_library_default_stands_where_none_is_stated(tmp_path):
    cell = celldesc.read(with_index(tmp_path, "slews_s = [10e-12, 125e-12, 1.5e-9]\nloads_f = [1e-15, 4.5e-15]"))
    assert cell.index_slews == (10e-12, 125e-12, 1.5e-9) and cell.index_loads == (1e-15, 4.5e-15)
    assert slews_of(cell) == (10e-12, 125e-12, 1.5e-9) and loads_of(cell) == (1e-15, 4.5e-15)
    plain = celldesc.describe("sg13g2_mux2_1", KIT)
    assert plain.index_slews is None and slews_of(plain) == SLEWS and loads_of(plain) == LOADS


def test_slews_alone_keep_the_librarys_loads(tmp_path):
    cell = celldesc.read(with_index(tmp_path, "slews_s = [10e-12, 20e-12]"))
    assert slews_of(cell) == (10e-12, 20e-12) and loads_of(cell) == LOADS


def test_the_least_index_two_points_just_above_zero_reads(tmp_path):
    cell = celldesc.read(with_index(tmp_path, "slews_s = [1e-18, 2e-18]\nloads_f = [1e-21, 1.0000001e-21]"))
    assert len(slews_of(cell)) == 2 and len(loads_of(cell)) == 2


@pytest.mark.parametrize("body, message", [
    ("slews_s = [10e-12, 200e-12, 50e-12]", "[index]: slews_s is not increasing (2e-10 then 5e-11)"),
    ("loads_f = [1e-15, 8e-15, 8e-15]", "[index]: loads_f is not increasing (8e-15 then 8e-15)"),
    ("slews_s = [10e-12]", "[index]: slews_s has 1 point(s), fewer than 2"),
    ("loads_f = []", "[index]: loads_f has 0 point(s), fewer than 2"),
    ("slews_s = [0, 10e-12]", "[index]: slews_s holds 0, not a positive value"),
    ("loads_f = [-1e-15, 8e-15]", "[index]: loads_f holds -1e-15, not a positive value"),
    ("slews_s = [10e-12, \"50p\"]", "[index]: slews_s is [1e-11, '50p'], not a list of numbers"),
    ("slews_s = 10e-12", "[index]: slews_s is 1e-11, not a list"),
    ("slew_s = [10e-12, 50e-12]", "[index] has unknown field(s) slew_s"),
    ("", "[index] states neither slews_s nor loads_f"),
], ids=["slews-falling", "loads-repeated", "one-point", "no-point", "zero", "negative", "no-number", "no-list",
        "unknown-field", "empty"])
def test_a_bad_index_fails_naming_the_file(tmp_path, body, message):
    path = with_index(tmp_path, body)
    with pytest.raises(celldesc.DescriptionError, match=re.escape(f"{path}: {message}")):
        celldesc.read(path)


def test_a_flip_flop_keeps_the_librarys_index(tmp_path):
    path = with_index(tmp_path, "slews_s = [10e-12, 50e-12]", "sg13g2_dfrbp_1")
    with pytest.raises(celldesc.DescriptionError, match=re.escape(f"{path}: [index] is for a combinational logic cell")):
        celldesc.read(path)


def test_a_cell_with_no_logic_takes_no_index(tmp_path):
    path = with_index(tmp_path, "loads_f = [1e-15, 8e-15]", "tap", ROOT / "cells")
    with pytest.raises(celldesc.DescriptionError, match=re.escape(f"{path}: [index] is for a combinational logic cell")):
        celldesc.read(path)


# ---------------------------------------------------------------- the plan and the decks
def test_the_plan_on_a_stated_index_has_a_row_a_slew_and_a_transient_a_load():
    rows = ch.plan_rows(kit_inverter(SLEWS_9, LOADS_9), tt())
    assert [r.slew for r in rows] == list(SLEWS_9)
    assert all(r.loads == LOADS_9 for r in rows) and sum(len(r.loads) for r in rows) == 81


def test_the_library_cells_plan_keeps_the_librarys_index():
    rows = ch.plan_rows(celldesc.describe("inv_2"), tt())
    assert [r.slew for r in rows] == list(SLEWS) and all(r.loads == LOADS for r in rows)


def test_a_row_of_a_stated_index_ramps_at_its_slew_and_alters_each_of_its_loads():
    cell = kit_inverter(SLEWS_9, LOADS_9)
    row = ch.plan_rows(cell, tt())[3]  # 125 ps: a point the library's index does not have
    deck, times = ch.row_deck(row, cellnetlist.read_netlist(STANDIN, cell))
    assert times["ramp"] == pytest.approx(125e-12 / 0.6)
    assert [float(v) for v in re.findall(r"alter cn_y = (\S+)", deck)] == pytest.approx(list(LOADS_9))


def test_the_count_of_a_stated_index_is_checked_before_anything_runs(tmp_path):
    cell = kit_inverter(SLEWS_9, LOADS_9)
    budget = spice.Budget("characterisation of kitref/cells", 80)
    with pytest.raises(spice.SpiceError, match="plan of 81 transients exceeds the bound of 80"):
        verb.characterise([cell], [tt()], {cell.name: cellnetlist.read_netlist(STANDIN, cell)}, budget, tmp_path / "runs",
                          out=tmp_path / "char")
    assert not (tmp_path / "runs").exists()


def test_a_run_on_a_stated_index_writes_its_index_and_tables_of_its_shape(tmp_path, capsys):
    """2 slews x 3 loads at tt: 6 transients; the capacitance at the slew nearest 50 ps and the least load."""
    cell = kit_inverter((50e-12, 400e-12), (2e-15, 20e-15, 60e-15))
    budget = spice.Budget("characterisation of kitref/cells", 6)
    written = verb.characterise([cell], [tt()], {cell.name: cellnetlist.read_netlist(STANDIN, cell)}, budget, tmp_path / "runs",
                                out=tmp_path / "char")
    assert "6 of 6 planned transients done" in capsys.readouterr().out
    path = written[cell.name, "tt"]
    data = charrecord.read(path, cell)
    assert data["index_slew"] == [50e-12, 400e-12] and data["index_load"] == [2e-15, 20e-15, 60e-15]
    (arc,) = data["arcs"]
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert len(arc[kind]) == 2 and all(len(row) == 3 for row in arc[kind])
        assert all(row[0] < row[1] < row[2] for row in arc[kind])  # more load, more delay and slew
    assert all(len(arc["rise_energy"]["VDD"][i]) == 3 for i in range(2))
    assert data["pins"]["A"]["capacitance_at"] == {"slew": 50e-12, "load": 2e-15}
    assert data["run"]["transients"] == 6
    # The same record against the description with the library's index: another description, characterise again.
    with pytest.raises(charrecord.RecordError, match=re.escape(f"{path}: index_slew [5e-11, 4e-10], ") + ".*characterise sg13g2_inv_2 again"):
        charrecord.read(path, kit_inverter())


# ---------------------------------------------------------------- the record
def written(tmp_path, edit):
    data = json.loads(RECORD.read_text())
    edit(data)
    path = tmp_path / "sg13g2_inv_2.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda d: d["index_slew"].reverse(), r"index_slew \[1\.5e-09, .*\] is not two or more positive values, increasing"),
    (lambda d: d.update(index_load=[1e-15]), r"index_load \[1e-15\] is not two or more positive values, increasing"),
    (lambda d: d["index_load"].__setitem__(0, 0.0), r"index_load \[0\.0, .*\] is not two or more positive values, increasing"),
    (lambda d: d["index_slew"].__setitem__(2, "200p"), r"index_slew is .*'200p'.*, not a list of numbers"),
    (lambda d: d.update(index_slew=1e-11), r"index_slew is 1e-11, not a list of numbers"),
], ids=["falling", "one-point", "zero", "no-number", "no-list"])
def test_a_garbled_index_in_a_record_fails_naming_the_file(tmp_path, edit, message):
    path = written(tmp_path, edit)
    with pytest.raises(charrecord.RecordError, match=re.escape(str(path)) + ": " + message):
        charrecord.read(path)


def test_a_record_on_a_stated_index_against_a_description_on_another_fails():
    """The case record is on the kit inverter's 9 x 9; a description on the library's 5 x 5 or on 9 other loads refuses it."""
    assert charrecord.read(RECORD, kit_inverter(SLEWS_9, LOADS_9))["index_load"] == list(LOADS_9)
    with pytest.raises(charrecord.RecordError, match=r"index_slew \[1e-11, 3e-11, .*\], .* gives \[1e-11, 5e-11, .*characterise sg13g2_inv_2 again"):
        charrecord.read(RECORD, kit_inverter())
    with pytest.raises(charrecord.RecordError, match=r"index_load \[1e-15, 4\.5e-15, .*characterise sg13g2_inv_2 again"):
        charrecord.read(RECORD, kit_inverter(SLEWS_9, tuple(2 * v for v in LOADS_9)))


# ---------------------------------------------------------------- the Liberty: one template pair an index
def regridded(name, slews, loads):
    """The case record of sg13g2_inv_2 named `name`, on another index: each entry of its tables is a figure
    of its place (slew i, load j), so that a table shows which index it was written on."""
    data = copy.deepcopy(json.loads(RECORD.read_text()))
    data["cell"], data["index_slew"], data["index_load"] = name, list(slews), list(loads)

    def grid(scale):
        return [[scale * (1 + i + j / 10) for j in range(len(loads))] for i in range(len(slews))]

    for arc in data["arcs"]:
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            arc[kind] = grid(1e-11)
        for kind in ("rise_energy", "fall_energy"):
            arc[kind] = {s: grid(1e-15) for s in arc[kind]}
    return data


def rendered(cells):
    areas = {d["cell"]: (7.2576, LIBRARY.lef) for d in cells}
    return liberty.render(tt(), cells, areas, sorted(f"build/kitref/char/tt/{d['cell']}.json" for d in cells), LIBRARY)


def index_texts(body):
    return re.findall(r'index_1 \("([^"]*)"\);', body) + re.findall(r'index_2 \("([^"]*)"\);', body)


NINE = ("0.01, 0.03, 0.05, 0.125, 0.2, 0.4, 0.6, 1.05, 1.5", "0.001, 0.0045, 0.008, 0.019, 0.03, 0.055, 0.08, 0.115, 0.15")
FIVE = ("0.01, 0.05, 0.2, 0.6, 1.5", "0.001, 0.008, 0.03, 0.08, 0.15")


@pytest.mark.parametrize("nine_first", [True, False], ids=["9-point-cell-first", "9-point-cell-last"])
@pytest.mark.parametrize("given_reversed", [False, True], ids=["given-in-order", "given-reversed"])
def test_each_cell_names_its_own_index_in_either_order(nine_first, given_reversed):
    """sg13g2_inv_2 comes before sg13g2_inv_2b by name: the 9-point cell is one, then the other."""
    first, second = ("sg13g2_inv_2", "sg13g2_inv_2b")
    nine, five = (first, second) if nine_first else (second, first)
    cells = [regridded(nine, SLEWS_9, LOADS_9), regridded(five, SLEWS, LOADS)]
    text = rendered(cells[::-1] if given_reversed else cells)
    assert text.count("lu_table_template (") == 2 and text.count("power_lut_template (") == 2
    assert index_texts(group(text, "lu_table_template (delay_9x9)")) == list(NINE)
    assert index_texts(group(text, "power_lut_template (energy_9x9)")) == list(NINE)
    assert index_texts(group(text, "lu_table_template (delay_5x5)")) == list(FIVE)
    assert index_texts(group(text, "power_lut_template (energy_5x5)")) == list(FIVE)
    # The templates come in the order of the cells' names, and so do the cells.
    order = ["delay_9x9", "delay_5x5"] if nine_first else ["delay_5x5", "delay_9x9"]
    assert [m for m in re.findall(r"lu_table_template \((\w+)\)", text)] == order
    assert text.index(f"cell ({first})") < text.index(f"cell ({second})")
    for name, size in ((nine, "9x9"), (five, "5x5")):
        cell = group(text, f"cell ({name})")
        named = set(re.findall(r"(?:cell_rise|cell_fall|rise_transition|fall_transition) \((\w+)\)", cell))
        assert named == {f"delay_{size}"}
        assert set(re.findall(r"(?:rise_power|fall_power) \((\w+)\)", cell)) == {f"energy_{size}"}
        rows = re.findall(r'"([^"]*)"', group(cell, f"cell_rise (delay_{size})"))
        assert len(rows) == int(size[0]) and all(len(r.split(", ")) == int(size[0]) for r in rows)
    assert "default_max_transition : 1.5;" in text
    assert text == rendered(cells if given_reversed else cells[::-1])  # the order given changes nothing


def test_two_indices_of_one_size_take_two_names():
    other = tuple(2 * v for v in SLEWS)
    text = rendered([regridded("sg13g2_inv_2", SLEWS, LOADS), regridded("sg13g2_inv_2b", other, LOADS)])
    assert re.findall(r"lu_table_template \((\w+)\)", text) == ["delay_5x5", "delay_5x5_2"]
    assert re.findall(r"power_lut_template \((\w+)\)", text) == ["energy_5x5", "energy_5x5_2"]
    assert "cell_rise (delay_5x5_2)" in group(text, "cell (sg13g2_inv_2b)")
    assert "default_max_transition : 3;" in text  # the longest slew of any index


def test_cells_that_share_an_index_share_one_template_pair():
    text = rendered([regridded("sg13g2_inv_2", SLEWS_9, LOADS_9), regridded("sg13g2_inv_2b", SLEWS_9, LOADS_9)])
    assert re.findall(r"lu_table_template \((\w+)\)", text) == ["delay_9x9"]
    assert re.findall(r"power_lut_template \((\w+)\)", text) == ["energy_9x9"]


def test_the_template_names_say_the_size_slews_by_loads():
    cells = [regridded("sg13g2_inv_2", SLEWS_9, LOADS[:3])]
    assert liberty.index_templates(cells) == {(SLEWS_9, LOADS[:3]): ("delay_9x3", "energy_9x3")}
