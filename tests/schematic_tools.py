"""Helpers shared by the cells' schematic tests: one .subckt of a SPICE schematic (read by anysupply.subckt), each
net's swing, rule R3 (Library design, section 2: no VDDH pMOS gate on a VDDL-swing net) and whether an input
reaches MOS gates only.

A net's swing is taken from the supplies that reach it through pMOS channels (a series chain counts, as
MB through XPD1 and XPD2 in dfflc_mscc_1). A VDDL-swing input port, or a net reached from VDDL only,
swings to VDDL ('low'); a net reached from VDDH only swings to VDDH ('high'). A net reached from both
supplies, or a net on a pMOS channel that reaches neither, is refused. nMOS channels do not count: the
pass gate MN1 of dfflc_phl_1 pulls X towards VDDL only while the pulse CK is high, and the keeper holds X
at VDDH or 0 in every static state.

A VDDH pMOS is one with its source or its body on VDDH. R3 fails where such a pMOS has its gate on a
VDDL-swing net; a VDDH pMOS gate on a net of unknown swing is refused.
"""
from __future__ import annotations

from pathlib import Path
from typing import NamedTuple

from anysupply import subckt

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


class SchematicError(ValueError):
    pass


class Device(NamedTuple):
    """One MOS device line: X<name> drain gate source body model params."""

    name: str
    kind: str  # "n" or "p"
    drain: str
    gate: str
    source: str
    body: str


def read_subckt(source: Path | str, name: str) -> tuple[list[str], list[Device]]:
    """Ports and devices of .subckt `name`, read by the project's .subckt reader (anysupply.subckt).
    `source` is a Path to a schematic file or a str holding the schematic's text. A missing file, a
    .subckt with no name, a line that is not a device line (a schematic holds kit MOS devices only), an
    unknown model, a missing .subckt or one with no device raises; the message names the file and line
    (`path:line:`) for a file, the line (`line N:`) for text."""
    if isinstance(source, Path):
        if not source.is_file():
            raise SchematicError(f"{source}: no such schematic")
        text, where = source.read_text(), str(source)
    else:
        text, where = source, ""

    def at(number: int | None = None) -> str:
        if where:
            return f"{where}:{number}:" if number else f"{where}:"
        return f"line {number}:" if number else ""

    try:
        part = subckt.parse(text, name, where)
    except subckt.SubcktError as error:
        raise SchematicError(str(error)) from None
    devices = []
    for element in part.elements:
        if element.kind != "x" or len(element.nodes) != 4:
            raise SchematicError(f"{at(element.line)} not a device line: {element.name} {' '.join(element.nodes)} {element.model or ''}".rstrip())
        if element.model not in MODELS:
            raise SchematicError(f"{at(element.line)} unknown model {element.model!r}")
        devices.append(Device(element.name, MODELS[element.model], *element.nodes))
    if not devices:
        raise SchematicError(f"{at()} .subckt {name} has no device".lstrip())
    return list(part.ports), devices


def swings(devices, low_inputs, low: str = "VDDL", high: str = "VDDH", ground: str = "VSS") -> dict[str, str]:
    """Each net's swing, 'low' (VDDL) or 'high' (VDDH), from the supplies its pMOS channels reach;
    `low_inputs` are the VDDL-swing input ports."""
    rails = {low, high, ground}
    edges: dict[str, set[str]] = {}
    for d in devices:
        if d.kind == "p":
            edges.setdefault(d.drain, set()).add(d.source)
            edges.setdefault(d.source, set()).add(d.drain)
    reached: dict[str, set[str]] = {}
    for supply in (low, high):
        seen, todo = {supply}, [supply]
        while todo:
            for other in edges.get(todo.pop(), ()):
                if other not in seen and other not in rails:
                    seen.add(other)
                    todo.append(other)
        for net in seen - {supply}:
            reached.setdefault(net, set()).add(supply)
    out = {net: "low" for net in low_inputs}
    for net in edges:
        if net in rails or net in reached or net in out:
            continue
        raise SchematicError(f"net {net} is on a pMOS channel that reaches neither {low} nor {high}")
    for net, supplies in reached.items():
        if supplies == {low, high}:
            raise SchematicError(f"net {net} is pulled up from both {low} and {high}")
        out[net] = "low" if supplies == {low} else "high"
    return out


def r3_faults(devices, low_inputs, low: str = "VDDL", high: str = "VDDH", ground: str = "VSS") -> list[str]:
    """The VDDH pMOS (source or body on VDDH) whose gate is on a VDDL-swing net (Library design, section 2,
    R3), in schematic order."""
    swing = swings(devices, low_inputs, low, high, ground)
    bad = []
    for d in devices:
        if d.kind == "p" and high in (d.source, d.body):
            if d.gate not in swing:
                raise SchematicError(f"{d.name}: the swing of its gate net {d.gate} is unknown")
            if swing[d.gate] == "low":
                bad.append(d.name)
    return bad


def gate_only(devices, net: str) -> bool:
    """True when net reaches MOS gates only (no drain, source or body): such an input tolerates VDDH."""
    return not any(net in (d.drain, d.source, d.body) for d in devices)
