"""Verilog model writer: cells/<cell>/<cell>.v, with the cell's function and a `specify` block whose
delays are one table entry of the tt Liberty.

It reads the cell's tt record (build/char/tt/<cell>.json, with anysupply.charrecord, as the Liberty
writer does), the data the tt Liberty is written from, and takes each figure as that Liberty carries
it (six significant figures). The entry is ENTRY below: cell_rise and cell_fall of each arc at
index_1[1] (input slew) and index_2[1] (output load). The supply and ground pins, the record's, are
ports under `ifdef USE_POWER_PINS. A level shifter (the record's level_shifter) says so in a comment,
with the supply each pin swings to; the logic model is the same as any buffer's.

A flip-flop (the record's flop) is a behavioural always block on its clock's rising edge,
with the clock-to-output path at ENTRY, and timing checks from the tt tables: setup and hold at
CONSTRAINT_ENTRY (index_1: the data pin's slew, index_2: the clock's), the larger of rise_constraint
and fall_constraint of each; $width from min_pulse_width. Where setup and hold are both at least 0
they are $setup and $hold; where either is negative, one $setuphold carries both (the standard's
$setup and $hold take no negative limit).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import celldesc, charrecord, liberty, template
from .libfunction import parse_tree, verilog_expression

GENERATOR = "python -m anysupply verilog"
ENTRY = (1, 1)  # (index_1, index_2) of the tt tables that the specify delays take
CONSTRAINT_ENTRY = (1, 1)  # (index_1, index_2) of the tt constraint tables that $setup and $hold take


class VerilogError(RuntimeError):
    """A missing or garbled input; the message names the file and, where known, the line."""


# ---------------------------------------------------------------- the characterised record
def liberty_figure(seconds: float) -> float:
    """A time in ns as the Liberty carries it (six significant figures), so that the model's figures
    are the tt Liberty's."""
    return float(liberty.fmt(seconds / liberty.NS))


def model_data(data: dict) -> dict:
    """What the model needs of a characterised record (charrecord.read): {pins: {name: (direction,
    function)}, arcs: [(related, output, sense, {cell_rise, cell_fall: tables in ns}, timing_type)],
    index_1, index_2 (ns and pF), level_shifter, related: {pin: supply}, flop}."""
    pins = {name: (info["direction"], info.get("function")) for name, info in data["pins"].items()}
    arcs = []
    for out in (name for name, info in data["pins"].items() if info["direction"] == "output"):
        for arc in data["arcs"]:
            if arc["output"] != out:
                continue
            tables = {kind: [[liberty_figure(v) for v in row] for row in arc[kind]] for kind in ("cell_rise", "cell_fall")}
            arcs.append((arc["related"], out, arc["sense"], tables, arc.get("timing_type", "combinational")))
    found = {
        "pins": pins,
        "arcs": arcs,
        "level_shifter": data.get("level_shifter"),
        "related": {name: info["related_power"] for name, info in data["pins"].items()},
        "power_pins": list(data["supplies"]),
        "flop": None,
        "index_1": [liberty_figure(v) for v in data["index_slew"]],
        "index_2": [float(liberty.fmt(v / liberty.PF)) for v in data["index_load"]],
    }
    flop = data.get("flop")
    if flop is not None:
        index = [liberty_figure(v) for v in flop["index_constraint"]]
        found["flop"] = {
            "state": tuple(flop["state"]), "next_state": flop["next_state"], "clock": flop["clock"],
            "constraints": {kind: {"pin": flop["data"], "related": flop["clock"],
                                   **{f"{edge}_constraint": [liberty_figure(v) for row in flop[kind][edge] for v in row] for edge in ("rise", "fall")}}
                            for kind in ("setup_rising", "hold_rising")},
            "widths": {"high": liberty_figure(flop["min_pulse_width"]["high"]), "low": liberty_figure(flop["min_pulse_width"]["low"])},
            "constraint_index_1": index, "constraint_index_2": index,
        }
    return found


# ---------------------------------------------------------------- writing
def shifter_comment(data: dict, inputs: list[str], outputs: list[str]) -> list[str]:
    """One comment line for a level shifter: its type and the supply each pin swings to."""
    if not data.get("level_shifter"):
        return []
    swings = ", ".join(f"{p} swings from VSS to {data['related'][p]}" for p in inputs + outputs)
    return [f"// Level shifter ({data['level_shifter']}): {swings}."]


def render(cell: str, data: dict, source: str) -> str:
    i, j = ENTRY
    slew, load = data["index_1"][i], data["index_2"][j]
    inputs = [p for p, (d, _) in data["pins"].items() if d == "input"]
    outputs = [p for p, (d, _) in data["pins"].items() if d == "output"]
    ports = [f"  inout {p}," for p in data["power_pins"]]
    signals = [f"  input {p}" for p in inputs] + [f"  output {p}" for p in outputs]
    L = [
        f"// Generated by `{GENERATOR} {cell}` from the tt characterisation record, the data of {source}; do not edit.",
        f"// Delays: cell_rise and cell_fall of each arc at index_1[{i}] = {slew:g} ns input slew and "
        f"index_2[{j}] = {load:g} pF load of that Liberty, as it rounds them.",
        *shifter_comment(data, inputs, outputs),
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell} (",
        "`ifdef USE_POWER_PINS",
        *ports,
        "`endif",
        *[s + ("," if n < len(signals) - 1 else "") for n, s in enumerate(signals)],
        ");",
    ]
    flop = data.get("flop")
    if flop:
        L += flop_body(cell, data, outputs, source)
    else:
        for out in outputs:
            function = data["pins"][out][1]
            if not function:
                raise VerilogError(f"{source}: output {out} of {cell} has no function")
            L.append(f"  assign {out} = {verilog_expression(parse_tree(function))};")
    L.append("  specify")
    for related, out, sense, tables, ttype in data["arcs"]:
        rise, fall = tables["cell_rise"][i][j], tables["cell_fall"][i][j]
        if ttype == "rising_edge":
            function = data["pins"][out][1]
            polarity = "-" if function == flop["state"][1] else "+"
            L.append(f"    (posedge {related} => ({out} {polarity}: {flop['next_state']})) = ({rise:.3f}, {fall:.3f});  // rising_edge")
            continue
        polarity = {"positive_unate": "+", "negative_unate": "-"}.get(sense, "")
        L.append(f"    ({related} {polarity}=> {out}) = ({rise:.3f}, {fall:.3f});  // {sense}")
    if flop:
        L += flop_checks(data)
    L += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(L)


def flop_body(cell: str, data: dict, outputs: list[str], source: str) -> list[str]:
    """The stored bit on the clock's rising edge, and each output from it (IQ or IQN)."""
    flop = data["flop"]
    iq, iqn = flop["state"]
    L = [f"  reg {iq};", f"  always @(posedge {flop['clock']}) {iq} <= {flop['next_state']};"]
    for out in outputs:
        function = (data["pins"][out][1] or "").strip()
        if function == iq:
            L.append(f"  assign {out} = {iq};")
        elif function == iqn:
            L.append(f"  assign {out} = ~{iq};")
        else:
            raise VerilogError(f"{source}: output {out} of {cell} has function {function!r}, neither {iq} nor {iqn}")
    return L


def constraint_at(table: list[float], k1: int, k2: int, where: str) -> float:
    i, j = CONSTRAINT_ENTRY
    if len(table) != k1 * k2:
        raise VerilogError(f"{where}: holds {len(table)} values, not {k1} x {k2}")
    return table[i * k2 + j]


def flop_checks(data: dict) -> list[str]:
    """$setup and $hold (or one $setuphold where either is negative) and $width, from the tt tables."""
    flop = data["flop"]
    k1, k2 = len(flop["constraint_index_1"]), len(flop["constraint_index_2"])
    i, j = CONSTRAINT_ENTRY
    picked = {}
    for kind in ("setup_rising", "hold_rising"):
        c = flop["constraints"][kind]
        rise = constraint_at(c["rise_constraint"], k1, k2, f"{kind} rise_constraint")
        fall = constraint_at(c["fall_constraint"], k1, k2, f"{kind} fall_constraint")
        picked[kind] = (max(rise, fall), "rise_constraint" if rise >= fall else "fall_constraint")
    d, clk = flop["constraints"]["setup_rising"]["pin"], flop["clock"]
    setup, hold = picked["setup_rising"][0], picked["hold_rising"][0]
    where = (f"// Checks: the larger of rise_constraint and fall_constraint at index_1[{i}] = {flop['constraint_index_1'][i]:g} ns "
             f"({d} slew) and index_2[{j}] = {flop['constraint_index_2'][j]:g} ns ({clk} slew): setup {picked['setup_rising'][1]}, "
             f"hold {picked['hold_rising'][1]}.")
    L = ["    " + where]
    if setup >= 0 and hold >= 0:
        L += [f"    $setup({d}, posedge {clk}, {setup:.3f});", f"    $hold(posedge {clk}, {d}, {hold:.3f});"]
    else:
        L += [f"    $setuphold(posedge {clk}, {d}, {setup:.3f}, {hold:.3f});"]
    L += [f"    $width(posedge {clk}, {flop['widths']['high']:.3f});", f"    $width(negedge {clk}, {flop['widths']['low']:.3f});"]
    return L


def write(cell: str, root: Path = Path("."), out: Path | None = None) -> Path:
    """Writes <out>/cells/CELL/CELL.v from the cell's tt record, build/char/tt/CELL.json, which the tt
    Liberty is written from; `out` defaults to the project root."""
    out = root if out is None else out
    tt = template.corners()["tt"]
    lib = Path("lib") / template.liberty_name(tt)
    path = root / "build" / "char" / tt.name / f"{cell}.json"
    try:
        data = charrecord.read(path, celldesc.describe(cell))
    except (charrecord.RecordError, celldesc.DescriptionError) as error:
        raise VerilogError(str(error)) from None
    corner = data["corner"]
    if abs(corner["vddh"] - tt.vddh) > 1e-6 or abs(corner["vddl"] - tt.vddl) > 1e-6:
        raise VerilogError(f"{path}: characterised at {corner}, not at corner tt ({tt.vddh} V, {tt.vddl} V) of {lib}")
    target = out / "cells" / cell / f"{cell}.v"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(render(cell, model_data(data), str(lib)))
    return target


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description="write cells/CELL/CELL.v from the tt characterisation record")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--views", type=Path, default=None, help="read and write under this folder instead of the project root")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            print(f"verilog: wrote {write(cell, out=args.views)}")
    except VerilogError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0
