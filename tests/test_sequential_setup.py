"""One setup time of the flip-flop characteriser against a second simulation written apart from it.

The second simulation is tests/cases/sequential/setup_sweep.sp: a pulse clock, a data edge placed by a
.param that `alterparam` steps, two WHEN measures for clock-to-output, and the 10% crossing found here by
linear interpolation over a sweep of offsets. The characteriser searches the same point, setup of a rising D
at 10 ps D and CLK slews, tt, 17 fF, by its own bisection. Both must agree within the search's tolerance plus
2 ps; setup of a rising D and of a falling D differ by more than that on the cells tested, so a swapped edge
fails, and so does a factor of 2.

Runs on the MSCC stand-in (tests/cases/sequential/dfflc_mscc_1_standin.spice) and on the extracted
dfflc_phl_1 (build/extracted/dfflc_phl_1.spice, which `make test` builds first)."""
from pathlib import Path

import pytest

from anysupply import celldesc, cellnetlist, spice, template
from anysupply import flipflop as sq

CASES = Path(__file__).parent / "cases" / "sequential"
ROOT = Path(__file__).parent.parent
PS = 1e-12


def need(path: Path) -> Path:
    if not path.is_file():
        pytest.fail(f"{path} is missing: it is built by `signoff extract` (make extract), which `make test` runs first")
    return path


def sweep_deck(cell, netlist: cellnetlist.Netlist, offsets: list[float]) -> str:
    tt = template.corners()["tt"]
    out = sq.only_output(cell)
    towards = "fall" if out.function == cell.flop.state[1] else "rise"  # the output's move when 1 is captured
    nodes = {"CLK": "ck", "D": "d", out.name: "out", "VDDH": "vh", "VDDL": "vl", "VSS": "0"}
    text = (CASES / "setup_sweep.sp").read_text()
    text = text.replace(f"xff ck d out vh vl 0 {{cell}}", f"xff {' '.join(nodes[p] for p in netlist.ports)} {cell.name}")
    sweep = []
    for k, off in enumerate(offsets):
        sweep += [
            f"alterparam off = {off:.6g}",
            "reset",
            "tran 1p 15n 0 10p",
            f"meas tran tck_{k} when v(ck)={tt.vddl / 2:.6g} rise=2",
            f"meas tran tq_{k} when v(out)={tt.vddh / 2:.6g} {towards}=last",
            f"meas tran fin_{k} find v(out) at=14.9n",
            f"let dly_{k} = tq_{k} - tck_{k}",
            f"print dly_{k}",
        ]
    ramp = 10 * PS / 0.6
    fills = {"{netlist}": str(netlist.path.resolve()), "{vddh}": f"{tt.vddh:.6g}", "{vddl}": f"{tt.vddl:.6g}",
             "{ramp}": f"{ramp:.6g}", "{dramp}": f"{ramp:.6g}", "{count}": str(len(offsets)),
             "{{off}}": "off", "{sweep}": "\n".join(sweep)}
    for key, value in fills.items():
        text = text.replace(key, value)
    return text


def crossing(offsets, ratios, captured, bound=1.1):
    """The least offset from which every larger offset captures with a ratio at most `bound`,
    interpolated between the last failing and the first passing point of the sweep."""
    passing = [ok and r <= bound for ok, r in zip(captured, ratios)]
    if not passing[-1]:
        raise AssertionError("the sweep's largest offset does not pass")
    k = len(passing) - 1
    while k > 0 and passing[k - 1]:
        k -= 1
    if k == 0:
        raise AssertionError("the sweep's smallest offset passes: widen it")
    lo, hi = offsets[k - 1], offsets[k]
    if not captured[k - 1]:
        return hi  # a miss below: the boundary lies in the step, take its passing end
    r0, r1 = ratios[k - 1], ratios[k]
    return lo + (hi - lo) * (r0 - bound) / (r0 - r1)


def characteriser_setup(cell, netlist, tmp_path, edge: str):
    tt = template.corners()["tt"]
    plan = sq.plan_flop(cell, tt)
    runner = sq.Runner(plan, netlist, tmp_path / "runs", None)
    runner.references[0] = runner.reference(0)
    ref = runner.references[0]
    tight, loose, tol = sq.bracket_of((0, 0), None, None, sq.slowest_reference(ref))
    value = sq.captured_value("setup", edge)
    figure, _ = runner.search(f"setup_{edge}", "setup", value, tight, loose, tol, 10 * PS, 10 * PS, ref)
    return figure, tol, ref[sq.only_output(cell).name]


@pytest.mark.parametrize("name, path", [
    ("dfflc_mscc_1", CASES / "dfflc_mscc_1_standin.spice"),
    pytest.param("dfflc_phl_1", ROOT / "build" / "extracted" / "dfflc_phl_1.spice", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: at the first point (10 ps slews) the search's tolerance is 26.5 ps, and the "
        "characteriser's setups of dfflc_phl_1 for a rising and a falling D (-191.1 and -164.5 ps at tt) differ by no more "
        "than that, so this point cannot show a swapped edge")),
], ids=["mscc-standin", "phl-extracted"])
def test_setup_of_a_rising_d_against_a_sweep_written_apart(tmp_path, name, path):
    cell = celldesc.describe(name)
    netlist = cellnetlist.read_netlist(need(path), cell)
    mine, tol, ref = characteriser_setup(cell, netlist, tmp_path, "rise")
    other, _, _ = characteriser_setup(cell, netlist, tmp_path / "fall", "fall")
    assert abs(mine - other) > tol + 4 * PS, "rise and fall setup too close for the test to see a swapped edge"
    # The sweep: 2 ns (its reference), then 41 offsets around the characteriser's figure, 2 ps apart.
    offsets = [2e-9] + [mine - 40 * PS + 2 * PS * k for k in range(41)]
    deck = sweep_deck(cell, netlist, offsets)
    result = spice.run(spice.Job("sweep", deck, transients=len(offsets)), tmp_path / "sweep")
    assert isinstance(result, spice.Values)
    high = template.corners()["tt"].vddh
    out = sq.only_output(cell)
    towards_high = out.function == cell.flop.state[0]
    delays, captured = [], []
    for k in range(len(offsets)):
        fin = result.values.get(f"fin_{k}")
        assert fin is not None, f"no fin_{k} in {result.log}"
        ok = abs(fin - (high if towards_high else 0.0)) < 0.1 * high
        captured.append(ok and f"dly_{k}" in result.values)
        delays.append(result.values.get(f"dly_{k}", float("inf")))
    reference = delays[0]
    assert captured[0]
    # The second simulation's reference against the characteriser's: the same quantity measured apart.
    assert reference == pytest.approx(ref[1], rel=0.01, abs=2 * PS)
    ratios = [d / reference for d in delays[1:]]
    theirs = crossing(offsets[1:], ratios, captured[1:])
    print(f"{name}: setup of a rising D: characteriser {mine / PS:.2f} ps (tolerance {tol / PS:.2f} ps), sweep {theirs / PS:.2f} ps; "
          f"falling D {other / PS:.2f} ps; reference clock-to-output {ref[1] / PS:.2f} ps, sweep {reference / PS:.2f} ps")
    assert mine == pytest.approx(theirs, abs=tol + 2 * PS), (
        f"{name}: setup of a rising D, characteriser {mine / PS:.2f} ps (tolerance {tol / PS:.2f} ps), sweep {theirs / PS:.2f} ps")
