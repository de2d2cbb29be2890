"""The routed block's report (python -m anysupply block-report DIR...): for each folder that the block's flow
wrote, its row order, signal wire length, detailed-routing violations, signal Via1 off the routing grid and the
detailed router's wall time.

Each DIR holds what the generator and block/flow.tcl write:
    placement.json  the row order ("order")
    times.txt       each step's wall time (`step  seconds s`) and the violations (`violations  count`)
    wire.rpt        OpenROAD's report_wire_length -summary -detailed_route: a title line, a header
                    `Layer  Wire length  Percentage`, a rule of dashes, `LAYER  LENGTHum  PERCENT%` for each
                    routing layer, a closing rule
    6_final.def     the routed DEF, whose signal Via1 the via1-grid count reads (anysupply.block.via1grid)

The one limit is the flow's own: zero detailed-routing violations. A folder with one or more fails (exit 1).
The wire length and the off-grid Via1 are measured, not judged. A missing file, a garbled line, a times.txt
without detailed_route or violations, a wire.rpt with no layer or no closing rule: each is an error (exit 2)
naming the file and line.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import via1grid

GENERATOR = "python -m anysupply block-report"
MAX_VIOLATIONS = 0
TIME_RE = re.compile(r"^(\S+)\s+(\d+(?:\.\d+)?)\s+s$")
COUNT_RE = re.compile(r"^violations\s+(\d+)$")
WIRE_TITLE_RE = re.compile(r"^\[INFO GRT-\d+\] Detailed route wire length by layer:$")
WIRE_HEADER = ["Layer", "Wire", "length", "Percentage"]
WIRE_RE = re.compile(r"^(\S+)\s+(\d+(?:\.\d+)?)um\s+(\d+(?:\.\d+)?)%$")
RULE_RE = re.compile(r"^-+$")


class ReportError(RuntimeError):
    """A folder's files cannot be read; the message names the file and line."""


@dataclass
class Report:
    folder: Path
    order: str
    wire_um: float
    layers: dict[str, float]
    violations: int
    via1: int
    via1_off_grid: int
    route_s: float
    times: dict[str, float]

    def passed(self) -> bool:
        return self.violations <= MAX_VIOLATIONS

    def line(self) -> str:
        verdict = "PASS" if self.passed() else f"FAIL, {self.violations} violations over the limit of {MAX_VIOLATIONS}"
        by_layer = ", ".join(f"{layer} {um:.1f}" for layer, um in self.layers.items())
        return (f"block-report: {self.folder}: order {self.order}: signal wire {self.wire_um:.1f} um ({by_layer}), "
                f"{self.violations} detailed-routing violations, {self.via1} signal Via1 of which {self.via1_off_grid} "
                f"off the grid, detailed_route {self.route_s:.2f} s: {verdict}")


def need(path: Path) -> Path:
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    return path


def read_times(path: Path) -> tuple[dict[str, float], int]:
    times: dict[str, float] = {}
    violations = None
    for n, raw in enumerate(need(path).read_text().splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        count = COUNT_RE.match(line)
        step = TIME_RE.match(line)
        if count:
            if violations is not None:
                raise ReportError(f"{path}:{n}: violations stated twice")
            violations = int(count.group(1))
        elif step and step.group(1) != "violations":
            times[step.group(1)] = float(step.group(2))
        else:
            raise ReportError(f"{path}:{n}: cannot read {line!r} (expected `step  seconds s` or `violations  count`)")
    if violations is None:
        raise ReportError(f"{path}: no violations line")
    if "detailed_route" not in times:
        raise ReportError(f"{path}: no detailed_route time")
    return times, violations


def read_wire(path: Path) -> tuple[float, dict[str, float]]:
    """The total and each layer's routed wire, um, from report_wire_length's summary."""
    lines = [(n, l.strip()) for n, l in enumerate(need(path).read_text().splitlines(), 1) if l.strip()]
    if len(lines) < 3 or not WIRE_TITLE_RE.match(lines[0][1]) or lines[1][1].split() != WIRE_HEADER \
            or not RULE_RE.match(lines[2][1]):
        raise ReportError(f"{path}:1: not report_wire_length's summary (title, `{' '.join(WIRE_HEADER)}`, a rule)")
    layers: dict[str, float] = {}
    for n, line in lines[3:]:
        if RULE_RE.match(line):
            if not layers:
                raise ReportError(f"{path}:{n}: no layer")
            if n != lines[-1][0]:
                raise ReportError(f"{path}:{n}: lines after the closing rule")
            return sum(layers.values()), layers
        m = WIRE_RE.match(line)
        if not m:
            raise ReportError(f"{path}:{n}: cannot read {line!r} (expected `LAYER  LENGTHum  PERCENT%`)")
        if m.group(1) in layers:
            raise ReportError(f"{path}:{n}: layer {m.group(1)} stated twice")
        layers[m.group(1)] = float(m.group(2))
    raise ReportError(f"{path}: no closing rule: the summary is cut short")


def read_order(path: Path) -> str:
    try:
        plan = json.loads(need(path).read_text())
    except json.JSONDecodeError as e:
        raise ReportError(f"{path}:{e.lineno}: not JSON: {e.msg}") from None
    order = plan.get("order") if isinstance(plan, dict) else None
    if not isinstance(order, str) or not order:
        raise ReportError(f"{path}: states no \"order\"")
    return order


def read(folder: Path) -> Report:
    folder = Path(folder)
    order = read_order(folder / "placement.json")
    times, violations = read_times(folder / "times.txt")
    wire, layers = read_wire(folder / "wire.rpt")
    try:
        count = via1grid.read(need(folder / "6_final.def"))
    except via1grid.ViaGridError as e:
        raise ReportError(str(e)) from None
    return Report(folder, order, wire, layers, violations, len(count.vias), len(count.off_grid()),
                  times["detailed_route"], times)


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description="print each routed block's wire, violations and off-grid Via1")
    parser.add_argument("folders", type=Path, nargs="+", metavar="DIR", help="a folder the block's flow wrote (build/block)")
    args = parser.parse_args(argv)
    status = 0
    for folder in args.folders:
        try:
            report = read(folder)
        except ReportError as error:
            print(f"block-report: error: {error}", file=sys.stderr)
            status = 2
            continue
        print(report.line())
        if not report.passed() and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
