"""Liberty, Verilog and datasheet of the flip-flops, from tests/cases/liberty/dfflc_mscc_1_tt.json and
dfflc_phl_1_tt.json (the characteriser's output on the stand-ins in tests/cases/sequential, at tt with
VDDL_NOM = 0.825 V): the ff group and its timing groups, D's tolerance, the model's edge path and checks,
garbled inputs that must fail naming the file, and a model that iverilog compiles and runs."""
import copy
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from anysupply import celldesc, cellnetlist, charrecord, datasheet, liberty, template, verilog
from liberty_text import group

CASES = Path(__file__).parent / "cases" / "liberty"
ROOT = Path(__file__).parent.parent
CASE_VDDL = 0.825


def tt():
    return template.corners(CASE_VDDL)["tt"]


def char(name):
    return charrecord.read(CASES / f"{name}_tt.json")


def rendered(*datas):
    datas = datas or (char("dfflc_mscc_1"), char("dfflc_phl_1"))
    areas = {d["cell"]: (30.0, f"cells/{d['cell']}/{d['cell']}.lef") for d in datas}
    return liberty.render(tt(), list(datas), areas, [f"build/char/tt/{d['cell']}.json" for d in datas])


# ---------------------------------------------------------------- the descriptions
def test_descriptions_relate_d_and_clk_to_vddl_and_the_output_to_vddh():
    for name, out, function in (("dfflc_mscc_1", "Q", "IQ"), ("dfflc_phl_1", "QN", "IQN")):
        cell = celldesc.describe(name)
        assert cell.flop is not None and cell.flop.clock == "CLK" and cell.flop.next_state == "D"
        assert cell.pin("D").power == "VDDL" and cell.pin("CLK").power == "VDDL"
        assert cell.pin(out).power == "VDDH" and cell.pin(out).function == function


@pytest.mark.parametrize("name", ["inv_2", "cclc_1", "dfflc_mscc_1", "dfflc_phl_1"])
def test_each_inputs_tolerance_is_what_its_schematic_dictates(name):
    """An input that reaches a diffusion tolerates its own supply only; a gate-only input tolerates VDDH."""
    cell = celldesc.describe(name)
    schematic = ROOT / "cells" / name / f"{name}.spice"
    for pin in cell.inputs:
        assert pin.tolerates == cellnetlist.tolerance_in_schematic(schematic, cell, pin.name), f"{name}.{pin.name}"


def test_tolerance_of_a_pass_gate_input_is_its_own_supply(tmp_path):
    path = tmp_path / "pass.spice"
    path.write_text(".subckt dfflc_phl_1 CLK D QN VDDH VDDL VSS\nXMN1 D CLK QN VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert cellnetlist.tolerance_in_schematic(path, celldesc.describe("dfflc_phl_1"), "D") == "VDDL"
    assert cellnetlist.tolerance_in_schematic(path, celldesc.describe("dfflc_phl_1"), "CLK") == "VDDH"


def test_tolerance_of_a_garbled_transistor_line_fails_naming_the_line(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt dfflc_phl_1 CLK D QN VDDH VDDL VSS\nXMN1 D CLK sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(Exception, match=r"garbled\.spice:2: cannot read the line .*a MOS device is"):
        cellnetlist.tolerance_in_schematic(path, celldesc.describe("dfflc_phl_1"), "D")


# ---------------------------------------------------------------- Liberty
def test_ff_group_and_output_functions():
    text = rendered()
    mscc, phl = group(text, "cell (dfflc_mscc_1)"), group(text, "cell (dfflc_phl_1)")
    for cell in (mscc, phl):
        assert 'ff (IQ, IQN) {\n      next_state : "D";\n      clocked_on : "CLK";\n    }' in cell
    assert 'function : "IQ";' in group(mscc, "pin (Q)")
    assert 'function : "IQN";' in group(phl, "pin (QN)")


def test_timing_types_of_the_clock_the_data_and_the_output():
    cell = group(rendered(), "cell (dfflc_phl_1)")
    clk, d, qn = group(cell, "pin (CLK)"), group(cell, "pin (D)"), group(cell, "pin (QN)")
    assert "clock : true;" in clk and "timing_type : min_pulse_width;" in clk
    assert "timing_type : setup_rising;" in d and "timing_type : hold_rising;" in d
    assert 'related_pin : "CLK";\n        timing_type : setup_rising;' in d
    assert "timing_type : rising_edge;" in qn and 'related_pin : "CLK";' in qn
    for pin in (clk, d):
        assert "related_power_pin : VDDL;" in pin and "related_ground_pin : VSS;" in pin
    assert "related_power_pin : VDDH;" in qn


def test_d_names_what_it_tolerates():
    """PHL's D reaches the pass gate's diffusion: its input_voltage stops at VDDL; CLK tolerates VDDH."""
    text = rendered(char("dfflc_phl_1"))
    d, clk = group(text, "pin (D)"), group(text, "pin (CLK)")
    assert "input_voltage : vddl_in;" in d
    assert "input_voltage : vddl_in_vddh_tolerant;" in clk
    level = group(text, "input_voltage (vddl_in)")
    assert f"vimax : {tt().vddl:g};" in level


def test_constraint_tables_are_written_as_characterised():
    data = char("dfflc_phl_1")
    d = group(group(rendered(data), "cell (dfflc_phl_1)"), "pin (D)")
    setup = d[d.index("timing_type : setup_rising;"):]
    rise = data["flop"]["setup_rising"]["rise"]
    fall = data["flop"]["setup_rising"]["fall"]
    assert rise != fall  # unequal, so that a swapped pair shows
    first_rise = ", ".join(liberty.fmt(v * 1e9) for v in rise[0])
    first_fall = ", ".join(liberty.fmt(v * 1e9) for v in fall[0])
    assert setup.index(f'values ("{first_rise}"') < setup.index(f'values ("{first_fall}"')
    assert "rise_constraint (constraint_3x3)" in setup and "fall_constraint (constraint_3x3)" in setup


def test_constraint_template_indexes_the_constrained_and_the_related_pin():
    template_text = group(rendered(), "lu_table_template (constraint_3x3)")
    assert "variable_1 : constrained_pin_transition;" in template_text
    assert "variable_2 : related_pin_transition;" in template_text


def test_leakage_states_name_clock_data_and_output():
    cell = group(rendered(char("dfflc_mscc_1")), "cell (dfflc_mscc_1)")
    for when in ("!CLK & !D & !Q", "CLK & D & Q", "!CLK & D & Q"):
        assert f'when : "{when}";' in cell


@pytest.mark.parametrize("edit, message", [
    (lambda f: f["setup_rising"].pop("rise"), "setup_rising rise is no 3 x 3 table"),
    (lambda f: f["hold_rising"]["fall"][1].pop(), "hold_rising fall is no 3 x 3 table"),
    (lambda f: f["setup_rising"]["fall"][0].__setitem__(0, "x"), "holds a value that is no number"),
    (lambda f: f["min_pulse_width"].__setitem__("low", 0), "min_pulse_width low is 0"),
    (lambda f: f.pop("next_state"), "has no 'next_state'"),
], ids=["no-table", "short-row", "text", "zero-width", "no-next-state"])
def test_garbled_flop_data_fails_naming_the_file(tmp_path, edit, message):
    data = json.loads((CASES / "dfflc_phl_1_tt.json").read_text())
    edit(data["flop"])
    path = tmp_path / "dfflc_phl_1.json"
    path.write_text(json.dumps(data))
    with pytest.raises(charrecord.RecordError, match=rf"{path}: flip-flop dfflc_phl_1.*{message}"):
        charrecord.read(path)


# ---------------------------------------------------------------- Verilog
def model(name, edit=None):
    data = json.loads((CASES / f"{name}_tt.json").read_text())
    if edit:
        edit(data)
    return verilog.render(name, verilog.model_data(data), "lib/tt.lib")


def test_model_is_an_edge_triggered_register_with_the_stated_entries(tmp_path):
    data = char("dfflc_phl_1")
    text = model("dfflc_phl_1")
    assert "always @(posedge CLK) IQ <= D;" in text and "assign QN = ~IQ;" in text
    i, j = verilog.ENTRY
    arc = data["arcs"][0]
    rise, fall = arc["cell_rise"][i][j] * 1e9, arc["cell_fall"][i][j] * 1e9
    assert f"(posedge CLK => (QN -: D)) = ({rise:.3f}, {fall:.3f});" in text
    ci, cj = verilog.CONSTRAINT_ENTRY
    setup = max(data["flop"]["setup_rising"][e][ci][cj] for e in ("rise", "fall")) * 1e9
    hold = max(data["flop"]["hold_rising"][e][ci][cj] for e in ("rise", "fall")) * 1e9
    if setup >= 0 and hold >= 0:
        assert f"$setup(D, posedge CLK, {setup:.3f});" in text and f"$hold(posedge CLK, D, {hold:.3f});" in text
    else:
        assert f"$setuphold(posedge CLK, D, {setup:.3f}, {hold:.3f});" in text
    widths = data["flop"]["min_pulse_width"]
    assert f"$width(posedge CLK, {widths['high'] * 1e9:.3f});" in text and f"$width(negedge CLK, {widths['low'] * 1e9:.3f});" in text


def test_mscc_model_is_not_inverted(tmp_path):
    text = model("dfflc_mscc_1")
    assert "assign Q = IQ;" in text and "(posedge CLK => (Q +: D))" in text


def test_negative_setup_goes_into_setuphold(tmp_path):
    lines = verilog.flop_checks({"clock": "CLK", "flop": None} and {"flop": {
        "clock": "CLK", "constraint_index_1": [0.01, 0.2, 1.5], "constraint_index_2": [0.01, 0.2, 1.5],
        "constraints": {"setup_rising": {"pin": "D", "rise_constraint": [-0.05] * 9, "fall_constraint": [-0.06] * 9},
                        "hold_rising": {"pin": "D", "rise_constraint": [0.2] * 9, "fall_constraint": [0.1] * 9}},
        "widths": {"high": 0.3, "low": 0.2}}})
    assert "    $setuphold(posedge CLK, D, -0.050, 0.200);" in lines
    assert not any("$setup(" in line or "$hold(" in line for line in lines)


def test_flop_with_no_hold_fails_naming_the_file(tmp_path):
    data = json.loads((CASES / "dfflc_phl_1_tt.json").read_text())
    data["flop"].pop("hold_rising")
    path = tmp_path / "build" / "char" / "tt" / "dfflc_phl_1.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data))
    with pytest.raises(verilog.VerilogError, match=rf"{path}: flip-flop dfflc_phl_1 has no 'hold_rising'"):
        verilog.write("dfflc_phl_1", root=tmp_path)


@pytest.mark.parametrize("name", ["dfflc_mscc_1", "dfflc_phl_1"])
def test_model_compiles_and_captures_on_the_rising_edge(tmp_path, name):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp are needed (the Debian package iverilog)"
    text = model(name)
    out = "QN" if name == "dfflc_phl_1" else "Q"
    (tmp_path / "cell.v").write_text(text)
    (tmp_path / "bench.v").write_text(f"""`timescale 1ns/1ps
module bench;
  reg CLK = 0, D = 0;
  wire O;
  {name} dut (.CLK(CLK), .D(D), .{out}(O));
  initial begin
    #5 D = 1; #5 CLK = 1; #5 $display("after rise D=1: %b", O);
    #5 D = 0; #5 $display("D=0, CLK high: %b", O);
    CLK = 0; #5 $display("CLK fell: %b", O);
    #5 CLK = 1; #5 $display("after rise D=0: %b", O);
    $finish;
  end
endmodule
""")
    for defines in ([], ["-DUSE_POWER_PINS"]):
        if defines:
            bench = (tmp_path / "bench.v").read_text().replace("dut (", "dut (.VDDH(), .VDDL(), .VSS(), ")
            (tmp_path / "bench.v").write_text(bench)
        run = subprocess.run([iverilog, *defines, "-o", str(tmp_path / "sim"), str(tmp_path / "cell.v"), str(tmp_path / "bench.v")],
                             capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        shown = subprocess.run([vvp, str(tmp_path / "sim")], capture_output=True, text=True).stdout
        one, zero = ("0", "1") if out == "QN" else ("1", "0")
        assert f"after rise D=1: {one}" in shown and f"D=0, CLK high: {one}" in shown and f"CLK fell: {one}" in shown
        assert f"after rise D=0: {zero}" in shown


# ---------------------------------------------------------------- datasheet
def test_datasheet_has_the_edge_the_constraints_and_the_spec_rows():
    data = char("dfflc_phl_1")
    rows = datasheet.bound_rows("dfflc_phl_1", ROOT)
    text = datasheet.render(data, (30.0, "cells/dfflc_phl_1/dfflc_phl_1.lef"), rows, template.liberty_name(tt()), data["run"]["date"])
    assert text.splitlines()[0].startswith("<!-- Generated by `python -m anysupply datasheet dfflc_phl_1`")
    assert "| CLK | D | QN after |" in text and "| rising | 1 | 0 |" in text and "| rising | 0 | 1 |" in text
    assert "CLK >|" in text.replace(" ", "").replace("CLK>", "CLK >") or " CLK >" in text
    setup = data["flop"]["setup_rising"]["rise"][0][0] * 1e12
    assert f"| D 10 ps | {setup:.1f} |" in text
    for row in ("static_dfflc_phl_1", "cin_dfflc_phl_1"):
        assert f"| {row} |" in text
    d = next(line for line in text.splitlines() if line.startswith("| D |"))
    assert "| VDDL |" in d.split("VSS to VDDL", 1)[1]  # related VDDL, tolerates VDDL
