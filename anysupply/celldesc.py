"""The cell description: cells/<cell>/<cell>.toml, one a cell, read and checked.

A description says what a cell is; the characteriser, the Liberty, Verilog and datasheet writers, the
Makefile's cell lists, the block's flow and its GDS merge all read it. Its fields:

    name           the cell, as its folder and file are named
    class          logic, tap, fill or tie
    about          one line: what the cell is
    supplies       the supply pins, in the order the views list them
    grounds        the ground pins
    levels         each supply's level: the corner's figure that sets it, "vddh" or "vddl"
    level_shifter  LH or HL (Liberty's level_shifter_type), for a level shifter only
    holds          what a cell with no logic holds, one line a structure (its datasheet lists them)
    [[pin]]        one table a signal pin, in port order: name, direction (input or output),
                   power and ground (the supply and ground it swings between), tolerates (an input:
                   the highest supply whose level it may be driven to), function (an output: Liberty's
                   function of the inputs, or of the flip-flop's state), tied (an input held at the
                   level of a supply or ground of the cell, named here: a reset held inactive), note
                   (one sentence about the pin that its datasheet prints under the pins, such as what
                   must drive an input)
    [flop]         a rising-edge flip-flop: clock, data, next_state (Liberty's), state (the two state
                   names, stored bit and its inverse)
    [settle]       the window after an input edge, where a cell needs other than the default:
                   least_s (s) and per_farad_s (s a farad of load)
    [convert]      what the cell states at the ss crossing, where the bench convert_ss_<cell> holds it and
                   its datasheet prints it: a flip-flop's CLK high time, clk_high_s (s, 50% to 50%), within
                   which it captures; a level shifter's settle_s (s), the time from its input's 50% point
                   within which the output is within 10% of its rail
    [index]        a combinational cell's own table index, where the library's 5 x 5 is too coarse for it:
                   slews_s (input slews, 20% to 80%, s) and loads_f (output loads, F), either or both; each
                   at least two positive values, increasing. A flip-flop keeps the library's index.

The reader names no supply: a cell on one supply (VDD, VSS) is described as well as one on two.
A tied input is a port of the netlist, and the decks hold it at its level (DC); it has no arc, no side
state, no capacitance figure and no part in the leakage states, and `tolerates` is optional on it.
`inputs` lists the inputs that are driven; `tied` lists the tied ones; `pins` lists both, in port order.
SPICE and Liberty pin names are compared as written here; the netlist reader compares them case-folded.
A bad description (a missing or unknown field, an unknown class or direction, an output function
naming no input, a pin related to or tied to a supply the cell does not have, an index that is not at
least two positive values increasing, an index on a flip-flop or a cell with no logic, a [convert] clk_high_s on a cell that is no
flip-flop or a settle_s on one that is no level shifter, either not a positive number of seconds)
fails with a message naming the file.

    python -m anysupply cells [--class logic]    the described cells' names, one a line
"""
from __future__ import annotations

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import libfunction

CELLS = Path(__file__).resolve().parents[1] / "cells"  # the project's cell folders
CLASSES = ("logic", "tap", "fill", "tie")
DIRECTIONS = ("input", "output")
# The corner's supply figures (anysupply/template.py, Corner), lowest first.
LEVELS = ("vddl", "vddh")
LEVEL_SHIFTER_TYPES = ("LH", "HL")
SETTLE_LEAST = 1.5e-9  # s: the window after an edge, at no load
SETTLE_PER_FARAD = 40e-12 / 1e-15  # s a farad: 40 ps more for each fF of load

TOP_FIELDS = {"name", "class", "about", "supplies", "grounds", "levels", "level_shifter", "holds", "pin", "flop", "settle", "index",
              "convert"}
PIN_FIELDS = {"name", "direction", "power", "ground", "tolerates", "function", "tied", "note"}
FLOP_FIELDS = {"clock", "data", "next_state", "state"}
SETTLE_FIELDS = {"least_s", "per_farad_s"}
CONVERT_FIELDS = {"clk_high_s", "settle_s"}
INDEX_FIELDS = {"slews_s", "loads_f"}


class DescriptionError(ValueError):
    """A missing or bad description; the message names the file."""


@dataclass(frozen=True)
class Pin:
    """A signal pin. `power` is the supply whose level it swings to; `tolerates` (inputs) is the highest
    supply whose level it may be driven to; `function` (outputs) is Liberty's function; `tied` (inputs)
    is the supply or ground at whose level the pin is held; `note` is a sentence that its datasheet prints."""

    name: str
    direction: str  # "input" or "output"
    power: str
    ground: str
    tolerates: str | None = None
    function: str | None = None
    tied: str | None = None
    note: str | None = None


@dataclass(frozen=True)
class Flop:
    """A rising-edge flip-flop's Liberty ff group: its clock and data pins, next_state, state names."""

    clock: str = "CLK"
    data: str = "D"
    next_state: str = "D"
    state: tuple[str, str] = ("IQ", "IQN")


@dataclass(frozen=True)
class CellDescription:
    """What the characterisers, the writers and the build know of a cell."""

    name: str
    kind: str  # the description's class
    about: str
    supplies: tuple[str, ...]
    grounds: tuple[str, ...]
    levels: tuple[tuple[str, str], ...] = ()  # (supply, the corner's figure that sets its level: "vddh" or "vddl")
    pins: tuple[Pin, ...] = ()
    level_shifter: str | None = None
    flop: Flop | None = None
    settle_least: float = SETTLE_LEAST
    settle_per_farad: float = SETTLE_PER_FARAD
    holds: tuple[str, ...] = ()
    path: Path | None = None
    # The cell's own table index ([index]); None: the library's (anysupply.charconditions, slews_of and loads_of).
    index_slews: tuple[float, ...] | None = None
    index_loads: tuple[float, ...] | None = None
    # What the cell states at the ss crossing ([convert], s): a flip-flop's CLK high time, a level shifter's
    # settling time; None where not stated.
    convert_clk_high: float | None = None
    convert_settle: float | None = None

    @property
    def inputs(self) -> list[Pin]:
        """The driven inputs: those with arcs, side states, a capacitance and a part in the leakage states."""
        return [p for p in self.pins if p.direction == "input" and p.tied is None]

    @property
    def tied(self) -> list[Pin]:
        """The inputs held at the level of a supply or ground of the cell."""
        return [p for p in self.pins if p.tied is not None]

    @property
    def outputs(self) -> list[Pin]:
        return [p for p in self.pins if p.direction == "output"]

    def pin(self, name: str) -> Pin:
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(f"{self.name} has no pin {name}")

    def level_of(self, supply: str) -> str:
        """The corner's figure ("vddh" or "vddl") that sets the supply's level."""
        for name, figure in self.levels:
            if name == supply:
                return figure
        raise KeyError(f"{self.name} has no supply {supply}")

    def highest_supply(self) -> str:
        """The supply whose level is the corner's highest figure."""
        return max(self.supplies, key=lambda s: LEVELS.index(self.level_of(s)))


# ---------------------------------------------------------------- reading
def _need(table: dict, key: str, kind, where: str, path) -> object:
    if key not in table:
        raise DescriptionError(f"{path}: {where} has no {key!r}")
    value = table[key]
    if not isinstance(value, kind) or isinstance(value, bool):
        raise DescriptionError(f"{path}: {where}: {key} is {value!r}, not {_kind_name(kind)}")
    return value


def _kind_name(kind) -> str:
    return {str: "a string", list: "a list", dict: "a table", float: "a number"}.get(kind, "a number")


def _names(table: dict, key: str, where: str, path) -> tuple[str, ...]:
    value = _need(table, key, list, where, path)
    if not all(isinstance(v, str) and v for v in value):
        raise DescriptionError(f"{path}: {where}: {key} is {value!r}, not a list of names")
    if len({v.casefold() for v in value}) != len(value):
        raise DescriptionError(f"{path}: {where}: {key} names one pin twice: {', '.join(value)}")
    return tuple(value)


def _unknown(table: dict, known: set[str], where: str, path) -> None:
    extra = sorted(set(table) - known)
    if extra:
        raise DescriptionError(f"{path}: {where} has unknown field(s) {', '.join(extra)} (known: {', '.join(sorted(known))})")


def parse(text: str, path: Path | str) -> CellDescription:
    """A description from its TOML text; `path` names it in every message."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"{path}: not TOML: {error}") from None
    _unknown(data, TOP_FIELDS, "the description", path)
    name = _need(data, "name", str, "the description", path)
    kind = _need(data, "class", str, "the description", path)
    if kind not in CLASSES:
        raise DescriptionError(f"{path}: class {kind!r} is none of {', '.join(CLASSES)}")
    about = _need(data, "about", str, "the description", path)
    supplies = _names(data, "supplies", "the description", path)
    grounds = _names(data, "grounds", "the description", path)
    if not supplies or not grounds:
        raise DescriptionError(f"{path}: a cell needs at least one supply and one ground")
    if {s.casefold() for s in supplies} & {g.casefold() for g in grounds}:
        raise DescriptionError(f"{path}: a pin is both a supply and a ground")
    levels = _need(data, "levels", dict, "the description", path)
    if set(levels) != set(supplies):
        raise DescriptionError(f"{path}: levels name {', '.join(levels) or 'nothing'}; the supplies are {', '.join(supplies)}")
    for supply, figure in levels.items():
        if figure not in LEVELS:
            raise DescriptionError(f"{path}: the level of {supply} is {figure!r}, none of {', '.join(LEVELS)}")

    pins = []
    for n, table in enumerate(data.get("pin", []), 1):
        if not isinstance(table, dict):
            raise DescriptionError(f"{path}: pin {n} is no table ([[pin]])")
        where = f"pin {table.get('name', n)}"
        _unknown(table, PIN_FIELDS, where, path)
        pin_name = _need(table, "name", str, where, path)
        direction = _need(table, "direction", str, where, path)
        if direction not in DIRECTIONS:
            raise DescriptionError(f"{path}: pin {pin_name}: direction {direction!r} is none of {', '.join(DIRECTIONS)}")
        power = _need(table, "power", str, where, path)
        ground = _need(table, "ground", str, where, path)
        if power not in supplies:
            raise DescriptionError(f"{path}: pin {pin_name} is related to {power}, which is not among the supplies ({', '.join(supplies)})")
        if ground not in grounds:
            raise DescriptionError(f"{path}: pin {pin_name} is related to ground {ground}, which is not among the grounds ({', '.join(grounds)})")
        tolerates = function = tied = None
        if "tied" in table:
            tied = _need(table, "tied", str, where, path)
            if direction != "input":
                raise DescriptionError(f"{path}: output {pin_name} is tied (an input's field)")
            if tied not in supplies + grounds:
                raise DescriptionError(f"{path}: pin {pin_name} is tied to {tied}, which is no supply or ground of the cell "
                                       f"({', '.join(supplies + grounds)})")
        if direction == "input":
            tolerates = _need(table, "tolerates", str, where, path) if tied is None or "tolerates" in table else None
            if tolerates is not None and tolerates not in supplies:
                raise DescriptionError(f"{path}: pin {pin_name} tolerates {tolerates}, which is not among the supplies ({', '.join(supplies)})")
            if "function" in table:
                raise DescriptionError(f"{path}: input {pin_name} has a function")
        else:
            function = _need(table, "function", str, where, path)
            if "tolerates" in table:
                raise DescriptionError(f"{path}: output {pin_name} has a tolerance (an input's field)")
        note = table.get("note")
        if note is not None and not (isinstance(note, str) and note.strip()):
            raise DescriptionError(f"{path}: pin {pin_name}: note is {note!r}, not a sentence")
        pins.append(Pin(pin_name, direction, power, ground, tolerates, function, tied, note))
    names = [p.name for p in pins]
    taken = {n.casefold() for n in supplies + grounds}
    for p in pins:
        if p.name.casefold() in taken:
            raise DescriptionError(f"{path}: pin {p.name} is named twice (pins, supplies and grounds are one namespace)")
        taken.add(p.name.casefold())

    flop = None
    if "flop" in data:
        table = _need(data, "flop", dict, "the description", path)
        _unknown(table, FLOP_FIELDS, "[flop]", path)
        state = _names(table, "state", "[flop]", path)
        if len(state) != 2:
            raise DescriptionError(f"{path}: [flop]: state names {len(state)} names, not two (the stored bit and its inverse)")
        flop = Flop(_need(table, "clock", str, "[flop]", path), _need(table, "data", str, "[flop]", path),
                    _need(table, "next_state", str, "[flop]", path), (state[0], state[1]))
        inputs = {p.name for p in pins if p.direction == "input" and p.tied is None}
        for role, pin in (("clock", flop.clock), ("data", flop.data)):
            if pin not in inputs:
                raise DescriptionError(f"{path}: [flop]: the {role} {pin} is no driven input pin")
        if set(state) & set(names):
            raise DescriptionError(f"{path}: [flop]: a state name is also a pin's")
        _function_names(flop.next_state, inputs, "[flop] next_state", "no driven input of the cell", path)

    settle = data.get("settle", {})
    if not isinstance(settle, dict):
        raise DescriptionError(f"{path}: settle is no table")
    _unknown(settle, SETTLE_FIELDS, "[settle]", path)
    least = settle.get("least_s", SETTLE_LEAST)
    per_farad = settle.get("per_farad_s", SETTLE_PER_FARAD)
    for key, value in (("least_s", least), ("per_farad_s", per_farad)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0 or (key == "least_s" and value == 0):
            raise DescriptionError(f"{path}: [settle]: {key} is {value!r}, not a positive number of seconds")

    holds = tuple(data.get("holds", ()))
    if not all(isinstance(h, str) for h in holds):
        raise DescriptionError(f"{path}: holds is not a list of lines")

    level_shifter = data.get("level_shifter")
    if level_shifter is not None and level_shifter not in LEVEL_SHIFTER_TYPES:
        raise DescriptionError(f"{path}: level_shifter {level_shifter!r} is none of {', '.join(LEVEL_SHIFTER_TYPES)}")

    index_slews, index_loads = _index(data, path)
    clk_high, settle_time = _convert(data, flop, level_shifter, path)
    cell = CellDescription(name, kind, about, supplies, grounds, tuple((s, levels[s]) for s in supplies), tuple(pins), level_shifter, flop,
                           float(least), float(per_farad), holds, Path(path), index_slews, index_loads, clk_high, settle_time)
    _check_class(cell, path)
    if (index_slews or index_loads) and (cell.kind != "logic" or cell.flop):
        raise DescriptionError(f"{path}: [index] is for a combinational logic cell (a flip-flop keeps the library's index)")
    return cell


def _convert(data: dict, flop, level_shifter, path) -> tuple[float | None, float | None]:
    """[convert]: a flip-flop's clk_high_s and a level shifter's settle_s, each a positive number of seconds."""
    if "convert" not in data:
        return None, None
    table = data["convert"]
    if not isinstance(table, dict):
        raise DescriptionError(f"{path}: convert is no table")
    _unknown(table, CONVERT_FIELDS, "[convert]", path)
    if not table:
        raise DescriptionError(f"{path}: [convert] states nothing (clk_high_s for a flip-flop, settle_s for a level shifter)")
    if "clk_high_s" in table and flop is None:
        raise DescriptionError(f"{path}: [convert] states a CLK high time, and the cell is no flip-flop")
    if "settle_s" in table and level_shifter is None:
        raise DescriptionError(f"{path}: [convert] states a settling time, and the cell is no level shifter")
    values = []
    for key in ("clk_high_s", "settle_s"):
        value = table.get(key)
        if value is not None and (not isinstance(value, (int, float)) or isinstance(value, bool)
                                  or not (math.isfinite(value) and value > 0)):
            raise DescriptionError(f"{path}: [convert]: {key} is {value!r}, not a positive number of seconds")
        values.append(None if value is None else float(value))
    return values[0], values[1]


def _index(data: dict, path) -> tuple[tuple[float, ...] | None, tuple[float, ...] | None]:
    """The [index] table's slews and loads, each None where it is not stated: at least two positive
    numbers, each greater than the one before."""
    if "index" not in data:
        return None, None
    table = _need(data, "index", dict, "the description", path)
    _unknown(table, INDEX_FIELDS, "[index]", path)
    if not table:
        raise DescriptionError(f"{path}: [index] states neither slews_s nor loads_f")
    found = []
    for key in ("slews_s", "loads_f"):
        if key not in table:
            found.append(None)
            continue
        values = _need(table, key, list, "[index]", path)
        if not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values):
            raise DescriptionError(f"{path}: [index]: {key} is {values!r}, not a list of numbers")
        if len(values) < 2:
            raise DescriptionError(f"{path}: [index]: {key} has {len(values)} point(s), fewer than 2")
        if any(v <= 0 for v in values):
            raise DescriptionError(f"{path}: [index]: {key} holds {next(v for v in values if v <= 0)!r}, not a positive value")
        for before, after in zip(values, values[1:]):
            if not after > before:
                raise DescriptionError(f"{path}: [index]: {key} is not increasing ({before!r} then {after!r})")
        found.append(tuple(float(v) for v in values))
    return found[0], found[1]


def _function_names(function: str, allowed: set[str], where: str, what: str, path) -> list[str]:
    try:
        names = libfunction.parse_function(function).names
    except libfunction.FunctionError as error:
        raise DescriptionError(f"{path}: {where}: {error}") from None
    unknown = [n for n in names if n not in allowed]
    if unknown:
        raise DescriptionError(f"{path}: {where}: the function {function!r} names {', '.join(unknown)}, {what}")
    return names


def _check_class(cell: CellDescription, path) -> None:
    """What each class asks: a logic cell has driven inputs and outputs, each output a function of the
    driven inputs (a flip-flop's, of its state); a tie has outputs of constant function only; a tap or
    fill has no pin."""
    inputs = {p.name for p in cell.inputs}
    if cell.kind in ("tap", "fill"):
        if cell.pins or cell.flop or cell.level_shifter:
            raise DescriptionError(f"{path}: a {cell.kind} cell has no signal pin, flip-flop or level shifter")
        return
    if cell.holds:
        raise DescriptionError(f"{path}: holds is for a cell with no logic (tap or fill)")
    if not cell.outputs:
        raise DescriptionError(f"{path}: a {cell.kind} cell needs an output")
    if cell.kind == "tie":
        if inputs or cell.tied or cell.flop or cell.level_shifter:
            raise DescriptionError(f"{path}: a tie cell has outputs only")
        for out in cell.outputs:
            if out.function.strip() not in ("0", "1"):
                raise DescriptionError(f"{path}: output {out.name} of a tie cell has function {out.function!r}, not 0 or 1")
        return
    if not inputs:
        raise DescriptionError(f"{path}: a logic cell needs an input that is not tied")
    allowed = set(cell.flop.state) if cell.flop else inputs
    what = "no state of the flip-flop" if cell.flop else "no driven input of the cell"
    for out in cell.outputs:
        _function_names(out.function, allowed, f"output {out.name}", what, path)


def read(path: Path) -> CellDescription:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DescriptionError(f"{path}: missing (each cell folder holds its description, <cell>.toml)") from None
    cell = parse(text, path)
    if cell.name != path.stem:
        raise DescriptionError(f"{path}: names the cell {cell.name!r}, but the file is {path.name}")
    return cell


def describe(name: str, root: Path = CELLS) -> CellDescription:
    """The description of one cell: <root>/<name>/<name>.toml."""
    return read(Path(root) / name / f"{name}.toml")


def described(root: Path = CELLS, kind: str | None = None) -> list[CellDescription]:
    """Every cell folder's description, in the order of the folders' names; with `kind`, that class only.
    A cell folder with no description fails."""
    root = Path(root)
    if not root.is_dir():
        raise DescriptionError(f"{root}: no cells folder")
    if kind is not None and kind not in CLASSES:
        raise DescriptionError(f"class {kind!r} is none of {', '.join(CLASSES)}")
    found = [read(folder / f"{folder.name}.toml") for folder in sorted(root.iterdir()) if folder.is_dir()]
    if not found:
        raise DescriptionError(f"{root}: no cell folder")
    return [c for c in found if kind is None or c.kind == kind]


def differences(listed: list[str], described_names: list[str], where: str) -> list[str]:
    """One line for each cell that is in one list and not the other: `where` names the list."""
    lines = [f"{name}: listed in {where}, but no cells/{name}/{name}.toml describes it" for name in listed if name not in described_names]
    lines += [f"{name}: described in cells/{name}/{name}.toml, but not listed in {where}" for name in described_names if name not in listed]
    return lines


# ---------------------------------------------------------------- command line
def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m anysupply cells", description="the described cells' names, one a line")
    parser.add_argument("--class", dest="kind", choices=CLASSES, help="only the cells of this class")
    parser.add_argument("--root", type=Path, default=CELLS, help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    try:
        cells = described(args.root, args.kind)
    except DescriptionError as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1
    for cell in cells:
        print(cell.name)
    return 0
