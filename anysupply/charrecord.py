"""The characterised record: build/char/<corner>/<cell>.json, one a cell and corner, in SI units.

The characterisers write it (`head` gives the fields that begin every record); the Liberty, Verilog
and datasheet writers read it with `read`, which checks what each of them needs: the table index (at
least two positive values a side, increasing), the tables' shapes, a flip-flop's constraint tables and
pulse widths, a level shifter's levels, and, given the cell's description, that the record's pins,
function, level shifter, flip-flop and index are the description's (a record made from another
description fails, naming the file: characterise the cell again).
"""
from __future__ import annotations

import json
from pathlib import Path

from . import template
from .celldesc import CellDescription, LEVEL_SHIFTER_TYPES
from .charconditions import DELAY_SHARE, SLEW_LOWER, SLEW_UPPER, loads_of, slews_of

GENERATOR = "python -m anysupply characterise"


class RecordError(RuntimeError):
    """A missing or garbled record; the message names the file (and line where known)."""


# ---------------------------------------------------------------- writing
def head(cell: CellDescription, netlist, corner: template.Corner, volts: dict) -> dict:
    """The fields that begin every characterised cell's record: what, on which netlist, at which corner, how."""
    return {
        "generator": GENERATOR,
        "cell": cell.name,
        "about": cell.about,
        "netlist": str(netlist.path),
        "corner": {"name": corner.name, "process": corner.process, "temp": corner.temp, "vddh": corner.vddh, "vddl": corner.vddl},
        "supplies": volts,
        "thresholds": {"delay": DELAY_SHARE, "slew_lower": SLEW_LOWER, "slew_upper": SLEW_UPPER, "driver": "straight ramp"},
        "index_slew": list(slews_of(cell)),
        "index_load": list(loads_of(cell)),
    }


def pin_entries(cell: CellDescription) -> dict[str, dict]:
    """Each pin's entry of the record, from the description: direction, related supply and ground, its
    tolerance (inputs), its function (outputs), the supply or ground a tied input is held at, and a
    level shifter's data pins (its driven inputs)."""
    pins = {}
    for p in cell.pins:
        entry = {"direction": p.direction, "related_power": p.power, "related_ground": p.ground}
        if p.tolerates:
            entry["tolerates"] = p.tolerates
        if p.function:
            entry["function"] = p.function
        if p.tied:
            entry["tied"] = p.tied
        if cell.level_shifter and p.direction == "input" and not p.tied:
            entry["level_shifter_data_pin"] = True
        pins[p.name] = entry
    return pins


def run_entry(command: str, date: str, transients: int, landing: int, per_transient: float, wall: float,
              planned: int | None = None) -> dict:
    """The record's "run": the command and date, its transients (and, for a search, those planned), the
    landing's, one thread's seconds per transient and the wall time."""
    entry = {"command": command, "date": date, "transients": transients}
    if planned is not None:
        entry["planned_transients"] = planned
    entry.update({"landing_transients": landing, "thread_seconds_per_transient": round(per_transient, 4),
                  "wall_seconds": round(wall, 1)})
    return entry


def write(data: dict, out: Path) -> Path:
    """Writes <out>/<corner>/<cell>.json and says so."""
    target = Path(out) / data["corner"]["name"] / f"{data['cell']}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(data, indent=1) + "\n")
    print(f"characterise: wrote {target}")
    return target


# ---------------------------------------------------------------- reading
def read(path: Path, cell: CellDescription | None = None) -> dict:
    """A record, checked; with the cell's description, checked against it too."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise RecordError(f"{path}: missing (run python -m anysupply characterise first)") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}:{error.lineno}: not JSON: {error.msg}") from None
    for key in ("cell", "corner", "supplies", "index_slew", "index_load", "pins", "arcs", "leakage", "run"):
        if key not in data:
            raise RecordError(f"{path}: no {key!r} in the characterised data")
    for name, info in data["pins"].items():
        for key in ("direction", "related_power", "related_ground"):
            if key not in info:
                raise RecordError(f"{path}: pin {name} has no {key}")
        if info["direction"] not in ("input", "output"):
            raise RecordError(f"{path}: pin {name}: direction {info['direction']!r} is neither input nor output")
    if "level_shifter" in data:
        shifter_levels(data, path)
    for key in ("index_slew", "index_load"):
        index_checked(data[key], key, path)
    n, m = len(data["index_slew"]), len(data["index_load"])
    for arc in data["arcs"]:
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            values = arc.get(key)
            if not values or len(values) != n or any(len(row) != m for row in values):
                raise RecordError(f"{path}: arc {arc.get('related')}->{arc.get('output')} has no {n} x {m} {key} table")
            if any(not isinstance(v, (int, float)) for row in values for v in row):
                raise RecordError(f"{path}: arc {arc.get('related')}->{arc.get('output')}: {key} holds a value that is no number")
    if "flop" in data:
        flop_checked(data, path)
    if cell is not None:
        described_as(data, cell, path)
    return data


def described_as(data: dict, cell: CellDescription, path: Path) -> None:
    """The record's cell, pins, level shifter and flip-flop are the description's; fails naming both files."""
    source = cell.path or f"the description of {cell.name}"
    stale = f"(characterise {cell.name} again)"
    if data["cell"] != cell.name:
        raise RecordError(f"{path}: a record of {data['cell']}, not of {cell.name} ({source})")
    facts = {p: {k: v for k, v in e.items() if k in PIN_FACTS} for p, e in data["pins"].items()}
    wanted = pin_entries(cell)
    if list(facts) != list(wanted):
        raise RecordError(f"{path}: pins {', '.join(facts)}, {source} describes {', '.join(wanted)} {stale}")
    for pin, entry in wanted.items():
        if facts[pin] != entry:
            raise RecordError(f"{path}: pin {pin} is {facts[pin]} in the record, {entry} in {source} {stale}")
    if data.get("level_shifter") != cell.level_shifter:
        raise RecordError(f"{path}: level_shifter {data.get('level_shifter')}, {source} says {cell.level_shifter} {stale}")
    for key, wanted_index in (("index_slew", slews_of(cell)), ("index_load", loads_of(cell))):
        if data[key] != list(wanted_index):
            raise RecordError(f"{path}: {key} {data[key]}, {source} gives {list(wanted_index)} {stale}")
    if set(data["supplies"]) != set(cell.supplies) | set(cell.grounds):
        raise RecordError(f"{path}: supplies {', '.join(data['supplies'])}, {source} names {', '.join(cell.supplies + cell.grounds)} {stale}")
    flop = data.get("flop")
    if (flop is None) != (cell.flop is None):
        raise RecordError(f"{path}: {'a' if flop else 'no'} flip-flop, {source} describes {'one' if cell.flop else 'none'} {stale}")
    if flop is not None:
        theirs = (flop["clock"], flop["data"], flop["next_state"], tuple(flop["state"]))
        mine = (cell.flop.clock, cell.flop.data, cell.flop.next_state, cell.flop.state)
        if theirs != mine:
            raise RecordError(f"{path}: flip-flop {theirs}, {source} describes {mine} {stale}")


def index_checked(values, key: str, path: Path) -> None:
    """A record's index: a list of at least two positive numbers, each greater than the one before."""
    if not isinstance(values, list) or any(not isinstance(v, (int, float)) or isinstance(v, bool) for v in values):
        raise RecordError(f"{path}: {key} is {values!r}, not a list of numbers")
    if len(values) < 2 or any(v <= 0 for v in values) or any(not b > a for a, b in zip(values, values[1:])):
        raise RecordError(f"{path}: {key} {values} is not two or more positive values, increasing")


# The description's facts of a pin, as the record carries them; the rest of a pin's entry is measured.
PIN_FACTS = ("direction", "related_power", "related_ground", "tolerates", "function", "tied", "level_shifter_data_pin")


def flop_checked(data: dict, path: Path) -> None:
    """A flip-flop's data: its ff pins exist, each constraint table is k x k over index_constraint, the
    pulse widths are positive numbers. Fails naming the file."""
    flop = data["flop"]
    for key in ("clock", "data", "next_state", "state", "index_constraint", "setup_rising", "hold_rising", "min_pulse_width", "pin_energy"):
        if key not in flop:
            raise RecordError(f"{path}: flip-flop {data['cell']} has no {key!r}")
    for pin in (flop["clock"], flop["data"]):
        if data["pins"].get(pin, {}).get("direction") != "input":
            raise RecordError(f"{path}: flip-flop {data['cell']}: {pin} is no input pin")
    k = len(flop["index_constraint"])
    for kind in ("setup_rising", "hold_rising"):
        for edge in ("rise", "fall"):
            table = flop[kind].get(edge)
            if not table or len(table) != k or any(len(row) != k for row in table):
                raise RecordError(f"{path}: flip-flop {data['cell']}: {kind} {edge} is no {k} x {k} table")
            if any(not isinstance(v, (int, float)) or isinstance(v, bool) for row in table for v in row):
                raise RecordError(f"{path}: flip-flop {data['cell']}: {kind} {edge} holds a value that is no number")
    for edge in ("high", "low"):
        v = flop["min_pulse_width"].get(edge)
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not v > 0:
            raise RecordError(f"{path}: flip-flop {data['cell']}: min_pulse_width {edge} is {v!r}, not a positive number")


def shifter_levels(data: dict, path) -> tuple[float, float]:
    """(input level, output level) of a level shifter: the voltages of its data pins' and its outputs'
    related supplies. Fails, naming the file, where the type is unknown, where the data pins or the
    outputs do not share one level, or where the levels do not rise (LH) or fall (HL)."""
    kind = data["level_shifter"]
    if kind not in LEVEL_SHIFTER_TYPES:
        raise RecordError(f"{path}: {data['cell']}: level_shifter {kind!r} is none of {', '.join(LEVEL_SHIFTER_TYPES)}")
    supplies = data["supplies"]

    def level(pin: str, info: dict) -> float:
        if info["related_power"] not in supplies:
            raise RecordError(f"{path}: {data['cell']}: pin {pin} is related to {info['related_power']}, no supply of the data")
        return supplies[info["related_power"]]

    ins = {level(p, i) for p, i in data["pins"].items() if i["direction"] == "input" and i.get("level_shifter_data_pin")}
    outs = {level(p, i) for p, i in data["pins"].items() if i["direction"] == "output"}
    if len(ins) != 1 or len(outs) != 1:
        raise RecordError(f"{path}: {data['cell']}: a level shifter needs its data pins on one level and its outputs on one level "
                          f"(data pins at {sorted(ins)} V, outputs at {sorted(outs)} V)")
    (low, high) = (ins.pop(), outs.pop())
    if (kind == "LH" and not low < high) or (kind == "HL" and not low > high):
        pins = ", ".join(f"{p} to {i['related_power']}" for p, i in data["pins"].items())
        raise RecordError(f"{path}: {data['cell']}: level_shifter {kind}, but its data pins swing to {low:g} V and its outputs "
                          f"to {high:g} V ({pins})")
    return low, high
