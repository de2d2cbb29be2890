"""dfflc_mscc_1: the schematic's ports; rule R3 (no VDDH pMOS gate on a VDDL-swing net) and D's reach
read from the schematic by the shared reader; the layout script's pins; the sizing bench's D capacitance
against a gate-area figure worked out apart.

CLK and D are the VDDL-swing input ports. tests/schematic_tools.py holds the reader and the swing rule: a
net's swing is taken from the supplies that reach it through pMOS channels (a series chain counts, as MB
through XPD1 and XPD2); a net reached from both supplies is refused. R3 fails where a pMOS with its source
or body on VDDH has its gate on a VDDL-swing net.

D reaches gates only (the master's input is a clocked inverter): D tolerates VDDH. A cell whose D
reaches a diffusion (a pass gate) does not, and gate_only says so.
"""
from __future__ import annotations

import os
import re
import runpy
import sys
from pathlib import Path

import pytest

from anysupply import spice, template
from schematic_tools import MODELS, SchematicError, gate_only, r3_faults, read_subckt, swings

ROOT = Path(__file__).resolve().parents[1]
CELL = "dfflc_mscc_1"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.spice"
LAYOUT = ROOT / "cells" / CELL / f"{CELL}.py"
CASES = Path(__file__).parent / "cases" / "mscc"
PORTS = ["CLK", "D", "Q", "VDDH", "VDDL", "VSS"]
LOW_INPUTS = ("CLK", "D")


# ---------------------------------------------------------------- the schematic
def test_ports_in_order():
    ports, _ = read_subckt(SCHEMATIC, CELL)
    assert ports == PORTS


def test_no_vddh_pmos_gate_on_a_vddl_swing_net():
    _, devices = read_subckt(SCHEMATIC, CELL)
    assert r3_faults(devices, LOW_INPUTS) == []
    swing = swings(devices, LOW_INPUTS)
    for net in ("CKB", "CKI", "MB", "M", "P1", "P2"):
        assert swing[net] == "low", net
    for net in ("U1", "U0", "Z", "Q", "QB", "KP"):
        assert swing[net] == "high", net
    vddh_gates = {gate for _, kind, _, gate, _, body in devices if kind == "p" and body == "VDDH"}
    assert vddh_gates == {"U1", "U0", "Z", "Q", "QB"}


def test_d_reaches_gates_only_so_it_tolerates_vddh():
    _, devices = read_subckt(SCHEMATIC, CELL)
    assert gate_only(devices, "D")
    assert {name for name, _, _, gate, _, _ in devices if gate == "D"} == {"XND1", "XPD1"}


def test_d_on_a_pass_gate_is_not_gate_only():
    _, devices = read_subckt(CASES / "d_on_diffusion.spice", "t")
    assert not gate_only(devices, "D")


def test_r3_flags_a_series_vddl_pull_up():
    _, devices = read_subckt(CASES / "r3_series_vddl.spice", "t")
    assert r3_faults(devices, ("A",)) == ["XPH"]


def test_r3_passes_the_same_chain_on_vddh():
    _, devices = read_subckt(CASES / "r3_series_vddh.spice", "t")
    assert r3_faults(devices, ("A",)) == []
    assert swings(devices, ("A",))["N1"] == "high"


def test_a_net_pulled_up_from_both_supplies_fails(tmp_path):
    path = tmp_path / "both.spice"
    path.write_text(".subckt t A Y VDDH VDDL VSS\nXP1 Y A VDDL VDDL sg13_lv_pmos w=1u\n"
                    "XP2 Y A VDDH VDDH sg13_lv_pmos w=1u\n.ends t\n")
    with pytest.raises(SchematicError, match="both VDDL and VDDH"):
        swings(read_subckt(path, "t")[1], ("A",))


def test_garbled_schematic_names_file_and_line():
    path = CASES / "garbled.spice"
    with pytest.raises(SchematicError, match=rf"{re.escape(str(path))}:4: not a device line"):
        read_subckt(path, "t")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SchematicError, match="no such schematic"):
        read_subckt(tmp_path / "absent.spice", CELL)


def test_unknown_model_names_file_and_line(tmp_path):
    path = tmp_path / "model.spice"
    path.write_text(f".subckt {CELL} CLK D Q VDDH VDDL VSS\nXP1 Q D VDDH VDDH nfet w=1u\n.ends\n")
    with pytest.raises(SchematicError, match=r"model.spice:2: unknown model"):
        read_subckt(path, CELL)


# ---------------------------------------------------------------- the layout script
def test_layout_script_builds_with_pins_above_the_vddl_rail():
    import klayout.db as db

    cell = runpy.run_path(str(LAYOUT))["build"]()
    assert (cell.name, cell.sites, cell.width) == (CELL, 32, 15.36)
    layout, top = cell.layout, cell.cell
    pins = layout.layer(8, 2)
    labels = {}
    for shape in top.shapes(layout.layer(8, 25)).each():
        if shape.is_text():
            labels[shape.text.string] = shape.dtext
    for net in ("CLK", "D", "Q"):
        text = labels[net]
        boxes = [s.dbox for s in top.shapes(pins).each() if s.dbox.contains(db.DPoint(text.x, text.y))]
        assert boxes, f"{net}: its label is on no Metal1 pin shape"
        for box in boxes:
            assert box.bottom >= template.PIN_Y_MIN - 1e-9, f"{net}: pin bottom {box.bottom} under the VDDL rail's clearance"
            assert box.top <= template.PIN_Y_MAX + 1e-9, f"{net}: pin top {box.top} too near the VDDH rail"


# ---------------------------------------------------------------- the sizing bench
def sizing_module():
    """studies/mscc/sizing.py under its own name (studies/cclc has a sizing.py too)."""
    import importlib.util

    name = "mscc_sizing"
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, ROOT / "studies" / "mscc" / "sizing.py")
        module = importlib.util.module_from_spec(spec)
        sys.modules[name] = module
        spec.loader.exec_module(module)
    return sys.modules[name]


@pytest.mark.parametrize("order", [(1.2, 1.9, 1.5, 1.7), (1.9, 1.2, 1.7, 1.5)])
def test_largest_cin_takes_the_largest_in_either_order(order):
    sizing = sizing_module()
    values = {f"cin{i}_ff": v for i, v in enumerate(order)}
    assert sizing.largest_cin(spice.Values(values, Path("probe.log"))) == 1.9


def test_largest_cin_with_a_figure_missing_fails():
    sizing = sizing_module()
    values = {"cin0_ff": 1.0, "cin1_ff": 1.0, "cin2_ff": 1.0}
    with pytest.raises(spice.SpiceError, match=r"probe.log: D's capacitance figures \['cin3_ff'\]"):
        sizing.largest_cin(spice.Values(values, Path("probe.log")))


def kit_oxide():
    """TOXO, TOXOVO and LOV (at pre_layout = 1) of sg13_lv_nmos and sg13_lv_pmos from the kit's parameter file."""
    path = Path(os.environ["PDK_ROOT"]) / template.KIT / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib"
    text = path.read_text()
    out = {}
    for kind in ("n", "p"):
        start = text.index(f".model sg13g2_lv_{kind}mos_psp ")
        body = text[start:text.index(".model", start + 10)]
        figures = {key: float(re.search(rf"\b{key}\s*=\s*'?([-+\d.eE]+)", body).group(1)) for key in ("toxo", "toxovo")}
        lov = re.search(r"\blov\s*=\s*'?([^'\n]*?)'?\s{2,}", body).group(1).replace("pre_layout", "1")
        assert re.fullmatch(r"[-+*/().\deE\s]+", lov), lov
        figures["lov"] = float(eval(lov))
        out[kind] = figures
    return out


def hand_d_capacitance() -> float:
    """Cox W L plus Cox_ov W LOV at source and drain for each device whose gate is D, drawn sizes."""
    eps0 = 8.8541878128e-12
    oxide = kit_oxide()
    total = 0.0
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[2] == "D":
            kind = MODELS[words[5]]
            params = dict(w.split("=") for w in words[6:])
            w, l = float(params["w"].rstrip("u")) * 1e-6, float(params["l"].rstrip("u")) * 1e-6
            cox = 3.9 * eps0 / oxide[kind]["toxo"]
            cov = 3.9 * eps0 / oxide[kind]["toxovo"]
            total += cox * w * l + 2 * cov * w * oxide[kind]["lov"]
    return total


def test_d_capacitance_against_gate_area(tmp_path):
    """The bench's figure (charge over swing, the largest of four D edges at tt) lies between 0.5 and
    1.0 of the hand figure, which has both gates in inversion over the whole swing; a factor of 2
    either way falls outside."""
    sizing = sizing_module()
    tt = next(c for c in sizing.corners() if c.tag == "tt")
    job = spice.Job("mscc_cin", sizing.deck(tt, f".include {SCHEMATIC}", slow=False), declared={"captures": 0},
                    may_fail=("tcq_rise", "tcq_fall", "master_d1", "master_d0"))
    result = spice.run(job, tmp_path / "run")
    assert isinstance(result, spice.Values), result
    measured = sizing.largest_cin(result) * 1e-15
    hand = hand_d_capacitance()
    assert 0.5 * hand <= measured <= 1.0 * hand, f"{measured * 1e15:.3f} fF against a hand figure of {hand * 1e15:.3f} fF"
    assert measured < 3e-15
