"""The characteriser on cclc_1, a level shifter: A swings to VDDL, X to VDDH. Its plan, its figures from
both supplies, a swapped related supply that must fail, and one delay and the A capacitance against work
done apart from it (a .meas deck and a hand calculation).

The ngspice cases run on tests/cases/characterise/cclc_1_standin.spice (written apart from the cell's
schematic and layout) and on build/extracted/cclc_1.spice, which `make test` builds first."""
import dataclasses
import json
from pathlib import Path

import pytest

from anysupply import celldesc, cellnetlist, spice, subckt, template
from anysupply import characterise as verb
from anysupply import combinational as ch
from test_characterise import hand_capacitance, kit_model_figures

CASES = Path(__file__).parent / "cases" / "characterise"
STANDIN = CASES / "cclc_1_standin.spice"
EXTRACTED = Path(__file__).parent.parent / "build" / "extracted" / "cclc_1.spice"  # from `signoff extract`; not committed
CCLC = celldesc.describe("cclc_1")


def tt():
    return template.corners()["tt"]


def swapped(cell, **related):
    """The description with some pins' related supplies changed."""
    pins = tuple(dataclasses.replace(p, power=related.get(p.name, p.power)) for p in cell.pins)
    return dataclasses.replace(cell, pins=pins)


def need(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: it is built by `signoff extract` (make extract), which `make test` runs first")
    return path


# ---------------------------------------------------------------- the description and the plan
def test_description_is_a_level_shifter_from_vddl_to_vddh():
    assert CCLC.level_shifter == "LH"
    assert (CCLC.pin("A").power, CCLC.pin("A").tolerates) == ("VDDL", "VDDH")
    assert CCLC.pin("X").power == "VDDH" and CCLC.pin("X").function == "A"
    (arc,) = ch.arcs_of(CCLC)
    assert (arc.related, arc.output, arc.sense, arc.sides) == ("A", "X", "positive_unate", ((),))


def test_plan_of_inv_2_and_cclc_1_is_100_transients_for_tt_and_ss():
    rows = [r for c in (celldesc.describe("inv_2"), CCLC) for k in template.liberty_corners() for r in ch.plan_rows(c, k)]
    assert sum(len(r.loads) for r in rows) == 100


def test_deck_drives_a_to_vddl_and_judges_x_at_vddh():
    row = ch.Row(CCLC, tt(), ch.arcs_of(CCLC)[0], (), 1, loads=(1e-15,))
    deck, _ = ch.row_deck(row, cellnetlist.read_netlist(STANDIN, CCLC))
    v = tt()
    assert f"vvddl n_vddl 0 {v.vddl:.6g}" in deck and f"vvddh n_vddh 0 {v.vddh:.6g}" in deck
    drive = next(line for line in deck.splitlines() if line.startswith("va n_a 0 pwl("))
    assert f" {v.vddl:.6g} " in drive and f" {v.vddh:.6g} " not in drive
    assert f"targ v(n_x) val={0.5 * v.vddh:.6g} rise=1" in deck
    assert f"trig v(n_x) val={0.2 * v.vddh:.6g} rise=1" in deck and f"val={0.8 * v.vddh:.6g} rise=1" in deck
    assert "integ i(vvddh)" in deck and "integ i(vvddl)" in deck


# ---------------------------------------------------------------- a full characterisation of the stand-in
def test_stand_in_gives_tables_energy_and_leakage_from_both_supplies(tmp_path):
    budget = spice.Budget("characterisation", 25)
    written = verb.characterise([CCLC], [tt()], {"cclc_1": cellnetlist.read_netlist(STANDIN, CCLC)}, budget, tmp_path / "runs", out=tmp_path / "char")
    data = json.loads(written["cclc_1", "tt"].read_text())
    assert data["level_shifter"] == "LH"
    assert data["pins"]["A"]["level_shifter_data_pin"] is True and "level_shifter_data_pin" not in data["pins"]["X"]
    assert (data["pins"]["A"]["related_power"], data["pins"]["X"]["related_power"]) == ("VDDL", "VDDH")
    (arc,) = data["arcs"]
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert all(v > 0 for row in arc[kind] for v in row)
        assert all(row[j] < row[j + 1] for row in arc[kind] for j in range(4))
    # VDDH feeds the converter and the output stage; VDDL the input inverter, which switches only as A falls.
    assert arc["fall_energy"]["VDDH"][0][0] > 0 and arc["rise_energy"]["VDDH"][0][0] > 0
    assert arc["fall_energy"]["VDDL"][0][0] > 0
    for state in data["leakage"]:
        assert state["supplies_w"]["VDDH"] > 0 and state["supplies_w"]["VDDL"] > 0
    assert {s["when"]: s["outputs"]["X"] for s in data["leakage"]} == {"!A": 0, "A": 1}


# ---------------------------------------------------------------- a swapped related supply
@pytest.mark.parametrize("related", [{"X": "VDDL"}, {"A": "VDDH", "X": "VDDL"}], ids=["output", "both"])
def test_output_judged_at_the_wrong_supply_fails(tmp_path, related):
    """X reaches VDDH; a description that relates it to VDDL finds it far past 2% of its 'rail'."""
    cell = swapped(CCLC, **related)
    row = ch.Row(cell, tt(), ch.arcs_of(cell)[0], (), 1, loads=(1e-15,))
    with pytest.raises(spice.SpiceError, match=r"X ends window 0 at 1\.\d+ V, not within 2% of 0\.825 V"):
        ch.measure_rows([row], cellnetlist.read_netlist(STANDIN, cell), tmp_path)


def test_leakage_with_x_judged_at_vddl_fails(tmp_path):
    cell = swapped(CCLC, X="VDDL")
    deck = ch.leakage_deck(cell, tt(), cellnetlist.read_netlist(STANDIN, cell))
    result = spice.run(spice.Job("leak", deck, transients=0), tmp_path / "leak")
    with pytest.raises(spice.SpiceError, match=r"in state A, X is 1\.\d+ V, not 0\.825 V"):
        ch.read_leakage(cell, tt(), result)


# ---------------------------------------------------------------- against work done apart
@pytest.mark.parametrize("path", [STANDIN], ids=["standin"])
def test_delay_against_a_separate_meas_deck(tmp_path, path):
    """One entry (slew 200 ps, load 30 fF, tt) of the characteriser against a deck written apart, with a
    pulse source and netlist-level .meas from A at VDDL/2 to X at VDDH/2: within 0.5% or 0.5 ps."""
    path = need(path)
    v = tt()
    deck = (CASES / "cclc_1_delay_meas.sp").read_text().replace("{netlist}", str(path.resolve()))
    marks = {"{vddl}": v.vddl, "{vddh}": v.vddh, "{ramp}": 0.2e-9 / 0.6, "{a50}": 0.5 * v.vddl,
             "{x50}": 0.5 * v.vddh, "{x20}": 0.2 * v.vddh, "{x80}": 0.8 * v.vddh}
    for key, value in marks.items():
        deck = deck.replace(key, f"{value:.6g}")
    result = spice.run(spice.Job("meas", deck), tmp_path / "meas")
    assert isinstance(result, spice.Values)
    row = ch.Row(CCLC, tt(), ch.arcs_of(CCLC)[0], (), 2, loads=(30e-15,))
    (found,) = ch.measure_rows([row], cellnetlist.read_netlist(path, CCLC), tmp_path / "char")
    pairs = [
        ("rise delay", found["delay"]["rise", 0], result["tplh"]),
        ("fall delay", found["delay"]["fall", 0], result["tphl"]),
        ("rise slew", found["slew"]["rise", 0], result["tr"]),
        ("fall slew", found["slew"]["fall", 0], result["tf"]),
    ]
    for name, mine, theirs in pairs:
        assert mine == pytest.approx(theirs, rel=0.005, abs=0.5e-12), f"{name}: characteriser {mine * 1e12:.3f} ps, .meas deck {theirs * 1e12:.3f} ps"


def channel_capacitance(path, gate: str, channel_net: str, cell: str = "cclc_1") -> float:
    """Cox x W x L (hand_capacitance's channel term) of the nMOS whose gate is `gate` and whose channel
    reaches `channel_net`; exactly one such device."""
    eps0 = 8.8541878128e-12
    toxo = kit_model_figures()["nmos"]["toxo"]
    found = [e for e in subckt.read(path, cell).elements
             if e.is_mos and "nmos" in e.model and subckt.fold(e.nodes[1]) == subckt.fold(gate)
             and subckt.fold(channel_net) in {subckt.fold(e.nodes[0]), subckt.fold(e.nodes[2])}]
    assert len(found) == 1, f"{len(found)} nMOS on {gate} reach {channel_net} in {path}"
    params = dict(w.split("=") for w in found[0].params)
    return 3.9 * eps0 / toxo * float(params["w"].rstrip("u")) * 1e-6 * float(params["l"].rstrip("u")) * 1e-6


@pytest.mark.parametrize("path", [STANDIN, EXTRACTED], ids=["standin", "extracted"])
def test_input_capacitance_against_gate_area(tmp_path, path):
    """Charge over the 0 to VDDL swing lies between 0.5 and 1.0 of a hand figure: the gate capacitance of
    A's devices plus the wiring on A (test_characterise.hand_capacitance); a factor of 2 either way falls
    outside. On the stand-in (the cross-coupled circuit) A drives three gates in full inversion: the input
    inverter's pair and the pull-down on the converter's first node. In the drawn cell A drives the input
    inverter's pair and XNU1, the upper nMOS of U's discharge: once X has risen, XN is low, XNU2 is off, U is
    back at VDDH and U1 has followed it up, so that XNU1's channel is nearly off at the end of the window;
    its channel term is left out of the hand figure (its overlap stays in)."""
    path = need(path)
    hand = hand_capacitance(path, "A", "cclc_1")
    if path == STANDIN:
        assert hand == pytest.approx(6.94e-15, rel=0.02)  # 2.34 um of gate width at l = 0.13 um, channel and overlap
    else:
        hand -= channel_capacitance(path, "A", "U1")
    row = ch.Row(CCLC, tt(), ch.arcs_of(CCLC)[0], (), 1, loads=(1e-15,))
    (found,) = ch.measure_rows([row], cellnetlist.read_netlist(path, CCLC), tmp_path)
    for edge in ("rise", "fall"):
        measured = abs(found["charge"][edge, 0])
        assert 0.5 * hand <= measured <= 1.0 * hand, f"{edge}: {measured * 1e15:.3f} fF against a hand figure of {hand * 1e15:.3f} fF"
