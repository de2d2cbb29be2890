"""The domain check (python -m anysupply domain-check): rules R1 and R2 of Library design, section 2,
on the block's netlist with the cells' Liberty and a table of the block's port supplies.

Each net swings to the supply of its one driver: the voltage_name of the related_power_pin of a cell's
output pin, or the supply that the port table states for a block input port. Each load is referenced
to the supply of its own related_power_pin (a block output port: the supply the table states).

    R1  a net may drive a load referenced to a higher supply than its swing: never (a VDDL-swing net
        drives only VDDL-referenced inputs).
    R2  a net may drive a load referenced to a lower supply than its swing only where the load's
        input_voltage has a vimax at least the net's swing (a VDDH-swing net into a VDDL-referenced
        input that tolerates VDDH). A load with no input_voltage tolerates only its own supply; so
        does a block output port.

Supplies are compared by their voltage_map values in the Liberty. A net with no driver or two,
a cell with no Liberty (but physical-only cells with no signal pin connected, such as tap), a pin
with no related_power_pin, a port missing from the table, an input pin left open, a garbled
netlist, Liberty or table: each is an error (exit 2) naming the file and line, never a pass.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import template
from . import liberty_in, netlist, verilog_in

GENERATOR = "python -m anysupply domain-check"
LIBERTY = Path("lib") / template.liberty_name(template.corners()["tt"])  # the typical library, named from VDDL_NOM
NETLIST = netlist.OUT / f"{netlist.MODULE}.v"
PORTS = netlist.OUT / f"{netlist.MODULE}.ports"
PHYSICAL = ("tap",)
EPS = 1e-9


class DomainError(RuntimeError):
    pass


@dataclass(frozen=True)
class End:
    what: str  # "inst/pin" or "port name"
    supply: str
    vimax: float | None  # loads only
    where: str  # file:line


@dataclass(frozen=True)
class Finding:
    rule: str
    net: str
    driver: End
    load: End

    def text(self, volts: dict[str, float]) -> str:
        if self.rule == "R1":
            why = f"a {self.driver.supply}-swing net into a {self.load.supply}-referenced load"
        else:
            tol = f"vimax {self.load.vimax} V" if self.load.vimax is not None else "no input_voltage"
            why = f"a {self.driver.supply}-swing net ({volts[self.driver.supply]} V) into a {self.load.supply}-referenced load that tolerates less ({tol})"
        return (f"{self.rule} FAIL net {self.net}: {why}: driver {self.driver.what} ({self.driver.where}), "
                f"load {self.load.what} ({self.load.where})")


def read_ports(path: Path) -> dict[str, tuple[str, str, int]]:
    """name -> (direction, supply, line) from lines `name direction supply`; # starts a comment."""
    if not path.is_file():
        raise DomainError(f"{path}: no such file")
    table = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 3 or words[1] not in ("input", "output", "inout"):
            raise DomainError(f"{path}:{n}: expected `port input|output|inout supply`, found {line.strip()!r}")
        if words[0] in table:
            raise DomainError(f"{path}:{n}: port {words[0]} stated twice")
        table[words[0]] = (words[1], words[2], n)
    return table


class Nets:
    """Nets joined by assign statements (union-find on names)."""

    def __init__(self):
        self.parent: dict[str, str] = {}

    def find(self, name: str) -> str:
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, a: str, b: str) -> None:
        self.parent[self.find(a)] = self.find(b)


def ends(mod: verilog_in.Module, lib: liberty_in.Library, ports: dict, ports_path: Path, physical=PHYSICAL):
    """(drivers, loads): net -> list of End."""
    path = mod.path
    nets = Nets()
    for lhs, rhs, _ in mod.assigns:
        nets.join(lhs, rhs)
    drivers: dict[str, list[End]] = {}
    loads: dict[str, list[End]] = {}

    def supply_known(supply: str, where: str) -> None:
        if supply not in lib.voltages:
            raise DomainError(f"{where}: supply {supply} is not in the voltage_map of {lib.path}")

    for name in mod.order:
        direction, _, line = mod.ports[name]
        where = f"{path}:{line}"
        if direction == "inout" and name in lib.voltages and name not in ports:
            continue  # a supply port of the routed netlist (VDDH, VDDL, VSS): no signal
        if name not in ports:
            raise DomainError(f"{where}: port {name} has no stated supply in {ports_path}")
        t_dir, supply, t_line = ports[name]
        if t_dir != direction:
            raise DomainError(f"{ports_path}:{t_line}: port {name} is stated {t_dir}, the netlist has {direction} ({where})")
        supply_known(supply, f"{ports_path}:{t_line}")
        if direction == "inout":
            raise DomainError(f"{where}: inout port {name}: its swing has no one driver")
        for bit in mod.port_bits(name):
            if direction == "input":
                drivers.setdefault(nets.find(bit), []).append(End(f"port {bit}", supply, None, where))
            else:
                loads.setdefault(nets.find(bit), []).append(End(f"port {bit}", supply, lib.voltages[supply], where))
    for name, (_, _, line) in ports.items():
        if name not in mod.ports:
            raise DomainError(f"{ports_path}:{line}: port {name} is not a port of module {mod.name} ({path})")

    for inst in mod.instances:
        where = f"{path}:{inst.line}"
        pins = lib.cells.get(inst.cell)
        if pins is None:
            if inst.cell in physical and all(c.net is None for c in inst.conns):
                continue
            raise DomainError(f"{where}: cell {inst.cell} of {inst.name} is not in {lib.path}: its pins have no stated supply")
        pg = lib.pg_pins.get(inst.cell, {})
        for conn in inst.conns:
            cwhere = f"{path}:{conn.line}"
            if conn.pin in pg:
                continue  # a supply pin: the flow's connection, not a signal
            pin = pins.get(conn.pin)
            if pin is None:
                raise DomainError(f"{cwhere}: {inst.cell} has no pin {conn.pin} in {lib.path}")
            if pin.related_power is None:
                raise DomainError(f"{cwhere}: {inst.cell}/{pin.name} has no stated supply (no related_power_pin, {lib.path}:{pin.line})")
            supply = pg.get(pin.related_power) or None
            if supply is None:
                raise DomainError(f"{lib.path}:{pin.line}: related_power_pin {pin.related_power} of {inst.cell}/{pin.name} is not a pg_pin with a voltage_name")
            supply_known(supply, f"{lib.path}:{pin.line}")
            if conn.net is None:
                if pin.direction == "input":
                    raise DomainError(f"{cwhere}: input {inst.name}/{pin.name} is left open")
                continue
            net = nets.find(conn.net)
            end = End(f"{inst.name}/{pin.name} ({inst.cell})", supply, pin.vimax, cwhere)
            if pin.direction == "output":
                drivers.setdefault(net, []).append(end)
            elif pin.direction == "input":
                loads.setdefault(net, []).append(end)
            else:
                raise DomainError(f"{cwhere}: {inst.cell}/{pin.name} is {pin.direction}: not read")
    return drivers, loads


def judge(drivers: dict[str, list[End]], loads: dict[str, list[End]], volts: dict[str, float]) -> list[Finding]:
    findings = []
    for net in sorted(set(drivers) | set(loads)):
        ds = drivers.get(net, [])
        if len(ds) > 1:
            raise DomainError(f"{ds[1].where}: net {net} has {len(ds)} drivers: " + ", ".join(d.what for d in ds))
        if not ds:
            raise DomainError(f"{loads[net][0].where}: net {net} has no driver")
        d = ds[0]
        swing = volts[d.supply]
        for load in loads.get(net, []):
            ref = volts[load.supply]
            if swing < ref - EPS:
                findings.append(Finding("R1", net, d, load))
            elif swing > ref + EPS:
                tolerated = load.vimax if load.vimax is not None else ref
                if tolerated < swing - EPS:
                    findings.append(Finding("R2", net, d, load))
    return findings


def run(netlist_path: Path, liberty: Path, ports_path: Path, top: str | None = None):
    try:
        mod = verilog_in.read(netlist_path, top)
        lib = liberty_in.read(liberty)
    except (verilog_in.VerilogReadError, liberty_in.LibertyReadError) as e:
        raise DomainError(str(e)) from None
    ports = read_ports(ports_path)
    drivers, loads = ends(mod, lib, ports, ports_path)
    findings = judge(drivers, loads, lib.voltages)
    n_loads = sum(len(v) for v in loads.values())
    return findings, lib.voltages, f"{len(drivers)} nets, {n_loads} loads"


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description="rules R1 and R2 on the block's netlist")
    parser.add_argument("netlist", type=Path, nargs="?", default=NETLIST, help=f"structural Verilog (default {NETLIST})")
    parser.add_argument("--liberty", type=Path, default=LIBERTY, help=f"the cells' Liberty (default {LIBERTY})")
    parser.add_argument("--ports", type=Path, default=PORTS, help=f"the port supply table (default {PORTS})")
    parser.add_argument("--top", default=None, help="the top module, where the file holds more than one")
    args = parser.parse_args(argv)
    try:
        findings, volts, summary = run(args.netlist, args.liberty, args.ports, args.top)
    except DomainError as error:
        print(f"domain-check: error: {error}", file=sys.stderr)
        return 2
    for f in findings:
        print(f"domain-check: {f.text(volts)}")
    r1 = sum(f.rule == "R1" for f in findings)
    r2 = len(findings) - r1
    verdict = "FAIL" if findings else "PASS"
    print(f"domain-check: {args.netlist}: {summary}: R1 {r1} failures, R2 {r2} failures: {verdict}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
