"""The characteriser's settled reference clock-to-output against a transient written apart in which D moves
7 ns after each clock edge, far past the cell's hold and a pulsed latch's pulse.

The reference (anysupply/flipflop.py, Runner.reference) is what every setup, hold and pulse-width search judges
against (10% over it). The second transient is tests/cases/sequential/reference_late_d.sp: a pulse clock, PWL
data, the output's crossings found here by linear interpolation (its last crossing of half its swing towards the
captured level before D moves again). At the ss corner a pulsed latch's pulse outlasts an event spacing built
from the ramps alone, so its output follows D before the measured edge. Both must agree within 1% or 2 ps, for
each captured value; the two values' delays differ by far more on dfflc_phl_1, so a swapped edge fails.

Runs on the extracted cells (build/extracted, which `make test` builds first) at ss, CLK slew 10 ps. Then, on
results written here, the refusal of a reference whose output is not at its other level just before a measured
edge (a case just past each edge, and a missing level), and the reference's spacing by the cell's settling window."""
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


@pytest.mark.parametrize("name", ["dfflc_phl_1", "dfflc_mscc_1"])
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


# ---------------------------------------------------------------- the refusal, on written results
def reference_with(tmp_path, monkeypatch, values: dict):
    cell = celldesc.describe("dfflc_phl_1")
    ss = template.corners()["ss"]
    netlist = cellnetlist.read_netlist(need(ROOT / "build" / "extracted" / "dfflc_phl_1.spice"), cell)
    runner = sq.Runner(sq.plan_flop(cell, ss), netlist, tmp_path / "runs", None)
    monkeypatch.setattr(runner, "run_job", lambda job: spice.Values(dict(values), tmp_path / "written.log"))
    return runner.reference(SLEW_INDEX)


def written(p0, p1):
    """QN's levels just before edge 0 (captures 1: QN must be high before it) and edge 1 (captures 0: low)."""
    return {"p0": p0, "p1": p1, "d0": 1.2e-9, "d1": 0.56e-9, "captured": 1}


HIGH = template.corners()["ss"].vddh


@pytest.mark.parametrize("p0, p1, ok", [
    (0.9 * HIGH + 1e-4, 0.1 * HIGH - 1e-4, True),
    (0.9 * HIGH - 1e-4, 0.0, False),  # QN had already fallen part of the way before the edge that captures 1
    (HIGH, 0.1 * HIGH + 1e-4, False),  # QN had already risen part of the way before the edge that captures 0
], ids=["just_inside", "moved_before_edge_0", "moved_before_edge_1"])
def test_a_reference_whose_output_moved_before_a_measured_edge_is_refused(tmp_path, monkeypatch, p0, p1, ok):
    values = written(p0, p1)
    if ok:
        assert reference_with(tmp_path, monkeypatch, values)["QN"] == {1: 1.2e-9, 0: 0.56e-9}
    else:
        with pytest.raises(spice.SpiceError, match="moved before the measured edge"):
            reference_with(tmp_path, monkeypatch, values)


def test_a_reference_with_no_level_before_an_edge_is_refused(tmp_path, monkeypatch):
    values = written(HIGH, 0.0)
    del values["p1"]
    with pytest.raises(spice.SpiceError, match="was None V just before edge 1"):
        reference_with(tmp_path, monkeypatch, values)


def test_the_reference_spaces_its_events_by_the_cells_settling_window():
    """D moves two quiet times after the edge that stored the other value; the quiet time is the cell's settling
    window at the constraint load (2.68 ns for dfflc_phl_1), not the 1 ns of the searches."""
    cell = celldesc.describe("dfflc_phl_1")
    ss = template.corners()["ss"]
    slew = charconditions.SLEWS[SLEW_INDEX]
    netlist = cellnetlist.read_netlist(need(ROOT / "build" / "extracted" / "dfflc_phl_1.spice"), cell)
    trial = sq.trial_deck(cell, ss, netlist, "settled", None, 0.0, sq.DATA_SLEW, slew, sq.CONSTRAINT_LOAD, 0.0)
    (t2, _), (t3, _) = trial.edges
    quiet = charconditions.ramp_of(slew) + charconditions.ramp_of(sq.DATA_SLEW) + charconditions.settle(cell, sq.CONSTRAINT_LOAD)
    assert charconditions.settle(cell, sq.CONSTRAINT_LOAD) == pytest.approx(2.68e-9)
    assert t3 - t2 == pytest.approx(3 * quiet)
