"""The KLayout PCell library `anysupply`: mos_stack, well_tie and half_latch.

    from anysupply.pcells import library
    library.register()
    cell = layout.create_cell("mos_stack", "anysupply", {"kind": "n", "w": 0.74, "diffusions": "CCC"})

Parameters are numbers in um (not strings, unlike SG13_dev's PCells). The geometry comes from
anysupply.pcells.mosstack, anysupply.pcells.welltie and anysupply.pcells.halflatch, which cell scripts also read.
"""
from __future__ import annotations

import klayout.db as db

from .. import template
from . import halflatch as latch_geometry
from . import mosstack as stack_geometry
from . import welltie as tie_geometry

NAME = template.LIBRARY
# Parameter defaults: the geometry modules' own, which take the kit's rules by name (a stack of the
# shortest gates with the least end caps and Cont enclosures; the half-latch of dfflc_phl_1).
STACK = stack_geometry.StackSpec("n", 0.74)
LATCH = latch_geometry.HalfLatchSpec()


def _draw(cell: db.Cell, layer_name: str, box) -> None:
    layout = cell.layout()
    cell.shapes(layout.layer(*template.LAYERS[layer_name])).insert(db.DBox(*box))


class MosStack(db.PCellDeclarationHelper):
    """Gates in a row over one Activ strip; `diffusions` says which diffusions are contacted."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "n or p", default="n", choices=[["nMOS", "n"], ["pMOS", "p"]])
        self.param("w", self.TypeDouble, "Width of each gate (um)", default=STACK.w)
        self.param("l", self.TypeDouble, "Gate length (um)", default=STACK.l)
        self.param("diffusions", self.TypeString, "Diffusions: C contacted, - shared uncontacted", default="CC")
        self.param("cont_bottom", self.TypeDouble, "Activ below the lowest Cont (um)", default=STACK.cont_bottom)
        self.param("cont_top", self.TypeDouble, "Activ above the highest Cont (um)", default=STACK.cont_top)
        self.param("poly_bottom", self.TypeDouble, "GatPoly below the Activ (um)", default=STACK.poly_bottom)
        self.param("poly_top", self.TypeDouble, "GatPoly above the Activ (um)", default=STACK.poly_top)
        self.param("m1_width", self.TypeDouble, "Metal1 strip width (um)", default=STACK.m1_width)
        self.param("implant", self.TypeBoolean, "Draw pSD and NWell around a pMOS stack", default=False)

    def display_text_impl(self):
        return f"mos_stack({self.kind} {self.diffusions} w={self.w} l={self.l})"

    def spec(self) -> stack_geometry.StackSpec:
        return stack_geometry.StackSpec(self.kind, self.w, self.l, self.diffusions, self.cont_bottom, self.cont_top,
                                        self.poly_bottom, self.poly_top, self.m1_width, self.implant)

    def produce_impl(self):
        found = stack_geometry.stack(self.spec())
        _draw(self.cell, "Activ", found.activ)
        for box in found.gates:
            _draw(self.cell, "GatPoly", box)
        for box in found.contacts:
            _draw(self.cell, "Cont", box)
        for box in found.metal1.values():
            _draw(self.cell, "Metal1", box)
        for layer_name, box in found.implants:
            _draw(self.cell, layer_name, box)


class WellTie(db.PCellDeclarationHelper):
    """ntap1 or ptap1 shapes with no nBuLay."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "ntap or ptap", default="ptap", choices=[["ntap1", "ntap"], ["ptap1", "ptap"]])
        self.param("w", self.TypeDouble, "Activ width (um)", default=stack_geometry.CONTACTED)
        self.param("h", self.TypeDouble, "Activ height (um)", default=0.41)
        self.param("contact_x", self.TypeString, "Cont centres from the left (um), blank to fill", default="")
        self.param("metal1", self.TypeBoolean, "Metal1 over the contacts", default=True)
        self.param("implant", self.TypeBoolean, "pSD around a ptap", default=True)
        self.param("well", self.TypeBoolean, "NWell around an ntap", default=False)

    def display_text_impl(self):
        return f"well_tie({self.kind} {self.w} x {self.h})"

    def spec(self) -> tie_geometry.TieSpec:
        xs = tuple(float(word) for word in self.contact_x.replace(",", " ").split())
        return tie_geometry.TieSpec(self.kind, self.w, self.h, xs, self.metal1, self.implant, self.well)

    def produce_impl(self):
        found = tie_geometry.tie(self.spec())
        _draw(self.cell, "Activ", found.activ)
        for box in found.contacts:
            _draw(self.cell, "Cont", box)
        if found.metal1:
            _draw(self.cell, "Metal1", found.metal1)
        for layer_name, box in found.implants:
            _draw(self.cell, layer_name, box)


class HalfLatch(db.PCellDeclarationHelper):
    """The half-latch keeper: a VDDH forward inverter and a weak, long keeper pair, cross-coupled."""

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "nMOS width, XNF and XNK (um)", default=LATCH.wn)
        self.param("lnf", self.TypeDouble, "XNF length (um)", default=LATCH.lnf)
        self.param("lnk", self.TypeDouble, "XNK length (um)", default=LATCH.lnk)
        self.param("wp", self.TypeDouble, "VDDH pMOS width, XPF and XPK (um)", default=LATCH.wp)
        self.param("lpf", self.TypeDouble, "XPF length (um)", default=LATCH.lpf)
        self.param("lpk", self.TypeDouble, "XPK length (um)", default=LATCH.lpk)

    def display_text_impl(self):
        return f"half_latch(wn={self.wn} wp={self.wp} lpf={self.lpf} lpk={self.lpk})"

    def spec(self) -> latch_geometry.HalfLatchSpec:
        return latch_geometry.HalfLatchSpec(self.wn, self.lnf, self.lnk, self.wp, self.lpf, self.lpk)

    def produce_impl(self):
        for layer_name, box in latch_geometry.half_latch(self.spec()).shapes:
            _draw(self.cell, layer_name, box)


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "anysupply: transistor stacks, well ties and the half-latch keeper"
        self.layout().register_pcell("mos_stack", MosStack())
        self.layout().register_pcell("well_tie", WellTie())
        self.layout().register_pcell("half_latch", HalfLatch())
        self.register(NAME)


_registered: Library | None = None


def register() -> Library:
    """Register the library once in this process; later calls return it."""
    global _registered
    if _registered is None:
        _registered = Library()
    return _registered
