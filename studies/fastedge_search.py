"""The sizing search of the converter studies (studies/cclc/fastedge.py, studies/mscc/fastedge.py): a candidate's
schematic from its sizes, its sizes held to the bounds and narrowed for the margin run, and the coordinate search.

A study (`Study`) gives its cell, its topologies (sizes -> devices and bands), its starting and searched sizes,
its named candidates, the devices that its margin run narrows, its notes, and three functions of its figures:
`evaluate` (a batch of points -> one dict of figures a point, in order), `objective` (figures -> ps, less is
better) and `line` (name and figures -> the printed line). `pool_evaluator` gives the studies' `evaluate`:
every point's jobs in one pool of ngspice runs (studies/converter_benches.py, run_plans), a point whose run
fails a miss of the search with its first error line kept.

The search is deterministic (no random draw) and bounded by count: at each relative step of STEPS, at most
MAX_ROUNDS batches after the start's. A batch holds every searched size moved up and down by the step (a move
that the bounds undo is not tried); its best move is kept when its objective is lower than the kept point's
by more than GAIN_PS, and otherwise the step ends.
"""
from __future__ import annotations

import argparse
import json
import math
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import converter_benches as cb  # studies/converter_benches.py, beside this module
import site_estimate  # studies/site_estimate.py
from anysupply import spice  # noqa: E402  (on the path from converter_benches)

LEAST_W, LEAST_L = 0.30, 0.13  # um: the least width with a Cont in the Activ (no dog-bone), Gat.a
MOST_W, MOST_L = 2.36, 2.00  # um: two fingers of the nMOS band; the longest gate tried
STEPS = (0.25, 0.10)  # relative steps of the coordinate search
MAX_ROUNDS = 6  # batches at each step, at most
GAIN_PS = 0.5  # a move is kept when it lowers the objective by more than this
MARGIN = 0.75  # the share of their width at which the margin devices must still convert or capture
MARGIN_SHARES = (1.0, 0.75, 0.6, 0.5)  # the widths of the margin run (`margin`)


def clamp(key: str, value: float) -> float:
    """A size held to its bounds (a key starting with l is a gate length, any other a width), to 0.01 um."""
    low, high = (LEAST_L, MOST_L) if key.startswith("l") else (LEAST_W, MOST_W)
    return round(min(high, max(low, value)), 2)


def first_line(error: Exception) -> str:
    """An error's first line, at most 200 characters: what a miss keeps of a failed run."""
    lines = str(error).splitlines()
    return (lines[0] if lines else type(error).__name__)[:200]


def pool_evaluator(cell: str, plan: Callable, miss: dict, workers: int) -> Callable[[list[tuple]], list[dict]]:
    """A study's `evaluate`: each (name, schematic[, schematic for the cross-corner run]) of a batch as
    plan(*point), all the batch's jobs in one pool of `workers` ngspice runs under build/studies/fastedge/<cell>/
    search. A point whose run fails (a SpiceError) is `miss` with its first error line; any other error stops."""
    def evaluate(batch: list[tuple]) -> list[dict]:
        found = cb.run_plans([plan(*item) for item in batch], cb.RUNS / cell / "search", workers=workers)
        return [dict(miss, error=first_line(f)) if isinstance(f, spice.SpiceError) else f for f in found]
    return evaluate


@dataclass(frozen=True)
class Study:
    cell: str
    ports: str  # the .subckt's port list
    here: Path  # the study's folder: `write_deck` writes there
    topologies: dict[str, Callable]  # name -> sizes -> (devices, bands)
    start: dict[str, dict]  # topology -> its starting sizes
    searched: dict[str, tuple[str, ...]]  # topology -> the sizes the search moves
    candidates: dict[str, tuple[str, dict]]  # name -> (topology, sizes)
    margin_keys: dict[str, tuple[str, ...]]  # topology -> the discharge (or fighting) devices' widths
    notes: Callable[[str, str], list[str]]  # (name, topology) -> the schematic's comment lines
    evaluate: Callable[[list[tuple]], list[dict]]
    objective: Callable[[dict], float]
    line: Callable[[str, dict], str]

    @property
    def scratch(self) -> Path:
        return cb.RUNS / self.cell / "netlists"

    def build(self, topology: str, sz: dict):
        return self.topologies[topology](sz)

    def schematic(self, name: str, topology: str, sz: dict) -> str:
        devs, _ = self.build(topology, sz)
        return cb.subckt(self.cell, self.ports, devs, self.notes(name, topology))

    def netlist(self, name: str, topology: str, sz: dict, folder: Path | None = None) -> Path:
        """The candidate's schematic as <folder>/<name>.spice (default: the study's scratch folder)."""
        return cb.write((folder or self.scratch) / f"{name}.spice", self.schematic(name, topology, sz))

    def write_deck(self, name: str) -> Path:
        """studies/<cell's study>/<cell>_<name>.spice: the candidate as a study deck, for the redraw."""
        topology, sz = self.candidates[name]
        return cb.write(self.here / f"{self.cell}_{name}.spice", self.schematic(name, topology, sz))

    def candidate(self, name: str) -> tuple[Path, int | None]:
        """A named candidate's schematic (in the scratch folder) and its area estimate in sites."""
        topology, sz = self.candidates[name]
        devs, bands = self.build(topology, sz)
        est = site_estimate.sites(bands, site_estimate.from_devices(devs))
        return self.netlist(name, topology, sz), (est[0] if est else None)

    def margined(self, sz: dict, topology: str, share: float = MARGIN) -> dict:
        """The sizes with the topology's margin devices at `share` of their width (held to the bounds)."""
        return dict(sz, **{k: clamp(k, sz[k] * share) for k in self.margin_keys[topology]})

    def point(self, name: str, topology: str, sz: dict) -> tuple[str, Path, Path]:
        """A search point: its schematic, and the same with its margin devices at MARGIN (the cross-corner run)."""
        return (name, self.netlist(name, topology, sz),
                self.netlist(f"{name}_m{int(MARGIN * 100)}", topology, self.margined(sz, topology)))

    def moves(self, topology: str, best: dict, step: float, batch: int) -> list[tuple[str, dict]]:
        """Every searched size of `best` up and down by `step`, each a trial; a move the bounds undo is left out."""
        cands = []
        for key in self.searched[topology]:
            for sign in (1, -1):
                trial = dict(best)
                trial[key] = clamp(key, best[key] * (1 + sign * step))
                if trial[key] != best[key]:
                    cands.append((f"{topology}_b{batch}_{key}{'+' if sign > 0 else '-'}", trial))
        return cands

    def score(self, f: dict) -> float:
        """The objective of a point's figures; not a number fails (it would neither win nor lose a batch)."""
        value = self.objective(f)
        if math.isnan(value):
            raise ValueError(f"objective is not a number for figures {f}")
        return value

    def search(self, topology: str, start: dict | None = None) -> dict:
        """Coordinate search: at each step, every searched size up and down in one batch; the best move is kept;
        a step ends when no move gains GAIN_PS. Deterministic; at most len(STEPS) x MAX_ROUNDS batches after
        the start's."""
        best = dict(start or self.start[topology])
        best_f = self.evaluate([self.point(f"{topology}_s0", topology, best)])[0]
        batch = 1
        print("start", self.line(topology, best_f), flush=True)
        for step in STEPS:
            for rnd in range(MAX_ROUNDS):
                cands = self.moves(topology, best, step, batch)
                if not cands:
                    raise ValueError(f"search {topology}: no size to move at step {step}")
                found = self.evaluate([self.point(n, topology, t) for n, t in cands])
                if len(found) != len(cands):
                    raise ValueError(f"search {topology}: {len(found)} results for {len(cands)} points")
                batch += 1
                k = min(range(len(cands)), key=lambda i: self.score(found[i]))
                print(f"step {step} round {rnd}: best of {len(cands)}: {self.line(cands[k][0], found[k])}", flush=True)
                if self.score(found[k]) < self.score(best_f) - GAIN_PS:
                    best, best_f = cands[k][1], found[k]
                else:
                    break
        print("chosen", self.line(topology, best_f))
        print(json.dumps({k: best[k] for k in sorted(best)}))
        return best

    def margin(self, name: str) -> None:
        """The candidate with its margin devices at 100%, 75%, 60% and 50% of their width: where the
        cross-corner run (-40 C, fast edge) loses."""
        topology, sz = self.candidates[name]
        trials = [(f"{name}_x{int(x * 100)}", self.margined(sz, topology, x)) for x in MARGIN_SHARES]
        found = self.evaluate([(n, self.netlist(n, topology, t)) for n, t in trials])
        for (n, _), f in zip(trials, found):
            print(self.line(n, f))


def committed_sites(path: Path, cell: str, bands: dict[str, str]) -> int | None:
    """The committed schematic's area estimate in sites, on the bands given."""
    est = site_estimate.sites(bands, site_estimate.from_schematic(path, cell))
    return est[0] if est else None


def parser(doc: str, study: Study) -> argparse.ArgumentParser:
    """The command line that the studies share: --search, --start, --table, --write, --margin."""
    out = argparse.ArgumentParser(description=doc.splitlines()[0])
    out.add_argument("--search", choices=sorted(study.topologies))
    out.add_argument("--start", help="with --search: start from this candidate's sizes, not START")
    out.add_argument("--table", nargs="*")
    out.add_argument("--write")
    out.add_argument("--margin")
    return out


def run(args: argparse.Namespace, study: Study, table: Callable[[list[str]], list[dict]], baseline: str) -> bool:
    """Do what the shared options ask (a bare --table: the committed cell, `baseline`, and every candidate);
    False where none of them was given."""
    if args.search:
        study.search(args.search, study.candidates[args.start][1] if args.start else None)
    elif args.table is not None:
        table(args.table or [baseline, *study.candidates])
    elif args.write:
        print(study.write_deck(args.write))
    elif args.margin:
        study.margin(args.margin)
    else:
        return False
    return True
