"""The characterisers on cells of the kit's shapes: descriptions from another folder (tests/cases/kitcells),
one supply VDD by its own name, a flip-flop with two outputs (Q and Q_N) and a reset tied inactive.

The decks are read as text; the ngspice cases run on the kit's own schematic netlist of each cell (the
kit's stdcell SPICE file, read where the kit keeps it), a few transients each."""
import os
import re
from pathlib import Path

import pytest

from anysupply import cellnetlist, celldesc, spice, template
from anysupply import combinational as ch
from anysupply import flipflop as sq
from anysupply.charconditions import SLEWS, volts_of

KIT_CASES = Path(__file__).parent / "cases" / "kitcells"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / template.KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
PS = 1e-12
CHARACTERISERS = [Path(__file__).parent.parent / "anysupply" / f"{m}.py"
                  for m in ("combinational", "flipflop", "charconditions", "chardeck", "charrecord", "cellnetlist", "characterise")]


def kit_cell(name):
    return celldesc.describe(name, KIT_CASES)


def kit_netlist(cell):
    if not KIT_SPICE.is_file():
        pytest.fail(f"{KIT_SPICE} is missing: the kit's stdcell SPICE file")
    return cellnetlist.read_netlist(KIT_SPICE, cell)


def tt():
    return template.corners()["tt"]


DFF = kit_cell("sg13g2_dfrbp_1")
MUX = kit_cell("sg13g2_mux2_1")


# ---------------------------------------------------------------- supplies by the cell's own names
def test_no_supply_name_is_written_into_the_characterisers():
    for path in CHARACTERISERS:
        assert not re.search(r"VDD[HL]", path.read_text()), f"{path} names a supply of the library's own cells"


def test_volts_come_from_the_description_levels():
    assert volts_of(tt(), DFF) == {"VDD": tt().vddh, "VSS": 0.0}
    assert volts_of(template.corners()["ss"], MUX)["VDD"] == template.corners()["ss"].vddh


# ---------------------------------------------------------------- the tied pin in every deck
def sources_of(deck, pin):
    return [line for line in deck.splitlines() if line.split()[:2] == [f"v{pin.lower()}", f"n_{pin.lower()}"]]


def test_every_flip_flop_deck_holds_the_reset_at_vdd():
    net = kit_netlist(DFF)
    high = f"{tt().vddh:.6g}"
    plan = sq.plan_flop(DFF, tt())
    trial = sq.trial_deck(DFF, tt(), net, "setup", 1, 100 * PS, SLEWS[0], SLEWS[0], sq.CONSTRAINT_LOAD, 500 * PS)
    nets = cellnetlist.read_subckt(net.path, DFF.name).internal_nets()
    op = sq.leakage_op_deck(DFF, tt(), net, sq.leak_states(DFF), [{n: 0.0 for n in nets}] * 8)
    decks = [sq.table_deck(plan.rows[0], net), trial.deck, sq.leakage_deck(DFF, tt(), net)[0]]
    for deck in decks:
        assert sources_of(deck, "RESET_B") == [f"vreset_b n_reset_b 0 {high}"]
        assert "xdut n_q n_q_n n_clk n_d n_reset_b n_vdd n_vss sg13g2_dfrbp_1" in deck
    assert sources_of(op, "RESET_B") == [f"vreset_b n_reset_b 0 {high}"] * 8


def test_a_pin_tied_to_ground_is_held_at_zero():
    cell = celldesc.parse((KIT_CASES / "sg13g2_dfrbp_1" / "sg13g2_dfrbp_1.toml").read_text().replace('tied = "VDD"', 'tied = "VSS"'), "x.toml")
    deck = sq.leakage_deck(cell, tt(), kit_netlist(cell))[0]
    assert sources_of(deck, "RESET_B") == ["vreset_b n_reset_b 0 0"]


def test_a_tied_pin_has_no_arc_side_state_or_leakage_state():
    assert [p.name for p in DFF.inputs] == ["CLK", "D"]
    assert all(set(s["state"]) == {"CLK", "D", "IQ"} for s in sq.leak_states(DFF))
    assert sq.when_of_state(DFF, {"CLK": 1, "D": 0, "IQ": 1}) == "CLK & !D & Q & !Q_N"
    held = celldesc.parse((KIT_CASES / "sg13g2_mux2_1" / "sg13g2_mux2_1.toml").read_text().replace(
        'name = "A1"\ndirection = "input"\npower = "VDD"\nground = "VSS"\ntolerates = "VDD"',
        'name = "A1"\ndirection = "input"\npower = "VDD"\nground = "VSS"\ntied = "VSS"').replace(
        'function = "(A0 & !S) | (A1 & S)"', 'function = "A0 & !S"'), "mux_a1_low.toml")
    assert ch.states_of(held) == [{"A0": a, "S": s} for a in (0, 1) for s in (0, 1)]
    assert [(a.related, a.sides) for a in ch.arcs_of(held)] == [("A0", ((("S", 0),),)), ("S", ((("A0", 1),),))]
    net = kit_netlist(held)
    for arc in ch.arcs_of(held):
        deck, _ = ch.row_deck(ch.Row(held, tt(), arc, arc.sides[0], 1), net)
        assert sources_of(deck, "A1") == ["va1 n_a1 0 0"]
    leakage = ch.leakage_deck(held, tt(), net)
    assert sources_of(leakage, "A1") == ["va1 n_a1 0 0"] and "alter va1" not in leakage


def test_a_tied_pin_missing_from_the_netlist_fails_naming_the_netlist():
    with pytest.raises(spice.SpiceError, match=r"dfrbp_no_reset.spice:2: .subckt sg13g2_dfrbp_1 has ports Q Q_N CLK D VDD VSS; "
                                               r"the description \(.*sg13g2_dfrbp_1.toml\) wants .*\(not in the netlist: RESET_B\)"):
        cellnetlist.read_netlist(KIT_CASES / "dfrbp_no_reset.spice", DFF)


# ---------------------------------------------------------------- two outputs: the plan
def test_each_output_has_its_own_table_rows():
    plan = sq.plan_flop(DFF, tt())
    assert [(r.out.name, r.slew_index) for r in plan.rows] == [(o, i) for o in ("Q", "Q_N") for i in range(5)]
    assert len({r.name for r in plan.rows}) == 10
    # 50 table transients, 1 leakage walk, 4 references, 8 steps for each of 38 searches
    assert plan.transients == 50 + 1 + 4 + 8 * 38


def test_only_output_of_a_two_output_flip_flop_fails():
    with pytest.raises(ValueError, match="has outputs Q, Q_N: name the one meant"):
        sq.only_output(DFF)


def test_table_deck_sweeps_one_output_and_holds_the_other_at_the_lightest_load():
    plan = sq.plan_flop(DFF, tt())
    deck = sq.table_deck(next(r for r in plan.rows if r.out.name == "Q_N"), kit_netlist(DFF))
    assert "cn_q n_q 0 1e-15" in deck and "cn_q_n n_q_n 0 1e-15" in deck
    assert "alter cn_q_n = 1.5e-13" in deck and "alter cn_q =" not in deck
    assert re.search(r"meas tran d3_0 trig at=\S+ targ v\(n_q_n\) val=\S+ fall=1", deck)  # Q_N falls when 1 is captured
    assert "meas tran y3_0_q find v(n_q)" in deck and "meas tran y3_0_q_n find v(n_q_n)" in deck


# ---------------------------------------------------------------- two outputs: a trial is judged on both
def trial_values(q_delay, qn_delay, qn_end=0.0):
    high = tt().vddh
    return spice.Values({"p0_q": 0.0, "e0_q": high, "d0_q": q_delay, "p0_q_n": high, "e0_q_n": qn_end, "d0_q_n": qn_delay},
                        Path("trial.log"))


REFERENCE = {"Q": {1: 100 * PS, 0: 100 * PS}, "Q_N": {1: 200 * PS, 0: 200 * PS}}


@pytest.mark.parametrize("q, qn, passes", [
    (110 * PS, 200 * PS, True),  # Q at its bound, Q_N at its reference
    (111 * PS, 200 * PS, False),  # Q just past its bound
    (100 * PS, 221 * PS, False),  # Q_N just past its own bound (and below Q's bound in ps)
    (100 * PS, 220 * PS, True),
], ids=["q-at-bound", "q-past", "qn-past", "qn-at-bound"])
def test_a_trial_passes_only_when_every_output_is_within_its_own_reference(q, qn, passes):
    trial = sq.Trial("", [(1e-9, 1)], 2e-9, ("d0_q", "d0_q_n"))
    outcome = sq.read_trial(DFF, tt(), trial, trial_values(q, qn), REFERENCE, "probe")
    assert outcome.passed is passes


def test_a_trial_whose_second_output_did_not_start_from_its_other_level_fails():
    trial = sq.Trial("", [(1e-9, 1)], 2e-9, ("d0_q", "d0_q_n"))
    values = trial_values(100 * PS, 200 * PS)
    values.values["p0_q_n"] = 0.0
    with pytest.raises(spice.SpiceError, match="Q_N was 0.0 V before edge 0"):
        sq.read_trial(DFF, tt(), trial, values, REFERENCE, "probe")


def test_capture_is_declared_on_every_output():
    trial = sq.trial_deck(DFF, tt(), kit_netlist(DFF), "setup", 1, 100 * PS, SLEWS[0], SLEWS[0], sq.CONSTRAINT_LOAD, 500 * PS)
    (line,) = [x for x in trial.deck.splitlines() if x.startswith("let captured")]
    high = f"{tt().vddh:.6g}"
    assert f"(abs(e0_q - {high}) lt" in line and "(abs(e0_q_n - 0) lt" in line
    assert trial.delays == ("d0_q", "d0_q_n")


def test_the_slowest_reference_is_taken_over_outputs_and_values_in_either_order():
    assert sq.slowest_reference({"Q": {1: 3e-10, 0: 2e-10}, "Q_N": {1: 1e-10, 0: 4e-10}}) == 4e-10
    assert sq.slowest_reference({"Q": {1: 4e-10, 0: 2e-10}, "Q_N": {1: 1e-10, 0: 3e-10}}) == 4e-10


# ---------------------------------------------------------------- ngspice on the kit's schematics
def test_both_outputs_of_the_kit_flip_flop_capture_with_the_reset_tied(tmp_path):
    """The reference at CLK slew 50 ps, 17 fF on each output, and one table row of each output at 1 and
    30 fF: Q rises when Q_N falls, each at its own delay; each output's energy is the cell's."""
    net = kit_netlist(DFF)
    plan = sq.plan_flop(DFF, tt())
    runner = sq.Runner(plan, net, tmp_path / "runs", None)
    ref = runner.reference(1)
    assert set(ref) == {"Q", "Q_N"} and all(set(v) == {0, 1} for v in ref.values())
    assert all(50 * PS < d < 1000 * PS for v in ref.values() for d in v.values())
    assert ref["Q"][1] != ref["Q_N"][1]
    found = {}
    for name in ("Q", "Q_N"):
        row = sq.TableRow(DFF, tt(), 1, (1e-15, 30e-15), name=f"row.{name}", output=name)
        job = spice.Job(row.name, sq.table_deck(row, net), transients=2)
        found[name] = sq.read_table_row(row, spice.run(job, tmp_path / row.name))
    for name in ("Q", "Q_N"):
        d = found[name]["delay"]
        assert d["rise", 1] > d["rise", 0] and d["fall", 1] > d["fall", 0]  # more load on the swept output, more delay
    # At 1 fF the two rows are one transient: the same CLK charge and, per edge, the same energy.
    assert found["Q"]["pin_charge"]["CLK", "rise", 0] == pytest.approx(found["Q_N"]["pin_charge"]["CLK", "rise", 0], rel=1e-6)
    assert found["Q"]["energy"]["rise", 0]["VDD"] == pytest.approx(found["Q_N"]["energy"]["fall", 0]["VDD"], rel=1e-6)
    print("sg13g2_dfrbp_1 schematic, tt, CLK slew 50 ps: " + "; ".join(
        f"{n} rise {found[n]['delay']['rise', 0] / PS:.1f}/{found[n]['delay']['rise', 1] / PS:.1f} ps, fall "
        f"{found[n]['delay']['fall', 0] / PS:.1f}/{found[n]['delay']['fall', 1] / PS:.1f} ps at 1/30 fF" for n in found))


def test_the_mux_select_arc_takes_delay_and_transition_from_their_own_side_states(tmp_path):
    """S to X on the kit's mux2_1 schematic, at 50 ps and 30 fF: two side states (A0=1, A1=0 and A0=0,
    A1=1). Each table entry is the greatest of the two, delay and transition apart."""
    (arc,) = [a for a in ch.arcs_of(MUX) if a.related == "S"]
    assert len(arc.sides) == 2 and arc.sense == "non_unate"
    rows = [ch.Row(MUX, tt(), arc, side, 1, loads=(30e-15,), name=f"mux.s{n}") for n, side in enumerate(arc.sides)]
    per_side = ch.measure_rows(rows, kit_netlist(MUX), tmp_path)
    for edge in ("rise", "fall"):
        delays = [f["delay"][edge, 0] for f in per_side]
        slews = [f["slew"][edge, 0] for f in per_side]
        assert ch.worst(per_side, "delay", edge, 0)["delay"][edge, 0] == max(delays)
        assert ch.worst(per_side, "slew", edge, 0)["slew"][edge, 0] == max(slews)
        print(f"sg13g2_mux2_1 schematic, tt, S to X {edge}, 50 ps, 30 fF: delays {[round(d / PS, 1) for d in delays]} ps, "
              f"transitions {[round(s / PS, 1) for s in slews]} ps over the side states {[dict(s) for s in arc.sides]}")
