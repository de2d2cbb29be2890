"""Cell layouts on the anysupply template: rails, both NWells and their labels, pSD bands, the
boundary, pins, Via1 and Metal1 routing, and the stacks and ties of anysupply.pcells.

A cell script (cells/<cell>/<cell>.py) defines `build()`, which returns a CellLayout:

    cell = CellLayout("inv_2", sites=4)
    cell.template()                      # rails, wells and labels, pSD bands, prBoundary
    p = cell.stack(StackSpec("p", 1.12, diffusions="CCC"), x=0.385, y=0.27)
    cell.pin("Y", "Metal1", [(0.92, 0.40, 1.17, 2.92)])

`python -m anysupply gds CELL...` runs each script and writes build/gds/<cell>.gds (build_main).
Coordinates are um from the cell's lower left corner (the VSS rail's centre line is y = 0). Every
figure must lie on the 5 nm grid: an off-grid figure raises rather than being rounded.
"""
from __future__ import annotations

import runpy
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db

from . import template as t
from .pcells import library
from .pcells.halflatch import HalfLatch, HalfLatchSpec, half_latch
from .pcells.mosstack import Box, Stack, StackSpec, moved, stack
from .pcells.welltie import Tie, TieSpec, tie

ROOT = Path(__file__).resolve().parents[1]
DBU = 0.001
LABEL_PURPOSE = 25
PIN_PURPOSE = 2


def on_grid(value: float) -> bool:
    """On the kit's manufacturing grid."""
    return t.RULES.on_grid(value)


def _checked(box: Box) -> Box:
    if len(box) != 4:
        raise ValueError(f"a box has four figures, not {box!r}")
    left, bottom, right, top = box
    if not (right > left and top > bottom):
        raise ValueError(f"box {box} is empty or turned over")
    if not all(on_grid(value) for value in box):
        raise ValueError(f"box {box} is off the {t.GRID} um grid")
    return box


class CellLayout:
    """One cell under construction: a klayout.db Layout with the cell at the top."""

    def __init__(self, name: str, sites: int):
        if sites < 1:
            raise ValueError(f"{name}: a cell is at least one site wide, not {sites}")
        library.register()
        self.name = name
        self.sites = sites
        self.width = round(sites * t.SITE_WIDTH, 3)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    # ------------------------------------------------------------ shapes
    def layer(self, name: str) -> int:
        return self.layout.layer(*t.LAYERS[name])

    def rect(self, layer_name: str, box: Box) -> Box:
        self.cell.shapes(self.layer(layer_name)).insert(db.DBox(*_checked(box)))
        return box

    def text(self, layer: tuple[int, int], string: str, x: float, y: float) -> None:
        if not (on_grid(x) and on_grid(y)):
            raise ValueError(f"text {string!r} at ({x}, {y}) is off the grid")
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(string, x, y))

    # ------------------------------------------------------------ the template
    def template(self, lower_psd: bool = True, upper_psd: bool = True) -> None:
        """Everything that every cell carries: rails, wells and labels, pSD bands, prBoundary."""
        self.rails()
        self.wells()
        self.psd_bands(lower_psd, upper_psd)
        self.boundary()

    def rails(self) -> None:
        """VSS on Metal1 at y = 0, VDDH on Metal1 at y = HEIGHT, VDDL on the Metal2 rail inside."""
        w = self.width
        half = t.VSS_RAIL_WIDTH / 2
        self.pin("VSS", "Metal1", [(0.0, round(-half, 3), w, round(half, 3))], label_at=(round(w / 2, 3), 0.0))
        half = t.VDDH_RAIL_WIDTH / 2
        self.pin("VDDH", "Metal1", [(0.0, round(t.HEIGHT - half, 3), w, round(t.HEIGHT + half, 3))],
                 label_at=(round(w / 2, 3), t.HEIGHT))
        half = t.VDDL_RAIL_WIDTH / 2
        self.pin("VDDL", "Metal2", [(0.0, round(t.VDDL_RAIL_Y - half, 3), w, round(t.VDDL_RAIL_Y + half, 3))],
                 label_at=(round(w / 2, 3), t.VDDL_RAIL_Y))

    def wells(self) -> None:
        """Both NWells, full width and NWELL_EXT past each side, each labelled with its supply on 31/0."""
        left, right = -t.NWELL_EXT, round(self.width + t.NWELL_EXT, 3)
        self.rect("NWell", (left, t.VDDL_NWELL_BOTTOM, right, t.VDDL_NWELL_TOP))
        self.rect("NWell", (left, t.VDDH_NWELL_BOTTOM, right, t.VDDH_NWELL_TOP))
        middle = round(self.width / 2, 3)
        self.text(t.WELL_LABEL_LAYER, "VDDL", middle, round(t.VDDL_NWELL_TOP - 0.2, 3))
        self.text(t.WELL_LABEL_LAYER, "VDDH", middle, round(t.VDDH_NWELL_BOTTOM + 0.2, 3))

    def psd_bands(self, lower: bool = True, upper: bool = True) -> None:
        if lower:
            self.rect("pSD", (0.0, t.PSD_LOW[0], self.width, t.PSD_LOW[1]))
        if upper:
            self.rect("pSD", (0.0, t.PSD_HIGH[0], self.width, t.PSD_HIGH[1]))

    def boundary(self) -> None:
        self.rect("prBoundary", (0.0, 0.0, self.width, t.HEIGHT))

    # ------------------------------------------------------------ devices
    def stack(self, spec: StackSpec, x: float, y: float) -> Stack:
        """Place a mos_stack with its Activ's lower left corner at (x, y); return its geometry there."""
        found = stack(spec)  # raises on a bad spec before KLayout would draw an empty cell
        params = {"kind": spec.kind, "w": spec.w, "l": spec.l, "diffusions": spec.diffusions,
                  "cont_bottom": spec.cont_bottom, "cont_top": spec.cont_top, "poly_bottom": spec.poly_bottom,
                  "poly_top": spec.poly_top, "m1_width": spec.m1_width, "implant": spec.implant}
        self._place("mos_stack", params, x, y)
        return Stack(spec, moved(found.activ, x, y), [moved(g, x, y) for g in found.gates],
                     {k: round(v + x, 3) for k, v in found.columns.items()}, [moved(c, x, y) for c in found.contacts],
                     {k: moved(m, x, y) for k, m in found.metal1.items()}, [(n, moved(b, x, y)) for n, b in found.implants])

    def tie(self, spec: TieSpec, x: float, y: float) -> Tie:
        """Place a well_tie with its Activ's lower left corner at (x, y); return its geometry there."""
        found = tie(spec)
        params = {"kind": spec.kind, "w": spec.w, "h": spec.h, "contact_x": " ".join(f"{v:g}" for v in spec.contact_x),
                  "metal1": spec.metal1, "implant": spec.implant, "well": spec.well}
        self._place("well_tie", params, x, y)
        return Tie(spec, moved(found.activ, x, y), [moved(c, x, y) for c in found.contacts],
                   moved(found.metal1, x, y) if found.metal1 else None, [(n, moved(b, x, y)) for n, b in found.implants])

    def half_latch(self, spec: HalfLatchSpec, x: float) -> HalfLatch:
        """Place a half_latch with its left edge at x (it is drawn in cell coordinates from y = 0); return
        its geometry there (anysupply.pcells.halflatch)."""
        found = half_latch(spec)
        params = {"wn": spec.wn, "lnf": spec.lnf, "lnk": spec.lnk, "wp": spec.wp, "lpf": spec.lpf, "lpk": spec.lpk}
        self._place("half_latch", params, x, 0.0)
        shift = round(x, 3)
        return replace(found, shapes=[(n, moved(b, shift, 0.0)) for n, b in found.shapes],
                       xb_x=round(found.xb_x + shift, 3), x_x=round(found.x_x + shift, 3),
                       vss_x=tuple(round(v + shift, 3) for v in found.vss_x),
                       vddh_x=tuple(round(v + shift, 3) for v in found.vddh_x),
                       source_metal={k: [moved(b, shift, 0.0) for b in v] for k, v in found.source_metal.items()})

    def _place(self, pcell: str, params: dict, x: float, y: float) -> None:
        if not (on_grid(x) and on_grid(y)):
            raise ValueError(f"{pcell} at ({x}, {y}) is off the grid")
        variant = self.layout.create_cell(pcell, library.NAME, params)
        if variant is None or variant.bbox().empty():
            raise RuntimeError(f"the PCell {library.NAME}.{pcell} drew nothing for {params}")
        self.cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, y)))

    # ------------------------------------------------------------ wiring
    def via1(self, x: float, y: float, m1: tuple[float, float] | None = None,
             m2: tuple[float, float] | None = None) -> Box:
        """A Via1 (V1.a square) centred at (x, y) with Metal1 and Metal2 around it, (x, y) enclosures each.

        The defaults are the kit's: Metal1 V1.c left and right and V1.c1 (end caps) above and below;
        Metal2 Mn.c1 (end caps) left and right and Mn.c above and below. Metal1 that the caller draws
        may cover more."""
        r = t.RULES
        m1 = (r["V1_c"], r["V1_c1"]) if m1 is None else m1
        m2 = (r["Mn_c1"], r["Mn_c"]) if m2 is None else m2
        half = r["V1_a"] / 2
        cut = (round(x - half, 3), round(y - half, 3), round(x + half, 3), round(y + half, 3))
        self.rect("Via1", cut)
        for layer_name, (ex, ey) in (("Metal1", m1), ("Metal2", m2)):
            self.rect(layer_name, (round(cut[0] - ex, 3), round(cut[1] - ey, 3), round(cut[2] + ex, 3), round(cut[3] + ey, 3)))
        return cut

    def gate_contact(self, x: float, y: float) -> Box:
        """A Cont (Cnt.a square) on GatPoly centred at (x, y) with its GatPoly pad (Cnt.d around it).

        Returns the Cont; the caller draws the Metal1 over it (M1.c1 past two opposite sides) and
        keeps the Cont Cnt.e from any Activ."""
        r = t.RULES
        half = r["Cnt_a"] / 2
        pad = r["Cnt_d"]
        cut = (round(x - half, 3), round(y - half, 3), round(x + half, 3), round(y + half, 3))
        self.rect("Cont", cut)
        self.rect("GatPoly", (round(cut[0] - pad, 3), round(cut[1] - pad, 3), round(cut[2] + pad, 3), round(cut[3] + pad, 3)))
        return cut

    def wire(self, layer_name: str, box: Box) -> Box:
        """A routed rectangle; the same as rect, named for what it is."""
        return self.rect(layer_name, box)

    def pin(self, net: str, layer_name: str, boxes: list[Box], label_at: tuple[float, float] | None = None) -> None:
        """Metal of a port: the drawing shapes, the same shapes on the pin purpose, and the label text.

        The label lies on the metal's label purpose (8/25 for Metal1) at label_at, by default the
        centre of the first box, snapped to the grid."""
        if not boxes:
            raise ValueError(f"pin {net} has no shape")
        number, _ = t.LAYERS[layer_name]
        for box in boxes:
            self.rect(layer_name, box)
            self.cell.shapes(self.layout.layer(number, PIN_PURPOSE)).insert(db.DBox(*box))
        if label_at is None:
            first = boxes[0]
            label_at = (round(round((first[0] + first[2]) / 2 / t.GRID) * t.GRID, 3),
                        round(round((first[1] + first[3]) / 2 / t.GRID) * t.GRID, 3))
        if not any(b[0] <= label_at[0] <= b[2] and b[1] <= label_at[1] <= b[3] for b in boxes):
            raise ValueError(f"the label of {net} at {label_at} is on none of its shapes")
        self.text((number, LABEL_PURPOSE), net, *label_at)

    # ------------------------------------------------------------ output
    def finished(self) -> db.Cell:
        """The cell, flattened into one cell with no PCell below it."""
        self.cell.flatten(True)
        for other in [c for c in self.layout.each_cell() if c.cell_index() != self.cell.cell_index()]:
            self.layout.delete_cell(other.cell_index())
        return self.cell

    def write(self, path: Path) -> Path:
        cell = self.finished()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        cell.write(str(path), options)
        return path


# ---------------------------------------------------------------- python -m anysupply gds CELL...
def build_cell(name: str, root: Path = ROOT) -> Path:
    """Run cells/<name>/<name>.py's build() and write build/gds/<name>.gds under root."""
    script = Path(root) / "cells" / name / f"{name}.py"
    if not script.is_file():
        raise FileNotFoundError(f"{name}: no layout script {script}")
    namespace = runpy.run_path(str(script), run_name=f"anysupply_cell_{name}")
    build = namespace.get("build")
    if not callable(build):
        raise RuntimeError(f"{script} defines no build()")
    made = build()
    if not isinstance(made, CellLayout):
        raise RuntimeError(f"{script}: build() returned {type(made).__name__}, not a CellLayout")
    if made.name != name:
        raise RuntimeError(f"{script}: build() made the cell {made.name!r}, not {name!r}")
    return made.write(Path(root) / "build" / "gds" / f"{name}.gds")


def build_main(argv: list[str], root: Path = ROOT) -> int:
    if not argv:
        print("usage: python -m anysupply gds CELL...", file=sys.stderr)
        return 2
    for name in argv:
        path = build_cell(name, root)
        print(f"wrote {path.relative_to(root) if path.is_relative_to(root) else path}")
    return 0
