"""The head of every characterisation deck: the deck header, the cell under test (xdut) with its ports
in the netlist's order, a DC source on each supply, and one on each tied input at the level of the
supply or ground it is tied to; and the names of nodes and sources.

A port P is the node n_p; the source that drives it is vp (both lower case, as SPICE reads them).
"""
from __future__ import annotations

from . import deckheader, template
from .cellnetlist import Netlist
from .celldesc import CellDescription
from .charconditions import OPTIONS, volts_of


def node(port: str) -> str:
    return "n_" + port.lower()


def source(port: str) -> str:
    return "v" + port.lower()


def models(corner: template.Corner, netlist: Netlist, title: str) -> list[str]:
    """The deck header: title, models at the corner's process, temperature, options, the netlist."""
    return deckheader.header(corner.process, corner.temp, f"anysupply characterise: {title}", OPTIONS,
                             includes=[netlist.path.resolve()])


def header(cell: CellDescription, corner: template.Corner, netlist: Netlist, title: str) -> list[str]:
    """The deck header, the cell under test, its supplies' sources at the corner, and its tied inputs'."""
    volts = volts_of(corner, cell)
    lines = models(corner, netlist, title)
    lines.append(f"xdut {' '.join(node(p) for p in netlist.ports)} {cell.name}")
    lines += [f"{source(s)} {node(s)} 0 {v:.6g}" for s, v in volts.items()]
    lines += tied_sources(cell, volts)
    return lines


def tied_sources(cell: CellDescription, volts: dict[str, float]) -> list[str]:
    """A DC source on each tied input, at the level of the supply or ground it is tied to."""
    return [f"{source(p.name)} {node(p.name)} 0 {volts[p.tied]:.6g}" for p in cell.tied]
