"""cclc_1: the schematic's ports, rule R3 (no VDDH pMOS gate on a VDDL-swing net) read from the
schematic by the shared reader in tests/schematic_tools.py, the layout script and the sizing bench's finger
count.

A is the VDDL-swing input port. tests/schematic_tools.py gives the swing rule: a net reached through pMOS
channels from VDDL only swings to VDDL, from VDDH only to VDDH. R3 fails where a pMOS with its source or
body on VDDH has its gate on a VDDL-swing net.
"""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

from schematic_tools import SchematicError, r3_faults, read_subckt, swings

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "cclc_1" / "cclc_1.spice"
LAYOUT = ROOT / "cells" / "cclc_1" / "cclc_1.py"
PORTS = ["A", "X", "VDDH", "VDDL", "VSS"]
LOW_INPUTS = ("A",)


# ---------------------------------------------------------------- the schematic
def test_ports_in_order():
    ports, _ = read_subckt(SCHEMATIC, "cclc_1")
    assert ports == PORTS


def test_no_vddh_pmos_gate_on_a_vddl_swing_net():
    _, devices = read_subckt(SCHEMATIC, "cclc_1")
    assert r3_faults(devices, LOW_INPUTS) == []
    swing = swings(devices, LOW_INPUTS)
    assert swing["AB"] == "low" and swing["U"] == "high" and swing["XN"] == "high" and swing["X"] == "high"


def test_r3_flags_a_vddh_pmos_on_a_vddl_net():
    text = ".subckt t A Y VDDH VDDL VSS\nXP Y A VDDH VDDH sg13_lv_pmos w=1u l=0.13u\nXN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends t\n"
    assert r3_faults(read_subckt(text, "t")[1], LOW_INPUTS) == ["XP"]


def test_r3_passes_a_vddl_pmos_on_a_vddl_net():
    text = ".subckt t A Y VDDH VDDL VSS\nXP Y A VDDL VDDL sg13_lv_pmos w=1u l=0.13u\nXN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends t\n"
    assert r3_faults(read_subckt(text, "t")[1], LOW_INPUTS) == []


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    (".subckt cclc_1 A X VDDH VDDL VSS\n.ends cclc_1\n", "no device"),
    (".subckt cclc_1 A X VDDH VDDL VSS\nXPU X U VDDH\n.ends\n", "not a device line"),
    (".subckt cclc_1 A X VDDH VDDL VSS\nXPU X U VDDH VDDH nfet w=1u\n.ends\n", "unknown model"),
])
def test_garbled_schematic_fails(text, message):
    with pytest.raises(SchematicError, match=message):
        read_subckt(text, "cclc_1")


def test_a_net_pulled_up_from_both_supplies_fails():
    text = (".subckt t A Y VDDH VDDL VSS\nXP1 Y A VDDL VDDL sg13_lv_pmos w=1u\nXP2 Y A VDDH VDDH sg13_lv_pmos w=1u\n"
            ".ends t\n")
    with pytest.raises(SchematicError, match="pulled up from"):
        swings(read_subckt(text, "t")[1], LOW_INPUTS)


# ---------------------------------------------------------------- the layout script and the sizing bench
def test_layout_script_builds():
    import runpy

    cell = runpy.run_path(str(LAYOUT))["build"]()
    assert (cell.name, cell.sites, cell.width) == ("cclc_1", 9, 4.32)


def test_fingers_at_the_band_edge():
    sys.path.insert(0, str(ROOT / "studies" / "cclc"))
    try:
        import sizing
    finally:
        sys.path.pop(0)
    assert sizing.fingers("n", 1.18) == 1
    assert sizing.fingers("n", 1.19) == 2
    assert sizing.fingers("ph", 1.17) == 1
    assert sizing.fingers("ph", 1.18) == 2
    assert sizing.fingers("pl", 1.12) == 1
    assert sizing.fingers("pl", 1.13) == 2


def test_gate_contact_draws_cont_and_pad():
    import klayout.db as db

    from anysupply.layout import CellLayout

    cell = CellLayout("probe_gate_contact", 2)
    cut = cell.gate_contact(0.5, 1.7)
    assert cut == (0.42, 1.62, 0.58, 1.78)
    poly = [s.dbox for s in cell.cell.shapes(cell.layer("GatPoly")).each()]
    assert [tuple(round(v, 3) for v in (b.left, b.bottom, b.right, b.top)) for b in poly] == [(0.35, 1.55, 0.65, 1.85)]
    assert isinstance(poly[0], db.DBox)
    with pytest.raises(ValueError, match="off the"):
        cell.gate_contact(0.501, 1.7)
