"""The LEF reader (anysupply.lefread): a MACRO's SIZE, its pins and OBS, and the LEF files it must refuse."""
from pathlib import Path

import pytest

from anysupply import lefread

LEF = Path(__file__).parent / "cases" / "liberty" / "inv_2.lef"


def test_size_of_a_macro():
    assert lefread.macro_size(LEF, "inv_2") == (1.92, 5.46)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("SIZE 1.92 BY 5.46 ;", "SIZE 1.92 5.46 ;"), r"x.lef:\d+: unreadable SIZE: SIZE 1.92 5.46 ;"),
    (lambda t: t.replace("SIZE 1.92 BY 5.46 ;", ""), r"x.lef:\d+: MACRO inv_2 has no SIZE"),
    (lambda t: t.replace("MACRO inv_2", "MACRO inv_3"), r"x.lef: no MACRO inv_2"),
], ids=["garbled", "no-size", "no-macro"])
def test_a_lef_without_a_readable_size_fails_naming_the_file(tmp_path, edit, message):
    path = tmp_path / "x.lef"
    path.write_text(edit(LEF.read_text()))
    with pytest.raises(lefread.LefError, match=message):
        lefread.macro_size(path, "inv_2")


def test_a_missing_lef_names_the_file(tmp_path):
    with pytest.raises(lefread.LefError, match=r"none.lef: no such file"):
        lefread.macro_size(tmp_path / "none.lef", "inv_2")


# ---------------------------------------------------------------- macros(): pins, ports and OBS
PINS = Path(__file__).parent / "cases" / "pinaccess" / "just_wide.lef"


def test_macros_reads_pins_in_order_with_their_ports_and_the_obs_in_nm():
    [macro] = lefread.macros(PINS)
    assert (macro.name, macro.width, macro.height) == ("pin_x", 1.92, 5.46)
    assert list(macro.pins) == ["A", "Y", "VDDL", "VSS"]
    a = macro.pins["A"]
    assert (a.direction, a.use, a.shapes) == ("INPUT", "SIGNAL", {"Metal1": [(375, 1535, 585, 2245)]})
    assert macro.pins["VDDL"].shapes == {"Metal2": [(0, 690, 1920, 990)]}
    assert macro.obstructions == {"Metal1": [(1400, 400, 1600, 1370)], "Via1": [(1405, 745, 1595, 935)]}


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("RECT 0.375 1.535 0.585 2.245 ;", "RECT 0.375 1.535 0.585 ;"), r"x.lef:\d+: a RECT is four numbers"),
    (lambda t: t.replace("RECT 0.375 1.535 0.585 2.245 ;", "RECT 0.375 1.535 0.585 2.245"), r"x.lef:\d+: a statement that does not end"),
    (lambda t: t.replace("RECT 0.375 1.535 0.585 2.245 ;", "RECT 0.375 1.535 0.5855 2.245 ;"), r"x.lef:\d+: 0.5855 um is off the 1 nm grid"),
    (lambda t: t.replace("RECT 0.375 1.535 0.585 2.245 ;", "RECT 0.585 1.535 0.375 2.245 ;"), r"x.lef:\d+: the RECT is empty or turned over"),
    (lambda t: t.replace("RECT 0.375 1.535 0.585 2.245 ;", "POLYGON 0 0 1 1 1 0 ;"), r"x.lef:\d+: cannot read the line in PORT"),
    (lambda t: t.replace("      LAYER Metal1 ;\n        RECT 0.375", "        RECT 0.375"), r"x.lef:\d+: a RECT before any LAYER in PORT"),
    (lambda t: t.replace("    DIRECTION INPUT ;", "    DIRECTION ;"), r"x.lef:\d+: DIRECTION takes one word"),
    (lambda t: t.replace("  SYMMETRY X Y ;", "  SYMETRY X Y ;"), r"x.lef:\d+: cannot read the line in MACRO pin_x"),
    (lambda t: t.replace("  END A\n", ""), r"x.lef:\d+: cannot read the line in PIN A: PIN Y"),
    (lambda t: t.replace("END pin_x\n", ""), r"x.lef:\d+: cannot read the line in MACRO pin_x: END LIBRARY"),
    (lambda t: t.replace("END pin_x\n\nEND LIBRARY\n", ""), r"x.lef:\d+: MACRO pin_x has no END pin_x"),
    (lambda t: t.replace("  SIZE 1.92 BY 5.46 ;\n", ""), r"x.lef:\d+: MACRO pin_x has no SIZE"),
    (lambda t: t.replace("  PIN Y", "  PIN A"), r"x.lef:\d+: a second PIN A"),
    (lambda t: "UNITS\n" + t, r"x.lef:1: cannot read the line outside a MACRO"),
    (lambda t: t.split("MACRO")[0], r"x.lef: no MACRO"),
], ids=["three-figures", "no-semicolon", "off-grid", "turned-over", "polygon", "rect-before-layer", "direction", "unknown",
        "pin-unclosed", "macro-unclosed", "no-end", "no-size", "second-pin", "outside", "no-macro"])
def test_macros_fails_on_a_garbled_lef_naming_the_file_and_line(tmp_path, edit, message):
    path = tmp_path / "x.lef"
    path.write_text(edit(PINS.read_text()))
    with pytest.raises(lefread.LefError, match=message):
        lefread.macros(path)


def test_macros_of_a_missing_lef_names_the_file(tmp_path):
    with pytest.raises(lefread.LefError, match=r"none.lef: no such file"):
        lefread.macros(tmp_path / "none.lef")


def test_macros_reads_every_committed_cell_lef():
    root = Path(__file__).resolve().parents[1]
    for lef in sorted((root / "cells").glob("*/*.lef")):
        [macro] = lefread.macros(lef)
        assert macro.name == lef.stem and (macro.width, macro.height) == lefread.macro_size(lef, lef.stem)
