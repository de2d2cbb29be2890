"""The LEF reader: what the project reads back from a LEF file, a MACRO's SIZE.

The Liberty and datasheet writers take a cell's area from it, the block's placement and its gapless
check a cell's width. A missing file, no MACRO of the name, a MACRO with no SIZE and a SIZE that does
not read as `SIZE <width> BY <height> ;` fail, naming the file and line.
"""
from __future__ import annotations

import re
from pathlib import Path

SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;")


class LefError(RuntimeError):
    """A missing or unreadable LEF; the message names the file and line."""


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
