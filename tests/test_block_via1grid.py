"""The routed block's signal Via1 against the routing grid (anysupply.block.via1grid): each signal net's
Via1, named by the kit or by a VIAS entry, counted on and off the DEF's Metal2 X and Metal1 Y tracks; a
missing or garbled DEF fails."""
from pathlib import Path

import pytest

from anysupply.block import via1grid

CASE = Path(__file__).parent / "cases" / "block" / "via1_grid.def"


def test_signal_via1_are_counted_and_those_off_the_grid_named():
    count = via1grid.read(CASE)
    assert count.vias == [("a", 4800, 4200), ("a", 5040, 4200), ("b", 9600, 4410)]
    assert count.off_grid() == [("a", 5040, 4200), ("b", 9600, 4410)]
    assert (count.x_track, count.y_track) == ((480, 480), (420, 420))


def test_main_prints_the_counts(capsys):
    assert via1grid.main([str(CASE)]) == 0
    out = capsys.readouterr().out
    assert "off the grid: net a, Via1 at (5.04, 4.2) um" in out
    assert out.splitlines()[-1].endswith("3 signal Via1, 2 off the grid: 1 off the Metal2 tracks (x, 0.48 um apart), "
                                         "1 off the Metal1 tracks (y, 0.42 um apart)")


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("TRACKS X 480 DO 41 STEP 480 LAYER Metal2 ;\n", ""), "no TRACKS X for Metal2"),
    (lambda t: t.replace("TRACKS Y 420 DO 25 STEP 420 LAYER Metal1 ;", "TRACKS Y 420 DO STEP 420 LAYER Metal1 ;"), r"x.def:\d+: garbled TRACKS"),
    (lambda t: t.replace("Via1_XY", "Via9XY"), r"x.def:\d+: net a: cannot read 'Via9XY'"),
    (lambda t: t.replace("( 5040 4200 ) Via1_XY", "( 5040 ) Via1_XY"), r"x.def:\d+: net a: cannot read the point"),
    (lambda t: t.replace("END NETS\n", ""), "no NETS section"),
    (lambda t: t.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""), "no UNITS"),
    (lambda t: t.replace(" + LAYERS Metal1 Via1 Metal2 ", " "), r"x.def:\d+: a VIAS entry with no \+ LAYERS"),
], ids=["no-tracks", "garbled-tracks", "unknown-via", "garbled-point", "no-nets", "no-units", "vias-entry"])
def test_a_garbled_def_fails(tmp_path, edit, message, capsys):
    path = tmp_path / "x.def"
    path.write_text(edit(CASE.read_text()))
    with pytest.raises(via1grid.ViaGridError, match=message):
        via1grid.read(path)
    assert via1grid.main([str(path)]) == 2


def test_a_missing_def_fails(tmp_path):
    with pytest.raises(via1grid.ViaGridError, match="none.def: no such file"):
        via1grid.read(tmp_path / "none.def")
