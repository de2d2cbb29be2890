"""The LEF reader: what the project reads back from a LEF file.

- macro_size(path, cell): a MACRO's SIZE. The Liberty and datasheet writers take a cell's area from it,
  the block's placement and its gapless check a cell's width. A missing file, no MACRO of the name, a
  MACRO with no SIZE and a SIZE that does not read as `SIZE <width> BY <height> ;` fail, naming the file
  and line.
- macros(path): every MACRO of a cell LEF, with its pins (direction, use, and the rectangles of each
  layer of its PORTs) and its OBS rectangles, in integer nm. The pin-access check reads it. It reads the
  statements that the project's LEF writer (anysupply.abstract) writes, one a line; any other line
  inside or outside a MACRO, a RECT that is not four numbers on the nm grid, a PORT or OBS RECT before
  any LAYER, a block with no END and a file with no MACRO fail, naming the file and line.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;")
NM = 1000  # nm a um: RECT figures are read into integer nm

# Statements read and passed over, one a line, where they stand.
FILE_STATEMENTS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR"}
MACRO_STATEMENTS = {"CLASS", "ORIGIN", "FOREIGN", "SYMMETRY", "SITE"}
PIN_STATEMENTS = {"SHAPE", "ANTENNAMODEL", "ANTENNAGATEAREA", "ANTENNADIFFAREA"}

Rect = tuple[int, int, int, int]  # left, bottom, right, top in nm


class LefError(RuntimeError):
    """A missing or unreadable LEF; the message names the file and line."""


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    shapes: dict[str, list[Rect]] = field(default_factory=dict)  # layer: its PORT rectangles
    where: str = ""  # file:line of the PIN statement


@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict[str, Pin]  # in the file's order
    obstructions: dict[str, list[Rect]]
    where: str  # file:line of the MACRO statement


def macro_size(path: Path, cell: str) -> tuple[float, float]:
    """(width, height) of MACRO `cell`, in um."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such file")
    start = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            start = number
        elif start is not None and words[:2] == ["END", cell]:
            raise LefError(f"{path}:{start}: MACRO {cell} has no SIZE")
        elif start is not None and words[:1] == ["SIZE"]:
            m = SIZE.match(line)
            if not m:
                raise LefError(f"{path}:{number}: unreadable SIZE: {line.strip()}")
            return float(m.group(1)), float(m.group(2))
    if start is None:
        raise LefError(f"{path}: no MACRO {cell}")
    raise LefError(f"{path}:{start}: MACRO {cell} has no END {cell}")


def _nm(word: str, where: str) -> int:
    try:
        value = float(word) * NM
    except ValueError:
        raise LefError(f"{where}: '{word}' is not a number") from None
    if abs(value - round(value)) > 1e-6:
        raise LefError(f"{where}: {word} um is off the 1 nm grid")
    return round(value)


def _statement(words: list[str], where: str, line: str) -> list[str]:
    """The words of a one-line statement, without its closing ';'."""
    if not words or words[-1] != ";":
        raise LefError(f"{where}: a statement that does not end with ' ;': {line.strip()}")
    return words[:-1]


def macros(path: Path) -> list[Macro]:
    """Every MACRO of the file, in its order."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such file")
    found: list[Macro] = []
    macro: Macro | None = None
    pin: Pin | None = None
    block = None  # "PORT" or "OBS" while inside one
    layer: str | None = None
    size_seen = False
    ended = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        head = words[0]
        if ended:
            raise LefError(f"{where}: a statement after END LIBRARY: {line.strip()}")
        if macro is None:
            if head == "MACRO" and len(words) == 2:
                macro = Macro(words[1], 0.0, 0.0, {}, {}, where)
                size_seen = False
            elif words == ["END", "LIBRARY"]:
                ended = True
            elif head in FILE_STATEMENTS:
                _statement(words, where, line)
            else:
                raise LefError(f"{where}: cannot read the line outside a MACRO: {line.strip()}")
            continue
        if block is not None:  # inside a PORT or an OBS
            if words == ["END"]:
                block, layer = None, None
            elif head == "LAYER":
                words = _statement(words, where, line)
                if len(words) != 2:
                    raise LefError(f"{where}: LAYER names one layer: {line.strip()}")
                layer = words[1]
            elif head == "RECT":
                words = _statement(words, where, line)
                if len(words) != 5:
                    raise LefError(f"{where}: a RECT is four numbers: {line.strip()}")
                if layer is None:
                    raise LefError(f"{where}: a RECT before any LAYER in {block}")
                left, bottom, right, top = (_nm(w, where) for w in words[1:])
                if not (right > left and top > bottom):
                    raise LefError(f"{where}: the RECT is empty or turned over: {line.strip()}")
                target = pin.shapes if block == "PORT" else macro.obstructions
                target.setdefault(layer, []).append((left, bottom, right, top))
            else:
                raise LefError(f"{where}: cannot read the line in {block}: {line.strip()}")
            continue
        if pin is not None:  # inside a PIN, outside its PORTs
            if words == ["PORT"]:
                block = "PORT"
            elif words == ["END", pin.name]:
                macro.pins[pin.name] = pin
                pin = None
            elif head in ("DIRECTION", "USE"):
                words = _statement(words, where, line)
                if len(words) != 2:
                    raise LefError(f"{where}: {head} takes one word: {line.strip()}")
                setattr(pin, head.lower(), words[1])
            elif head in PIN_STATEMENTS:
                _statement(words, where, line)
            else:
                raise LefError(f"{where}: cannot read the line in PIN {pin.name}: {line.strip()}")
            continue
        if head == "PIN" and len(words) == 2:
            if words[1] in macro.pins:
                raise LefError(f"{where}: a second PIN {words[1]} in MACRO {macro.name}")
            pin = Pin(words[1], where=where)
        elif words == ["OBS"]:
            block = "OBS"
        elif head == "SIZE":
            m = SIZE.match(line)
            if not m:
                raise LefError(f"{where}: unreadable SIZE: {line.strip()}")
            macro.width, macro.height = float(m.group(1)), float(m.group(2))
            size_seen = True
        elif words == ["END", macro.name]:
            if not size_seen:
                raise LefError(f"{macro.where}: MACRO {macro.name} has no SIZE")
            found.append(macro)
            macro = None
        elif head in MACRO_STATEMENTS:
            _statement(words, where, line)
        else:
            raise LefError(f"{where}: cannot read the line in MACRO {macro.name}: {line.strip()}")
    if macro is not None:
        open_part = f"PIN {pin.name} ({pin.where})" if pin is not None else block if block is not None else None
        raise LefError(f"{macro.where}: MACRO {macro.name} has no END {macro.name}"
                       + (f"; {open_part} is still open" if open_part else ""))
    if not found:
        raise LefError(f"{path}: no MACRO")
    return found
