"""The deck header: the lines that begin every SPICE deck the project writes.

In this order: a title comment, the kit's low-voltage MOS models at a process corner
(`.lib cornerMOSlv.lib mos_<process>`, found through the kit's .spiceinit beside the deck), the
temperature, the simulator options, parameters, and the included netlists (quoted). What follows the
header (the cell's instance, sources, loads, the .control block) is each deck's own.
"""
from __future__ import annotations

from pathlib import Path

MOS_MODELS = "cornerMOSlv.lib"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def header(process: str, temp: float, title: str | None = None, options: str | None = None,
           params: dict[str, float] | None = None, includes=()) -> list[str]:
    """The header's lines. Fails on a process corner the kit's model library does not have."""
    if process not in PROCESSES:
        raise ValueError(f"unknown process corner {process!r} (the kit's: {', '.join(PROCESSES)})")
    lines = [f"* {title}"] if title is not None else []
    lines += [f".lib {MOS_MODELS} mos_{process}", f".temp {temp:g}"]
    if options:
        lines.append(options)
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines += [f'.include "{Path(path)}"' for path in includes]
    return lines
