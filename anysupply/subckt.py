"""The .subckt reader: one subcircuit of a SPICE file (or of SPICE text), its ports and its elements.

Every part of the project that reads a .subckt reads it here: the characterisers (the extracted netlist's
ports, its internal nets, the nets on a diffusion), the LEF writer (ports, gate and channel nets), the
benches (port order) and the schematic tests.

- Lines: a line that starts with '+' continues the line before it; '*' lines and blank lines are comments.
- Case: SPICE is case-blind. Keywords, the subcircuit's name and net names are compared case-folded
  (`fold`); every name is returned as it is written.
- Elements, by their first letter: X (an instance: X nodes... model), M (M drain gate source body model),
  C, R and L (two nodes, then a value or a model). Words with '=' are parameters. A MOS device is an X or M element
  whose model ends in _nmos or _pmos (sg13_lv_nmos, sg13_lv_pmos): its nodes are drain, gate, source and
  body, four of them.
- Any other element letter, an element too short to read, a MOS device without four nodes, a .subckt
  with no name, a second .subckt of the same name and one with no .ends fail, naming the file and line
  (or the line, for text).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

MOS_MODEL = re.compile(r"_[np]mos$", re.IGNORECASE)
ELEMENTS = "xmcrl"


class SubcktError(ValueError):
    """A missing or unreadable subcircuit; the message names the file and line."""


def fold(name: str) -> str:
    """A SPICE name as SPICE compares it: case-blind."""
    return name.casefold()


@dataclass(frozen=True)
class Element:
    """One element line (continuations joined). `nodes` are its nets; `model` is an X or M element's model
    or subcircuit, `value` a C, R or L element's value; `params` its name=value words."""

    name: str
    kind: str  # the first letter, lower case
    nodes: tuple[str, ...]
    model: str | None
    value: str | None
    params: tuple[str, ...]
    line: int

    @property
    def is_mos(self) -> bool:
        return self.kind in "xm" and self.model is not None and bool(MOS_MODEL.search(self.model))


@dataclass(frozen=True)
class Device:
    """A MOS device: drain, gate, source and body, and its model."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    line: int

    @property
    def polarity(self) -> str:
        """'n' or 'p', from the model's name."""
        return self.model.casefold()[-4]


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    elements: tuple[Element, ...]
    where: str  # the file, or "" for text
    line: int  # of the .subckt line
    end: int  # of the .ends line

    @property
    def devices(self) -> list[Device]:
        return [Device(e.name, e.model, *e.nodes, e.line) for e in self.elements if e.is_mos]

    def has_port(self, name: str) -> bool:
        return fold(name) in {fold(p) for p in self.ports}

    def diffusion_nets(self) -> set[str]:
        """The nets on a MOS device's drain or source, case-folded."""
        return {fold(n) for d in self.devices for n in (d.drain, d.source)}

    def gate_nets(self) -> set[str]:
        """The nets on a MOS device's gate, case-folded."""
        return {fold(d.gate) for d in self.devices}

    def internal_nets(self) -> list[str]:
        """The nets that are no port (nor ground, 0), in the order they first appear, as first written."""
        seen = {fold(p) for p in self.ports} | {"0"}
        nets = []
        for element in self.elements:
            for net in element.nodes:
                if fold(net) not in seen:
                    seen.add(fold(net))
                    nets.append(net)
        return nets


def _place(where: str, line: int | None = None) -> str:
    if where:
        return f"{where}:{line}" if line else where
    return f"line {line}" if line else ""


def logical_lines(text: str, where: str = "") -> list[tuple[int, str]]:
    """(first line number, text) of each line with its '+' continuations joined; comments and blank lines dropped."""
    out: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise SubcktError(f"{_place(where, number)}: a continuation line with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
            continue
        out.append((number, line))
    return out


def _element(words: list[str], number: int, text: str, where: str, name: str) -> Element:
    positional = [w for w in words if "=" not in w]
    params = tuple(w for w in words if "=" in w)
    kind = words[0][0].lower()

    def bad(why: str) -> SubcktError:
        return SubcktError(f"{_place(where, number)}: cannot read the line '{text}' in .subckt {name}: {why}")

    if kind not in ELEMENTS or not words[0][0].isalpha():
        raise bad("an element starts with X, M, C, R or L")
    if kind == "x":
        if len(positional) < 3:
            raise bad("an instance is 'X nodes... model'")
        element = Element(words[0], kind, tuple(positional[1:-1]), positional[-1], None, params, number)
    elif kind == "m":
        if len(positional) != 6:
            raise bad("a MOS device is 'M drain gate source body model'")
        element = Element(words[0], kind, tuple(positional[1:5]), positional[5], None, params, number)
    else:
        if len(positional) < 3:
            raise bad(f"a {kind.upper()} element is '{kind.upper()} node node value'")
        value = positional[3] if len(positional) > 3 else None
        element = Element(words[0], kind, tuple(positional[1:3]), None, value, params, number)
    if element.is_mos and len(element.nodes) != 4:
        raise bad("a MOS device is 'X drain gate source body model'")
    return element


def parse(text: str, name: str, where: str = "") -> Subckt:
    """.subckt `name` of SPICE text; `where` names the file in messages ("" for text: 'line N')."""
    found = None  # (name as written, line of .subckt)
    subckt = None
    ports: list[str] = []
    elements: list[Element] = []
    inside = False
    for number, line in logical_lines(text, where):
        words = line.split()
        head = fold(words[0])
        if head == ".subckt":
            if len(words) < 2:
                raise SubcktError(f"{_place(where, number)}: .subckt line names no subcircuit")
            if inside:
                raise SubcktError(f"{_place(where, number)}: a .subckt inside .subckt {name}")
            if fold(words[1]) == fold(name):
                if found is not None:
                    raise SubcktError(f"{_place(where, number)}: .subckt {name} appears twice (first at line {found[1]})")
                ports = [w for w in words[2:] if "=" not in w]
                found, inside, elements = (words[1], number), True, []
            continue
        if not inside:
            continue
        if head.startswith(".ends"):
            inside = False
            subckt = Subckt(found[0], tuple(ports), tuple(elements), where, found[1], number)
            continue
        if head.startswith("."):
            continue  # a control line inside the subcircuit (.param and the like) holds no element
        elements.append(_element(words, number, line, where, name))
    if found is None:
        raise SubcktError(f"{_place(where) + ': ' if where else ''}no .subckt {name}")
    if inside:
        raise SubcktError(f"{_place(where, found[1])}: .subckt {name} has no .ends")
    return subckt


def read(path: Path, name: str) -> Subckt:
    """.subckt `name` of a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise SubcktError(f"{path}: no such file")
    return parse(path.read_text(errors="replace"), name, str(path))
