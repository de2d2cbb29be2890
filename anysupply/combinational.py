"""The combinational characteriser: delay, slew, energy, input capacitance and leakage of a cell with
no state, in ngspice, on the netlist that `signoff extract` writes.

For each cell and each Liberty corner it measures:
- delay and output slew, tables over input slew and output load (the library's 5 x 5, or the index
  that the cell's description states), for every arc that the cell's function gives. Where an arc has more than one side state, each entry of a delay table is
  that of the side state with the longest delay there, and each entry of a transition table that of
  the side state with the largest slew there, which may be another side state;
- input pin capacitance, as charge over swing;
- internal energy per output transition from each supply, less leakage, and less the load's CV^2
  on the edge where the supply charges the load. Where an arc has more than one side state, each
  entry is that of the side state with the greatest energy summed over the supplies there, every
  supply's figure from that one side state: the Liberty has one energy table an arc and edge, with
  no `when`, so a power estimate reads it at every switching of the input and must not come out low;
- leakage power by input state, from each supply.

The thresholds and settle window are anysupply.charconditions', and so is the index of a cell that
states none. Supplies are the description's,
by its names. A level shifter (an input on a lower supply than its output) is measured with no special
case: delay from 50% of the input's swing to 50% of the output's, slews 20% to 80% of the output's
swing, the input's capacitance as charge over its own swing. Its description names its level_shifter
type, which the record carries to the Liberty writer. A tied input is held at its level (DC) in every
deck, and has no arc, side state, capacitance or leakage state.

One job is one table row: (cell, corner, arc, side state, input slew), five transients, one per
load, each with an input rise and an input fall. Every job has its own run folder.
"""
from __future__ import annotations

import itertools
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import charrecord, spice, template
from .cellnetlist import Netlist
from .celldesc import CellDescription
from .chardeck import header, node, source
from .charconditions import (DELAY_SHARE, GAP, LEAD, LOADS, RAMP_PER_SLEW, SETTLED_SHARE, SLEW_LOWER, SLEW_UPPER,
                             SLEWS, TAIL, loads_of, settle, slews_of, volts_of)
from .libfunction import FunctionError, parse_function
from .runfigures import figure, unexpected_miss


# ---------------------------------------------------------------- arcs
@dataclass(frozen=True)
class Arc:
    """A timing arc: `related` input to `output`, with the side states that let it through."""

    output: str
    related: str
    sense: str  # positive_unate, negative_unate, non_unate
    sides: tuple[tuple[tuple[str, int], ...], ...]  # each: ((pin, level), ...) of the other inputs


def arcs_of(cell: CellDescription) -> list[Arc]:
    found = []
    inputs = [p.name for p in cell.inputs]
    for out in cell.outputs:
        f = parse_function(out.function)
        unknown = [n for n in f.names if n not in inputs]
        if unknown:
            raise FunctionError(f"{cell.name}: function of {out.name} names {', '.join(unknown)}, no input of the cell")
        for pin in inputs:
            others = [n for n in inputs if n != pin]
            sides, senses = [], set()
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = f({**side, pin: 0}), f({**side, pin: 1})
                if low != high:
                    sides.append(tuple(side.items()))
                    senses.add("positive_unate" if high > low else "negative_unate")
            if sides:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                found.append(Arc(out.name, pin, sense, tuple(sides)))
    return found


def states_of(cell: CellDescription) -> list[dict[str, int]]:
    names = [p.name for p in cell.inputs]
    return [dict(zip(names, levels)) for levels in itertools.product((0, 1), repeat=len(names))]


def when_of(state: dict[str, int]) -> str:
    return " & ".join(n if v else f"!{n}" for n, v in state.items()) or "1"


# ---------------------------------------------------------------- decks
@dataclass
class Row:
    """One job's plan: a table row of one arc under one side state. `slew_index` is of the cell's slew
    index; `loads` are the cell's load index unless given."""

    cell: CellDescription
    corner: template.Corner
    arc: Arc
    side: tuple[tuple[str, int], ...]
    slew_index: int
    loads: tuple[float, ...] | None = None
    name: str = ""
    times: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.loads is None:
            self.loads = loads_of(self.cell)

    @property
    def slew(self) -> float:
        return slews_of(self.cell)[self.slew_index]

    @property
    def ramp(self) -> float:
        return self.slew * RAMP_PER_SLEW


def row_deck(row: Row, netlist: Netlist) -> tuple[str, dict]:
    """The deck of one row and the times of its windows."""
    cell, corner, arc = row.cell, row.corner, row.arc
    volts = volts_of(corner, cell)
    r = row.ramp
    window = r + settle(cell, max(row.loads))
    t0 = LEAD
    t1 = t0 + window + GAP  # the input falls at t1; window 0 ends GAP before it
    t2 = t1 + window
    lines = header(cell, corner, netlist, f"{cell.name} {corner.name} {arc.related}->{arc.output} side {dict(row.side)} slew {row.slew:.4g} s")
    side = dict(row.side)
    for p in cell.inputs:
        level = volts[p.power]
        if p.name == arc.related:
            lines.append(f"{source(p.name)} {node(p.name)} 0 pwl(0 0 {t0:.12g} 0 {t0 + r:.12g} {level:.6g} {t1:.12g} {level:.6g} {t1 + r:.12g} 0 {t2 + 1e-9:.12g} 0)")
        else:
            lines.append(f"{source(p.name)} {node(p.name)} 0 {level * side[p.name]:.6g}")
    for out in cell.outputs:
        lines.append(f"c{node(out.name)} {node(out.name)} 0 {row.loads[0]:.6g}")
    f = parse_function(cell.pin(arc.output).function)
    first = f({**side, arc.related: 1})  # the output level after the input rises
    out = cell.pin(arc.output)
    swing_out = volts[out.power]
    body = []
    windows = [(0, t0, t1 - GAP, first), (1, t1, t2, 1 - first)]
    for j, load in enumerate(row.loads):
        body.append(f"alter c{node(arc.output)} = {load:.6g}")
        body.append(f"tran {min(r, 1e-9) / 20:.4g} {t2 + TAIL:.12g} 0 {max(min(r / 5, window / 400), 1e-12):.4g}")
        for k, start, end, level in windows:
            edge = "rise" if level else "fall"
            mid_in = start + r * DELAY_SHARE
            lo, hi = SLEW_LOWER * swing_out, SLEW_UPPER * swing_out
            first_mark, last_mark = (lo, hi) if level else (hi, lo)
            body += [
                f"meas tran d{k}_{j} trig at={mid_in:.9g} targ v({node(arc.output)}) val={DELAY_SHARE * swing_out:.6g} {edge}=1 td={start:.9g}",
                f"meas tran s{k}_{j} trig v({node(arc.output)}) val={first_mark:.6g} {edge}=1 td={start:.9g} "
                f"targ v({node(arc.output)}) val={last_mark:.6g} {edge}=1 td={start:.9g}",
                f"meas tran y{k}_{j} find v({node(arc.output)}) at={end:.9g}",
                f"meas tran qi{k}_{j} integ i({source(arc.related)}) from={start:.9g} to={end:.9g}",
                f"meas tran ii{k}_{j} find i({source(arc.related)}) at={end:.9g}",
            ]
            for s in cell.supplies:
                body += [
                    f"meas tran q{s.lower()}{k}_{j} integ i({source(s)}) from={start:.9g} to={end:.9g}",
                    f"meas tran i{s.lower()}{k}_{j} find i({source(s)}) at={end:.9g}",
                ]
        body.append("destroy all")
    deck = "\n".join(lines) + "\n" + spice.control_block("\n".join(body)) + ".end\n"
    times = {"windows": [(k, start, end, level) for k, start, end, level in windows], "ramp": r}
    return deck, times


def leakage_deck(cell: CellDescription, corner: template.Corner, netlist: Netlist) -> str:
    volts = volts_of(corner, cell)
    lines = header(cell, corner, netlist, f"{cell.name} {corner.name} leakage by state")
    for p in cell.inputs:
        lines.append(f"{source(p.name)} {node(p.name)} 0 0")
    for out in cell.outputs:
        lines.append(f"c{node(out.name)} {node(out.name)} 0 {loads_of(cell)[0]:.6g}")
    body = []
    for n, state in enumerate(states_of(cell)):
        for p in cell.inputs:
            body.append(f"alter {source(p.name)} {volts[p.power] * state[p.name]:.6g}")
        body.append("op")
        lets = []
        for s in cell.supplies:
            body.append(f"let p{s.lower()}_{n} = -i({source(s)}) * {volts[s]:.6g}")
            lets.append(f"p{s.lower()}_{n}")
        for p in cell.inputs:
            body.append(f"let p{p.name.lower()}_{n} = -i({source(p.name)}) * v({node(p.name)})")
            lets.append(f"p{p.name.lower()}_{n}")
        for out in cell.outputs:
            body.append(f"let o{out.name.lower()}_{n} = v({node(out.name)})")
            lets.append(f"o{out.name.lower()}_{n}")
        body.append("print " + " ".join(lets))
    return "\n".join(lines) + "\n" + spice.control_block("\n".join(body)) + ".end\n"


# ---------------------------------------------------------------- reading results
def read_row(row: Row, result, volts: dict[str, float]) -> dict:
    """Delay, slew, energy and input charge of each window of each load of one row."""
    unexpected_miss(result)
    cell, arc = row.cell, row.arc
    out = cell.pin(arc.output)
    swing_out = volts[out.power]
    swing_in = volts[cell.pin(arc.related).power]
    found = {"delay": {}, "slew": {}, "energy": {}, "charge": {}}
    for j, load in enumerate(row.loads):
        for k, start, end, level in row.times["windows"]:
            edge = "rise" if level else "fall"
            rail = swing_out if level else 0.0
            last = figure(result, f"y{k}_{j}")
            if abs(last - rail) > SETTLED_SHARE * swing_out:
                raise spice.SpiceError(
                    f"{result.log}: {arc.output} ends window {k} at {last:.4g} V, not within {SETTLED_SHARE:.0%} of {rail:.4g} V "
                    f"(load {load * 1e15:g} fF): the window is too short for this cell"
                )
            T = end - start
            energy = {}
            for s in cell.supplies:
                delivered = -figure(result, f"q{s.lower()}{k}_{j}") - (-figure(result, f"i{s.lower()}{k}_{j}")) * T
                energy[s] = volts[s] * delivered
            if level and out.power in energy:
                energy[out.power] -= load * swing_out**2  # the supply charged the load
            charge = -figure(result, f"qi{k}_{j}") - (-figure(result, f"ii{k}_{j}")) * T
            found["delay"][edge, j] = figure(result, f"d{k}_{j}")
            found["slew"][edge, j] = figure(result, f"s{k}_{j}")
            found["energy"][edge, j] = energy
            found["charge"]["rise" if k == 0 else "fall", j] = charge / swing_in
    return found


def worst(per_side: list[dict], kind: str, edge: str, j: int) -> dict:
    """Of several side states' measurements at one entry, the worst for `kind`: the longest delay
    ("delay"), the largest slew ("slew"), or the greatest energy summed over the supplies ("energy")."""
    if not per_side:
        raise ValueError("no side state was measured")
    if kind == "energy":
        return max(per_side, key=lambda found: sum(found["energy"][edge, j].values()))
    if kind not in ("delay", "slew"):
        raise ValueError(f"no worst side state for {kind!r}")
    return max(per_side, key=lambda found: found[kind][edge, j])


def table(rows_by_slew: dict[int, list[dict]], kind: str, edge: str, supply: str | None = None,
          shape: tuple[int, int] = (len(SLEWS), len(LOADS))) -> list[list[float]]:
    """A slew x load table of `kind`, `shape` (slews, loads) entries, each entry from the worst side state
    for `kind` at that entry."""
    values = []
    for i in range(shape[0]):
        line = []
        for j in range(shape[1]):
            found = worst(rows_by_slew[i], kind, edge, j)
            entry = found[kind][edge, j]
            line.append(entry[supply] if supply else entry)
        values.append(line)
    return values


def least_charge(per_side: list[float]) -> float:
    """An input's capacitance over its side states: the least charge over swing (a side state that
    holds an output still spares the Miller charge; the least is what every state loads at once)."""
    if not per_side:
        raise ValueError("no side state was measured")
    return min(abs(c) for c in per_side)


def greatest(values: list[float]) -> float:
    """An input's capacitance over the arcs it drives: each arc measured it; the greatest stands."""
    if not values:
        raise ValueError("no arc was measured")
    return max(values)


def read_leakage(cell: CellDescription, corner: template.Corner, result) -> list[dict]:
    unexpected_miss(result)
    volts = volts_of(corner, cell)
    rows = []
    for n, state in enumerate(states_of(cell)):
        powers = {s: figure(result, f"p{s.lower()}_{n}") for s in cell.supplies}
        inputs = {p.name: figure(result, f"p{p.name.lower()}_{n}") for p in cell.inputs}
        outputs = {}
        for out in cell.outputs:
            v = figure(result, f"o{out.name.lower()}_{n}")
            want = parse_function(out.function)(state)
            rail = volts[out.power] if want else 0.0
            if abs(v - rail) > 0.1 * volts[out.power]:
                raise spice.SpiceError(f"{result.log}: in state {when_of(state)}, {out.name} is {v:.4g} V, not {rail:.4g} V")
            outputs[out.name] = want
        rows.append({"when": when_of(state), "state": state, "outputs": outputs, "supplies_w": powers, "inputs_w": inputs})
    return rows


# ---------------------------------------------------------------- running
def run_jobs(jobs: list[spice.Job], runs: Path, workers: int | None = None):
    return spice.run_many(jobs, runs, budget=None, workers=workers)


def measure_rows(rows: list[Row], netlist: Netlist, runs: Path, workers: int | None = None) -> list[dict]:
    """Run some rows alone (no budget) and read them: for tests and probes."""
    jobs = []
    for row in rows:
        row.name = row.name or f"{row.cell.name}.{row.corner.name}.{row.arc.related}-{row.arc.output}.r{row.slew_index}"
        deck, row.times = row_deck(row, netlist)
        jobs.append(spice.Job(row.name, deck, transients=len(row.loads)))
    results = run_jobs(jobs, runs, workers)
    return [read_row(row, result, volts_of(row.corner, row.cell)) for row, result in zip(rows, results)]


def plan_rows(cell: CellDescription, corner: template.Corner) -> list[Row]:
    rows = []
    for arc in arcs_of(cell):
        for n, side in enumerate(arc.sides):
            for i in range(len(slews_of(cell))):
                row = Row(cell, corner, arc, side, i)
                row.name = f"{cell.name}.{corner.name}.{arc.related}-{arc.output}.s{n}.r{i}"
                rows.append(row)
    return rows


def seconds_of(results) -> float:
    """One thread's seconds spent on the jobs: from each deck's writing to its log's."""
    total = 0.0
    for result in results:
        log = result.log
        deck = log.with_suffix(".sp")
        total += log.stat().st_mtime - deck.stat().st_mtime
    return total


def run_and_write(cells, corners, plans, netlists, budget, transients, landing, runs, workers, out: Path, command, date) -> dict:
    """The combinational cells' rows and leakage, run in parallel, read, and written to
    <out>/<corner>/<cell>.json."""
    jobs, rows_of_job = [], []
    for (cname, kname), rows in plans.items():
        for row in rows:
            deck, row.times = row_deck(row, netlists[cname])
            jobs.append(spice.Job(row.name, deck, transients=len(row.loads)))
            rows_of_job.append(row)
    leak_jobs = []
    for c in cells:
        for k in corners:
            leak_jobs.append(spice.Job(f"{c.name}.{k.name}.leakage", leakage_deck(c, k, netlists[c.name]), transients=0))
    started = time.time()
    results = run_jobs(jobs + leak_jobs, runs, workers)
    wall = time.time() - started
    budget.spend(transients)
    row_results, leak_results = results[: len(jobs)], results[len(jobs):]
    thread_seconds = seconds_of(row_results)
    per_transient = thread_seconds / transients if transients else 0.0
    print(f"characterise: {transients} of {transients} planned transients done; "
          f"{sum(len(states_of(c)) for c in cells) * len(corners)} operating points for leakage")
    print(f"characterise: {wall:.1f} s wall, {thread_seconds:.1f} s on one thread for the transient jobs, "
          f"{per_transient:.3f} s of one thread per transient (model loading included, {len(jobs) + len(leak_jobs)} jobs in parallel)")
    written = {}
    for c in cells:
        for k in corners:
            volts = volts_of(k, c)
            measured = {}
            for row, result in zip(rows_of_job, row_results):
                if row.cell.name == c.name and row.corner.name == k.name:
                    measured.setdefault(row.arc, {}).setdefault(row.slew_index, []).append(read_row(row, result, volts))
            leak = read_leakage(c, k, next(r for j, r in zip(leak_jobs, leak_results) if j.name == f"{c.name}.{k.name}.leakage"))
            data = assemble(c, k, volts, measured, leak, netlists[c.name])
            done = sum(len(row.loads) for row in plans[c.name, k.name])
            data["run"] = charrecord.run_entry(command, date, done, landing, per_transient, wall)
            written[c.name, k.name] = charrecord.write(data, out)
    return written


def assemble(cell: CellDescription, corner: template.Corner, volts: dict, measured: dict, leak: list[dict], netlist: Netlist) -> dict:
    pins = charrecord.pin_entries(cell)
    slews, loads = slews_of(cell), loads_of(cell)
    shape = (len(slews), len(loads))
    cap_slew = min(range(len(slews)), key=lambda i: abs(slews[i] - 50e-12))
    arcs = []
    for arc, rows_by_slew in measured.items():
        entry = {
            "output": arc.output,
            "related": arc.related,
            "sense": arc.sense,
            "sides": [dict(s) for s in arc.sides],
            "cell_rise": table(rows_by_slew, "delay", "rise", shape=shape),
            "cell_fall": table(rows_by_slew, "delay", "fall", shape=shape),
            "rise_transition": table(rows_by_slew, "slew", "rise", shape=shape),
            "fall_transition": table(rows_by_slew, "slew", "fall", shape=shape),
            "rise_energy": {s: table(rows_by_slew, "energy", "rise", s, shape) for s in cell.supplies},
            "fall_energy": {s: table(rows_by_slew, "energy", "fall", s, shape) for s in cell.supplies},
        }
        arcs.append(entry)
        # Input capacitance: charge over swing, at the lightest load and the slew nearest 50 ps.
        pin = pins[arc.related]
        for edge in ("rise", "fall"):
            key = f"{edge}_capacitance"
            found = least_charge([found["charge"][edge, 0] for found in rows_by_slew[cap_slew]])
            pin[key] = greatest([pin[key], found]) if key in pin else found
        pin["capacitance"] = (pin["rise_capacitance"] + pin["fall_capacitance"]) / 2
        pin["capacitance_at"] = {"slew": slews[cap_slew], "load": loads[0]}
    for p in cell.inputs:
        if "capacitance" not in pins[p.name]:
            raise spice.SpiceError(f"{cell.name}: input {p.name} drives no arc, so it has no measured capacitance")
    found = {
        **charrecord.head(cell, netlist, corner, volts),
        "pins": pins,
        "arcs": arcs,
        "leakage": leak,
    }
    if cell.level_shifter:
        found["level_shifter"] = cell.level_shifter
    return found


