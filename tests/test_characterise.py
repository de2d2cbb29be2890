"""The characteriser: its count bound, its choice of the worst side state for each table, its failures on bad
inputs, and two figures against work done apart from it (a hand calculation and a .meas deck).

The ngspice cases run on tests/cases/characterise/inv_2_standin.spice, inv_2 at the sizes of its
brief, so that they need no layout."""
import json
import os
import re
from pathlib import Path

import pytest

from anysupply import celldesc, cellnetlist, libfunction, runfigures, spice, subckt, template
from anysupply import characterise as verb
from anysupply import combinational as ch
from anysupply.charconditions import LOADS, SLEWS, volts_of

CASES = Path(__file__).parent / "cases" / "characterise"
STANDIN = CASES / "inv_2_standin.spice"
EXTRACTED = Path(__file__).parent.parent / "build" / "extracted" / "inv_2.spice"  # from `signoff extract`; not committed
INV = celldesc.describe("inv_2")


def tt():
    return template.corners()["tt"]


def netlist():
    return cellnetlist.read_netlist(STANDIN, INV)


# ---------------------------------------------------------------- the plan and its bound
def test_plan_of_inv_2_is_25_transients_a_corner():
    rows = [r for k in template.liberty_corners() for r in ch.plan_rows(INV, k)]
    assert len(rows) == 10
    assert sum(len(r.loads) for r in rows) == 50


def test_plan_one_transient_over_the_bound_fails_before_running(tmp_path):
    budget = spice.Budget("characterisation", 24)
    with pytest.raises(spice.SpiceError, match="plan of 25 transients exceeds the bound of 24"):
        verb.characterise([INV], [tt()], {"inv_2": netlist()}, budget, tmp_path / "runs", out=tmp_path / "char")
    assert not (tmp_path / "runs").exists()
    assert budget.done == 0


def test_plan_at_the_bound_runs_and_writes_every_table(tmp_path, capsys):
    budget = spice.Budget("characterisation", 25)
    written = verb.characterise([INV], [tt()], {"inv_2": netlist()}, budget, tmp_path / "runs", out=tmp_path / "char")
    printed = capsys.readouterr().out
    assert "25 transients planned" in printed and "25 of 25 planned transients done" in printed
    assert re.search(r"\d+\.\d+ s of one thread per transient", printed)
    assert budget.done == budget.planned == 25
    data = json.loads(written["inv_2", "tt"].read_text())
    (arc,) = data["arcs"]
    assert arc["sense"] == "negative_unate"
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = arc[kind]
        assert len(table) == 5 and all(len(row) == 5 for row in table)
        assert all(v > 0 for row in table for v in row)
        assert all(row[j] < row[j + 1] for row in table for j in range(4))  # more load, more delay
    assert data["pins"]["A"]["capacitance"] > 0
    assert {s["when"] for s in data["leakage"]} == {"A", "!A"}


# ---------------------------------------------------------------- the worst side state, by kind
def side(delay, slew, energy=(0.0, 0.0)):
    """One side state's measurements at every entry of both edges: the same figures everywhere."""
    found = {"delay": {}, "slew": {}, "energy": {}}
    for edge in ("rise", "fall"):
        for j in range(len(LOADS)):
            found["delay"][edge, j], found["slew"][edge, j] = delay, slew
            found["energy"][edge, j] = {"VDDH": energy[0], "VDDL": energy[1]}
    return found


# The side with the longer delay has the shorter transition (the mux's S to X, falling), and the other way.
SLOW_SHARP, FAST_SOFT = side(40e-12, 26e-12), side(30e-12, 62e-12)


@pytest.mark.parametrize("sides", [(SLOW_SHARP, FAST_SOFT), (FAST_SOFT, SLOW_SHARP)], ids=["slow-first", "slow-last"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_and_transition_take_their_own_worst_side_state_in_either_order(sides, edge):
    rows_by_slew = {i: list(sides) for i in range(len(SLEWS))}
    delay, transition = ch.table(rows_by_slew, "delay", edge), ch.table(rows_by_slew, "slew", edge)
    assert all(v == 40e-12 for row in delay for v in row)
    assert all(v == 62e-12 for row in transition for v in row)


def test_the_worst_side_state_is_taken_entry_by_entry():
    one, other = side(40e-12, 26e-12), side(30e-12, 62e-12)
    other["delay"]["rise", 4] = 45e-12  # at the heaviest load the other side is slower
    one["slew"]["rise", 4] = 70e-12  # and the first has the larger slew
    rows_by_slew = {i: [one, other] for i in range(len(SLEWS))}
    assert ch.table(rows_by_slew, "delay", "rise")[0] == [40e-12] * 4 + [45e-12]
    assert ch.table(rows_by_slew, "slew", "rise")[0] == [62e-12] * 4 + [70e-12]


@pytest.mark.parametrize("order", [0, 1], ids=["greatest-first", "greatest-last"])
def test_energy_takes_the_side_state_of_greatest_total_energy_every_supply_from_it(order):
    """Totals 5 fJ against 4 fJ; the side of less total has the larger VDDH figure."""
    sides = [side(40e-12, 26e-12, (1e-15, 4e-15)), side(30e-12, 62e-12, (3e-15, 1e-15))]
    rows_by_slew = {i: sides[::-1] if order else sides for i in range(len(SLEWS))}
    assert ch.table(rows_by_slew, "energy", "fall", "VDDH")[2][3] == 1e-15
    assert ch.table(rows_by_slew, "energy", "fall", "VDDL")[2][3] == 4e-15


def test_worst_of_nothing_or_of_an_unknown_kind_fails():
    with pytest.raises(ValueError, match="no side state"):
        ch.worst([], "delay", "rise", 0)
    with pytest.raises(ValueError, match="no worst side state for 'charge'"):
        ch.worst([side(1e-11, 1e-11)], "charge", "rise", 0)


# ---------------------------------------------------------------- functions and arcs
def description(name, pins):
    """A two-supply description with these pins, built in the test (no file)."""
    return celldesc.CellDescription(name, "logic", "", ("VDDH", "VDDL"), ("VSS",), (("VDDH", "vddh"), ("VDDL", "vddl")), pins)


def test_arcs_of_a_nand_have_one_side_state_each():
    nand = description("nand", (celldesc.Pin("A", "input", "VDDL", "VSS", "VDDL"), celldesc.Pin("B", "input", "VDDL", "VSS", "VDDL"),
                                celldesc.Pin("Y", "output", "VDDL", "VSS", function="!(A & B)")))
    arcs = ch.arcs_of(nand)
    assert [(a.related, a.sense, a.sides) for a in arcs] == [("A", "negative_unate", ((("B", 1),),)), ("B", "negative_unate", ((("A", 1),),))]


@pytest.mark.parametrize("text", ["A &", "A $ B", "(A", ""])
def test_garbled_function_fails(text):
    with pytest.raises(libfunction.FunctionError):
        libfunction.parse_function(text)


def test_function_naming_no_input_fails():
    cell = description("x", (celldesc.Pin("A", "input", "VDDL", "VSS", "VDDL"), celldesc.Pin("Y", "output", "VDDL", "VSS", function="!B")))
    with pytest.raises(libfunction.FunctionError, match="names B"):
        ch.arcs_of(cell)


# ---------------------------------------------------------------- bad netlists
def test_missing_netlist_names_the_file(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"nothere.spice: the netlist is missing"):
        cellnetlist.read_netlist(tmp_path / "nothere.spice", INV)


def test_wrong_ports_name_the_file_and_line():
    with pytest.raises(spice.SpiceError, match=r"wrong_ports.spice:2: .subckt inv_2 has ports A Y VDDH VSS"):
        cellnetlist.read_netlist(CASES / "wrong_ports.spice", INV)


def test_garbled_instance_names_the_file_and_line():
    with pytest.raises(spice.SpiceError, match=r"garbled_instance.spice:4: cannot read the line 'XMN0 Y' in .subckt inv_2"):
        cellnetlist.read_netlist(CASES / "garbled_instance.spice", INV)


def test_subcircuit_without_ends_fails():
    with pytest.raises(spice.SpiceError, match=r"no_ends.spice:2: .subckt inv_2 has no .ends"):
        cellnetlist.read_netlist(CASES / "no_ends.spice", INV)


def test_netlist_of_another_cell_fails():
    with pytest.raises(spice.SpiceError, match=r"inv_2_standin.spice: no .subckt nand"):
        cellnetlist.read_netlist(STANDIN, description("nand", ()))


def test_missing_model_fails_naming_the_log_and_line(tmp_path):
    bad = cellnetlist.read_netlist(CASES / "missing_model.spice", INV)
    row = ch.Row(INV, tt(), ch.arcs_of(INV)[0], (), 1, loads=(1e-15,))
    with pytest.raises(spice.SpiceError, match=r"\.log:\d+: ngspice: .*"):
        ch.measure_rows([row], bad, tmp_path)


# ---------------------------------------------------------------- bad logs
def row_with_times():
    row = ch.Row(INV, tt(), ch.arcs_of(INV)[0], (), 1, loads=(1e-15,))
    _, row.times = ch.row_deck(row, netlist())
    return row


def good_values(log):
    values = {}
    for k in (0, 1):
        values.update({f"d{k}_0": 3e-11, f"s{k}_0": 2e-11, f"qi{k}_0": 0.0, f"ii{k}_0": 0.0})
        for s in INV.supplies:
            values.update({f"q{s.lower()}{k}_0": 0.0, f"i{s.lower()}{k}_0": 0.0})
    values["y0_0"], values["y1_0"] = 0.0, tt().vddl  # input rises: Y falls to 0, then rises to VDDL
    return spice.Values(values, log)


def test_failed_measure_names_the_log_and_line():
    log = CASES / "failed_measure.log"
    values = spice.Values({"d0_0": 2.288104e-11}, log)
    with pytest.raises(spice.SpiceError, match=r"failed_measure.log:4: measure s0_0 failed"):
        runfigures.figure(values, "s0_0")


def test_figure_never_printed_names_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("anysupply_run_done\n")
    values = good_values(log)
    del values.values["d1_0"]
    with pytest.raises(spice.SpiceError, match=r"run.log: no figure named 'd1_0'"):
        ch.read_row(row_with_times(), values, volts_of(tt(), INV))


def test_output_that_has_not_settled_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("anysupply_run_done\n")
    values = good_values(log)
    assert ch.read_row(row_with_times(), values, volts_of(tt(), INV))["delay"]["fall", 0] == 3e-11
    values.values["y1_0"] = tt().vddl * (1 - 0.021)  # just past 2% of the swing short of VDDL
    with pytest.raises(spice.SpiceError, match="not within 2%"):
        ch.read_row(row_with_times(), values, volts_of(tt(), INV))


def test_declared_miss_is_no_figure(tmp_path):
    miss = spice.Miss("captured = 0", {}, tmp_path / "run.log")
    with pytest.raises(spice.SpiceError, match="unexpected functional miss"):
        ch.read_row(row_with_times(), miss, volts_of(tt(), INV))


# ---------------------------------------------------------------- against work done apart
def kit_model_figures():
    """TOXO, TOXOVO and the LOV expression of sg13_lv_nmos and sg13_lv_pmos, from the kit's parameter
    file. The oxide figures are taken at factor 1.0, which is the typical corner's."""
    path = Path(os.environ["PDK_ROOT"]) / template.KIT / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib"
    text = path.read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        start = text.index(f".model sg13g2_lv_{kind}_psp ")
        body = text[start:text.index(".model", start + 10)]
        figures = {key: float(re.search(rf"\b{key}\s*=\s*'?([-+\d.eE]+)", body).group(1)) for key in ("toxo", "toxovo")}
        figures["lov"] = re.search(r"\blov\s*=\s*'?([^'\n]*?)'?\s{2,}", body).group(1)
        found[kind] = figures
    return found


def lov(expression: str, pre_layout: int) -> float:
    text = expression.replace("pre_layout", str(pre_layout))
    assert re.fullmatch(r"[-+*/().\deE\s]+", text), expression
    return float(eval(text))


def hand_capacitance(path: Path, gate: str, cell: str = "inv_2") -> float:
    """Cox x W x L plus Cox_ov x W x LOV at source and at drain for each device whose gate is `gate`,
    with the drawn L; plus every wiring capacitance that touches the net (an extracted netlist's)."""
    eps0 = 8.8541878128e-12
    model = kit_model_figures()
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

    def value(text):
        return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)

    total = 0.0
    for element in subckt.read(path, cell).elements:  # the project's .subckt reader
        if element.is_mos and subckt.fold(element.nodes[1]) == subckt.fold(gate):
            kind = "nmos" if "nmos" in element.model else "pmos"
            params = dict(w.split("=") for w in element.params)
            w, l = value(params["w"]), value(params["l"])
            count = int(params.get("m", 1))  # w is the total width over the fingers
            cox = 3.9 * eps0 / model[kind]["toxo"]
            cov = 3.9 * eps0 / model[kind]["toxovo"]
            total += count * (cox * w * l + 2 * cov * w * lov(model[kind]["lov"], int(params.get("pre_layout", 1))))
        elif element.kind == "c" and subckt.fold(gate) in {subckt.fold(n) for n in element.nodes}:
            total += value(element.value)
    return total


@pytest.mark.parametrize("path", [STANDIN, EXTRACTED], ids=["standin", "extracted"])
def test_input_capacitance_against_gate_area(tmp_path, path):
    """The hand figure (hand_capacitance) has every gate in strong inversion over the whole swing.
    Over a 0 to VDDL swing each device is in inversion for only part of it, so charge over swing
    lies between 0.5 and 1.0 of the hand figure; a factor of 2 either way falls outside."""
    if not path.is_file():
        pytest.fail(f"{path} is missing: it is built by `signoff extract` (make extract), which `make test` runs first")
    hand = hand_capacitance(path, "A")
    if path == STANDIN:
        assert hand == pytest.approx(11.4e-15, rel=0.02)  # 8.07 fF of channel and 3.32 fF of overlap
    row = ch.Row(INV, tt(), ch.arcs_of(INV)[0], (), 1, loads=(1e-15,))
    (found,) = ch.measure_rows([row], cellnetlist.read_netlist(path, INV), tmp_path)
    for edge in ("rise", "fall"):
        measured = abs(found["charge"][edge, 0])
        assert 0.5 * hand <= measured <= 1.0 * hand, f"{edge}: {measured * 1e15:.3f} fF against a hand figure of {hand * 1e15:.3f} fF"


@pytest.mark.parametrize("path", [STANDIN], ids=["standin"])
def test_delay_against_a_separate_meas_deck(tmp_path, path):
    """One entry (slew 200 ps, load 30 fF, tt) of the characteriser against a deck written apart,
    with a pulse source and netlist-level .meas: within 0.5% or 0.5 ps."""
    if not path.is_file():
        pytest.fail(f"{path} is missing: it is built by `signoff extract` (make extract), which `make test` runs first")
    v = tt().vddl
    deck = (CASES / "inv_2_delay_meas.sp").read_text().replace("{netlist}", str(path.resolve()))
    for key, value in {"{vddl}": v, "{ramp}": 0.2e-9 / 0.6, "{v50}": 0.5 * v, "{v80}": 0.8 * v, "{v20}": 0.2 * v}.items():
        deck = deck.replace(key, f"{value:.6g}")
    result = spice.run(spice.Job("meas", deck), tmp_path / "meas")
    assert isinstance(result, spice.Values)
    row = ch.Row(INV, tt(), ch.arcs_of(INV)[0], (), 2, loads=(30e-15,))
    (found,) = ch.measure_rows([row], cellnetlist.read_netlist(path, INV), tmp_path / "char")
    pairs = [
        ("fall delay", found["delay"]["fall", 0], result["tphl"]),
        ("rise delay", found["delay"]["rise", 0], result["tplh"]),
        ("fall slew", found["slew"]["fall", 0], result["tf"]),
        ("rise slew", found["slew"]["rise", 0], result["tr"]),
    ]
    for name, mine, theirs in pairs:
        assert mine == pytest.approx(theirs, rel=0.005, abs=0.5e-12), f"{name}: characteriser {mine * 1e12:.3f} ps, .meas deck {theirs * 1e12:.3f} ps"


# ---------------------------------------------------------------- least and greatest capacitance
@pytest.mark.parametrize("order", [(7e-15, -8e-15), (-8e-15, 7e-15)])
def test_input_charge_over_side_states_is_the_least_in_either_order(order):
    assert ch.least_charge(list(order)) == 7e-15


@pytest.mark.parametrize("order", [(7e-15, 8e-15), (8e-15, 7e-15)])
def test_input_capacitance_over_arcs_is_the_greatest_in_either_order(order):
    assert ch.greatest(list(order)) == 8e-15


def test_least_and_greatest_of_nothing_fail():
    with pytest.raises(ValueError):
        ch.least_charge([])
    with pytest.raises(ValueError):
        ch.greatest([])


# ---------------------------------------------------------------- the command line
def test_unknown_corner_is_refused(capsys):
    assert verb.main(["inv_2", "--corner", "ff"]) == 2
    assert "no Liberty corner ff" in capsys.readouterr().err


def test_unknown_cell_is_refused():
    with pytest.raises(SystemExit, match=r"nand2_1.toml: missing"):
        verb.main(["nand2_1"])


def test_missing_extracted_netlist_fails_with_its_name(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert verb.main(["inv_2"]) == 1
    assert "build/extracted/inv_2.spice: the netlist is missing" in capsys.readouterr().err
