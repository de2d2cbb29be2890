"""Reading a characterisation run: a figure it printed, and the runner's error made to name its cause.

A missing figure fails naming the log and, where ngspice says so, the line of its failed measure. The
runner's 'ngspice exited with N' is made to name the log's first error line and the deck line it cites.
"""
from __future__ import annotations

import re
from pathlib import Path

from . import spice


def figure(result: spice.Values, name: str) -> float:
    """A figure of a run; a missing one fails naming the log and the line of its failed measure."""
    if name in result.values:
        return result.values[name]
    text = result.log.read_text(errors="replace").splitlines() if result.log.is_file() else []
    for number, line in enumerate(text, 1):
        if re.match(rf"^\s*meas\w*\s+\w+\s+{re.escape(name)}\b.*failed!", line, re.IGNORECASE):
            raise spice.SpiceError(f"{result.log}:{number}: measure {name} failed")
    raise spice.SpiceError(f"{result.log}: no figure named {name!r} was printed")


def explained(error: spice.SpiceError) -> spice.SpiceError:
    """The runner's 'ngspice exited with N' made to name the log's first error line and what it cites."""
    m = re.match(r"^(\S+\.log): ngspice exited with", str(error))
    if not m or not Path(m.group(1)).is_file():
        return error
    lines = Path(m.group(1)).read_text(errors="replace").splitlines()
    for number, line in enumerate(lines, 1):
        if re.match(r"^\s*Error\b", line, re.IGNORECASE):
            where = lines[number].strip() if number < len(lines) and lines[number].strip().startswith("in line") else ""
            return spice.SpiceError(f"{m.group(1)}:{number}: ngspice: {line.strip()}" + (f" ({where})" if where else ""))
    return error


def unexpected_miss(result) -> None:
    """A characterisation deck declares no miss: a Miss here fails naming the log."""
    if isinstance(result, spice.Miss):
        raise spice.SpiceError(f"{result.log}: unexpected functional miss ({result.reason})")
