"""The routed block's signal Via1 against the routing grid: python -m anysupply via1-grid DEF

Reads the DEF that the block's flow writes (build/block/6_final.def) and counts every Via1 of every
signal net in NETS (a via of the kit's named Via1_* or of a VIAS entry whose LAYERS hold Via1), and
those whose centre lies off the grid: x off the Metal2 tracks, y off the Metal1 tracks, as the DEF's
TRACKS statements give them (start and step). A signal Via1 in a cell's row lands on a pin; one off
the grid lands where no Metal2 track crosses a Metal1 track. The counts are printed with each off-grid
via's net and place in um. The verb measures and does not judge (exit 0), but a missing or garbled DEF,
a DEF with no TRACKS for Metal2 X or Metal1 Y, an unreadable NETS section or an unknown via name fails
(exit 2).
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .gapless import def_statements

GENERATOR = "python -m anysupply via1-grid"
TRACKS_RE = re.compile(r"^TRACKS\s+([XY])\s+(-?\d+)\s+DO\s+(\d+)\s+STEP\s+(\d+)\s+LAYER\s+(\S+)\s*;")
VIA_ENTRY_RE = re.compile(r"^-\s+(\S+)\s+(.*);$", re.S)
LAYERS_RE = re.compile(r"\+\s*LAYERS\s+(\S+)\s+(\S+)\s+(\S+)")
# A kit via's name gives its cut: Via1_XX is a Via1 (the kit's technology LEF names them so).
KIT_VIA_RE = re.compile(r"^Via(\d)_\w+$")


class ViaGridError(RuntimeError):
    """The DEF cannot be read; the message names the file and line."""


@dataclass
class Count:
    units: int  # DEF units a um
    x_track: tuple[int, int]  # Metal2 X tracks: start, step
    y_track: tuple[int, int]  # Metal1 Y tracks: start, step
    vias: list[tuple[str, int, int]] = field(default_factory=list)  # (net, x, y) of each signal Via1

    def off_grid(self) -> list[tuple[str, int, int]]:
        return [v for v in self.vias if not (self.on_x(v[1]) and self.on_y(v[2]))]

    def on_x(self, x: int) -> bool:
        return (x - self.x_track[0]) % self.x_track[1] == 0

    def on_y(self, y: int) -> bool:
        return (y - self.y_track[0]) % self.y_track[1] == 0


def _section(lines: list[str], name: str, path: Path) -> tuple[int, int]:
    starts = [i for i, l in enumerate(lines) if re.match(rf"^\s*{name}\s+\d+\s*;", l)]
    ends = [i for i, l in enumerate(lines) if l.strip() == f"END {name}"]
    if not starts or not ends or ends[0] < starts[0]:
        raise ViaGridError(f"{path}: no {name} section")
    return starts[0], ends[0]


def read(path: Path) -> Count:
    path = Path(path)
    if not path.is_file():
        raise ViaGridError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not units:
        raise ViaGridError(f"{path}: no UNITS DISTANCE MICRONS statement")
    tracks = {}
    for number, line in enumerate(lines, 1):
        if line.startswith("TRACKS"):
            m = TRACKS_RE.match(line.strip())
            if not m:
                raise ViaGridError(f"{path}:{number}: garbled TRACKS statement: {line.strip()}")
            axis, start, _, step, layer = m.groups()
            tracks.setdefault((axis, layer), (int(start), int(step)))
    for key in (("X", "Metal2"), ("Y", "Metal1")):
        if key not in tracks:
            raise ViaGridError(f"{path}: no TRACKS {key[0]} for {key[1]}")
    cuts: dict[str, str] = {}  # VIAS entry: its cut layer
    if any(re.match(r"^\s*VIAS\s+\d+\s*;", l) for l in lines):
        start, end = _section(lines, "VIAS", path)
        for first, stmt in def_statements(text, start + 1, end):
            m = VIA_ENTRY_RE.match(stmt)
            layers = LAYERS_RE.search(stmt)
            if not m or not layers:
                raise ViaGridError(f"{path}:{first}: a VIAS entry with no + LAYERS: {stmt[:80]}")
            cuts[m.group(1)] = layers.group(2)
    count = Count(int(units.group(1)), tracks[("X", "Metal2")], tracks[("Y", "Metal1")])
    start, end = _section(lines, "NETS", path)
    for first, stmt in def_statements(text, start + 1, end):
        if not stmt.startswith("- ") or not stmt.endswith(";"):
            raise ViaGridError(f"{path}:{first}: garbled net: {stmt[:80]}")
        name = stmt.split()[1]
        use = re.search(r"\+\s*USE\s+(\w+)", stmt)
        if use and use.group(1) != "SIGNAL":
            continue
        for part in re.split(r"\+\s*(?:ROUTED|FIXED|COVER|NOSHIELD)\b|\bNEW\b", stmt)[1:]:
            count.vias += _vias(part, name, cuts, f"{path}:{first}")
    return count


def _cut(word: str, cuts: dict[str, str]) -> str | None:
    """The cut layer of a via name: a VIAS entry's, or the kit's Via<n>_* (Via<n>); None for no via."""
    if word in cuts:
        return cuts[word]
    kit = KIT_VIA_RE.match(word)
    return f"Via{kit.group(1)}" if kit else None


def _vias(part: str, net: str, cuts: dict[str, str], where: str) -> list[tuple[str, int, int]]:
    """The Via1 of one routed path, `LAYER ( x y [ext] ) ( x y ) VIA ...`, '*' repeating the last figure."""
    tokens = re.findall(r"\(|\)|;|[^\s();]+", part)
    found: list[tuple[str, int, int]] = []
    last: tuple[int, int] | None = None
    at = 1  # tokens[0] is the layer
    while at < len(tokens):
        word = tokens[at]
        if word == "(":
            try:
                close = tokens.index(")", at)
            except ValueError:
                raise ViaGridError(f"{where}: net {net}: a point with no ')'") from None
            figures = tokens[at + 1:close]
            if len(figures) not in (2, 3) or not all(re.fullmatch(r"-?\d+|\*", f) for f in figures[:2]):
                raise ViaGridError(f"{where}: net {net}: cannot read the point ( {' '.join(figures)} )")
            if "*" in figures[:2] and last is None:
                raise ViaGridError(f"{where}: net {net}: '*' with no point before it")
            last = tuple(last[i] if figures[i] == "*" else int(figures[i]) for i in (0, 1))
            at = close + 1
        elif word == "RECT":  # a patch: RECT ( dx0 dy0 dx1 dy1 ), no via
            try:
                at = tokens.index(")", at) + 1
            except ValueError:
                raise ViaGridError(f"{where}: net {net}: RECT with no rectangle") from None
        elif word in ("MASK", "STYLE", "TAPERRULE"):
            at += 2
        elif word in ("TAPER", "VIRTUAL"):
            at += 1
        elif word == ";" or word.startswith("+"):
            break
        else:
            cut = _cut(word, cuts)
            if cut is None:
                raise ViaGridError(f"{where}: net {net}: cannot read '{word}' (not a point, a kit via or a VIAS entry)")
            if last is None:
                raise ViaGridError(f"{where}: net {net}: via {word} with no point")
            if cut == "Via1":
                found.append((net, *last))
            at += 1
    return found


def um(value: int, units: int) -> str:
    return f"{value / units:g}"


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description="count the routed block's signal Via1 off the routing grid")
    parser.add_argument("def_file", type=Path, metavar="DEF")
    args = parser.parse_args(argv)
    try:
        count = read(args.def_file)
    except ViaGridError as error:
        print(f"via1-grid: error: {error}", file=sys.stderr)
        return 2
    off = count.off_grid()
    for net, x, y in off:
        print(f"via1-grid: off the grid: net {net}, Via1 at ({um(x, count.units)}, {um(y, count.units)}) um")
    off_x = sum(1 for _, x, _ in count.vias if not count.on_x(x))
    off_y = sum(1 for _, _, y in count.vias if not count.on_y(y))
    print(f"via1-grid: {args.def_file}: {len(count.vias)} signal Via1, {len(off)} off the grid: {off_x} off the "
          f"Metal2 tracks (x, {count.x_track[1] / count.units:g} um apart), {off_y} off the Metal1 tracks "
          f"(y, {count.y_track[1] / count.units:g} um apart)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
