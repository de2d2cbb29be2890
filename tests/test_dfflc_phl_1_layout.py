"""dfflc_phl_1's layout script (cells/dfflc_phl_1/dfflc_phl_1.py): it writes one flat cell with both well
labels on 31/0 and the pins CLK, D and QN on Metal1 between the VDDL rail and the VDDH rail; the script
refuses a device outside its band and a half-latch whose keeper gate it does not recognise. The tests build
the cell into a temporary folder; they read no file under build/.
"""
from __future__ import annotations

import runpy
from pathlib import Path

import klayout.db as db
import pytest

from anysupply import layout, template as t

ROOT = Path(__file__).resolve().parents[1]
NAME = "dfflc_phl_1"
SCRIPT = ROOT / "cells" / NAME / f"{NAME}.py"
SIGNAL_PINS = ["CLK", "D", "QN"]


def pin_shapes(cell: db.Cell) -> dict[str, list[db.DBox]]:
    """Each Metal1 pin's shapes on 8/2, keyed by the label (8/25) that lies on them; a label on no pin shape
    or a pin shape with no label raises."""
    lay = cell.layout()
    boxes = [s.dbox for s in cell.shapes(lay.layer(8, layout.PIN_PURPOSE)).each() if s.is_box()]
    texts = [s.dtext for s in cell.shapes(lay.layer(8, layout.LABEL_PURPOSE)).each() if s.is_text()]
    found: dict[str, list[db.DBox]] = {}
    used = set()
    for text in texts:
        point = db.DPoint(text.x, text.y)
        mine = [i for i, b in enumerate(boxes) if b.contains(point)]
        if not mine:
            raise ValueError(f"the label {text.string} lies on no Metal1 pin shape")
        found.setdefault(text.string, []).extend(boxes[i] for i in mine)
        used.update(mine)
    if len(used) != len(boxes):
        raise ValueError(f"{len(boxes) - len(used)} Metal1 pin shape(s) carry no label")
    return found


def pins_outside_window(pins: dict[str, list[db.DBox]], names=SIGNAL_PINS) -> list[str]:
    """The signal pins with a shape outside y = PIN_Y_MIN to PIN_Y_MAX (above the VDDL rail, below the
    VDDH rail); a missing pin raises."""
    bad = []
    for name in names:
        if name not in pins:
            raise ValueError(f"no pin {name}")
        for box in pins[name]:
            if box.bottom < t.PIN_Y_MIN - 1e-6 or box.top > t.PIN_Y_MAX + 1e-6:
                bad.append(name)
    return bad


def texts_on(cell: db.Cell, layer: tuple[int, int]) -> list[str]:
    return sorted(s.text_string for s in cell.shapes(cell.layout().layer(*layer)).each() if s.is_text())


@pytest.fixture(scope="module")
def built_layout(tmp_path_factory) -> db.Layout:
    root = tmp_path_factory.mktemp("phl")
    (root / "cells" / NAME).mkdir(parents=True)
    (root / "cells" / NAME / f"{NAME}.py").write_text(SCRIPT.read_text())
    path = layout.build_cell(NAME, root=root)
    read = db.Layout()
    read.read(str(path))
    assert [c.name for c in read.each_cell()] == [NAME]  # flat, no PCell below it
    return read


@pytest.fixture
def built(built_layout) -> db.Cell:
    return built_layout.cell(NAME)


# ---------------------------------------------------------------- the built cell
def test_both_wells_are_labelled_on_the_nwell_drawing_layer(built):
    assert texts_on(built, t.WELL_LABEL_LAYER) == ["VDDH", "VDDL"]


def test_ports_are_labelled(built):
    assert texts_on(built, (8, layout.LABEL_PURPOSE)) == ["CLK", "D", "QN", "VDDH", "VSS"]
    assert texts_on(built, (10, layout.LABEL_PURPOSE)) == ["VDDL"]


def test_signal_pins_lie_between_the_rails(built):
    pins = pin_shapes(built)
    assert pins_outside_window(pins) == []


# ---------------------------------------------------------------- the script refuses what it cannot draw
def test_a_device_just_outside_its_band_fails():
    in_band = runpy.run_path(str(SCRIPT))["in_band"]
    low, high = t.NMOS_BAND

    class Probe:
        activ = (0.0, low, 0.81, high)

    in_band(Probe, t.NMOS_BAND, "probe")
    Probe.activ = (0.0, round(low - 0.005, 3), 0.81, high)
    with pytest.raises(ValueError, match="leaves the band"):
        in_band(Probe, t.NMOS_BAND, "probe")

