"""Input capacitance of a cell's pins, from the log of its cin_<cell> deck (the flip-flops' D and CLK, cclc_1's A).

The deck prints, for each edge E of a pin P (a rise or a fall, in one state of the cell):
    cP_E_ff = <fF>   the charge into P over that edge divided by VDDL, in fF
    held_E = 1       the cell's output showed its expected level just before the edge (0: it did not):
                     a flip-flop's stored value, cclc_1's A
Each edge's name E belongs to one pin (D's are q<stored>_clk<CLK>_<rise|fall>, CLK's q<stored>_d<D>_<rise|fall>,
A's rise and fall). For each pin P that the bench measures, this script prints P_ff, the greatest cP_E_ff, in
fF, and P_edge_<E> = 1 naming the edge that gave it: d_ff (rows cin_<cell>), clk_ff (rows cin_clk_<cell>), a_ff
(row cin_cclc_1), each at most 3 fF.

Run by signoff after each run of the deck (post = "python3 benches/cin_charge.py --pins d,clk"): it reads
run.log in $SIGNOFF_DIR. A log path given after the pins is read instead.

Any doubt is an error (exit 1, nothing printed on stdout), naming the log and, where there is one, its
line: a line that does not parse, a value that is not finite, a capacitance that is zero or negative, a line
of a pin the bench does not measure, an edge named for two pins, an edge with only one of its two lines, a
line printed twice, an edge whose state was not held, or a measured pin with no edge at all. Standard
library only.
"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import post_log  # noqa: E402  (benches/post_log.py, beside this script)

PINS = ("d", "clk", "a")  # the pins whose lines the reader knows
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CAP_LINE = re.compile(rf"^\s*c({'|'.join(PINS)})_(\w+)_ff\s*=\s*({NUMBER})\s*$")
HELD_LINE = re.compile(rf"^\s*held_(\w+)\s*=\s*({NUMBER})\s*$")
# Any line that names one of the two, parsed or not.
LIKE = re.compile(rf"^\s*(?:c(?:{'|'.join(PINS)})|held)_\w*\s*=")
USAGE = "usage: cin_charge.py --pins P[,P...] [LOG]   (P of " + ", ".join(PINS) + ")"


class CinError(ValueError):
    """The log does not give the pins' capacitance."""


def read_edges(text: str, pins: tuple[str, ...]) -> dict[str, dict[str, dict[str, float]]]:
    """{pin: {edge: {"cap": fF, "held": 0 or 1}}} for each of `pins`, from a deck's log."""
    caps: dict[str, tuple[str, float]] = {}  # edge -> (pin, fF)
    held: dict[str, float] = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not LIKE.match(line):
            continue
        m = CAP_LINE.match(line)
        if m:
            pin, edge, value = m.group(1), m.group(2), float(m.group(3))
        else:
            m = HELD_LINE.match(line)
            if not m:
                raise CinError(f"line {number}: unparsed line: {line.strip()}")
            pin, edge, value = None, m.group(1), float(m.group(2))
        if not math.isfinite(value):
            raise CinError(f"line {number}: {line.strip()} is not finite")
        name = line.split("=")[0].strip()
        if pin is None:
            if edge in held:
                raise CinError(f"line {number}: {name} printed twice")
            held[edge] = value
            continue
        if pin not in pins:
            raise CinError(f"line {number}: {name}: pin {pin} is not one this bench measures ({', '.join(pins)})")
        if value <= 0:
            raise CinError(f"line {number}: {name} = {value:g} fF; a capacitance must be positive")
        if edge in caps:
            other = caps[edge][0]
            if other != pin:
                raise CinError(f"line {number}: edge {edge} is named for two pins, {other} and {pin}")
            raise CinError(f"line {number}: {name} printed twice")
        caps[edge] = (pin, value)
    edges: dict[str, dict[str, dict[str, float]]] = {pin: {} for pin in pins}
    for edge, (pin, value) in caps.items():
        edges[pin][edge] = {"cap": value}
    for pin in pins:
        if not edges[pin]:
            raise CinError(f"no line 'c{pin}_<edge>_ff = number' in the log")
    for edge in held:
        if edge not in caps:
            raise CinError(f"edge {edge}: held_{edge} has no capacitance line c<pin>_{edge}_ff")
    for pin in pins:
        for edge, entry in edges[pin].items():
            if edge not in held:
                raise CinError(f"edge {edge}: held_{edge} is missing")
            entry["held"] = held[edge]
            if entry["held"] != 1:
                raise CinError(f"edge {edge}: held = {entry['held']:g}; the cell's output was not at its expected level")
    return edges


def greatest(edges: dict[str, dict[str, float]]) -> tuple[str, float]:
    """The edge with the greatest capacitance, and that capacitance in fF (one pin's edges)."""
    if not edges:
        raise CinError("no edge")
    edge = max(edges, key=lambda e: edges[e]["cap"])
    return edge, edges[edge]["cap"]


def report(text: str, pins: tuple[str, ...]) -> str:
    out = []
    for pin, edges in read_edges(text, pins).items():
        edge, value = greatest(edges)
        out += [f"{pin}_ff = {value:.6g}", f"{pin}_edge_{edge} = 1"]
    return "\n".join(out) + "\n"


def parse_pins(argv: list[str]) -> tuple[tuple[str, ...], list[str]]:
    """The pins after --pins, and what follows them (at most the log's path)."""
    if len(argv) < 3 or argv[1] != "--pins" or len(argv) > 4:
        raise CinError(USAGE)
    pins = tuple(argv[2].split(","))
    if not pins or any(p not in PINS for p in pins) or len(set(pins)) != len(pins):
        raise CinError(f"--pins {argv[2]}: {USAGE}")
    return pins, argv[3:]


def main(argv: list[str]) -> int:
    try:
        pins, rest = parse_pins(argv)
    except CinError as err:
        print(f"cin_charge: {err}", file=sys.stderr)
        return 1
    return post_log.main([argv[0], *rest], "cin_charge", lambda text: report(text, pins), CinError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
