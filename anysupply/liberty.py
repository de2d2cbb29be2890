"""Liberty writer: one library a Liberty corner, from the characterised records in build/char/<corner>/
(read with anysupply.charrecord, each checked against its cell's description).

The project's library is the default. Another library (a Library: the kit's own cells of kitref/cells,
characterised into build/kitref/char) takes its descriptions, records and areas from its own folders, and is
named after the kit's pattern from its cells' own supply levels, highest first (kitref_typ_1p20V_25C).
Such a library may leave a characterised cell out at a corner (--leave-out CELL/CORNER): the part that
`signoff help models` says to leave out and list when a delay or slew misses, since in kind models such a
miss cannot be pending. The library says what it left out in its head.

Each library states its cells' supplies by voltage_map and pg_pin, each signal pin's related supply,
the level each input tolerates (input_voltage with vimax) and each output's swing (output_voltage),
delay and slew tables, internal energy per supply, and leakage by state per supply. A cell's area
is read from its LEF's SIZE (its own, or a library LEF that holds every cell's MACRO), or else from the
prBoundary of its GDS. A pin tied to a stated level (a description's `tied`) is written with its direction only.

A level shifter (the characterised data says `level_shifter`: LH or HL) is written with
is_level_shifter and level_shifter_type on the cell, level_shifter_data_pin on each input, and
input_voltage_range and output_voltage_range, each from the corner's value of the pins' related
supply at both ends: the tables hold at that one point. The record reader refuses a level shifter
whose data pins and outputs do not swing to supplies in the stated order.

Each distinct table index of the cells (a cell may state its own) has its lu_table_template and
power_lut_template, named after its size (delay_5x5 and energy_5x5; a second index of the same size
delay_5x5_2 and energy_5x5_2), in the order of the cells' names; each cell's tables name its own.

Units: time 1 ns, capacitance 1 pF, voltage 1 V, leakage 1 pW, energy (cap x V^2) 1 pJ.
"""
from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import celldesc, charrecord, lefread, template
from .charrecord import shifter_levels

BUILD = Path("build")
LIB = Path("lib")
GENERATOR = "python -m anysupply liberty"

NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12
# An input's logic levels as shares of its related supply; outputs are judged within 10% of a rail.
VIL, VIH, VOL, VOH = 0.3, 0.7, 0.1, 0.9
COMMENT = "anysupply dual-supply cells for IHP SG13G2: VDDH and VDDL, level conversion inside the flip-flop"


@dataclass(frozen=True)
class Library:
    """One Liberty library: its name's stem, its comment, its cells' description folder, its records'
    folder, the LEF that holds its cells' macros (None: each cell's own cells/<cell>/<cell>.lef), and the
    cells it leaves out, each as CELL/CORNER. `lef` may hold $PDK_ROOT, and is written so in each cell's
    area comment."""

    stem: str = template.LIBRARY
    comment: str = COMMENT
    cells: Path = celldesc.CELLS
    char: Path = BUILD / "char"
    lef: str | None = None
    left_out: tuple[str, ...] = ()

    def leaves_out(self, corner: template.Corner) -> list[str]:
        """The cells left out at this corner."""
        return [entry.split("/")[0] for entry in self.left_out if entry.split("/")[1:] == [corner.name]]


PROJECT = Library()


class LibertyError(RuntimeError):
    """A missing or garbled input to the writer; the message names the file (and line where known)."""


def fmt(value: float) -> str:
    """Six significant figures, as Liberty's tables carry them."""
    text = f"{value:.6g}"
    return "0" if text in ("-0", "0") else text


# ---------------------------------------------------------------- inputs
def area_from_lef(path: Path, cell: str) -> float:
    """The cell's area, um2, from its LEF's SIZE (anysupply.lefread)."""
    try:
        width, height = lefread.macro_size(path, cell)
    except lefread.LefError as error:
        raise LibertyError(str(error)) from None
    return width * height


def area_from_gds(path: Path, cell: str) -> float:
    import klayout.db as db  # only a cell with no LEF needs KLayout: the writer runs without it otherwise

    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        raise LibertyError(f"{path}: no cell {cell}")
    index = layout.find_layer(*template.LAYERS["prBoundary"])
    if index is None:
        raise LibertyError(f"{path}: {cell} has no prBoundary (189/4)")
    box = top.bbox_per_layer(index)
    if box.empty():
        raise LibertyError(f"{path}: {cell} has no prBoundary (189/4)")
    return box.width() * layout.dbu * box.height() * layout.dbu


def area_of(cell: str, root: Path = Path("."), out: Path | None = None, library_lef: str | None = None) -> tuple[float, str]:
    """(area in um2, where it was read): the library LEF where one is named, else the cell's LEF under
    `out` (default: the project root), else the GDS."""
    if library_lef is not None:
        return area_from_lef(root / os.path.expandvars(library_lef), cell), library_lef
    lef = (root if out is None else out) / "cells" / cell / f"{cell}.lef"
    if lef.is_file():
        return area_from_lef(lef, cell), f"cells/{cell}/{cell}.lef"
    gds = root / BUILD / "gds" / f"{cell}.gds"
    if gds.is_file():
        return area_from_gds(gds, cell), f"build/gds/{cell}.gds"
    raise LibertyError(f"{lef}: missing, and so is {gds}: the area of {cell} cannot be read")


# ---------------------------------------------------------------- writing
def values_block(table: list[list[float]], scale: float, indent: str) -> list[str]:
    rows = ['"' + ", ".join(fmt(v / scale) for v in row) + '"' for row in table]
    out = []
    for n, row in enumerate(rows):
        head = "values (" if n == 0 else "        "
        tail = ", \\" if n < len(rows) - 1 else ");"
        out.append(f"{indent}{head}{row}{tail}")
    return out


def table_group(kind: str, template_name: str, table, scale: float, indent: str) -> list[str]:
    return [f"{indent}{kind} ({template_name}) {{", *values_block(table, scale, indent + "  "), f"{indent}}}"]


def voltage_names(supplies: dict) -> dict[str, str]:
    return {name: name for name in supplies}


def library_name(library: Library, corner: template.Corner, supplies: dict[str, float]) -> str:
    """The library's name after the kit's pattern: its stem, the corner's kind, its cells' supply levels
    (each level once, highest first, grounds left out) and the temperature."""
    levels = sorted({v for v in supplies.values() if v != 0}, reverse=True)
    if not levels:
        raise LibertyError(f"library {library.stem}: its cells have no supply above 0 V at corner {corner.name}")
    return template.library_name(library.stem, corner, levels)


def level_groups(cells: list[dict]) -> tuple[dict, dict]:
    """input_voltage and output_voltage groups, by name: {(related, tolerates): name}, {related: name}.
    A tied pin has none."""
    inputs, outputs = {}, {}
    for data in cells:
        for name, pin in data["pins"].items():
            if pin.get("tied"):
                continue
            if pin["direction"] == "input":
                key = (pin["related_power"], pin.get("tolerates", pin["related_power"]))
                inputs.setdefault(key, f"{key[0].lower()}_in" + (f"_{key[1].lower()}_tolerant" if key[1] != key[0] else ""))
            else:
                outputs.setdefault(pin["related_power"], f"{pin['related_power'].lower()}_out")
    return inputs, outputs


def render(corner: template.Corner, cells: list[dict], areas: dict[str, tuple[float, str]], sources: list[str],
           library: Library = PROJECT, left_out: list[str] | None = None) -> str:
    if not cells:
        raise LibertyError(f"no characterised cell for corner {corner.name}")
    supplies = cells[0]["supplies"]
    name = library_name(library, corner, supplies)
    for data in cells:
        if data["supplies"] != supplies:
            raise LibertyError(f"{data['cell']}: supplies {data['supplies']} differ from {cells[0]['cell']}'s {supplies}")
        if data["corner"]["name"] != corner.name or abs(data["corner"]["vddh"] - corner.vddh) > 1e-6 or abs(data["corner"]["vddl"] - corner.vddl) > 1e-6:
            raise LibertyError(f"{data['cell']}: characterised at {data['corner']}, not at corner {corner.name} ({corner.vddh} V, {corner.vddl} V)")
    ordered = sorted(cells, key=lambda d: d["cell"])  # the order the cells are written in
    templates = index_templates(ordered)
    th = cells[0]["thresholds"]
    inputs, outputs = level_groups(cells)
    L = [
        f"/* Generated by `{GENERATOR}` from the characterised tables ({', '.join(sources)}); do not edit. */",
        f"/* Characterised by {cells[0]['run']['command']} on {cells[0]['run']['date']}. */",
        *([f"/* Left out of this library though characterised: {', '.join(left_out)} (listed in signoff/pending). */"] if left_out else []),
        f"library ({name}) {{",
        f'  comment : "{library.comment}";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1, pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vddh:g};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vddh:g};",
        "  }",
        f"  default_operating_conditions : {name};",
    ]
    for supply, volts in supplies.items():
        L.append(f"  voltage_map ({supply}, {fmt(volts)});")
    for edge in ("rise", "fall"):
        L += [
            f"  input_threshold_pct_{edge} : {th['delay'] * 100:g};",
            f"  output_threshold_pct_{edge} : {th['delay'] * 100:g};",
            f"  slew_lower_threshold_pct_{edge} : {th['slew_lower'] * 100:g};",
            f"  slew_upper_threshold_pct_{edge} : {th['slew_upper'] * 100:g};",
        ]
    L += [
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;",
        f"  default_max_transition : {fmt(max(slews[-1] for slews, _ in templates) / NS)};",
    ]
    for (related, tolerates), group in inputs.items():
        low = supplies[related]
        L += [
            f"  input_voltage ({group}) {{",
            f"    vil : {fmt(VIL * low)};",
            f"    vih : {fmt(VIH * low)};",
            "    vimin : 0;",
            f"    vimax : {fmt(supplies[tolerates])};",
            "  }",
        ]
    for related, group in outputs.items():
        high = supplies[related]
        L += [
            f"  output_voltage ({group}) {{",
            f"    vol : {fmt(VOL * high)};",
            f"    voh : {fmt(VOH * high)};",
            "    vomin : 0;",
            f"    vomax : {fmt(high)};",
            "  }",
        ]
    for (slews, loads), (delay_t, power_t) in templates.items():
        index_1 = ", ".join(fmt(v / NS) for v in slews)
        index_2 = ", ".join(fmt(v / PF) for v in loads)
        L += [
            f"  lu_table_template ({delay_t}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{index_1}");',
            f'    index_2 ("{index_2}");',
            "  }",
            f"  power_lut_template ({power_t}) {{",
            "    variable_1 : input_transition_time;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{index_1}");',
            f'    index_2 ("{index_2}");',
            "  }",
        ]
    constraint_t = None
    flops = [d for d in cells if "flop" in d]
    if flops:
        index_c = flops[0]["flop"]["index_constraint"]
        for data in flops:
            if data["flop"]["index_constraint"] != index_c:
                raise LibertyError(f"{data['cell']}: its constraint index differs from {flops[0]['cell']}'s")
        k = len(index_c)
        constraint_t = f"constraint_{k}x{k}"
        index_c_text = ", ".join(fmt(v / NS) for v in index_c)
        L += [
            f"  lu_table_template ({constraint_t}) {{",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f'    index_1 ("{index_c_text}");',
            f'    index_2 ("{index_c_text}");',
            "  }",
        ]
    for data in ordered:
        delay_t, power_t = templates[index_of(data)]
        L += cell_group(data, areas[data["cell"]], inputs, outputs, delay_t, power_t, constraint_t)
    L.append("}")
    return "\n".join(L) + "\n"


def index_of(data: dict) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """A record's table index: (input slews, output loads)."""
    return tuple(data["index_slew"]), tuple(data["index_load"])


def index_templates(cells: list[dict]) -> dict[tuple, tuple[str, str]]:
    """Each distinct table index of the cells, in their order, with the names of its delay and energy
    templates: delay_NxM and energy_NxM after its size (N slews, M loads), and for a second and later
    index of one size a number after it (delay_NxM_2)."""
    templates, sizes = {}, {}
    for data in cells:
        index = index_of(data)
        if index in templates:
            continue
        size = f"{len(index[0])}x{len(index[1])}"
        sizes[size] = sizes.get(size, 0) + 1
        suffix = "" if sizes[size] == 1 else f"_{sizes[size]}"
        templates[index] = (f"delay_{size}{suffix}", f"energy_{size}{suffix}")
    return templates


def scalar_group(kind: str, value: float, scale: float, indent: str) -> list[str]:
    return [f"{indent}{kind} (scalar) {{", f'{indent}  values ("{fmt(value / scale)}");', f"{indent}}}"]


def flop_input_groups(data: dict, pin: str, constraint_t: str | None) -> list[str]:
    """A flip-flop's input pin: the clock's pulse widths, the data pin's setup and hold, and each pin's
    internal energy from each supply (scalar: the slew and state are stated in the data)."""
    flop = data["flop"]
    L = []
    if pin == flop["clock"]:
        widths = flop["min_pulse_width"]
        L += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
        L += scalar_group("rise_constraint", widths["high"], NS, "        ")  # a high pulse: it starts with a rise
        L += scalar_group("fall_constraint", widths["low"], NS, "        ")
        L.append("      }")
    if pin == flop["data"]:
        if constraint_t is None:
            raise LibertyError(f"{data['cell']}: no constraint template")
        for kind in ("setup_rising", "hold_rising"):
            L += ["      timing () {", f'        related_pin : "{flop["clock"]}";', f"        timing_type : {kind};"]
            L += table_group("rise_constraint", constraint_t, flop[kind]["rise"], NS, "        ")
            L += table_group("fall_constraint", constraint_t, flop[kind]["fall"], NS, "        ")
            L.append("      }")
    for supply, energy in flop["pin_energy"].get(pin, {}).items():
        if not (energy["rise"] or energy["fall"]):
            continue
        L += ["      internal_power () {", f"        related_pg_pin : {supply};"]
        L += scalar_group("rise_power", energy["rise"], PJ, "        ")
        L += scalar_group("fall_power", energy["fall"], PJ, "        ")
        L.append("      }")
    return L


def cell_group(data: dict, area: tuple[float, str], inputs: dict, outputs: dict, delay_t: str, power_t: str,
               constraint_t: str | None = None) -> list[str]:
    cell, supplies = data["cell"], data["supplies"]
    grounds = [s for s, v in supplies.items() if v == 0]
    L = [
        f"  cell ({cell}) {{",
        f"    /* area from {area[1]} */",
        f"    area : {fmt(area[0])};",
    ]
    if "level_shifter" in data:
        low, high = shifter_levels(data, f"build/char/{data['corner']['name']}/{cell}.json")
        L += [
            "    is_level_shifter : true;",
            f"    level_shifter_type : {data['level_shifter']};",
            f"    input_voltage_range ({fmt(low)}, {fmt(low)});",
            f"    output_voltage_range ({fmt(high)}, {fmt(high)});",
        ]
    for supply in supplies:
        kind = "primary_ground" if supply in grounds else "primary_power"
        L += [f"    pg_pin ({supply}) {{", f"      pg_type : {kind};", f"      voltage_name : {supply};", "    }"]
    if "flop" in data:
        flop = data["flop"]
        L += [f"    ff ({flop['state'][0]}, {flop['state'][1]}) {{", f'      next_state : "{flop["next_state"]}";',
              f'      clocked_on : "{flop["clock"]}";', "    }"]
    states = data["leakage"]
    totals = [sum(state["supplies_w"].values()) for state in states]
    L.append(f"    cell_leakage_power : {fmt(sum(totals) / len(totals) / PW)};")
    for state in states:
        for supply, watts in state["supplies_w"].items():
            if watts == 0:
                continue  # the supply feeds no DC path in this state (a cell with no device on it)
            L += [
                "    leakage_power () {",
                f'      when : "{state["when"]}";',
                f"      related_pg_pin : {supply};",
                f"      value : {fmt(watts / PW)};",
                "    }",
            ]
    for pin, info in data["pins"].items():
        if info["direction"] != "input":
            continue
        if info.get("tied"):
            L += [f"    pin ({pin}) {{", "      direction : input;", "    }"]  # held at a level: no signal to time
            continue
        key = (info["related_power"], info.get("tolerates", info["related_power"]))
        L += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            f"      related_power_pin : {info['related_power']};",
            f"      related_ground_pin : {info['related_ground']};",
            f"      input_voltage : {inputs[key]};",
            *(["      level_shifter_data_pin : true;"] if info.get("level_shifter_data_pin") else []),
            *(["      clock : true;"] if info.get("clock") else []),
            f"      capacitance : {fmt(info['capacitance'] / PF)};",
            f"      rise_capacitance : {fmt(info['rise_capacitance'] / PF)};",
            f"      fall_capacitance : {fmt(info['fall_capacitance'] / PF)};",
            f"      max_transition : {fmt(data['index_slew'][-1] / NS)};",
            *(flop_input_groups(data, pin, constraint_t) if "flop" in data else []),
            "    }",
        ]
    for pin, info in data["pins"].items():
        if info["direction"] != "output":
            continue
        L += [
            f"    pin ({pin}) {{",
            "      direction : output;",
            f'      function : "{info["function"]}";',
            f"      related_power_pin : {info['related_power']};",
            f"      related_ground_pin : {info['related_ground']};",
            f"      output_voltage : {outputs[info['related_power']]};",
            f"      max_capacitance : {fmt(data['index_load'][-1] / PF)};",
        ]
        for arc in data["arcs"]:
            if arc["output"] != pin:
                continue
            L += [
                "      timing () {",
                f'        related_pin : "{arc["related"]}";',
                f"        timing_sense : {arc['sense']};",
                f"        timing_type : {arc.get('timing_type', 'combinational')};",
            ]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                L += table_group(kind, delay_t, arc[kind], NS, "        ")
            L.append("      }")
            for supply in arc["rise_energy"]:
                rise, fall = arc["rise_energy"][supply], arc["fall_energy"][supply]
                if not any(v for row in rise + fall for v in row):
                    continue  # no charge moved on this supply at any entry
                L += [
                    "      internal_power () {",
                    f'        related_pin : "{arc["related"]}";',
                    f"        related_pg_pin : {supply};",
                ]
                L += table_group("rise_power", power_t, rise, PJ, "        ")
                L += table_group("fall_power", power_t, fall, PJ, "        ")
                L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


def write(corner: template.Corner, root: Path = Path("."), out: Path | None = None, library: Library = PROJECT) -> Path:
    """Writes <out>/lib/<name>.lib; `out` defaults to the project root (the committed view)."""
    folder = root / library.char / corner.name
    paths = sorted(folder.glob("*.json"))
    if not paths:
        raise LibertyError(f"{folder}: no characterised cell (run python -m anysupply characterise first)")
    left_out = library.leaves_out(corner)
    missing = [name for name in left_out if name not in [p.stem for p in paths]]
    if missing:
        raise LibertyError(f"{folder}: no record of {', '.join(missing)}, which --leave-out names: nothing to leave out")
    paths = [p for p in paths if p.stem not in left_out]
    if not paths:
        raise LibertyError(f"{folder}: every characterised cell is left out at {corner.name}")
    cells = [charrecord.read(p, celldesc.describe(p.stem, root / library.cells)) for p in paths]
    areas = {data["cell"]: area_of(data["cell"], root, out, library.lef) for data in cells}
    text = render(corner, cells, areas, [f"{(library.char / corner.name / p.name).as_posix()}" for p in paths], library, left_out)
    target = (root if out is None else out) / LIB / (library_name(library, corner, cells[0]["supplies"]) + ".lib")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description="write lib/<library>_<corner>.lib from build/char")
    parser.add_argument("--corner", action="append", help="a Liberty corner (default: every one)")
    parser.add_argument("--views", type=Path, default=None, help="write under this folder instead of the project root")
    parser.add_argument("--library", default=None, help=f"another library's name stem (default: {PROJECT.stem}, the project's)")
    parser.add_argument("--cells", type=Path, default=None, help="another library's description folder (with --library)")
    parser.add_argument("--char", type=Path, default=None, help="another library's records folder (with --library)")
    parser.add_argument("--lef", default=None, help="the LEF that holds another library's macros, $PDK_ROOT allowed (with --library)")
    parser.add_argument("--leave-out", action="append", default=[], metavar="CELL/CORNER",
                        help="leave a characterised cell out of another library at a corner, and list it in signoff/pending (with --library)")
    args = parser.parse_args(argv)
    corners = {c.name: c for c in template.liberty_corners()}
    names = args.corner or list(corners)
    try:
        library = library_of(args)
        for name in names:
            if name not in corners:
                raise LibertyError(f"no Liberty corner {name} (known: {', '.join(corners)})")
            print(f"liberty: wrote {write(corners[name], out=args.views, library=library)}")
    except (LibertyError, charrecord.RecordError, celldesc.DescriptionError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


def library_of(args) -> Library:
    """The project's library, or, with --library, another: its --cells and --char are needed, its --lef
    where its cells have no LEF of their own; its comment names the folder of its descriptions."""
    others = {"--cells": args.cells, "--char": args.char, "--lef": args.lef, "--leave-out": args.leave_out or None}
    if args.library is None:
        given = [k for k, v in others.items() if v is not None]
        if given:
            raise LibertyError(f"{', '.join(given)}: another library's options: give --library too")
        return PROJECT
    if args.library == PROJECT.stem:
        raise LibertyError(f"--library {args.library} is the project's own library: leave --library out")
    if args.cells is None or args.char is None:
        raise LibertyError(f"library {args.library}: --cells and --char are needed")
    corners = [c.name for c in template.liberty_corners()]
    for entry in args.leave_out:
        cell, _, corner = entry.partition("/")
        if not cell or corner not in corners:
            raise LibertyError(f"--leave-out {entry}: not CELL/CORNER with a Liberty corner ({', '.join(corners)})")
        celldesc.describe(cell, args.cells)  # a cell the library does not describe fails, naming the file
    comment = f"{args.library}: the cells described in {args.cells.as_posix()}, characterised by python -m anysupply characterise for IHP SG13G2"
    return Library(args.library, comment, args.cells, args.char, args.lef, tuple(args.leave_out))
