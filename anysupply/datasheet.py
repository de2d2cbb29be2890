"""Datasheet writer: cells/<cell>/datasheet.md, one page from the cell's tt characterisation.

A text symbol, the function table, the pins with their swing and related supply, each signal pin's
access points (anysupply.pinaccess, from the cell's LEF), the area, a few tt figures (delays, input capacitance, leakage, energy),
what a flip-flop or a level shifter states at the ss crossing (its description's [convert]), the specification rows that name the cell
(those of the sign-off configuration, and those that signoff/pending still lists), and the run that
made the figures. A level shifter's page says from which supply to which it converts, and gives its
energy by supply.
"""
from __future__ import annotations

import argparse
import itertools
import re
import sys
import tomllib
from pathlib import Path

from . import celldesc, charrecord, liberty, pinaccess, template
from .libfunction import parse_function

GENERATOR = "python -m anysupply datasheet"
CONFIG = Path("signoff/anysupply.toml")
PENDING = Path("signoff/pending")
# (input slew index, load index) of the delays shown.
POINTS = ((1, 0), (1, 1), (2, 2), (3, 4))
# Checks of `signoff run` that judge every listed cell with a function.
CHECKS = "drc, abutment, lvs, pex, lef, original (drawn); logic, liberty, arcs at tt and ss (models)"


# How an input's capacitance is measured (anysupply/combinational.py and anysupply/flipflop.py), said on every page.
CAPACITANCE_DEFINITION = (
    "Capacitance is charge over swing: the charge that the pin's source delivers over the whole switching window of "
    "an edge (the input ramp, the output's transition and its settling, less the standing current), over the pin's "
    "swing, at 1 fF on the output and the input slew nearest 50 ps; the table gives the mean of the rising and the "
    "falling edge. It counts the gate's overlap and Miller charge while the output moves, so it is an upper bound of "
    "the pin's load; a Liberty that counts only part of the window, as the kit's does, gives less for the same gate. "
    "A combinational input takes the least over its side states (one that holds the output still spares the Miller "
    "charge), then the greatest over the arcs it drives.",
)


class DatasheetError(RuntimeError):
    pass


# Cells with no logic (class tap or fill): how each class is placed and what judges it. What the cell is
# and what it holds are its description's (about, holds). They have no Liberty and no Verilog model.
PLACEMENT = {
    "tap": (
        f"Cells are tapless. Place a tap at most {template.TAP_PITCH_MAX:g} um apart in every row, checkered between rows, "
        "so that no device lies more than 20 um from a tie (the kit's rules LU.a and LU.b)."
    ),
}
PHYSICAL_CHECKS = "drc, abutment, lvs, pex, lef, original (drawn); it has no output, so logic, liberty and arcs judge nothing in it"
# The template's rails, which a cell with no logic only joins.
RAILS = (("VDDH", "power", "Metal1 rail at the top edge"), ("VDDL", "power", "Metal2 rail inside the cell"),
         ("VSS", "ground", "Metal1 rail at the bottom edge"))


def spec_rows(cell: str, root: Path) -> list[dict]:
    """The [[spec]] rows of the configuration and its includes whose name or figure names the cell."""
    rows, seen = [], set()

    def read(path: Path):
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise DatasheetError(f"{path}: missing") from None
        except tomllib.TOMLDecodeError as error:
            line = re.search(r"at line (\d+)", str(error))
            raise DatasheetError(f"{path}:{line.group(1) if line else '?'}: not TOML: {error}") from None
        includes = data.get("include", [])
        for inc in [includes] if isinstance(includes, str) else includes:
            read(root / inc)
        for row in data.get("spec", []):
            words = f"{row.get('name', '')} {row.get('figure', '')} {row.get('cell', '')}"
            if names_cell(words, cell):
                rows.append(row)

    read(root / CONFIG)
    return rows


def names_cell(words: str, cell: str) -> bool:
    return bool(re.search(rf"(?:^|[_.\s]){re.escape(cell)}(?:$|[.\s])", words))


def pending_rows(cell: str, root: Path) -> dict[str, str]:
    """{row: reason} of the lines of signoff/pending whose key is PREFIX:spec:ROW and whose ROW names
    the cell. Fails, naming the file and line, on a line with a key and no reason."""
    path = root / PENDING
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing") from None
    found = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2 or ":" not in words[0]:
            raise DatasheetError(f"{path}:{number}: not a pending row (a key PREFIX:ITEM, then its reason): {line.strip()}")
        parts = words[0].split(":")
        if len(parts) >= 3 and parts[1] == "spec" and names_cell(parts[2], cell):
            found[parts[2]] = words[1].strip()
    return found


def bound_rows(cell: str, root: Path) -> list[dict]:
    """The configuration's rows that name the cell, each marked with its pending reason where it has one,
    then the pending rows that the configuration does not hold yet."""
    rows = [dict(row) for row in spec_rows(cell, root)]
    pending = pending_rows(cell, root)
    for row in rows:
        if row["name"] in pending:
            row["pending"] = pending.pop(row["name"])
    return rows + [{"name": name, "pending": reason} for name, reason in pending.items()]


def symbol(data: dict) -> list[str]:
    inputs = [p for p, i in data["pins"].items() if i["direction"] == "input"]
    if "flop" in data:  # data first, the clock last, marked with '>' as a clock input
        clock = data["flop"]["clock"]
        inputs = [p for p in inputs if p != clock] + [clock]
    outputs = [p for p, i in data["pins"].items() if i["direction"] == "output"]
    supplies = [s for s, v in data["supplies"].items() if v > 0]
    grounds = [s for s, v in data["supplies"].items() if v == 0]
    width = 4 + max(len(data["cell"]), 8)
    lines = ["```", "      " + " ".join(supplies)]
    lines.append("      " + "+" + "-" * width + "+")
    for n in range(max(len(inputs), len(outputs))):
        left = f"{inputs[n]:>4} -" if n < len(inputs) else "      "
        if "flop" in data and n < len(inputs) and inputs[n] == data["flop"]["clock"]:
            left = f"{inputs[n]:>4} >"
        right = f"- {outputs[n]}" if n < len(outputs) else ""
        middle = data["cell"] if n == 0 else ""
        lines.append(f"{left[:6]:<6}|{middle:^{width}}|{right}")
    lines.append("      " + "+" + "-" * width + "+")
    lines.append("      " + " ".join(grounds))
    lines.append("```")
    return lines


def shifter_lines(data: dict) -> list[str]:
    """A level shifter's paragraph: its type, and the supply and tt level of each pin's swing."""
    if "level_shifter" not in data:
        return []
    volts = data["supplies"]
    kind = data["level_shifter"]
    ins = [p for p, i in data["pins"].items() if i["direction"] == "input"]
    outs = [p for p, i in data["pins"].items() if i["direction"] == "output"]
    low = {data["pins"][p]["related_power"] for p in ins}
    high = {data["pins"][p]["related_power"] for p in outs}
    swings = "; ".join(f"{p} swings from VSS to {data['pins'][p]['related_power']} ({volts[data['pins'][p]['related_power']]:g} V at tt)"
                       for p in ins + outs)
    return [
        f"Level shifter from {', '.join(sorted(low))} to {', '.join(sorted(high))} (Liberty: is_level_shifter, "
        f"level_shifter_type {kind}; level_shifter_data_pin on {', '.join(ins)}): {swings}.",
        "",
    ]


def flop_function(data: dict) -> list[str]:
    """The function table of a rising-edge flip-flop: the edge, D, and the output after it."""
    flop = data["flop"]
    outputs = [p for p, i in data["pins"].items() if i["direction"] == "output"]
    clock, d = flop["clock"], flop["data"]
    iq, iqn = flop["state"]

    def after(out: str, value: str) -> str:
        function = data["pins"][out]["function"]
        if value in ("0", "1"):
            return value if function == iq else str(1 - int(value))
        return value if function == iq else f"not {value}"

    L = [f"Rising-edge flip-flop: {', '.join(f'{o} = ' + ('D' if data['pins'][o]['function'] == iq else '!D') + ' at the rising edge of ' + clock for o in outputs)} "
         f"(Liberty: ff ({iq}, {iqn}) {{ next_state : \"{flop['next_state']}\"; clocked_on : \"{clock}\"; }}).", "",
         "| " + " | ".join([clock, d] + [f"{o} after" for o in outputs]) + " |",
         "|" + "---|" * (2 + len(outputs))]
    L.append("| rising | 0 | " + " | ".join(after(o, "0") for o in outputs) + " |")
    L.append("| rising | 1 | " + " | ".join(after(o, "1") for o in outputs) + " |")
    L.append("| 0, 1 or falling | any | " + " | ".join(f"{o} holds" for o in outputs) + " |")
    return L


def flop_figures(data: dict) -> list[str]:
    """Clock-to-output, setup, hold, pulse widths and pin energies of a flip-flop at tt."""
    flop = data["flop"]
    index = flop["index_constraint"]
    clock, d = flop["clock"], flop["data"]
    L = ["", f"Setup and hold of {d} (ps), rows: {d} slew, columns: {clock} slew; {flop['definition']}", ""]
    for kind, label in (("setup_rising", "setup"), ("hold_rising", "hold")):
        for edge in ("rise", "fall"):
            L += [f"| {label}, {d} {'rising' if edge == 'rise' else 'falling'} | " + " | ".join(f"{clock} {v * 1e12:.0f} ps" for v in index) + " |",
                  "|---|" + "---|" * len(index)]
            for i, row in enumerate(flop[kind][edge]):
                L.append(f"| {d} {index[i] * 1e12:.0f} ps | " + " | ".join(f"{v * 1e12:.1f}" for v in row) + " |")
            L.append("")
    widths = flop["min_pulse_width"]
    L += [f"Least {clock} pulse width ({clock} slew {widths['clk_slew'] * 1e12:.0f} ps): high {widths['high'] * 1e12:.1f} ps, "
          f"low {widths['low'] * 1e12:.1f} ps.", ""]
    for pin, at in ((clock, flop["pin_energy_at"]["clock"]), (d, flop["pin_energy_at"]["data"])):
        parts = ", ".join(f"{s} {e['rise'] * 1e15:.2f} fJ rising and {e['fall'] * 1e15:.2f} fJ falling" for s, e in flop["pin_energy"][pin].items())
        L.append(f"Internal energy of {pin} toggling with the output steady ({at}), less leakage: {parts}.")
    return L


def convert_lines(cell: celldesc.CellDescription) -> list[str]:
    """What the cell states at the ss crossing, the corner that the bench convert_ss_<cell> sets: a flip-flop's CLK
    high time, a level shifter's settling time."""
    k = template.corners()["ss_cross"]
    at = f"At process {k.process}, {k.temp:g} C, VDDH {k.vddh:g} V and VDDL {k.vddl:g} V"
    held = f"The bench convert_ss_{cell.name} holds the cell to it; its rows and their state are in the table below."
    if cell.flop is not None and cell.convert_clk_high is not None:
        (out,) = cell.outputs
        clock = cell.flop.clock
        return ["", f"## {clock} high time at the ss crossing", "",
                f"{at}, the cell captures both values with {clock} high for {cell.convert_clk_high * 1e9:g} ns (50% to 50%), "
                f"with 17 fF and 150 fF on {out.name} and {clock} slews of 100 ps and 1.5 ns: {out.name} is within 10% of "
                f"its rail when {clock} falls. Keep {clock} high at least that long there. {held}"]
    if cell.level_shifter is not None and cell.convert_settle is not None:
        (inp,) = cell.inputs
        (out,) = cell.outputs
        return ["", "## Settling time at the ss crossing", "",
                f"{at}, {out.name} is within 10% of its rail {cell.convert_settle * 1e9:g} ns after {inp.name} passes 50% "
                f"of its swing, for either edge, with 10 fF and 150 fF on {out.name} and {inp.name} slews of 100 ps and "
                f"1.5 ns. {held}"]
    return []


def access_lines(found: list[pinaccess.PinPoints], lef: str) -> list[str]:
    """The section that gives each signal pin's access points, as the pin-access check counts them."""
    L = ["## Pin access", "",
         f"Via1 points on the routing grid (x a multiple of {pinaccess.X_PITCH / pinaccess.NM:g} um, y of "
         f"{pinaccess.Y_PITCH / pinaccess.NM:g} um, from the cell's origin) whose Metal1 enclosure (V1.c at two sides, "
         "V1.c1 at the others) lies inside the pin, clear of the cell's other Via1 and Metal2, read from "
         f"{lef} by `{pinaccess.GENERATOR}`; each signal pin has at least {pinaccess.MIN_POINTS}.", "",
         "| pin | points | where (um) |", "|---|---|---|"]
    for pin in found:
        where = ", ".join(f"({pinaccess.um(x)}, {pinaccess.um(y)})" for x, y in pin.points) or "-"
        L.append(f"| {pin.pin} | {len(pin.points)} | {where} |")
    return L + [""]


def render(data: dict, area: tuple[float, str], rows: list[dict], lib_name: str, made: str,
           access: list[str] | None = None, stated: list[str] | None = None, notes: dict[str, str] | None = None) -> str:
    """The page. access: the lines of access_lines, placed after the pins (write always gives them); stated: the
    lines of convert_lines, placed before the specification rows; notes: pin name -> its description's note,
    printed under the pins table."""
    cell, run = data["cell"], data["run"]
    corner = data["corner"]
    inputs = [p for p, i in data["pins"].items() if i["direction"] == "input"]
    outputs = [p for p, i in data["pins"].items() if i["direction"] == "output"]
    L = [
        f"<!-- Generated by `{GENERATOR} {cell}` from build/char/tt/{cell}.json and {area[1]}; do not edit. -->",
        f"# {cell}",
        "",
        f"{(data.get('about') or cell)[:1].upper()}{(data.get('about') or cell)[1:]}: "
        + ", ".join(f"{o} = {data['pins'][o]['function']}" for o in outputs) + ".",
        "",
        *shifter_lines(data),
        "## Symbol",
        "",
        *symbol(data),
        "",
        "## Function",
        "",
    ]
    if "flop" in data:
        L += flop_function(data)
    else:
        L += ["| " + " | ".join(inputs + outputs) + " |", "|" + "---|" * (len(inputs) + len(outputs))]
        functions = {o: parse_function(data["pins"][o]["function"]) for o in outputs}
        for levels in itertools.product((0, 1), repeat=len(inputs)):
            state = dict(zip(inputs, levels))
            L.append("| " + " | ".join([str(v) for v in levels] + [str(functions[o](state)) for o in outputs]) + " |")
    L += [
        "",
        "## Pins",
        "",
        "| pin | direction | swing | related supply | highest level it tolerates | capacitance at tt |",
        "|---|---|---|---|---|---|",
    ]
    for pin, info in data["pins"].items():
        swing = f"{info['related_ground']} to {info['related_power']}"
        tolerates = info.get("tolerates", "-") if info["direction"] == "input" else "-"
        cap = f"{info['capacitance'] * 1e15:.2f} fF" if "capacitance" in info else "-"
        L.append(f"| {pin} | {info['direction']} | {swing} | {info['related_power']} | {tolerates} | {cap} |")
    supplies = ", ".join(f"{s} = {v:g} V" for s, v in data["supplies"].items())
    for pin, note in (notes or {}).items():
        L += ["", f"{pin}: {note}"]
    L += ["", *CAPACITANCE_DEFINITION]
    L += [
        "",
        f"Supply pins: {', '.join(data['supplies'])}. At tt: {supplies}.",
        "",
        *(access or []),
        "## Area",
        "",
        f"{area[0]:.4g} um2, from {area[1]}.",
        "",
        f"## Typical figures (tt: process {corner['process']}, {corner['temp']:g} C, VDDH {corner['vddh']:g} V, VDDL {corner['vddl']:g} V)",
        "",
        "Delays at 50% of each pin's own swing, slews 20% to 80%, a straight input ramp."
        + (f" Clock-to-output: from {data['flop']['clock']} at 50% of its swing, with {data['flop']['data']} settled; "
           f"the input slew is {data['flop']['clock']}'s." if "flop" in data else ""),
        "",
        "| arc | input slew | load | delay, output rise | delay, output fall | slew, rise | slew, fall |",
        "|---|---|---|---|---|---|---|",
    ]
    slews, loads = data["index_slew"], data["index_load"]
    for arc in data["arcs"]:
        for i, j in POINTS:
            L.append(
                f"| {arc['related']} to {arc['output']} | {slews[i] * 1e12:.0f} ps | {loads[j] * 1e15:.0f} fF | "
                f"{arc['cell_rise'][i][j] * 1e12:.1f} ps | {arc['cell_fall'][i][j] * 1e12:.1f} ps | "
                f"{arc['rise_transition'][i][j] * 1e12:.1f} ps | {arc['fall_transition'][i][j] * 1e12:.1f} ps |"
            )
    if "flop" in data:
        L += flop_figures(data)
    L += ["", "| leakage state | " + " | ".join(s for s, v in data["supplies"].items() if v > 0) + " |",
          "|---|" + "---|" * sum(1 for v in data["supplies"].values() if v > 0)]
    for state in data["leakage"]:
        L.append(f"| {state['when']} | " + " | ".join(f"{abs(state['supplies_w'][s]) * 1e12:.1f} pW" if state['supplies_w'][s] == 0 else f"{state['supplies_w'][s] * 1e12:.1f} pW" for s, v in data["supplies"].items() if v > 0) + " |")
    for arc in data["arcs"]:
        i, j = POINTS[0]
        total = sum(arc["rise_energy"][s][i][j] + arc["fall_energy"][s][i][j] for s in arc["rise_energy"])
        L += ["", f"Internal energy of an output rise and fall together ({arc['related']} to {arc['output']}, "
              f"{slews[i] * 1e12:.0f} ps, {loads[j] * 1e15:.0f} fF), from all supplies, less leakage and the load's CV^2: {total * 1e15:.2f} fJ."]
        if "level_shifter" in data:
            L += ["", "| supply | output rise | output fall |", "|---|---|---|"]
            for s in arc["rise_energy"]:
                L.append(f"| {s} | {arc['rise_energy'][s][i][j] * 1e15:.2f} fJ | {arc['fall_energy'][s][i][j] * 1e15:.2f} fJ |")
    L += stated or []
    L += ["", "## Specification rows that bind the cell", ""]
    if rows:
        L += ["| row | figure | bound | about | state |", "|---|---|---|---|---|"]
        for row in rows:
            bound = " ".join(f"{k} {row[k]}" for k in ("min", "max") if k in row) + (f" {row['unit']}" if "unit" in row else "")
            state = f"pending: {row['pending']}" if "pending" in row else "judged by `signoff run`"
            L.append(f"| {row['name']} | {row.get('figure', '-')} | {bound or '-'} | {row.get('about', '-')} | {state} |")
    else:
        L.append(f"No [[spec]] row of the sign-off configuration names {cell}.")
    L += ["", f"The checks of `signoff run` that judge it: {CHECKS}.", ""]
    L += [
        "## The run",
        "",
        f"Figures: `{run['command']}`, {run['date']}, on {data['netlist']}; "
        + (f"{run['transients']} transients for this cell at this corner (at most {run['planned_transients']} planned), "
           if "planned_transients" in run else "")
        + f"{run['landing_transients']} transients {'planned ' if 'planned_transients' in run else ''}in that run, "
        f"{run['thread_seconds_per_transient']:.3f} s of one thread per transient "
        "(one thread a job, jobs in parallel).",
        f"Liberty of this corner: lib/{lib_name}. This page: `{GENERATOR} {cell}`, from that run's figures.",
        "",
    ]
    return "\n".join(L)


def render_physical(cell: celldesc.CellDescription, area: tuple[float, str]) -> str:
    """One page for a cell with no logic: what it holds, its supply pins, area and placement."""
    if cell.kind not in PLACEMENT:
        raise DatasheetError(f"{cell.path}: no placement rule for a {cell.kind} cell")
    if sorted(cell.supplies + cell.grounds) != sorted(name for name, _, _ in RAILS):
        raise DatasheetError(f"{cell.path}: supplies {', '.join(cell.supplies + cell.grounds)}; the page knows the rails "
                             f"{', '.join(name for name, _, _ in RAILS)}")
    L = [
        f"<!-- Generated by `{GENERATOR} {cell.name}` from {area[1]}; do not edit. -->",
        f"# {cell.name}",
        "",
        f"{cell.about}. It has no signal pin, no Liberty and no Verilog model.",
        "",
        "## What it holds",
        "",
        *[f"- {line}" for line in cell.holds],
        "",
        "## Pins",
        "",
        "| pin | use | layer |",
        "|---|---|---|",
        *[f"| {name} | {use} | {layer} |" for name, use, layer in RAILS],
        "",
        "## Area",
        "",
        f"{area[0]:.4g} um2, from {area[1]}.",
        "",
        "## Placement",
        "",
        PLACEMENT[cell.kind],
        "",
        f"The checks of `signoff run` that judge it: {PHYSICAL_CHECKS}.",
        "",
    ]
    return "\n".join(L)


def write_physical(cell: celldesc.CellDescription, root: Path = Path("."), out: Path | None = None) -> Path:
    area = liberty.area_of(cell.name, root, out)
    target = (root if out is None else out) / "cells" / cell.name / "datasheet.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(render_physical(cell, area))
    return target


def write(cell: str, root: Path = Path("."), out: Path | None = None) -> Path:
    """Writes <out>/cells/CELL/datasheet.md; `out` defaults to the project root."""
    path = root / "build" / "char" / "tt" / f"{cell}.json"
    try:
        description = celldesc.describe(cell)
        data = charrecord.read(path, description)
    except (charrecord.RecordError, celldesc.DescriptionError) as error:
        raise DatasheetError(str(error)) from None
    area = liberty.area_of(cell, root, out)
    lef = (root if out is None else out) / "cells" / cell / f"{cell}.lef"
    try:
        found = pinaccess.check_lef(lef)
    except pinaccess.PinAccessError as error:
        raise DatasheetError(f"{cell}: the pins' access points cannot be read: {error}") from None
    rows = bound_rows(cell, root)
    made = data["run"]["date"]
    tt = template.corners()["tt"]
    target = (root if out is None else out) / "cells" / cell / "datasheet.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(render(data, area, rows, template.liberty_name(tt), made,
                             access_lines(found, f"cells/{cell}/{cell}.lef"), convert_lines(description),
                             {p.name: p.note for p in description.pins if p.note}))
    return target


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description="write cells/CELL/datasheet.md")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--views", type=Path, default=None, help="write under this folder instead of the project root")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            description = celldesc.describe(cell)
            if description.kind in ("tap", "fill"):
                print(f"datasheet: wrote {write_physical(description, out=args.views)}")
                continue
            print(f"datasheet: wrote {write(cell, out=args.views)}")
    except (DatasheetError, liberty.LibertyError, celldesc.DescriptionError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0
