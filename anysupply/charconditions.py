"""The characterisation's conditions, shared by the combinational and the flip-flop characterisers.

Table indices: input slew 10, 50, 200, 600 and 1500 ps (20% to 80%); output load 1, 8, 30, 80 and
150 fF. They span the kit's practical range: a fast edge to the kit's own 1.5 ns input limit, and a
lone light gate to about 25 inv_2 inputs. A combinational cell whose tables bend too sharply for this
index between its points states its own ([index] of its description); slews_of and loads_of give a
cell's index. A flip-flop keeps the library's.

Thresholds: 50% of the pin's own swing for delay, 20% to 80% for slews. The driver is a straight
ramp from 0 to the input's related supply, rail to rail in slew / 0.6. Each pin swings between its
ground and its related supply at the corner; each supply stands at the corner's figure that its
description names (vddh or vddl).

The settle window after an input edge is the description's: 1.5 ns plus 40 ps per fF of load unless
the cell states its own.
"""
from __future__ import annotations

from . import template
from .celldesc import CellDescription

SLEWS = (10e-12, 50e-12, 200e-12, 600e-12, 1.5e-9)  # input slew, 20% to 80%, s
LOADS = (1e-15, 8e-15, 30e-15, 80e-15, 150e-15)  # output load, F
DELAY_SHARE = 0.5
SLEW_LOWER, SLEW_UPPER = 0.2, 0.8
RAMP_PER_SLEW = 1 / (SLEW_UPPER - SLEW_LOWER)  # a straight ramp lasts slew / 0.6 rail to rail
LEAD = 0.2e-9  # time before the first input edge
TAIL = 0.05e-9  # time after the last window, so that a measure at its end lies inside the run
GAP = 0.02e-9  # quiet time between a window's end and the next input edge: the standing current is read there
SETTLED_SHARE = 0.02  # an output at the end of a window lies within 2% of its swing of the rail
OPTIONS = ".option method=gear reltol=1e-4 chgtol=1e-16"


def slews_of(cell: CellDescription) -> tuple[float, ...]:
    """The cell's input slew index, s: its description's, else the library's."""
    return cell.index_slews or SLEWS


def loads_of(cell: CellDescription) -> tuple[float, ...]:
    """The cell's output load index, F: its description's, else the library's."""
    return cell.index_loads or LOADS


def ramp_of(slew: float) -> float:
    """A straight ramp's time rail to rail for a 20% to 80% slew."""
    return slew * RAMP_PER_SLEW


def settle(cell: CellDescription, load: float) -> float:
    """The window after an input edge in which the output settles, at a load."""
    return cell.settle_least + cell.settle_per_farad * load


def volts_of(corner: template.Corner, cell: CellDescription) -> dict[str, float]:
    """Each supply's volts at the corner (the corner's figure its description names), each ground's 0."""
    found = {}
    for name in cell.supplies:
        figure = cell.level_of(name)
        if not hasattr(corner, figure):
            raise ValueError(f"{cell.path or cell.name}: supply {name} stands at {figure}, which corner {corner.name} does not give")
        found[name] = getattr(corner, figure)
    found.update({g: 0.0 for g in cell.grounds})
    return found
