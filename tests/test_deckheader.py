"""The deck header (anysupply.deckheader), which every deck the project writes begins with."""
import pytest

from anysupply import deckheader


def test_header_lines_in_their_order():
    lines = deckheader.header("ss", 125.0, "a title", ".option method=gear", {"vdd": 1.08, "vddl": 0.7425}, ["/a/cell.spice", "b.sp"])
    assert lines == ["* a title", ".lib cornerMOSlv.lib mos_ss", ".temp 125", ".option method=gear",
                     ".param vdd=1.08", ".param vddl=0.7425", '.include "/a/cell.spice"', '.include "b.sp"']


def test_header_without_title_options_or_includes():
    assert deckheader.header("tt", -40.0) == [".lib cornerMOSlv.lib mos_tt", ".temp -40"]


@pytest.mark.parametrize("process", ["nokit", "TT", ""])
def test_a_process_the_model_library_has_not_fails(process):
    with pytest.raises(ValueError, match=f"unknown process corner {process!r}"):
        deckheader.header(process, 25.0)
