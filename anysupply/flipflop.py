"""The flip-flop characteriser: a rising-edge flip-flop in ngspice, on the netlist that `signoff extract` writes.

A flip-flop here has one clock pin (rising edge), one data pin, one or more outputs whose Liberty
functions are IQ or IQN (the stored bit or its inverse), and any number of inputs tied to a level (a
reset held inactive: every deck holds them there, DC). Supplies are the description's, by its names.
For each cell and Liberty corner it measures:
- for each output, clock-to-output delay and output slew, 5 x 5 tables over CLK slew and that
  output's load (the other outputs at the lightest load), for both output edges, and the energy of
  the clock edge that moves it. One clock edge moves every output; each output's energy table holds
  the cell's whole energy of that edge from the supplies, less the CV^2 of every load that a supply
  charges in it, as the kit's Liberty holds it for sg13g2_dfrbp_1 (Q's and Q_N's CLK internal power
  are within 3% of each other at each entry of its typical corner's tables);
- setup and hold of D, for a rising and a falling D, 3 x 3 tables over D slew and CLK slew;
- the least CLK pulse width, high and low;
- the capacitance of D and CLK, as charge over swing;
- internal energy: of the clock edge that moves the output, of CLK toggling with D steady, of D toggling
  with CLK steady;
- leakage from each supply in each of the eight states of CLK, D and the stored bit, the tied inputs held.

Definitions (Library design, section 12, use case 1):
- clock-to-output: from CLK at 50% of its swing to the output at 50% of its swing, at its last crossing
  in the direction of its captured level after the clock edge (a glitch counts against the delay). An
  IQN output's captured level is the inverse of the captured value.
- reference clock-to-output: the same, with D settled long before and long after the edge
  (the trial kind "settled"), every output at the constraint load CONSTRAINT_LOAD, per output, CLK slew
  and captured value. The reference spaces its events by the cell's own settling window (its description's
  [settle], at that load) as well as the ramps, so that D moves only once the output has settled from the
  edge before: a pulsed latch's output follows D for its whole pulse. A reference whose output is not at
  its other level just before a measured edge is refused.
- setup: the least offset from D at 50% to CLK at 50% (D first) at which the cell captures D and its
  clock-to-output is at most 10% over the reference. Hold: the least offset from CLK at 50% to D at 50%
  (D last, moving away from the captured value) with the same test. Either may be negative.
- pulse width, high: the least CLK high time, 50% to 50%, at which the cell captures both values with
  clock-to-output at most 10% over the reference; low: the same for the CLK low time before the
  capturing edge, with D moved while CLK is high. At the CLK slew PULSE_SLEW.
- each is searched once and judged on every output: the cell captures only when each output reaches
  its captured level, and the test holds only when each output's clock-to-output is within 10% of its
  own reference.
A search reports the passing end of its final bracket: the cell works at the reported figure.
The 10% push-out of use case 1 (Library design, section 12) is the definition; `signoff`'s arcs check then asks that the cell work
at each figure and be disturbed 30% short of it.

Searches are bisections. Each step is one transient in its own run folder. A step passes when the cell
captures with the push-out within bound; a failed capture is a miss that the deck declares (it prints
`captured = 0`), and the search reads it as "too close", never as a pass. The first step is the loose
end of the bracket: a failed capture there is an error, and so is a loose end that passes the capture
but not the push-out (the bracket does not bracket). The tight end is never simulated; a search in
which no step failed did not bracket either, and is an error. A search whose bracket needs more than
MAX_STEPS steps to reach its tolerance fails before it runs.

Brackets: the first point of each table is the (D slew, CLK slew) point FIRST_POINT, with a wide bracket
in shares of the reference clock-to-output (FIRST_SPAN); every other point is seeded from its neighbour
already searched, the bracket centred on the neighbour's figure and wide enough for the change of both
ramps between the two points (SHIFT_PER_RAMP of the change of each ramp, plus SEED_HALF_WIDTH). A point's
tolerance is the largest of TOL_LEAST, TOL_SHARE of its larger ramp, and its bracket over 2^(MAX_STEPS - 1),
so that every planned search ends within MAX_STEPS; the first point's is the coarsest.

Leakage: a transient walks the eight states (LEAK_WAIT each) and reads every internal net at the end of
each; one operating point then solves eight copies of the cell, each set (.nodeset) to its state's nets.
"""
from __future__ import annotations

import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import charrecord, spice, template
from .cellnetlist import read_subckt
from .chardeck import header, models, node, source, tied_sources
from .charconditions import GAP, LEAD, LOADS, SETTLED_SHARE, SLEWS, TAIL, ramp_of, settle, volts_of
from .runfigures import figure, unexpected_miss

# ---------------------------------------------------------------- the plan's figures
CONSTRAINT_SLEW_INDEX = (0, 2, 4)  # of charconditions.SLEWS: 10, 200 and 1500 ps, for D and for CLK
CONSTRAINT_LOAD = 17e-15  # the paper's bench load (Section IV-B), for constraints and pulse widths
DATA_SLEW = 50e-12  # D's slew in the clock-to-output tables, and for D's capacitance and energy
PULSE_SLEW_INDEX = 1  # CLK slew of the pulse-width searches: 50 ps, the slew at which signoff's arcs check simulates a scalar width
PUSHOUT = 0.10  # clock-to-output may grow 10% over the reference (Library design, section 12, use case 1)
MAX_STEPS = 8  # transients a search may spend (Library design, section 10)
TOL_LEAST = 0.5e-12
TOL_SHARE = 0.005  # of the larger ramp (rail to rail) at the point: a search stops when its bracket is this narrow
SHIFT_PER_RAMP = 1.0  # a seeded bracket's half-width: this share of each ramp's change from the seed's point,
SEED_HALF_WIDTH = 200e-12  # plus this (dfflc_phl_1 at ss moved its setup by more than 100 ps + 0.5 x the ramp change)
FIRST_POINT = (0, 0)  # (D slew, CLK slew) positions in CONSTRAINT_SLEW_INDEX of each table's first search
# The first point's bracket, as shares of the slower reference clock-to-output at its CLK slew. A pulsed
# latch holds D for its pulse, which may outlast its clock-to-output. dfflc_mscc_1 (extracted) needs D 748 ps
# before the edge at tt against a falling clock-to-Q of 437 ps at 1 fF and 588 ps at 30 fF (setup and cell_fall
# at 10 ps slews in the tt Liberty, `make views`, 2026-12-19).
FIRST_SPAN = {"setup": (-2.0, 3.0), "hold": (-2.0, 3.0)}
PULSE_SPAN = (0.05, 6.0)  # both pulse searches' brackets, as shares of the slower reference clock-to-output; dfflc_phl_1
# (extracted) needs its CLK low 2.20 ns at tt for its delay line to recover (min_pulse_width, low, in the tt
# Liberty, `make views`, 2026-12-19)
SEP = 1e-9  # quiet time between an event's ramp and the next one's
LEAK_WAIT = 20e-9  # each leakage state is held this long; its current is the mean of the last LEAK_READ
LEAK_READ = 5e-9
# Largest time step. The PWL corners are breakpoints. On the MSCC stand-in at tt (50 ps slews, 17 fF) a 20 ps
# ceiling moves clock-to-Q by 0.22 ps of 500 ps (rising) and 0.21 ps of 767 ps (falling) against a 3.3 ps
# ceiling; 25 ps moves them by 0.25 and 0.24 ps (studies/mscc/tmax_ceiling.sp, ngspice, 2026-12-20).
TMAX = 20e-12
CAPTURE_SHARE = 0.1  # a captured output lies within 10% of its rail at the end of the trial

DONE_STEPS = "steps"


class SearchError(spice.SpiceError):
    """A search that cannot give a figure: no bracket, a failed capture at the loose end, too many steps."""


# ---------------------------------------------------------------- the outputs and their levels
def outputs_of(cell) -> list:
    """The flip-flop's outputs, in the description's order; each must be IQ or IQN."""
    for out in cell.outputs:
        inverted(cell, out)
    return list(cell.outputs)


def only_output(cell):
    outs = outputs_of(cell)
    if len(outs) != 1:
        raise ValueError(f"{cell.name} has outputs {', '.join(o.name for o in outs)}: name the one meant")
    return outs[0]


def output_named(cell, name: str):
    for out in outputs_of(cell):
        if out.name == name:
            return out
    raise ValueError(f"{cell.name}: {name} is no output of the flip-flop")


def inverted(cell, out) -> bool:
    """True where the output is IQN: it falls when the cell captures 1."""
    if out.function == cell.flop.state[0]:
        return False
    if out.function == cell.flop.state[1]:
        return True
    raise ValueError(f"{cell.name}: output {out.name}'s function {out.function!r} is neither {cell.flop.state[0]} nor {cell.flop.state[1]}")


def out_level(cell, out, stored: int) -> int:
    """The output's level (0 or 1) when the cell stores `stored`."""
    return 1 - stored if inverted(cell, out) else stored


def tag(cell, out) -> str:
    """The suffix of an output's measures: none where the cell has one output, else the output's name."""
    return "" if len(cell.outputs) == 1 else f"_{out.name.lower()}"


def pwl(edges: list[tuple[float, int]], ramp: float, start: int, high: float, name: str) -> str:
    """A PWL source value: straight ramps of `ramp` centred on each edge's 50% time. Edges must not overlap."""
    points = [(0.0, start * high)]
    level = start
    last_end = 0.0
    for t, new in sorted(edges):
        if new == level:
            raise ValueError(f"{name}: edge at {t:.4g} s to level {new}, which it already holds")
        begin, end = t - ramp / 2, t + ramp / 2
        if begin <= last_end:
            raise ValueError(f"{name}: edge at {t:.4g} s overlaps the one before")
        points += [(begin, level * high), (end, new * high)]
        level, last_end = new, end
    return "pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


def stop_time(t: float) -> float:
    """A transient's end on a 1 ns grid, at or after t: an end that is no round figure left ngspice a last
    step of 2.5e-23 s and 'timestep too small' in a one-off run, not kept (MSCC stand-in, tt,
    CLK slew 1.5 ns); eight other end times off the grid did not repeat it (2026-12-20)."""
    return math.ceil(t / 1e-9 - 1e-6) * 1e-9


def tolerance(d_ramp: float, clk_ramp: float) -> float:
    return max(TOL_LEAST, TOL_SHARE * max(d_ramp, clk_ramp))


def steps_needed(tight: float, loose: float, tol: float) -> int:
    """Transients a bisection spends: the loose end, then halvings until the bracket is within tol."""
    width = loose - tight
    if not width > 0:
        raise SearchError(f"bracket ({tight * 1e12:.4g} ps, {loose * 1e12:.4g} ps) is empty or reversed")
    if tol <= 0:
        raise SearchError("a search needs a positive tolerance")
    return 1 + max(0, math.ceil(math.log2(width / tol) - 1e-9))


# ---------------------------------------------------------------- the bisection
@dataclass
class Outcome:
    """One step: passed, and what was read (clock-to-output delays, or the miss)."""

    passed: bool
    detail: str


@dataclass
class Search:
    """A least-passing-offset search. `trial(offset)` runs one transient and returns an Outcome, or raises."""

    name: str
    tight: float
    loose: float
    tol: float
    steps: list[tuple[float, bool, str]] = field(default_factory=list)

    @property
    def planned(self) -> int:
        return steps_needed(self.tight, self.loose, self.tol)

    def run(self, trial, budget: spice.Budget | None = None, max_steps: int = MAX_STEPS) -> float:
        need = self.planned
        if need > max_steps:
            raise SearchError(
                f"search {self.name}: bracket ({self.tight * 1e12:.4g} ps, {self.loose * 1e12:.4g} ps) to "
                f"{self.tol * 1e12:.3g} ps needs {need} steps, more than {max_steps}"
            )
        first = self._step(trial, self.loose, budget)
        if isinstance(first, spice.Miss):
            raise SearchError(f"search {self.name}: the cell failed to capture at the loose end of the bracket, "
                              f"{self.loose * 1e12:.4g} ps ({first.reason}; {first.log})")
        if not first.passed:
            raise SearchError(f"search {self.name}: the bracket does not bracket: the loose end, {self.loose * 1e12:.4g} ps, "
                              f"fails ({first.detail})")
        tight, loose = self.tight, self.loose
        while loose - tight > self.tol * (1 + 1e-9):
            if len(self.steps) >= max_steps:
                raise SearchError(f"search {self.name}: {max_steps} steps spent, bracket still {(loose - tight) * 1e12:.4g} ps wide")
            mid = (tight + loose) / 2
            outcome = self._step(trial, mid, budget)
            if isinstance(outcome, spice.Miss) or not outcome.passed:
                tight = mid
            else:
                loose = mid
        if not any(not ok for _, ok, _ in self.steps):
            raise SearchError(f"search {self.name}: the bracket does not bracket: every step passed, down to "
                              f"{loose * 1e12:.4g} ps; the tight end {self.tight * 1e12:.4g} ps was never shown to fail")
        return loose

    def _step(self, trial, offset: float, budget):
        if budget is not None:
            budget.spend(1)
        outcome = trial(offset, len(self.steps))
        if isinstance(outcome, spice.Miss):
            self.steps.append((offset, False, outcome.reason))
        else:
            self.steps.append((offset, outcome.passed, outcome.detail))
        return outcome


# ---------------------------------------------------------------- decks
@dataclass
class Trial:
    """One constraint or pulse-width transient: its deck, the edges whose clock-to-output it reads, and
    the figures it declares."""

    deck: str
    edges: list[tuple[float, int]]  # (CLK 50% time, captured value)
    end: float
    delays: tuple[str, ...] = ()  # the clock-to-output measures, which fail where a capture fails


def capture_measures(cell, volts, edges, end: float) -> list[str]:
    """.control lines that read, for each output and each capturing edge k: the output before the edge
    (p_k), at the end of its window (e_k), its last 50% crossing towards its captured level (d_k, from
    CLK at 50%), each name followed by the output's tag; and `captured`, 1 when every e_k of every
    output lies within CAPTURE_SHARE of its rail, else 0."""
    lines, checks = [], []
    ends = [e[0] for e in edges[1:]] + [end]
    for out in outputs_of(cell):
        high = volts[out.power]
        half = 0.5 * high
        o = tag(cell, out)
        for k, ((t, value), until) in enumerate(zip(edges, ends)):
            level = out_level(cell, out, value)
            edge = "rise" if level else "fall"
            # The last edge's delay is the output's last crossing in the run: a glitch after it counts.
            which = f"{edge}=LAST" if k == len(edges) - 1 else f"{edge}=1 td={t:.12g}"
            lines += [
                f"meas tran p{k}{o} find v({node(out.name)}) at={t - 1e-12:.12g}",
                f"meas tran e{k}{o} find v({node(out.name)}) at={until - 2e-12:.12g}",
                f"meas tran d{k}{o} trig at={t:.12g} targ v({node(out.name)}) val={half:.6g} {which}",
            ]
        checks += [f"(abs(e{k}{o} - {high * out_level(cell, out, v):.6g}) lt {CAPTURE_SHARE * high:.6g})"
                   for k, (_, v) in enumerate(edges)]
    lines += [f"let captured = {' & '.join(checks)}", "print captured"]
    return lines


def delay_measures(cell, edges) -> tuple[str, ...]:
    """The names of capture_measures' clock-to-output measures."""
    return tuple(f"d{k}{tag(cell, out)}" for out in outputs_of(cell) for k in range(len(edges)))


def trial_deck(cell, corner, netlist, kind: str, value: int | None, offset: float, d_slew: float, clk_slew: float,
               load: float, span: float) -> Trial:
    """One transient of a search.

    kind: "setup" or "hold" (value: the captured value; offset: setup or hold in s), "pulse_high" or
    "pulse_low" (offset: the pulse width; both values are captured in turn), or "settled" (reference:
    captures 1 then 0 with D far from every edge). `span` bounds |offset| over the whole search, so that
    every step of a search has the same time base."""
    volts = volts_of(corner, cell)
    flop = cell.flop
    vclk = volts[cell.pin(flop.clock).power]
    vd = volts[cell.pin(flop.data).power]
    rc, rd = ramp_of(clk_slew), ramp_of(d_slew)
    window = settle(cell, load)
    # The reference's quiet time is the cell's settling window: D then moves only after the output has
    # settled from the edge before, a pulsed latch's pulse included.
    M = span + rc + rd + (max(SEP, window) if kind == "settled" else SEP)
    clk, d = [], []
    t1 = LEAD + rc / 2  # the first rising edge (50%), which stores the other value
    if kind in ("setup", "hold"):
        other = 1 - value
        start = other
        clk += [(t1, 1), (t1 + M, 0)]
        t2 = t1 + 3 * M
        clk.append((t2, 1))
        if kind == "setup":
            d.append((t2 - offset, value))
        else:
            d += [(t2 - 1.5 * M, value), (t2 + offset, other)]
        edges = [(t2, value)]
        end = t2 + M + window
    elif kind == "settled":
        start = 0
        t2, t3 = t1 + 3 * M, t1 + 6 * M
        clk += [(t1, 1), (t1 + M, 0), (t2, 1), (t2 + M, 0), (t3, 1)]
        d += [(t1 + 2 * M, 1), (t2 + 2 * M, 0)]
        edges = [(t2, 1), (t3, 0)]
        end = t3 + M + window
    elif kind == "pulse_high":
        start = 0
        t2, t3 = t1 + 3 * M, t1 + 6 * M
        clk += [(t1, 1), (t1 + M, 0), (t2, 1), (t2 + offset, 0), (t3, 1), (t3 + offset, 0)]
        d += [(t1 + 2 * M, 1), (t2 + 2 * M, 0)]
        edges = [(t2, 1), (t3, 0)]
        end = t3 + M + window
    elif kind == "pulse_low":
        start = 0
        t2, t3 = t1 + 3 * M, t1 + 6 * M
        clk += [(t1, 1), (t2 - offset, 0), (t2, 1), (t3 - offset, 0), (t3, 1)]
        d += [(t1 + M, 1), (t2 + M, 0)]
        edges = [(t2, 1), (t3, 0)]
        end = t3 + M + window
    else:
        raise ValueError(f"unknown trial kind {kind!r}")
    lines = header(cell, corner, netlist, f"{cell.name} {corner.name} {kind} value {value} offset {offset:.6g} s "
                    f"D slew {d_slew:.4g} s CLK slew {clk_slew:.4g} s load {load:.4g} F")
    lines.append(f"{source(flop.clock)} {node(flop.clock)} 0 {pwl(clk, rc, 0, vclk, flop.clock)}")
    lines.append(f"{source(flop.data)} {node(flop.data)} 0 {pwl(d, rd, start, vd, flop.data)}")
    for out in outputs_of(cell):
        lines.append(f"c{node(out.name)} {node(out.name)} 0 {load:.6g}")
    body = [f"tran {min(rc, rd) / 20:.4g} {stop_time(end + 1e-11):.12g} 0 {TMAX:.4g}"]
    body += capture_measures(cell, volts, edges, end)
    deck = "\n".join(lines) + "\n" + spice.control_block("\n".join(body)) + ".end\n"
    return Trial(deck, edges, end, delay_measures(cell, edges))


# ---------------------------------------------------------------- reading a trial
def read_trial(cell, corner, trial: Trial, result, reference: dict[str, dict[int, float]], label: str) -> Outcome | spice.Miss:
    """Pass when every edge captured on every output, each output started from its other level, and each
    output's clock-to-output is at most (1 + PUSHOUT) times its own reference ({output: {captured value:
    delay}}) of the captured value. A capture that failed is the Miss itself."""
    if isinstance(result, spice.Miss):
        return result
    volts = volts_of(corner, cell)
    worst, notes = 0.0, []
    for out in outputs_of(cell):
        high = volts[out.power]
        o = tag(cell, out)
        for k, (t, value) in enumerate(trial.edges):
            before = result.values.get(f"p{k}{o}")
            want_before = high * out_level(cell, out, 1 - value)
            if before is None or abs(before - want_before) > CAPTURE_SHARE * high:
                raise spice.SpiceError(f"{result.log}: {label}: {out.name} was {before} V before edge {k}, not at "
                                       f"{want_before:.4g} V: the trial did not start from the other state")
            delay = result.values.get(f"d{k}{o}")
            if delay is None:
                raise spice.SpiceError(f"{result.log}: {label}: {out.name} captured at edge {k} but never crossed 50% after it")
            ratio = delay / reference[out.name][value]
            worst = max(worst, ratio)
            notes.append(f"{out.name} edge {k} ({value}): {delay * 1e12:.2f} ps, {ratio:.3f} of reference")
    return Outcome(worst <= 1 + PUSHOUT, "; ".join(notes))


def trial_job(name: str, trial: Trial) -> spice.Job:
    return spice.Job(name, trial.deck, declared={"captured": 0}, may_fail=trial.delays, transients=1)


# ---------------------------------------------------------------- the clock-to-output tables
# Events of a table transient, each at a multiple of the phase P (its ramp starts there):
#   0 CLK rises with D low (stores 0); 1 CLK falls; 2 D rises (CLK low); 3 CLK rises: the output takes 1;
#   4 CLK falls (output steady); 5 D falls (CLK low); 6 CLK rises: the output takes 0; 7 CLK falls;
#   8 CLK rises with D low (output steady). Each window runs from its event to GAP before the next.
TABLE_EVENTS = (
    ("clk", 1), ("clk", 0), ("d", 1), ("clk", 1), ("clk", 0), ("d", 0), ("clk", 1), ("clk", 0), ("clk", 1),
)
# window -> what it measures: ("capture", stored value) or ("clk", "rise"/"fall") with the output steady,
# or ("d", "rise"/"fall") with CLK low.
TABLE_WINDOWS = {2: ("d", "rise"), 3: ("capture", 1), 4: ("clk", "fall"), 5: ("d", "fall"), 6: ("capture", 0),
                 7: ("clk", "fall_d0"), 8: ("clk", "rise")}


@dataclass
class TableRow:
    """One job: one output's clock-to-output row at one CLK slew, one transient a load of that output
    (the other outputs at the lightest load, LOADS[0])."""

    cell: object
    corner: template.Corner
    slew_index: int
    loads: tuple[float, ...]
    name: str = ""
    phase: float = 0.0
    output: str = ""  # the output whose load the row sweeps; "" for the cell's only output

    @property
    def out(self):
        return output_named(self.cell, self.output) if self.output else only_output(self.cell)

    @property
    def clk_slew(self) -> float:
        return SLEWS[self.slew_index]


def table_deck(row: TableRow, netlist) -> str:
    cell, corner = row.cell, row.corner
    volts = volts_of(corner, cell)
    flop = cell.flop
    rc, rd = ramp_of(row.clk_slew), ramp_of(DATA_SLEW)
    P = max(rc, rd) + settle(cell, max(row.loads))
    row.phase = P
    starts = [LEAD + k * P for k in range(len(TABLE_EVENTS))]
    clk = [(t + rc / 2, v) for t, (pin, v) in zip(starts, TABLE_EVENTS) if pin == "clk"]
    d = [(t + rd / 2, v) for t, (pin, v) in zip(starts, TABLE_EVENTS) if pin == "d"]
    out = row.out
    vo = volts[out.power]
    lines = header(cell, corner, netlist, f"{cell.name} {corner.name} clock to {out.name}, CLK slew {row.clk_slew:.4g} s")
    lines.append(f"{source(flop.clock)} {node(flop.clock)} 0 {pwl(clk, rc, 0, volts[cell.pin(flop.clock).power], flop.clock)}")
    lines.append(f"{source(flop.data)} {node(flop.data)} 0 {pwl(d, rd, 0, volts[cell.pin(flop.data).power], flop.data)}")
    for each in outputs_of(cell):
        lines.append(f"c{node(each.name)} {node(each.name)} 0 {row.loads[0]:.6g}")
    end = starts[-1] + P - GAP
    body = []
    for j, load in enumerate(row.loads):
        body.append(f"alter c{node(out.name)} = {load:.6g}")
        body.append(f"tran {min(rc, rd) / 20:.4g} {stop_time(end + TAIL):.12g} 0 {TMAX:.4g}")
        for k, what in TABLE_WINDOWS.items():
            start = starts[k]
            stop = (starts[k + 1] if k + 1 < len(starts) else starts[k] + P) - GAP
            for each in outputs_of(cell):
                body.append(f"meas tran y{k}_{j}{tag(cell, each)} find v({node(each.name)}) at={stop:.9g}")
            for s in cell.supplies:
                body += [f"meas tran q{s.lower()}{k}_{j} integ i({source(s)}) from={start:.9g} to={stop:.9g}",
                         f"meas tran i{s.lower()}{k}_{j} find i({source(s)}) at={stop:.9g}"]
            for p in (flop.clock, flop.data):
                body += [f"meas tran q{p.lower()}{k}_{j} integ i({source(p)}) from={start:.9g} to={stop:.9g}",
                         f"meas tran i{p.lower()}{k}_{j} find i({source(p)}) at={stop:.9g}"]
            if what[0] == "capture":
                level = out_level(cell, out, what[1])
                edge = "rise" if level else "fall"
                lo, hi = 0.2 * vo, 0.8 * vo
                first, last = (lo, hi) if level else (hi, lo)
                mid_clk = start + rc / 2
                body += [
                    f"meas tran d{k}_{j} trig at={mid_clk:.9g} targ v({node(out.name)}) val={0.5 * vo:.6g} {edge}=1 td={start:.9g}",
                    f"meas tran s{k}_{j} trig v({node(out.name)}) val={first:.6g} {edge}=1 td={start:.9g} "
                    f"targ v({node(out.name)}) val={last:.6g} {edge}=1 td={start:.9g}",
                ]
        body.append("destroy all")
    return "\n".join(lines) + "\n" + spice.control_block("\n".join(body)) + ".end\n"


def read_table_row(row: TableRow, result) -> dict:
    """Per load j: the row's output's clock-to-output delay, slew and the cell's energy by that output's
    edge; CLK and D charge and energy."""
    unexpected_miss(result)
    cell, corner = row.cell, row.corner
    volts = volts_of(corner, cell)
    flop = cell.flop
    out = row.out
    vo = volts[out.power]
    P = row.phase
    found = {"delay": {}, "slew": {}, "energy": {}, "pin_charge": {}, "pin_energy": {}}
    stored = 0
    for j, load in enumerate(row.loads):
        stored = 0
        for k, what in TABLE_WINDOWS.items():
            if what[0] == "capture":
                stored = what[1]
            for each in outputs_of(cell):
                last = figure(result, f"y{k}_{j}{tag(cell, each)}")
                rail = volts[each.power] * out_level(cell, each, stored)
                if abs(last - rail) > SETTLED_SHARE * volts[each.power]:
                    raise spice.SpiceError(f"{result.log}: {each.name} ends window {k} at {last:.4g} V, not within "
                                           f"{SETTLED_SHARE:.0%} of {rail:.4g} V (load {load * 1e15:g} fF on {out.name})")
            level = out_level(cell, out, stored)
            T = P - GAP
            energy = {s: volts[s] * (-figure(result, f"q{s.lower()}{k}_{j}") + figure(result, f"i{s.lower()}{k}_{j}") * T)
                      for s in cell.supplies}
            charge = {p: -figure(result, f"q{p.lower()}{k}_{j}") + figure(result, f"i{p.lower()}{k}_{j}") * T
                      for p in (flop.clock, flop.data)}
            if what[0] == "capture":
                edge = "rise" if level else "fall"
                for each in outputs_of(cell):
                    if out_level(cell, each, stored):  # each capture moves every output: this one rose, its supply charged its load
                        energy[each.power] -= (load if each.name == out.name else row.loads[0]) * volts[each.power] ** 2
                found["delay"][edge, j] = figure(result, f"d{k}_{j}")
                found["slew"][edge, j] = figure(result, f"s{k}_{j}")
                found["energy"][edge, j] = energy
            else:
                pin = flop.clock if what[0] == "clk" else flop.data
                found["pin_charge"][pin, what[1], j] = charge[pin] / volts[cell.pin(pin).power]
                found["pin_energy"][pin, what[1], j] = energy
    return found


# ---------------------------------------------------------------- leakage by state
def leak_states(cell) -> list[dict]:
    """The eight states (CLK, D, stored bit) in the order the leakage transient reaches them, and the edge
    that reaches each: from the stored 0 (CLK and D low, after a capture of 0)."""
    flop = cell.flop
    c, d = flop.clock, flop.data
    steps = [
        (None, {c: 0, d: 0, "IQ": 0}),
        ((c, 1), {c: 1, d: 0, "IQ": 0}),
        ((d, 1), {c: 1, d: 1, "IQ": 0}),
        ((c, 0), {c: 0, d: 1, "IQ": 0}),
        ((c, 1), {c: 1, d: 1, "IQ": 1}),
        ((d, 0), {c: 1, d: 0, "IQ": 1}),
        ((c, 0), {c: 0, d: 0, "IQ": 1}),
        ((d, 1), {c: 0, d: 1, "IQ": 1}),
    ]
    return [{"edge": e, "state": s} for e, s in steps]


def when_of_state(cell, state: dict) -> str:
    """Liberty's `when` of a leakage state: CLK, D and each output's level (the tied inputs are not named)."""
    flop = cell.flop
    parts = [(flop.clock, state[flop.clock]), (flop.data, state[flop.data])]
    parts += [(out.name, out_level(cell, out, state["IQ"])) for out in outputs_of(cell)]
    return " & ".join(n if v else f"!{n}" for n, v in parts)


def leakage_deck(cell, corner, netlist) -> tuple[str, list[tuple[float, float]]]:
    volts = volts_of(corner, cell)
    flop = cell.flop
    r = ramp_of(DATA_SLEW)
    hold = r + LEAK_WAIT
    # Before the first state: store 0 with a full clock pulse.
    clk = [(LEAD + r / 2, 1), (LEAD + hold + r / 2, 0)]
    d = []
    t = LEAD + 2 * hold
    windows = []
    for n, step in enumerate(leak_states(cell)):
        if step["edge"]:
            pin, v = step["edge"]
            (clk if pin == flop.clock else d).append((t + r / 2, v))
        windows.append((t + hold - LEAK_READ, t + hold))
        t += hold
    lines = header(cell, corner, netlist, f"{cell.name} {corner.name} leakage by state")
    lines.append(f"{source(flop.clock)} {node(flop.clock)} 0 {pwl(clk, r, 0, volts[cell.pin(flop.clock).power], flop.clock)}")
    lines.append(f"{source(flop.data)} {node(flop.data)} 0 {pwl(d, r, 0, volts[cell.pin(flop.data).power], flop.data)}")
    for out in outputs_of(cell):
        lines.append(f"c{node(out.name)} {node(out.name)} 0 {LOADS[0]:.6g}")
    body = [f"tran {r / 20:.4g} {stop_time(t + 1e-11):.12g} 0 50e-12"]
    for n, (a, b) in enumerate(windows):
        for s in cell.supplies:
            body.append(f"meas tran l{s.lower()}{n} avg i({source(s)}) from={a:.9g} to={b:.9g}")
        for p in (flop.clock, flop.data):
            body.append(f"meas tran l{p.lower()}{n} avg i({source(p)}) from={a:.9g} to={b:.9g}")
        for out in outputs_of(cell):
            body.append(f"meas tran o{n}{tag(cell, out)} find v({node(out.name)}) at={b:.9g}")
        for k, net in enumerate(read_subckt(netlist.path, cell.name).internal_nets()):
            body.append(f"meas tran n{n}_{k} find v(xdut.{net}) at={b:.9g}")
    return "\n".join(lines) + "\n" + spice.control_block("\n".join(body)) + ".end\n", windows


def leakage_op_deck(cell, corner, netlist, states: list[dict], nodes: list[dict[str, float]]) -> str:
    """One operating point over eight copies of the cell, one a state, each with its own sources and the
    internal nets of its copy set (.nodeset) to where the leakage transient left them: the stored bit
    is held, and each state's currents are a true DC solution (a transient's quiet window still carried
    slow recovery currents of a clock-coupled node in a one-off run, not kept)."""
    volts = volts_of(corner, cell)
    flop = cell.flop
    lines = models(corner, netlist, f"{cell.name} {corner.name} leakage by state, operating point")
    body = ["op"]
    for n, (step, found) in enumerate(zip(states, nodes)):
        state = step["state"]
        lines.append(f".subckt leakstate{n} {' '.join(node(p) for p in netlist.ports if p in cell.supplies or p in cell.grounds)}")
        lines.append(f"xdut {' '.join(node(p) for p in netlist.ports)} {cell.name}")
        for p in (flop.clock, flop.data):
            lines.append(f"{source(p)} {node(p)} 0 {volts[cell.pin(p).power] * state[p]:.6g}")
        lines += tied_sources(cell, volts)
        for out in outputs_of(cell):
            lines.append(f"c{node(out.name)} {node(out.name)} 0 1e-15")
        lines.append(".ends")
        lines.append(f"xs{n} {' '.join('s' + str(n) + '_' + node(p) for p in netlist.ports if p in cell.supplies or p in cell.grounds)} leakstate{n}")
        for sup in list(cell.supplies) + list(cell.grounds):
            lines.append(f"v{sup.lower()}_{n} s{n}_{node(sup)} 0 {volts[sup]:.6g}")
        for net, v in found.items():
            lines.append(f".nodeset v(xs{n}.xdut.{net})={v:.6g}")
        for out in outputs_of(cell):
            lines.append(f".nodeset v(xs{n}.{node(out.name)})={volts[out.power] * out_level(cell, out, state['IQ']):.6g}")
        lets = []
        for sup in cell.supplies:
            body.append(f"let l{sup.lower()}{n} = i(v{sup.lower()}_{n})")
            lets.append(f"l{sup.lower()}{n}")
        for p in (flop.clock, flop.data):
            body.append(f"let l{p.lower()}{n} = i(v.xs{n}.{source(p)})")
            lets.append(f"l{p.lower()}{n}")
        for out in outputs_of(cell):
            body.append(f"let o{n}{tag(cell, out)} = v(xs{n}.{node(out.name)})")
            lets.append(f"o{n}{tag(cell, out)}")
        body.append("print " + " ".join(lets))
    return "\n".join(lines) + "\n" + spice.control_block("\n".join(body)) + ".end\n"


def node_voltages(cell, netlist, result) -> list[dict[str, float]]:
    """Each leakage state's internal net voltages, as the transient printed them."""
    nets = read_subckt(netlist.path, cell.name).internal_nets()
    return [{net: figure(result, f"n{n}_{k}") for k, net in enumerate(nets)} for n in range(len(leak_states(cell)))]


def read_leakage(cell, corner, result) -> list[dict]:
    unexpected_miss(result)
    volts = volts_of(corner, cell)
    flop = cell.flop
    rows = []
    for n, step in enumerate(leak_states(cell)):
        state = step["state"]
        levels = {}
        for out in outputs_of(cell):
            levels[out.name] = out_level(cell, out, state["IQ"])
            v = figure(result, f"o{n}{tag(cell, out)}")
            rail = volts[out.power] * levels[out.name]
            if abs(v - rail) > CAPTURE_SHARE * volts[out.power]:
                raise spice.SpiceError(f"{result.log}: in state {when_of_state(cell, state)}, {out.name} is {v:.4g} V, not {rail:.4g} V")
        powers = {s: -figure(result, f"l{s.lower()}{n}") * volts[s] for s in cell.supplies}
        inputs = {p: -figure(result, f"l{p.lower()}{n}") * volts[cell.pin(p).power] * state[p] for p in (flop.clock, flop.data)}
        rows.append({"when": when_of_state(cell, state), "state": {**{k: v for k, v in state.items() if k != "IQ"}, "IQ": state["IQ"]},
                     "outputs": levels, "supplies_w": powers, "inputs_w": inputs})
    return rows


# ---------------------------------------------------------------- planning the searches
CONSTRAINTS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))


def captured_value(kind: str, edge: str) -> int:
    """The value a constraint trial captures: setup of a rising D captures 1; hold of a rising D (D rises
    after the clock) captures 0."""
    rising = edge == "rise"
    return int(rising) if kind == "setup" else int(not rising)


def chain_order() -> list[tuple[tuple[int, int], tuple[int, int] | None]]:
    """Points of a 3 x 3 table in search order, each with the point that seeds it (None: the first).
    Along the first row, then each column downwards from the row above."""
    n = len(CONSTRAINT_SLEW_INDEX)
    order = [(FIRST_POINT, None)]
    for j in range(1, n):
        order.append(((0, j), (0, j - 1)))
    for i in range(1, n):
        for j in range(n):
            order.append(((i, j), (i - 1, j)))
    return order


def point_slews(point: tuple[int, int]) -> tuple[float, float]:
    i, j = point
    return SLEWS[CONSTRAINT_SLEW_INDEX[i]], SLEWS[CONSTRAINT_SLEW_INDEX[j]]


def bracket_of(point, seed_point, seed_value: float | None, reference_delay: float, kind: str = "setup") -> tuple[float, float, float]:
    """(tight, loose, tol) of a point's search. The tolerance is the larger of TOL_LEAST, TOL_SHARE of the
    larger ramp at the point, and the bracket over 2^(MAX_STEPS - 1), so that MAX_STEPS steps always reach it."""
    d_slew, clk_slew = point_slews(point)
    if seed_point is None:
        tight, loose = FIRST_SPAN[kind][0] * reference_delay, FIRST_SPAN[kind][1] * reference_delay
    else:
        sd, sc = point_slews(seed_point)
        half = SEED_HALF_WIDTH + SHIFT_PER_RAMP * (abs(ramp_of(d_slew) - ramp_of(sd)) + abs(ramp_of(clk_slew) - ramp_of(sc)))
        tight, loose = seed_value - half, seed_value + half
    tol = max(TOL_LEAST, TOL_SHARE * max(ramp_of(d_slew), ramp_of(clk_slew)), (loose - tight) / 2 ** (MAX_STEPS - 1))
    return tight, loose, tol


def slowest_reference(reference: dict[str, dict[int, float]]) -> float:
    """The slowest reference clock-to-output over the outputs and captured values, which sizes a bracket."""
    return max(d for by_value in reference.values() for d in by_value.values())


def pulse_bracket(reference_delay: float, clk_slew: float) -> tuple[float, float, float]:
    tight = max(PULSE_SPAN[0] * reference_delay, 1.2 * ramp_of(clk_slew))
    loose = PULSE_SPAN[1] * reference_delay
    tol = max(TOL_LEAST, (loose - tight) / 2 ** (MAX_STEPS - 1))
    return tight, loose, tol


@dataclass
class FlopPlan:
    """Everything one flip-flop at one corner spends: table rows, the leakage transient, the references,
    and the searches (each at most MAX_STEPS)."""

    cell: object
    corner: template.Corner
    rows: list[TableRow]
    reference_slews: tuple[int, ...]

    @property
    def searches(self) -> int:
        return len(CONSTRAINTS) * len(CONSTRAINT_SLEW_INDEX) ** 2 + 2

    @property
    def transients(self) -> int:
        return sum(len(r.loads) for r in self.rows) + 1 + len(self.reference_slews) + MAX_STEPS * self.searches


def plan_flop(cell, corner) -> FlopPlan:
    """One table row an output and CLK slew, the leakage walk, the references and the searches."""
    outs = outputs_of(cell)
    rows = [TableRow(cell, corner, i, LOADS, name=f"{cell.name}.{corner.name}.clk-{out.name}.r{i}",
                     output=out.name if len(outs) > 1 else "")
            for out in outs for i in range(len(SLEWS))]
    refs = tuple(sorted(set(CONSTRAINT_SLEW_INDEX) | {PULSE_SLEW_INDEX}))
    return FlopPlan(cell, corner, rows, refs)


# ---------------------------------------------------------------- running one flip-flop at one corner
class Runner:
    """Runs one flip-flop's jobs at one corner: each step of each search is one ngspice run in its own folder."""

    def __init__(self, plan: FlopPlan, netlist, runs: Path, budget: spice.Budget | None):
        self.plan, self.netlist, self.runs, self.budget = plan, netlist, Path(runs), budget
        self.cell, self.corner = plan.cell, plan.corner
        self.base = f"{self.cell.name}.{self.corner.name}"
        self.references: dict[int, dict[str, dict[int, float]]] = {}  # CLK slew index -> output -> captured value -> delay
        self.searched: list[dict] = []
        self.seconds = 0.0  # one thread's seconds in ngspice, model loading included
        self.done = 0  # transients run

    def spend(self, count: int):
        if self.budget is not None:
            self.budget.spend(count)

    def run_job(self, job: spice.Job):
        started = time.time()
        try:
            return spice.run(job, self.runs / job.name)
        finally:
            self.seconds += time.time() - started
            self.done += job.transients

    def reference(self, slew_index: int) -> dict[str, dict[int, float]]:
        """Clock-to-output by output and captured value at one CLK slew, D settled far from the edges."""
        clk_slew = SLEWS[slew_index]
        trial = trial_deck(self.cell, self.corner, self.netlist, "settled", None, 0.0, DATA_SLEW, clk_slew, CONSTRAINT_LOAD, 0.0)
        self.spend(1)
        result = self.run_job(trial_job(f"{self.base}.reference.c{slew_index}", trial))
        if isinstance(result, spice.Miss):
            raise spice.SpiceError(f"{result.log}: the cell failed to capture with D settled ({result.reason})")
        found = {}
        volts = volts_of(self.corner, self.cell)
        for out in outputs_of(self.cell):
            found[out.name] = {}
            for k, (_, value) in enumerate(trial.edges):
                high = volts[out.power]
                before = result.values.get(f"p{k}{tag(self.cell, out)}")
                want = high * out_level(self.cell, out, 1 - value)
                if before is None or abs(before - want) > CAPTURE_SHARE * high:
                    raise spice.SpiceError(f"{result.log}: with D settled, {out.name} was {before} V just before edge {k}, "
                                           f"not at {want:.4g} V: it moved before the measured edge")
                name = f"d{k}{tag(self.cell, out)}"
                if name not in result.values:
                    raise spice.SpiceError(f"{result.log}: no clock-to-output of {out.name} for edge {k} with D settled")
                found[out.name][value] = result.values[name]
        return found

    def search(self, name: str, kind: str, value: int | None, tight: float, loose: float, tol: float,
               d_slew: float, clk_slew: float, reference: dict[str, dict[int, float]]) -> tuple[float, Search]:
        search = Search(f"{self.base}.{name}", tight, loose, tol)
        span = max(abs(tight), abs(loose))

        def trial(offset: float, step: int):
            t = trial_deck(self.cell, self.corner, self.netlist, kind, value, offset, d_slew, clk_slew, CONSTRAINT_LOAD, span)
            result = self.run_job(trial_job(f"{self.base}.{name}.s{step}", t))
            return read_trial(self.cell, self.corner, t, result, reference, f"{name} at {offset * 1e12:.4g} ps")

        found = search.run(trial, self.budget)
        self.searched.append({"name": name, "tight": tight, "loose": loose, "tol": tol, "figure": found,
                              "steps": [(o, ok) for o, ok, _ in search.steps]})
        return found, search

    def table(self, kind: str, edge: str) -> list[list[float]]:
        n = len(CONSTRAINT_SLEW_INDEX)
        values: dict[tuple[int, int], float] = {}
        value = captured_value(kind, edge)
        for point, seed in chain_order():
            d_slew, clk_slew = point_slews(point)
            ref = self.references[CONSTRAINT_SLEW_INDEX[point[1]]]
            tight, loose, tol = bracket_of(point, seed, values.get(seed) if seed else None, slowest_reference(ref), kind)
            values[point], _ = self.search(f"{kind}_{edge}.d{point[0]}c{point[1]}", kind, value, tight, loose, tol,
                                           d_slew, clk_slew, ref)
        return [[values[i, j] for j in range(n)] for i in range(n)]

    def pulse(self, kind: str) -> float:
        ref = self.references[PULSE_SLEW_INDEX]
        clk_slew = SLEWS[PULSE_SLEW_INDEX]
        tight, loose, tol = pulse_bracket(slowest_reference(ref), clk_slew)
        width, _ = self.search(kind, kind, None, tight, loose, tol, DATA_SLEW, clk_slew, ref)
        return width


def run_flops(plans: list[FlopPlan], netlists: dict, runs: Path, budget: spice.Budget | None, workers: int | None = None) -> dict:
    """Run every plan: first the table rows, leakage and references in parallel; then each constraint
    table and pulse search as one sequential chain, chains in parallel. Returns {(cell, corner): measured}."""
    workers = workers or os.cpu_count() or 1
    runners = {(p.cell.name, p.corner.name): Runner(p, netlists[p.cell.name], runs, budget) for p in plans}
    first = []
    for p in plans:
        r = runners[p.cell.name, p.corner.name]
        for row in p.rows:
            first.append(("row", r, row))
        first.append(("leak", r, None))
        for i in p.reference_slews:
            first.append(("ref", r, i))

    def stage1(item):
        what, r, arg = item
        if what == "row":
            deck = table_deck(arg, r.netlist)
            r.spend(len(arg.loads))
            return read_table_row(arg, r.run_job(spice.Job(arg.name, deck, transients=len(arg.loads))))
        if what == "leak":
            deck, _ = leakage_deck(r.cell, r.corner, r.netlist)
            r.spend(1)
            walk = r.run_job(spice.Job(f"{r.base}.leakage", deck, transients=1))
            unexpected_miss(walk)
            op = leakage_op_deck(r.cell, r.corner, r.netlist, leak_states(r.cell), node_voltages(r.cell, r.netlist, walk))
            return read_leakage(r.cell, r.corner, r.run_job(spice.Job(f"{r.base}.leakage_op", op, transients=0)))
        return r.reference(arg)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(stage1, first))
    measured = {key: {"rows": {}, "leakage": None} for key in runners}
    for (what, r, arg), found in zip(first, done):
        key = (r.cell.name, r.corner.name)
        if what == "row":
            measured[key]["rows"][arg.out.name, arg.slew_index] = found
        elif what == "leak":
            measured[key]["leakage"] = found
        else:
            r.references[arg] = found
    chains = []
    for key, r in runners.items():
        for kind, edge in CONSTRAINTS:
            chains.append((key, (kind, edge), lambda r=r, kind=kind, edge=edge: r.table(kind, edge)))
        for kind in ("pulse_high", "pulse_low"):
            chains.append((key, kind, lambda r=r, kind=kind: r.pulse(kind)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(key, what, pool.submit(fn)) for key, what, fn in chains]
        for key, what, future in futures:
            measured[key].setdefault("constraints", {})[what] = future.result()
    for key, r in runners.items():
        measured[key]["references"] = r.references
        measured[key]["searches"] = r.searched
        measured[key]["seconds"] = r.seconds
        measured[key]["done"] = r.done
    return measured


def run_and_write(cells, corners, plans: list[FlopPlan], netlists: dict, budget: spice.Budget, landing: int, runs: Path,
                  workers: int | None, out: Path, command: str, date: str) -> dict:
    """Run the flip-flops' plans, print the transients done of those planned and the seconds per
    transient, and write <out>/<corner>/<cell>.json for each."""
    planned = sum(p.transients for p in plans)
    started = time.time()
    measured = run_flops(plans, netlists, runs, budget, workers)
    wall = time.time() - started
    done = sum(m["done"] for m in measured.values())
    seconds = sum(m["seconds"] for m in measured.values())
    per = seconds / done if done else 0.0
    print(f"characterise: flip-flops: {done} of at most {planned} planned transients done "
          f"({sum(len(m['searches']) for m in measured.values())} searches)")
    print(f"characterise: flip-flops: {wall:.1f} s wall, {seconds:.1f} s on one thread, {per:.3f} s of one thread per "
          f"transient (model loading included)")
    written = {}
    for plan in plans:
        c, k = plan.cell, plan.corner
        m = measured[c.name, k.name]
        data = assemble(c, k, volts_of(k, c), m, netlists[c.name])
        per_transient = m["seconds"] / m["done"] if m["done"] else 0.0
        data["run"] = charrecord.run_entry(command, date, m["done"], landing, per_transient, wall, planned=plan.transients)
        written[c.name, k.name] = charrecord.write(data, out)
    return written


# ---------------------------------------------------------------- the characterised data
DEFINITION = (
    "setup: least D-to-CLK offset (50% to 50%, D first) at which the cell captures D with clock-to-output at most "
    f"{PUSHOUT:.0%} over the reference (D settled); hold: least CLK-to-D offset (D moving away from the captured value) "
    "with the same test; pulse widths: least CLK high or low time (50% to 50%) at which both values are captured with "
    f"the same test. Reference and trials at {CONSTRAINT_LOAD * 1e15:g} fF. A search reports the passing end of its final bracket."
)


def assemble(cell, corner, volts: dict, measured: dict, netlist) -> dict:
    """The JSON of one flip-flop at one corner, in the combinational characteriser's form plus `flop`:
    one arc an output. measured["rows"] is keyed by (output, CLK slew index)."""
    flop = cell.flop
    outs = outputs_of(cell)
    rows = measured["rows"]
    n, m = len(SLEWS), len(LOADS)

    def grid(out, kind, edge, supply=None):
        values = []
        for i in range(n):
            line = []
            for j in range(m):
                entry = rows[out.name, i][kind][edge, j]
                line.append(entry[supply] if supply else entry)
            values.append(line)
        return values

    arcs = [{
        "output": out.name, "related": flop.clock, "sense": "non_unate", "timing_type": "rising_edge", "sides": [{}],
        "cell_rise": grid(out, "delay", "rise"), "cell_fall": grid(out, "delay", "fall"),
        "rise_transition": grid(out, "slew", "rise"), "fall_transition": grid(out, "slew", "fall"),
        "rise_energy": {s: grid(out, "energy", "rise", s) for s in cell.supplies},
        "fall_energy": {s: grid(out, "energy", "fall", s) for s in cell.supplies},
    } for out in outs]
    at = min(range(n), key=lambda i: abs(SLEWS[i] - DATA_SLEW))  # the CLK slew nearest D's
    # CLK's and D's charge and energy: from the first output's row, at its lightest load, where every
    # output carries LOADS[0] (every output's row is the same transient there).
    first = rows[outs[0].name, at]
    pin_energy, pins = {}, charrecord.pin_entries(cell)
    for pin, rise_key, fall_key, slew in ((flop.clock, "rise", "fall_d0", SLEWS[at]), (flop.data, "rise", "fall", DATA_SLEW)):
        charge = first["pin_charge"]
        rise, fall = abs(charge[pin, rise_key, 0]), abs(charge[pin, fall_key, 0])
        pins[pin].update({"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2,
                          "capacitance_at": {"slew": slew, "load": LOADS[0]}})
        energy = first["pin_energy"]
        pin_energy[pin] = {s: {"rise": energy[pin, rise_key, 0][s], "fall": energy[pin, fall_key, 0][s]} for s in cell.supplies}
    pins[flop.clock]["clock"] = True
    constraints = measured["constraints"]
    index = [SLEWS[i] for i in CONSTRAINT_SLEW_INDEX]
    return {
        **charrecord.head(cell, netlist, corner, volts),
        "pins": pins,
        "arcs": arcs,
        "leakage": measured["leakage"],
        "flop": {
            "clock": flop.clock, "data": flop.data, "next_state": flop.next_state, "state": list(flop.state),
            "definition": DEFINITION,
            "index_constraint": index,
            "constraint_load": CONSTRAINT_LOAD,
            "setup_rising": {"rise": constraints["setup", "rise"], "fall": constraints["setup", "fall"]},
            "hold_rising": {"rise": constraints["hold", "rise"], "fall": constraints["hold", "fall"]},
            "min_pulse_width": {"high": constraints["pulse_high"], "low": constraints["pulse_low"], "clk_slew": SLEWS[PULSE_SLEW_INDEX]},
            "pin_energy": pin_energy,
            "pin_energy_at": {"clock": f"CLK slew {SLEWS[at] * 1e12:g} ps, D low", "data": f"D slew {DATA_SLEW * 1e12:g} ps, CLK low"},
            "references": {str(SLEWS[i]): {out: {str(v): d for v, d in by_value.items()} for out, by_value in ref.items()}
                           for i, ref in measured["references"].items()},
            "searches": measured["searches"],
        },
    }
