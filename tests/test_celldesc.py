"""The cell descriptions (cells/<cell>/<cell>.toml) and their reader: every cell folder has one, the
`cells` verb lists them with Python's standard library alone, signoff's own cell list names the same
cells, and a bad description fails naming its file."""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from anysupply import celldesc

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "celldesc"


def text_of(name):
    return (ROOT / "cells" / name / f"{name}.toml").read_text()


# ---------------------------------------------------------------- the library's descriptions
def test_every_cell_folder_has_a_description_that_reads():
    folders = sorted(p.name for p in (ROOT / "cells").iterdir() if p.is_dir())
    assert [c.name for c in celldesc.described()] == folders
    assert [c.name for c in celldesc.described(kind="logic")] == ["cclc_1", "dfflc_mscc_1", "dfflc_phl_1", "inv_2"]


def test_each_description_says_what_it_is_in_its_first_line():
    for cell in celldesc.described():
        assert text_of(cell.name).splitlines()[0].startswith(f"# {cell.name}'s description"), cell.name


def test_descriptions_carry_function_supplies_tolerance_and_settle_window():
    inv, cclc = celldesc.describe("inv_2"), celldesc.describe("cclc_1")
    assert [(p.name, p.direction, p.power, p.tolerates, p.function) for p in inv.pins] == [
        ("A", "input", "VDDL", "VDDH", None), ("Y", "output", "VDDL", None, "!A")]
    assert cclc.level_shifter == "LH" and cclc.pin("X").power == "VDDH"
    phl = celldesc.describe("dfflc_phl_1")
    assert phl.pin("D").tolerates == "VDDL" and phl.pin("CLK").tolerates == "VDDH"
    assert phl.flop == celldesc.Flop("CLK", "D", "D", ("IQ", "IQN")) and phl.settle_least == 2e-9
    assert inv.settle_least == 1.5e-9 and inv.settle_per_farad == 40e-12 / 1e-15
    tap = celldesc.describe("tap")
    assert tap.kind == "tap" and not tap.pins and len(tap.holds) == 3


def test_cells_verb_lists_the_names_with_the_standard_library_alone():
    """-S: no site-packages, as the system python3 has before `make venv`."""
    def names(*args):
        done = subprocess.run([sys.executable, "-S", "-m", "anysupply", "cells", *args], cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        return done.stdout.split()
    assert names() == ["cclc_1", "dfflc_mscc_1", "dfflc_phl_1", "inv_2", "tap"]
    assert names("--class", "logic") == ["cclc_1", "dfflc_mscc_1", "dfflc_phl_1", "inv_2"]
    assert names("--class", "fill") == []


def test_signoff_lists_the_described_cells():
    listed = tomllib.loads((ROOT / "signoff" / "anysupply.toml").read_text())["library"]["cells"]
    lines = celldesc.differences(listed, [c.name for c in celldesc.described()], "signoff/anysupply.toml [library] cells")
    assert lines == [], "\n".join(lines)


def test_differences_name_each_cell_that_is_in_one_list_only():
    assert celldesc.differences(["tap", "inv_2"], ["inv_2", "tap"], "L") == []
    assert celldesc.differences(["tap", "inv_2", "buf_4"], ["tap", "inv_2"], "L") == [
        "buf_4: listed in L, but no cells/buf_4/buf_4.toml describes it"]
    assert celldesc.differences(["tap"], ["tap", "inv_2"], "L") == ["inv_2: described in cells/inv_2/inv_2.toml, but not listed in L"]
    assert len(celldesc.differences(["a"], ["b"], "L")) == 2


def test_a_flip_flop_on_one_supply_reads():
    cell = celldesc.read(CASES / "one_supply_dff.toml")
    assert cell.supplies == ("VDD",) and cell.grounds == ("VSS",) and cell.highest_supply() == "VDD"
    assert [(p.name, p.function) for p in cell.outputs] == [("Q", "IQ"), ("Q_N", "IQN")]


# ---------------------------------------------------------------- bad descriptions
def edited(tmp_path, name, old, new, count=1):
    text = text_of(name)
    assert old in text, old
    path = tmp_path / f"{name}.toml"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("name, old, new, message", [
    ("inv_2", 'about = "inverter supplied from VDDL"\n', "", "the description has no 'about'"),
    ("inv_2", 'class = "logic"', 'class = "buffer"', "class 'buffer' is none of logic, tap, fill, tie"),
    ("inv_2", 'direction = "output"', 'direction = "inout"', "pin Y: direction 'inout' is none of input, output"),
    ("inv_2", 'function = "!A"', 'function = "!B"', "output Y: the function '!B' names B, no driven input of the cell"),
    ("inv_2", 'function = "!A"', 'function = "!(A"', "output Y: function '!(A': missing ')'"),
    ("inv_2", 'function = "!A"\n', "", "pin Y has no 'function'"),
    ("inv_2", 'tolerates = "VDDH"  # gate only: a VDDH level is safe\n', "", "pin A has no 'tolerates'"),
    ("cclc_1", 'power = "VDDH"', 'power = "VDDIO"', "pin X is related to VDDIO, which is not among the supplies"),
    ("inv_2", 'ground = "VSS"', 'ground = "VDDL"', "pin A is related to ground VDDL, which is not among the grounds"),
    ("inv_2", 'tolerates = "VDDH"', 'tolerates = "VDDX"', "pin A tolerates VDDX, which is not among the supplies"),
    ("inv_2", 'levels = { VDDH = "vddh", VDDL = "vddl" }', 'levels = { VDDH = "vddh", VDDL = "vdd" }', "the level of VDDL is 'vdd'"),
    ("inv_2", 'levels = { VDDH = "vddh", VDDL = "vddl" }', 'levels = { VDDH = "vddh" }', "levels name VDDH; the supplies are VDDH, VDDL"),
    ("inv_2", 'class = "logic"', 'class = "logic"\ncolour = "red"', "the description has unknown field(s) colour"),
    ("inv_2", 'name = "inv_2"', 'name = = "inv_2"', "not TOML"),
    ("inv_2", 'name = "inv_2"', 'name = "inv_3"', "names the cell 'inv_3', but the file is inv_2.toml"),
    ("dfflc_mscc_1", 'clock = "CLK"', 'clock = "CK"', "[flop]: the clock CK is no driven input pin"),
    ("dfflc_phl_1", 'function = "IQN"', 'function = "D"', "output QN: the function 'D' names D, no state of the flip-flop"),
    ("dfflc_phl_1", 'state = ["IQ", "IQN"]', 'state = ["IQ"]', "[flop]: state names 1 names, not two"),
    ("dfflc_phl_1", "least_s = 2e-9", "least_s = 0", "[settle]: least_s is 0, not a positive number of seconds"),
    ("tap", 'class = "tap"', 'class = "logic"', "holds is for a cell with no logic"),
], ids=["no-about", "class", "direction", "function-names-no-input", "garbled-function", "no-function", "no-tolerance",
        "related-supply", "related-ground", "tolerated-supply", "level", "levels-short", "unknown-field", "toml", "name",
        "flop-clock", "flop-output", "flop-state", "settle", "tap-as-logic"])
def test_a_bad_description_fails_naming_its_file(tmp_path, name, old, new, message):
    path = edited(tmp_path, name, old, new)
    with pytest.raises(celldesc.DescriptionError, match=re.escape(str(path)) + ": .*" + re.escape(message)):
        celldesc.read(path)


def test_the_unedited_descriptions_pass_the_same_reader(tmp_path):
    for name in ("inv_2", "cclc_1", "dfflc_mscc_1", "dfflc_phl_1", "tap"):
        assert celldesc.read(edited(tmp_path, name, "name", "name")).name == name


def test_a_tie_has_constant_outputs_only():
    head = 'name = "tie"\nclass = "tie"\nabout = "tie"\nsupplies = ["VDDH"]\ngrounds = ["VSS"]\nlevels = { VDDH = "vddh" }\n'
    pin = '[[pin]]\nname = "HI"\ndirection = "output"\npower = "VDDH"\nground = "VSS"\nfunction = "{}"\n'
    assert celldesc.parse(head + pin.format("1"), "tie.toml").outputs[0].function == "1"
    with pytest.raises(celldesc.DescriptionError, match="tie.toml: output HI of a tie cell has function 'A', not 0 or 1"):
        celldesc.parse(head + pin.format("A"), "tie.toml")


def test_missing_description_names_the_file(tmp_path):
    with pytest.raises(celldesc.DescriptionError, match=r"nand2_1.toml: missing"):
        celldesc.describe("nand2_1", tmp_path)


def test_a_cell_folder_with_no_description_fails(tmp_path):
    (tmp_path / "inv_2").mkdir()
    (tmp_path / "inv_2" / "inv_2.toml").write_text(text_of("inv_2"))
    (tmp_path / "buf_4").mkdir()
    with pytest.raises(celldesc.DescriptionError, match=r"buf_4.toml: missing"):
        celldesc.described(tmp_path)


def test_cells_verb_fails_on_a_bad_description(tmp_path, capsys):
    (tmp_path / "inv_2").mkdir()
    (tmp_path / "inv_2" / "inv_2.toml").write_text(text_of("inv_2").replace('class = "logic"', 'class = "buffer"'))
    assert celldesc.main(["--root", str(tmp_path)]) == 1
    assert "inv_2.toml: class 'buffer'" in capsys.readouterr().err


# ---------------------------------------------------------------- another folder; tied pins
KIT_CASES = Path(__file__).parent / "cases" / "kitcells"


def test_descriptions_come_from_another_folder_too():
    inv, mux = celldesc.describe("sg13g2_inv_2", KIT_CASES), celldesc.describe("sg13g2_mux2_1", KIT_CASES)
    assert inv.supplies == ("VDD",) and inv.level_of("VDD") == "vddh" and inv.path == KIT_CASES / "sg13g2_inv_2" / "sg13g2_inv_2.toml"
    assert [p.name for p in mux.inputs] == ["A0", "A1", "S"] and mux.tied == []
    assert [c.name for c in celldesc.described(KIT_CASES)] == ["sg13g2_dfrbp_1", "sg13g2_inv_2", "sg13g2_mux2_1"]


def test_a_tied_pin_is_a_pin_but_no_driven_input():
    cell = celldesc.describe("sg13g2_dfrbp_1", KIT_CASES)
    assert [p.name for p in cell.pins] == ["Q", "Q_N", "CLK", "D", "RESET_B"]
    assert [p.name for p in cell.inputs] == ["CLK", "D"] and [p.name for p in cell.outputs] == ["Q", "Q_N"]
    (reset,) = cell.tied
    assert (reset.name, reset.direction, reset.tied, reset.tolerates) == ("RESET_B", "input", "VDD", None)


def kit_edited(tmp_path, name, old, new):
    text = (KIT_CASES / name / f"{name}.toml").read_text()
    assert old in text, old
    path = tmp_path / f"{name}.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_a_tied_pin_may_state_its_tolerance(tmp_path):
    path = kit_edited(tmp_path, "sg13g2_dfrbp_1", 'tied = "VDD"', 'tied = "VSS"\ntolerates = "VDD"')
    (reset,) = celldesc.read(path).tied
    assert (reset.tied, reset.tolerates) == ("VSS", "VDD")


@pytest.mark.parametrize("old, new, message", [
    ('tied = "VDD"', 'tied = "VDDH"', "pin RESET_B is tied to VDDH, which is no supply or ground of the cell (VDD, VSS)"),
    ('tied = "VDD"', 'tied = 1', "pin RESET_B: tied is 1, not a string"),
    ('function = "IQN"', 'function = "IQN"\ntied = "VSS"', "output Q_N is tied (an input's field)"),
    ('tied = "VDD"', 'tied = "VDD"\ntolerates = "VDDX"', "pin RESET_B tolerates VDDX, which is not among the supplies"),
    ('clock = "CLK"', 'clock = "RESET_B"', "[flop]: the clock RESET_B is no driven input pin"),
    ('next_state = "D"', 'next_state = "D & RESET_B"', "[flop] next_state: the function 'D & RESET_B' names RESET_B, no driven input"),
], ids=["tied-to-no-supply", "tied-not-a-name", "tied-output", "tied-tolerance", "tied-clock", "tied-in-next-state"])
def test_a_bad_tied_pin_fails_naming_its_file(tmp_path, old, new, message):
    path = kit_edited(tmp_path, "sg13g2_dfrbp_1", old, new)
    with pytest.raises(celldesc.DescriptionError, match=re.escape(str(path)) + ": .*" + re.escape(message)):
        celldesc.read(path)


def test_a_function_of_a_tied_pin_fails(tmp_path):
    head = 'name = "and_tied"\nclass = "logic"\nabout = "x"\nsupplies = ["VDD"]\ngrounds = ["VSS"]\nlevels = { VDD = "vddh" }\n'
    pin = '[[pin]]\nname = "{}"\ndirection = "{}"\npower = "VDD"\nground = "VSS"\n{}\n'
    text = head + pin.format("A", "input", 'tolerates = "VDD"') + pin.format("B", "input", 'tied = "VDD"') + pin.format("X", "output", 'function = "A & B"')
    with pytest.raises(celldesc.DescriptionError, match="and_tied.toml: output X: the function 'A & B' names B, no driven input of the cell"):
        celldesc.parse(text, "and_tied.toml")
    only_tied = head + pin.format("B", "input", 'tied = "VDD"') + pin.format("X", "output", 'function = "1"')
    with pytest.raises(celldesc.DescriptionError, match="and_tied.toml: a logic cell needs an input that is not tied"):
        celldesc.parse(only_tied, "and_tied.toml")


@pytest.mark.parametrize("old, new, message", [
    ('levels = { VDD = "vddh" }', 'levels = {}', "levels name nothing; the supplies are VDD"),
    ('levels = { VDD = "vddh" }', 'levels = { VDD = "vdd" }', "the level of VDD is 'vdd', none of vddl, vddh"),
    ('function = "(A0 & !S) | (A1 & S)"', 'function = "(A0 & !S) | (A1 ? S)"', "output X: function '(A0 & !S) | (A1 ? S)': unknown character '?'"),
    ('function = "(A0 & !S) | (A1 & S)"', 'function = "(A0 & !S) | (A2 & S)"', "output X: the function '(A0 & !S) | (A2 & S)' names A2"),
], ids=["supply-without-level", "level-no-corner-gives", "unknown-function-token", "function-names-no-pin"])
def test_a_bad_kit_shaped_description_fails_naming_its_file(tmp_path, old, new, message):
    path = kit_edited(tmp_path, "sg13g2_mux2_1", old, new)
    with pytest.raises(celldesc.DescriptionError, match=re.escape(str(path)) + ": .*" + re.escape(message)):
        celldesc.read(path)


# ---------------------------------------------------------------- [convert]: a flip-flop's stated CLK high time
def test_a_flip_flop_states_its_clk_high_time_and_a_cell_without_one_reads_none():
    assert celldesc.describe("dfflc_mscc_1").convert_clk_high == pytest.approx(6e-9)
    assert celldesc.describe("inv_2").convert_clk_high is None


@pytest.mark.parametrize("name, old, new, message", [
    ("dfflc_mscc_1", "clk_high_s = 6e-9", "clk_high_s = 0", "[convert]: clk_high_s is 0, not a positive number of seconds"),
    ("dfflc_mscc_1", "clk_high_s = 6e-9", "clk_high_s = -6e-9", "[convert]: clk_high_s is -6e-09, not a positive number of seconds"),
    ("dfflc_mscc_1", "clk_high_s = 6e-9", 'clk_high_s = "6 ns"', "[convert]: clk_high_s is '6 ns', not a positive number of seconds"),
    ("dfflc_mscc_1", "clk_high_s = 6e-9", "clk_high_s = nan", "[convert]: clk_high_s is nan, not a positive number of seconds"),
    ("dfflc_mscc_1", "clk_high_s = 6e-9", "clk_high_s = true", "[convert]: clk_high_s is True, not a positive number of seconds"),
    ("dfflc_mscc_1", "clk_high_s = 6e-9", "clk_low_s = 6e-9", "[convert] has unknown field(s) clk_low_s"),
    ("inv_2", 'function = "!A"\n', 'function = "!A"\n\n[convert]\nclk_high_s = 6e-9\n', "[convert] states a CLK high time, and the cell is no flip-flop"),
], ids=["zero", "negative", "string", "nan", "bool", "unknown-field", "not-a-flip-flop"])
def test_a_bad_convert_table_fails_naming_its_file(tmp_path, name, old, new, message):
    path = edited(tmp_path, name, old, new)
    with pytest.raises(celldesc.DescriptionError, match=re.escape(str(path)) + ": .*" + re.escape(message)):
        celldesc.read(path)


def test_an_empty_convert_table_fails(tmp_path):
    path = edited(tmp_path, "dfflc_mscc_1", "clk_high_s = 6e-9", "")
    with pytest.raises(celldesc.DescriptionError, match=re.escape("[convert] states nothing")):
        celldesc.read(path)


def test_a_level_shifter_states_its_settling_time():
    cell = celldesc.describe("cclc_1")
    assert cell.convert_settle == pytest.approx(8e-9) and cell.convert_clk_high is None
    assert celldesc.describe("dfflc_mscc_1").convert_settle is None


@pytest.mark.parametrize("name, old, new, message", [
    ("cclc_1", "settle_s = 8e-9", "settle_s = 0.0", "[convert]: settle_s is 0.0, not a positive number of seconds"),
    ("cclc_1", "settle_s = 8e-9", "settle_s = inf", "[convert]: settle_s is inf, not a positive number of seconds"),
    ("cclc_1", "settle_s = 8e-9", "clk_high_s = 8e-9", "[convert] states a CLK high time, and the cell is no flip-flop"),
    ("dfflc_mscc_1", "clk_high_s = 6e-9", "settle_s = 6e-9", "[convert] states a settling time, and the cell is no level shifter"),
], ids=["zero", "infinite", "clk-on-a-shifter", "settle-on-a-flip-flop"])
def test_a_bad_settling_time_fails_naming_its_file(tmp_path, name, old, new, message):
    path = edited(tmp_path, name, old, new)
    with pytest.raises(celldesc.DescriptionError, match=re.escape(str(path)) + ": .*" + re.escape(message)):
        celldesc.read(path)


def test_a_convert_key_that_is_no_table_fails(tmp_path):
    text = text_of("dfflc_mscc_1").replace("[convert]\nclk_high_s = 6e-9\n", "")
    path = tmp_path / "dfflc_mscc_1.toml"
    path.write_text(text.replace('class = "logic"', 'class = "logic"\nconvert = 6e-9', 1))
    with pytest.raises(celldesc.DescriptionError, match=re.escape(f"{path}: convert is no table")):
        celldesc.read(path)


# ---------------------------------------------------------------- a pin's note
def test_a_pin_states_a_note_and_others_none():
    d = celldesc.describe("dfflc_phl_1").pin("D")
    assert d.note.startswith("Drive D from inv_2 or a stronger VDDL driver")
    assert celldesc.describe("dfflc_phl_1").pin("CLK").note is None


@pytest.mark.parametrize("new, shown", [('note = ""', "''"), ("note = 3", "3"), ('note = "  "', "'  '")],
                         ids=["empty", "number", "blank"])
def test_a_note_that_is_no_sentence_fails(tmp_path, new, shown):
    path = edited(tmp_path, "inv_2", 'tolerates = "VDDH"', f'tolerates = "VDDH"\n{new}')
    with pytest.raises(celldesc.DescriptionError, match=re.escape(f"pin A: note is {shown}, not a sentence")):
        celldesc.read(path)
