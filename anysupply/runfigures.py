"""Reading a characterisation run: a figure it printed, and a functional miss that no characterisation deck declares.

A missing figure fails naming the log and, where ngspice says so, the line of its failed measure. (An
ngspice error is named by the runner, anysupply.spice, with its log line and the deck line it cites.)
"""
from __future__ import annotations

import re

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


def unexpected_miss(result) -> None:
    """A characterisation deck declares no miss: a Miss here fails naming the log."""
    if isinstance(result, spice.Miss):
        raise spice.SpiceError(f"{result.log}: unexpected functional miss ({result.reason})")
