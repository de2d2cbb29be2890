"""The domain check, rules R1 and R2 (Library design, section 2): one net just past each rule in each
direction, the generated block, and the errors (no stated supply, garbled netlist, Liberty or table,
two drivers). Cases in tests/cases/block/."""
from pathlib import Path

import pytest

from anysupply import template
from anysupply.block import domain, netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
LIB = ROOT / "lib" / template.liberty_name(template.corners()["tt"])
TEST_LIB = CASES / "domain_cells.lib"


def check(case, lib=LIB, ports=None):
    findings, _, _ = domain.run(CASES / f"{case}.v", lib, ports or CASES / f"{case}.ports")
    return [(f.rule, f.net, f.load.what.split()[0]) for f in findings]


def test_generated_block_passes(tmp_path):
    v, ports = netlist.write(tmp_path)
    findings, _, summary = domain.run(v, LIB, ports)
    assert findings == []
    assert summary == "21 nets, 37 loads"
    assert domain.main([str(v), "--liberty", str(LIB), "--ports", str(ports)]) == 0


def test_r1_vddl_net_into_vddh_referenced_input_fails():
    assert check("r1_vddl_into_vddh_input", TEST_LIB) == [("R1", "sin", "u0/A")]


def test_r1_vddl_net_into_vddh_output_port_fails():
    assert check("r1_vddl_into_vddh_port") == [("R1", "yh", "port")]


def test_r1_other_direction_vddh_net_into_vddh_referenced_input_passes():
    assert check("r1_vddh_into_vddh_input", TEST_LIB) == []


def test_r2_vddh_net_into_phl_d_fails():
    assert check("r2_vddh_into_phl_d") == [("R2", "q0", "ff1/D")]


def test_r2_vddh_net_into_inv_2_a_passes():
    assert check("r2_vddh_into_inv_a") == []


def test_r2_tolerance_edge_vimax_equal_passes_just_under_and_unstated_fail():
    assert check("r2_tolerance_edge", TEST_LIB) == [("R2", "h", "under_vddh/A"), ("R2", "h", "unstated/A")]


def test_failures_exit_1_through_the_verb():
    case = CASES / "r2_vddh_into_phl_d"
    assert domain.main([f"{case}.v", "--liberty", str(LIB), "--ports", f"{case}.ports"]) == 1


@pytest.mark.parametrize("case, lib, ports, message", [
    ("no_stated_supply", TEST_LIB, None, r"no_stated_supply\.v:5: nosupply/A has no stated supply"),
    ("garbled", LIB, None, r"garbled\.v:6: instance u0: positional connections are not read"),
    ("two_drivers", LIB, None, r"two_drivers\.v:7: net yl has 2 drivers"),
    ("r2_tolerance_edge", TEST_LIB, CASES / "port_not_stated.ports", r"r2_tolerance_edge\.v:5: port yl2 has no stated supply"),
    ("r2_tolerance_edge", CASES / "domain_cells_garbled.lib", None, r"domain_cells_garbled\.lib:6: 'direction' is followed by 'input'"),
    ("r1_vddl_into_vddh_port", LIB, CASES / "garbled_table.ports", r"garbled_table\.ports:3: expected `port input\|output\|inout supply`"),
    ("r2_tolerance_edge", LIB, None, r"r2_tolerance_edge\.v:7: cell hbuf of drive is not in .*: its pins have no stated supply"),
])
def test_errors_name_the_file_and_line(case, lib, ports, message):
    with pytest.raises(domain.DomainError, match=message):
        check(case, lib, ports)
    argv = [str(CASES / f"{case}.v"), "--liberty", str(lib), "--ports", str(ports or CASES / f"{case}.ports")]
    assert domain.main(argv) == 2


def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(domain.DomainError, match=r"nothing\.v: no such file"):
        domain.run(tmp_path / "nothing.v", LIB, CASES / "garbled.ports")


def test_routed_netlist_with_supply_ports_passes():
    assert check("routed_supply_ports") == []


def test_a_supply_declared_as_input_is_no_supply_port():
    with pytest.raises(domain.DomainError, match="port VDDL has no stated supply"):
        check("supply_port_as_input")
