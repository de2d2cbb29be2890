"""The characteriser's settled reference clock-to-output against a transient written apart in which D moves
7 ns after each clock edge, far past the cell's hold and a pulsed latch's pulse.

The reference (anysupply/flipflop.py, Runner.reference) is what every setup, hold and pulse-width search judges
against (10% over it). The second transient is tests/cases/sequential/reference_late_d.sp: a pulse clock, PWL
data, the output's crossings found here by linear interpolation (its last crossing of half its swing towards the
captured level before D moves again). At the ss corner a pulsed latch's pulse outlasts an event spacing built
from the ramps alone, so its output follows D before the measured edge. Both must agree within 1% or 2 ps, for
each captured value; the two values' delays differ by far more on dfflc_phl_1, so a swapped edge fails.

Runs on the extracted cells (build/extracted, which `make test` builds first) at ss, CLK slew 10 ps."""
from pathlib import Path

import pytest

from anysupply import celldesc, cellnetlist, charconditions, spice, template
from anysupply import flipflop as sq

CASES = Path(__file__).parent / "cases" / "sequential"
ROOT = Path(__file__).parent.parent
PS, NS = 1e-12, 1e-9
LATE, LEAD = 7 * NS, 3 * NS  # D moves this long after an edge and this long before the next one
SLEW_INDEX = 0  # 10 ps


def need(path: Path) -> Path:
    if not path.is_file():
        pytest.fail(f"{path} is missing: it is built by `signoff extract` (make extract), which `make test` runs first")
    return path


def last_crossing(t, v, level, rising, start, stop):
    """The last time in (start, stop) at which v crosses level in the given direction (linear interpolation)."""
    found = None
    for i in range(1, len(t)):
        if t[i] <= start or t[i - 1] >= stop:
            continue
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            found = t[i - 1] + (t[i] - t[i - 1]) * a / (a - b)
    if found is None:
        raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} V between {start} and {stop} s")
    return found


def apart(cell, netlist: cellnetlist.Netlist, corner, folder: Path) -> dict[int, float]:
    """Clock-to-output of capturing 1 (second edge) and 0 (third edge) in the deck written apart."""
    out = sq.only_output(cell)
    ramp, dramp = charconditions.ramp_of(charconditions.SLEWS[SLEW_INDEX]), charconditions.ramp_of(sq.DATA_SLEW)
    first, period = 1 * NS, LATE + LEAD
    edge50 = [first + k * period + ramp / 2 for k in range(3)]
    nodes = {cell.flop.clock: "ck", cell.flop.data: "d", out.name: "out", "VDDH": "vh", "VDDL": "vl", "VSS": "0"}
    fills = {
        "{process}": corner.process, "{temp}": f"{corner.temp:g}", "{netlist}": str(netlist.path.resolve()),
        "{vddh}": f"{corner.vddh:.6g}", "{vddl}": f"{corner.vddl:.6g}", "{first}": f"{first:.6g}",
        "{ramp}": f"{ramp:.6g}", "{dramp}": f"{dramp:.6g}", "{high}": f"{period / 2 - ramp:.6g}", "{period}": f"{period:.6g}",
        "{d_up}": f"{edge50[0] + LATE - dramp / 2:.6g}", "{d_down}": f"{edge50[1] + LATE - dramp / 2:.6g}",
        "{ports}": " ".join(nodes[p] for p in netlist.ports), "{cell}": cell.name, "{load}": f"{sq.CONSTRAINT_LOAD:.6g}",
        "{stop}": f"{edge50[2] + LATE:.6g}", "{tmax}": f"{sq.TMAX:.6g}", "{waves}": "waves.txt",
    }
    text = (CASES / "reference_late_d.sp").read_text()
    for key, value in fills.items():
        text = text.replace(key, value)
    result = spice.run(spice.Job("apart", text), folder)
    assert isinstance(result, spice.Values)
    rows = [[float(c) for c in line.split()] for line in (folder / "waves.txt").read_text().splitlines()]
    t, vc, vo = ([row[k] for row in rows] for k in (0, 1, 3))
    delays = {}
    for k, value in ((1, 1), (2, 0)):
        rising = sq.out_level(cell, out, value) == 1
        t_clk = last_crossing(t, vc, corner.vddl / 2, True, edge50[k] - ramp, edge50[k] + ramp)
        t_out = last_crossing(t, vo, corner.vddh / 2, rising, edge50[k] - ramp, edge50[k] + LATE)
        delays[value] = t_out - t_clk
    return delays


@pytest.mark.parametrize("name", [
    pytest.param("dfflc_phl_1", marks=pytest.mark.xfail(strict=True, reason="listed miss: the characteriser's settled "
                 "reference moves D 2.2 ns after the edge before, inside dfflc_phl_1's pulse at ss")),
    "dfflc_mscc_1"])
def test_settled_reference_at_ss_against_d_moved_far_after_each_edge(tmp_path, name):
    cell = celldesc.describe(name)
    ss = template.corners()["ss"]
    netlist = cellnetlist.read_netlist(need(ROOT / "build" / "extracted" / f"{name}.spice"), cell)
    runner = sq.Runner(sq.plan_flop(cell, ss), netlist, tmp_path / "runs", None)
    mine = runner.reference(SLEW_INDEX)[sq.only_output(cell).name]
    theirs = apart(cell, netlist, ss, tmp_path / "apart")
    print(f"{name} at ss: reference clock-to-output, capturing 1 / 0: characteriser {mine[1] / PS:.1f} / {mine[0] / PS:.1f} ps, "
          f"D moved {LATE / NS:g} ns after each edge {theirs[1] / PS:.1f} / {theirs[0] / PS:.1f} ps")
    for value in (1, 0):
        assert mine[value] == pytest.approx(theirs[value], rel=0.01, abs=2 * PS), f"capturing {value}"
