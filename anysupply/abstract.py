"""LEF abstracts, written from the layout: python -m anysupply lef CELL...

For each cell, build/gds/<cell>.gds gives the size (prBoundary), the metal, the pin shapes and the
labels; cells/<cell>/<cell>.spice gives the ports, their order and their directions. Each port's net is
traced through Via1 to Via4. Its PIN holds, on each metal, the pieces of that net that carry a shape on
the metal's pin purpose (8/2 for Metal1, as the cell scripts draw them): the access metal that the cell
offers the router. The rest of the net inside the cell is OBS, as is metal on no labelled net.
A signal PIN states the gate area (ANTENNAGATEAREA) and the diffusion area (ANTENNADIFFAREA) that
its net reaches through Cont, for the router's antenna rules.
- USE: VSS and GND are GROUND, names with VDD are POWER (DIRECTION INOUT), the rest SIGNAL.
- DIRECTION: as the schematic's `*.PININFO` line states it (CDL's form, `*.PININFO D:I CLK:I QN:O`);
  without one, a signal port that reaches only MOS gates is INPUT, any other signal port OUTPUT. A pass
  gate's input reaches a diffusion, so a cell with one must state its directions.
- CLASS: CORE; CORE WELLTAP for a cell with Activ and no device; CORE SPACER with neither.
- Via cuts (Via1 to Via4) are OBS on their own layers, so that a router keeps its own vias clear of them.
A missing or unreadable GDS or schematic, a label on no metal, two names on one net, a port with
no metal or no pin shape, a pin shape on no labelled metal, or metal labelled with a name that is no
port: each stops the writer with an error.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import subckt
from . import template as t

ROOT = Path(__file__).resolve().parents[1]
# LEF name: GDS layer number (drawing datatype 0); the cut below each metal from Metal2 up.
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}
CUTS = {"Metal2": 19, "Metal3": 29, "Metal4": 49, "Metal5": 66}
# LEF name of the cut below each metal, for OBS.
CUT_NAMES = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}
TEXT_PURPOSES = (0, 2, 25)  # texts on a metal's drawing, pin or label purpose name its net
PIN_DATATYPE = 2  # the kit's pin purpose (Metal1.pin is 8/2), on which anysupply.layout draws a port's access metal
BOUNDARY = t.LAYERS["prBoundary"]
ACTIV = t.LAYERS["Activ"]
GATPOLY = t.LAYERS["GatPoly"]
CONT = t.LAYERS["Cont"]
GROUND = re.compile(r"^(vss|gnd)\w*$", re.I)
POWER = re.compile(r"^\w*vdd\w*$", re.I)


class AbstractError(RuntimeError):
    """The layout or schematic cannot give a true abstract."""


@dataclass
class Port:
    name: str
    direction: str
    use: str


@dataclass
class Schematic:
    name: str
    ports: list[str]
    gate_nets: set[str] = field(default_factory=set)
    channel_nets: set[str] = field(default_factory=set)  # drains, sources and other device terminals
    devices: int = 0
    stated: dict[str, str] = field(default_factory=dict)  # port (case-folded) -> direction, from *.PININFO

    def port(self, name: str) -> Port:
        if GROUND.match(name):
            return Port(name, "INOUT", "GROUND")
        if POWER.match(name):
            return Port(name, "INOUT", "POWER")
        key = subckt.fold(name)
        if key in self.stated:
            return Port(name, self.stated[key], "SIGNAL")
        direction = "INPUT" if key in self.gate_nets and key not in self.channel_nets else "OUTPUT"
        return Port(name, direction, "SIGNAL")


PININFO = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


def read_pininfo(lines: list[str], path: Path) -> dict[str, str]:
    """Directions from `*.PININFO NAME:I NAME:O NAME:B` lines (names case-folded)."""
    stated: dict[str, str] = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].upper() != "*.PININFO":
            continue
        for word in words[1:]:
            pin, _, kind = word.rpartition(":")
            if not pin or kind.upper() not in PININFO:
                raise AbstractError(f"{path}:{number}: cannot read '{word}' in *.PININFO (NAME:I, NAME:O or NAME:B)")
            stated[subckt.fold(pin)] = PININFO[kind.upper()]
    return stated


def read_schematic(path: Path, name: str) -> Schematic:
    """The .subckt of name in a SPICE file (anysupply.subckt): its ports, and which nets reach gates or
    channels. Net names are case-folded, as SPICE compares them. A schematic holds devices only: any
    other element fails."""
    path = Path(path)
    if not path.is_file():
        raise AbstractError(f"{name}: no schematic {path}")
    try:
        part = subckt.read(path, name)
    except subckt.SubcktError as error:
        raise AbstractError(str(error)) from None
    found = Schematic(name, list(part.ports))
    for element in part.elements:
        if element.kind not in "xm":
            raise AbstractError(f"{path}:{element.line}: cannot read the line '{element.name} ...' in .subckt {name}: "
                                "a schematic holds devices only")
        if element.is_mos:
            found.gate_nets.add(subckt.fold(element.nodes[1]))
            found.channel_nets.update(subckt.fold(n) for n in (element.nodes[0], element.nodes[2], element.nodes[3]))
        else:
            found.channel_nets.update(subckt.fold(n) for n in element.nodes)
        found.devices += 1
    if not found.ports:
        raise AbstractError(f"{path}: .subckt {name} has no ports")
    found.stated = read_pininfo(path.read_text().splitlines(), path)
    unknown = sorted(set(found.stated) - {subckt.fold(p) for p in found.ports})
    if unknown:
        raise AbstractError(f"{path}: *.PININFO names {', '.join(unknown)}, which .subckt {name} does not have")
    return found


@dataclass
class Net:
    names: set[str] = field(default_factory=set)
    shapes: dict[str, db.Region] = field(default_factory=dict)  # LEF layer: metal
    gate_area: int = 0  # GatPoly over Activ that the net reaches, in dbu squared
    diffusion_area: int = 0  # source and drain Activ that the net reaches, in dbu squared


class _Joins:
    def __init__(self):
        self.parent: dict = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def read_layout(path: Path, name: str) -> tuple[db.Layout, db.Cell]:
    path = Path(path)
    if not path.is_file():
        raise AbstractError(f"{name}: no layout {path}; run python -m anysupply gds {name} first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AbstractError(f"{path} is not a readable GDS: {str(error)[:200]}") from None
    if not layout.has_cell(name):
        raise AbstractError(f"{path} has no cell {name}")
    return layout, layout.cell(name)


def _region(layout: db.Layout, cell: db.Cell, number: int, datatype: int = 0) -> db.Region:
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merged_semantics = True
    return region.merged()


def trace(layout: db.Layout, cell: db.Cell) -> list[Net]:
    """The metal of the cell in nets, joined through the cuts, each with the texts that lie on it.

    GatPoly and diffusion (Activ less GatPoly) join Metal1 through Cont, so that each net also
    carries the gate area and the diffusion area that it reaches (LEF antenna figures)."""
    pieces: list[tuple[str, db.Polygon]] = []
    by_layer: dict[str, list[int]] = {}

    def add(name: str, region: db.Region) -> None:
        for polygon in region.each():
            by_layer.setdefault(name, []).append(len(pieces))
            pieces.append((name, polygon))

    poly = _region(layout, cell, *GATPOLY)
    activ = _region(layout, cell, *ACTIV)
    add("GatPoly", poly)
    add("diffusion", activ - poly)
    for metal, number in METALS.items():
        add(metal, _region(layout, cell, number))
    joins = _Joins()
    for index in range(len(pieces)):
        joins.find(index)

    def touching(layers, cut) -> list[int]:
        cut_region = db.Region(cut)
        return [i for layer in layers for i in by_layer.get(layer, []) if not (db.Region(pieces[i][1]) & cut_region).is_empty()]

    def where(cut) -> str:
        centre = cut.bbox().center()
        return f"({centre.x * layout.dbu:g}, {centre.y * layout.dbu:g})"

    for cut in _region(layout, cell, *CONT).each():
        found = touching(("GatPoly", "diffusion", "Metal1"), cut)
        if {pieces[i][0] for i in found} - {"GatPoly", "diffusion"} != {"Metal1"} or len({pieces[i][0] for i in found}) < 2:
            raise AbstractError(f"the Cont at {where(cut)} does not join GatPoly or diffusion to Metal1")
        for i in found[1:]:
            joins.join(found[0], i)
    names = list(METALS)
    for upper, cut_number in CUTS.items():
        lower = names[names.index(upper) - 1]
        for cut in _region(layout, cell, cut_number).each():
            found = touching((lower, upper), cut)
            if {pieces[i][0] for i in found} != {lower, upper}:
                raise AbstractError(f"the cut under {upper} at {where(cut)} does not join {lower} to {upper}")
            for i in found[1:]:
                joins.join(found[0], i)
    nets: dict[int, Net] = {}
    for index, (name, polygon) in enumerate(pieces):
        net = nets.setdefault(joins.find(index), Net())
        if name == "GatPoly":
            net.gate_area += (db.Region(polygon) & activ).area()
        elif name == "diffusion":
            net.diffusion_area += polygon.area()
        else:
            net.shapes.setdefault(name, db.Region()).insert(polygon)
    for metal, number in METALS.items():
        for datatype in TEXT_PURPOSES:
            found = layout.find_layer(number, datatype)
            if found is None:
                continue
            for shape in cell.begin_shapes_rec(found):
                if not shape.shape().is_text():
                    continue
                text = shape.shape().text.transformed(shape.trans())
                point = text.position()
                owners = [i for i in by_layer.get(metal, []) if pieces[i][1].inside(point) or _on_edge(pieces[i][1], point)]
                if not owners:
                    raise AbstractError(f"the label {text.string} at ({point.x * layout.dbu:g}, {point.y * layout.dbu:g}) "
                                        f"lies on no {metal}")
                nets[joins.find(owners[0])].names.add(text.string)
    return [net for net in nets.values() if net.shapes or net.names]


def _on_edge(polygon: db.Polygon, point: db.Point) -> bool:
    return any(edge.contains(point) for edge in polygon.each_edge())


def rects(region: db.Region) -> list[db.Box]:
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise AbstractError(f"a piece of metal at {part.bbox()} is not Manhattan")
            boxes.append(part.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def _um(value: int, dbu: float) -> str:
    text = f"{value * dbu:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


@dataclass
class Abstract:
    name: str
    kind: str
    width: float
    height: float
    pins: list[tuple[Port, dict[str, list[db.Box]]]]
    obstructions: dict[str, list[db.Box]]
    dbu: float
    antenna: dict[str, tuple[float, float]] = field(default_factory=dict)  # port: (gate um2, diffusion um2)


def abstract(gds: Path, schematic: Path, name: str) -> Abstract:
    layout, cell = read_layout(gds, name)
    dbu = layout.dbu
    boundary = _region(layout, cell, *BOUNDARY)
    if boundary.is_empty():
        raise AbstractError(f"{name} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
    box = boundary.bbox()
    if boundary.count() != 1 or not boundary[0].is_box():
        raise AbstractError(f"{name}: the prBoundary is not one rectangle")
    if box.left != 0 or box.bottom != 0:
        raise AbstractError(f"{name}: the prBoundary starts at ({box.left * dbu:g}, {box.bottom * dbu:g}), not at the origin")
    part = read_schematic(schematic, name)
    nets = trace(layout, cell)
    ports = {subckt.fold(port): port for port in part.ports}
    pin_shapes = {metal: _region(layout, cell, number, PIN_DATATYPE) for metal, number in METALS.items()}
    unclaimed = {metal: region.dup() for metal, region in pin_shapes.items()}
    by_port: dict[str, dict[str, db.Region]] = {}
    areas: dict[str, list[int]] = {}  # port: [gate area, diffusion area] in dbu squared
    obstructions: dict[str, db.Region] = {}
    for net in nets:
        if len({subckt.fold(n) for n in net.names}) > 1:
            raise AbstractError(f"{name}: the labels {', '.join(sorted(net.names))} lie on one net")
        if not net.names:
            for metal, region in net.shapes.items():
                obstructions.setdefault(metal, db.Region()).insert(region)
            continue
        label = subckt.fold(next(iter(net.names)))
        if label not in ports:
            raise AbstractError(f"{name}: the label {next(iter(net.names))} names no port of .subckt {name}")
        # The PIN: the pieces of the net's metal that carry a pin shape; the rest of the net is OBS.
        for metal, region in net.shapes.items():
            merged = region.merged()
            access = merged.interacting(pin_shapes[metal])
            unclaimed[metal] -= merged
            if not access.is_empty():
                by_port.setdefault(ports[label], {}).setdefault(metal, db.Region()).insert(access)
            rest = merged.not_interacting(pin_shapes[metal])
            if not rest.is_empty():
                obstructions.setdefault(metal, db.Region()).insert(rest)
        area = areas.setdefault(ports[label], [0, 0])
        area[0] += net.gate_area
        area[1] += net.diffusion_area
    labelled = {ports[subckt.fold(next(iter(net.names)))] for net in nets if net.names}
    missing = [port for port in part.ports if port not in labelled]
    if missing:
        raise AbstractError(f"{name}: the ports {', '.join(missing)} have no labelled metal")
    stray = [f"{metal} at {region.bbox().center().x * dbu:g}, {region.bbox().center().y * dbu:g}"
             for metal, region in unclaimed.items() if not region.is_empty()]
    if stray:
        raise AbstractError(f"{name}: pin shapes on no labelled metal: {'; '.join(stray)}")
    shapeless = [port for port in part.ports if port not in by_port]
    if shapeless:
        raise AbstractError(f"{name}: the ports {', '.join(shapeless)} have no pin shape (a metal's pin purpose, "
                            f"datatype {PIN_DATATYPE}) on their metal")
    has_activ = not _region(layout, cell, *ACTIV).is_empty()
    kind = "CORE" if part.devices else "CORE WELLTAP" if has_activ else "CORE SPACER"
    pins = [(part.port(port), {metal: rects(region) for metal, region in sorted(by_port[port].items(), key=lambda m: list(METALS).index(m[0]))})
            for port in part.ports]
    antenna = {port: (round(gate * dbu * dbu, 6), round(diffusion * dbu * dbu, 6)) for port, (gate, diffusion) in areas.items()}
    obs = {metal: rects(region) for metal, region in sorted(obstructions.items(), key=lambda m: list(METALS).index(m[0]))}
    for upper, cut_number in CUTS.items():
        cuts = _region(layout, cell, cut_number, 0)
        if not cuts.is_empty():
            obs[CUT_NAMES[upper]] = rects(cuts)
    return Abstract(name, kind, round(box.width() * dbu, 3), round(box.height() * dbu, 3), pins, obs, dbu, antenna)


def lef_text(found: Abstract, source: str) -> str:
    u = lambda v: _um(v, found.dbu)  # noqa: E731
    lines = [f"# Generated by python -m anysupply lef {found.name} from {source}; do not edit.",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {found.name}", f"  CLASS {found.kind} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {found.name} 0 0 ;",
             f"  SIZE {found.width:g} BY {found.height:g} ;", "  SYMMETRY X Y ;", f"  SITE {t.SITE_NAME} ;"]
    for port, shapes in found.pins:
        lines += [f"  PIN {port.name}", f"    DIRECTION {port.direction} ;", f"    USE {port.use} ;"]
        gate, diffusion = found.antenna.get(port.name, (0.0, 0.0))
        if port.use == "SIGNAL" and gate > 0:
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"    ANTENNAGATEAREA {gate:.4f} LAYER Metal1 ;"]
        if port.use == "SIGNAL" and diffusion > 0:
            lines.append(f"    ANTENNADIFFAREA {diffusion:.4f} LAYER Metal1 ;")
        if port.use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal, boxes in shapes.items():
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        RECT {u(b.left)} {u(b.bottom)} {u(b.right)} {u(b.top)} ;" for b in boxes]
        lines += ["    END", f"  END {port.name}"]
    if found.obstructions:
        lines.append("  OBS")
        for metal, boxes in found.obstructions.items():
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      RECT {u(b.left)} {u(b.bottom)} {u(b.right)} {u(b.top)} ;" for b in boxes]
        lines.append("  END")
    lines += [f"END {found.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(name: str, root: Path = ROOT, to: Path | None = None) -> Path:
    """Write <cell>.lef into cells/<cell>/, or into the folder `to` (to compare with the committed one)."""
    root = Path(root)
    gds = root / "build" / "gds" / f"{name}.gds"
    schematic = root / "cells" / name / f"{name}.spice"
    found = abstract(gds, schematic, name)
    folder = Path(to) if to else root / "cells" / name
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{name}.lef"
    target.write_text(lef_text(found, f"build/gds/{name}.gds"))
    return target


def main(argv: list[str], root: Path = ROOT) -> int:
    """python -m anysupply lef CELL... [--to DIR]"""
    argv, to = list(argv), None
    if "--to" in argv:
        at = argv.index("--to")
        if at + 1 >= len(argv):
            print("usage: python -m anysupply lef CELL... [--to DIR]", file=sys.stderr)
            return 2
        to = Path(argv[at + 1])
        to = to if to.is_absolute() else Path(root) / to
        del argv[at:at + 2]
    if not argv:
        print("usage: python -m anysupply lef CELL... [--to DIR]", file=sys.stderr)
        return 2
    for name in argv:
        path = write_lef(name, root, to)
        print(f"wrote {path.relative_to(root) if path.is_relative_to(root) else path}")
    return 0
