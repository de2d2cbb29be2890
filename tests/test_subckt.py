"""The .subckt reader (anysupply.subckt): '+' lines joined, SPICE's case-blind names, the nets it gives the
characterisers and the LEF writer, and the lines it must refuse, naming the file and line."""
from pathlib import Path

import pytest

from anysupply import subckt

CASE = Path(__file__).parent / "cases" / "subckt" / "continued.spice"


def test_continued_ports_and_devices_are_joined():
    part = subckt.read(CASE, "Buf_X")
    assert part.name == "Buf_X" and part.ports == ("A", "x", "VDDH", "VDDL", "vss")
    first = part.devices[0]
    assert (first.name, first.drain, first.gate, first.source, first.body, first.line) == ("XMP0", "xb", "A", "VDDL", "VDDL", 5)
    assert part.elements[0].params == ("w=1.12u", "l=0.13u", "ng=1")
    assert (part.line, part.end) == (3, 13)


def test_names_are_compared_case_folded_and_returned_as_written():
    part = subckt.read(CASE, "buf_x")  # .SUBCKT Buf_X
    assert part.name == "Buf_X" and part.has_port("X") and part.has_port("VSS")
    assert part.diffusion_nets() == {"xb", "vddl", "vss", "x", "vddh"}
    assert part.gate_nets() == {"a", "xb"}
    # xb, XB and xb are one net; A and a are the port A; 0 is ground
    assert part.internal_nets() == ["xb", "mid"]
    assert [d.polarity for d in part.devices] == ["p", "n", "p", "n"]


def test_the_other_subcircuit_is_read_alone():
    part = subckt.read(CASE, "other")
    assert part.ports == ("A", "Y", "VSS") and len(part.elements) == 1


@pytest.mark.parametrize("text, message", [
    (".subckt t A Y\nXMN0 Y A VSS sg13_lv_nmos w=1u\n.ends\n", "line 2: cannot read the line 'XMN0 Y A VSS sg13_lv_nmos w=1u' in .subckt t: a MOS device is"),
    (".subckt t A Y\nXMN0 Y\n.ends\n", "line 2: cannot read the line 'XMN0 Y' in .subckt t: an instance is"),
    (".subckt t A Y\nthis line is no SPICE\n.ends\n", "line 2: cannot read the line 'this line is no SPICE' in .subckt t"),
    (".subckt t A Y\nC1 A\n.ends\n", "line 2: cannot read the line 'C1 A' in .subckt t: a C element is"),
    (".subckt t A Y\nXMN0 Y A VSS VSS sg13_lv_nmos\n", "line 1: .subckt t has no .ends"),
    (".subckt t A Y\n.ends\n.subckt T B\n.ends\n", "line 3: .subckt t appears twice (first at line 1)"),
    (".subckt\n", "line 1: .subckt line names no subcircuit"),
    ("+ A Y\n", "line 1: a continuation line with no line before it"),
    (".subckt u A Y\n.ends\n", "no .subckt t"),
], ids=["mos-three-nodes", "short-instance", "no-element", "short-capacitor", "no-ends", "twice", "nameless", "lone-plus", "absent"])
def test_unreadable_text_fails_naming_the_line(text, message):
    with pytest.raises(subckt.SubcktError, match="^" + message.replace("(", r"\(").replace(")", r"\)")):
        subckt.parse(text, "t")


def test_a_file_names_itself_in_each_message(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("* bad\n.subckt t A Y\nXMN0 Y\n.ends\n")
    with pytest.raises(subckt.SubcktError, match=rf"^{path}:3: cannot read the line"):
        subckt.read(path, "t")
    with pytest.raises(subckt.SubcktError, match=rf"^{tmp_path / 'none.spice'}: no such file"):
        subckt.read(tmp_path / "none.spice", "t")
    with pytest.raises(subckt.SubcktError, match=rf"^{path}: no \.subckt u"):
        subckt.read(path, "u")
