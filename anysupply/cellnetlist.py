"""A cell's netlist (the one `signoff extract` writes, or a schematic) read against its description.

`read_netlist` gives the subcircuit's port order and fails, naming the file and line, where the ports
are not the description's pins (tied ones too), supplies and grounds (compared case-folded, as SPICE
compares names), saying which are missing, extra or named twice, or where the netlist cannot be read. `tolerance_in_schematic` says which supply an input tolerates,
as the schematic dictates it.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import spice, subckt
from .celldesc import CellDescription


@dataclass(frozen=True)
class Netlist:
    """A netlist file and its cell's ports in the netlist's order, spelled as the description spells them."""

    path: Path
    ports: tuple[str, ...]


def read_subckt(path: Path, cell: str) -> subckt.Subckt:
    """The cell's .subckt; a missing or unreadable one fails as a SpiceError naming the file and line."""
    try:
        return subckt.read(path, cell)
    except subckt.SubcktError as error:
        raise spice.SpiceError(str(error)) from None


def read_netlist(path: Path, cell: CellDescription) -> Netlist:
    """The subcircuit's port order. Fails, naming the file and line, on a garbled or foreign netlist."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"{path}: the netlist is missing (run `signoff extract` first)")
    found = read_subckt(path, cell.name)
    wanted = [p.name for p in cell.pins] + list(cell.supplies) + list(cell.grounds)
    by_fold = {subckt.fold(w): w for w in wanted}
    folded = [subckt.fold(p) for p in found.ports]
    if set(folded) != set(by_fold) or len(folded) != len(by_fold):
        missing = [w for w in wanted if subckt.fold(w) not in folded]
        extra = [p for p, f in zip(found.ports, folded) if f not in by_fold]
        twice = sorted({p for p, f in zip(found.ports, folded) if folded.count(f) > 1})
        why = "; ".join(part for part in (
            f"not in the netlist: {' '.join(missing)}" if missing else "",
            f"not in the description: {' '.join(extra)}" if extra else "",
            f"named twice: {' '.join(twice)}" if twice else "") if part)
        raise spice.SpiceError(
            f"{path}:{found.line}: .subckt {cell.name} has ports {' '.join(found.ports)}; the description "
            f"({cell.path or cell.name}) wants {' '.join(sorted(wanted))} ({why})"
        )
    return Netlist(path, tuple(by_fold[p] for p in folded))


def tolerance_in_schematic(path: Path, cell: CellDescription, pin: str) -> str:
    """The highest supply an input tolerates, as the schematic dictates: its own related supply where it
    reaches a diffusion (Library design, section 2), else the cell's highest supply (a gate-only input)."""
    p = cell.pin(pin)
    if p.direction != "input":
        raise ValueError(f"{cell.name}: {pin} is no input")
    return p.power if subckt.fold(pin) in read_subckt(path, cell.name).diffusion_nets() else cell.highest_supply()
