"""The LEF reader (anysupply.lefread): a MACRO's SIZE, and the LEF files it must refuse."""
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
