"""convert_<cell>: a level-converting flip-flop captures both data values at the cross corner
(Library design, section 4; design review, finding L1).

    python3 benches/convert_lcff.py dfflc_mscc_1
    python3 benches/convert_lcff.py dfflc_phl_1

A command bench, one for each cell. signoff runs it from the project's root with SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR set. The cross corner is not one of signoff's corners: this bench sets
it itself from anysupply/template.py, corners()["cross"] (process sf, VDDH 1.1 x 1.2 V, VDDL 0.9 x
VDDL_NOM, at -40 C and 125 C). The header is rewritten as benches/convert_cclc_1.py rewrites it (its
functions are used here): the MOS corner sections become the cross corner's, the temperature and the
supply parameters go. The cell's clock, data and output pins, the output's sense and the supplies are its
description's (cells/<cell>/<cell>.toml).

One transient per temperature and CLK slew, four in all. D and CLK swing from 0 to VDDL, the output
drives 17 fF to VSS (Level conversion for dual-supply systems, Section IV-B). CLK's edges are straight
ramps with a 20% to 80% slew of 100 ps or 1.5 ns (1.5 ns is the greatest input slew of the
characteriser's tables); a ramp lasts slew / 0.6 from rail to rail. D's slew is 100 ps. The clock period is 12 ns, CLK
high for its first half. CLK's ramps start rising at 4, 16 and 28 ns; D is 0 at the first edge (it
sets a known state), 1 at the second (capture 1), 0 at the third (capture 0). D changes 2.5 ns before
a rising ramp starts, 1 ns after the slowest falling ramp has ended. The output is read 0.1 ns before
the next rising ramp would start, so the captured value must also hold through CLK's fall and D's
change. The bench prints, with T the tag of the temperature and the slew (tm40_s100, t125_s1500, ...):
    T_capture1_ok  1 when the output crosses 50% of VDDH after the second edge (up for Q, down for
                   QN) and is within 10% of its rail 0.1 ns before the third edge, else 0
    T_capture0_ok  the same for the third edge and the end of the run
    T_out_d1_v, T_out_d0_v   the output at those two instants, in volts
    T_tcq1_ps, T_tcq0_ps     clock to output: CLK at 50% of VDDL to the output at 50% of VDDH, in ps,
                             capturing 1 and capturing 0, where the output crossed
and then captures = 1 when every capture at every temperature and slew succeeded (else 0), and
tcq_max_ps, the greatest delay (printed only when captures = 1). A missing crossing is a functional
miss (captures = 0), not an error.

It exits non-zero when a simulation fails (an ngspice error, a run that did not finish, an unparsed
line, a failed measure other than the two delays), when the netlist or the header is not what it
expects, when the cell is not one it knows, and when a delay is zero or negative.
"""
from __future__ import annotations

import importlib.util
import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from anysupply import celldesc, spice, subckt, template  # noqa: E402  (stdlib-only modules of the project)


def _load_cclc_bench():
    """benches/convert_cclc_1.py, for its header rewrite, port reader and temperature tag."""
    path = Path(__file__).resolve().parent / "convert_cclc_1.py"
    spec = importlib.util.spec_from_file_location("convert_cclc_1", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


_cclc = _load_cclc_bench()
cross_header = _cclc.cross_header
subckt_ports = _cclc.subckt_ports
temp_tag = _cclc.temp_tag
HeaderError = _cclc.BenchError


class BenchError(RuntimeError):
    """The bench could not give its figures."""


# Each supply's node in the deck, by the corner figure that sets its level (the cell's description).
SUPPLY_NODES = {"vddh": "vh", "vddl": "vl"}


@dataclass(frozen=True)
class Lcff:
    name: str
    clock: str
    data: str
    output: str  # the output port
    inverted: bool  # the output is !D (QN)
    supplies: tuple[tuple[str, str], ...]  # (supply or ground pin, its node in the deck)

    @property
    def ports(self) -> dict[str, str]:
        """Port name -> node of the bench."""
        return {self.data: "d", self.clock: "clk", self.output: "out", **dict(self.supplies)}


def lcff_of(cell: celldesc.CellDescription) -> Lcff:
    """The bench's view of a flip-flop's description: clock, data, its one output and its sense, supplies."""
    (out,) = cell.outputs
    supplies = tuple((s, SUPPLY_NODES[cell.level_of(s)]) for s in cell.supplies) + tuple((g, "0") for g in cell.grounds)
    return Lcff(cell.name, cell.flop.clock, cell.flop.data, out.name, out.function == cell.flop.state[1], supplies)


def flip_flops() -> dict[str, Lcff]:
    """The described flip-flops (a description with [flop]), by name."""
    try:
        return {c.name: lcff_of(c) for c in celldesc.described(kind="logic") if c.flop}
    except celldesc.DescriptionError as error:
        raise BenchError(str(error)) from None


CLK_SLEWS_PS = (100.0, 1500.0)  # 20% to 80% of VDDL
D_SLEW_PS = 100.0  # 20% to 80% of VDDL
RAMP_PER_SLEW = 1 / 0.6  # a straight ramp lasts slew / 0.6 from rail to rail
LOAD_FF = 17.0
PERIOD_NS = 12.0
FIRST_EDGE_NS = 4.0  # CLK's first rising ramp starts here; edges at 4, 16 and 28 ns
D_LEAD_NS = 2.5  # D changes this long before a rising ramp starts
READ_BEFORE_NS = 0.1  # the output is read this long before the next rising ramp would start
EDGES = 3
MAX_STEP_PS = 5.0
LEVEL = 0.10  # within 10% of a rail
MAY_FAIL = ("tcq1", "tcq0")


def lcff(name: str) -> Lcff:
    cells = flip_flops()
    if name not in cells:
        raise BenchError(f"no bench for cell {name!r}; known: {', '.join(sorted(cells))}")
    return cells[name]


def run_tag(temp: float, slew_ps: float) -> str:
    """-40 C, 100 ps -> tm40_s100."""
    return f"{temp_tag(temp)}_s{slew_ps:g}"


def instance(cell: Lcff, ports: list[str]) -> str:
    """The DUT line, its nodes in the netlist's own port order."""
    nodes = {subckt.fold(p): node for p, node in cell.ports.items()}  # SPICE names are case-blind
    if sorted(subckt.fold(p) for p in ports) != sorted(nodes):
        raise BenchError(f"{cell.name} has ports {ports}; expected {sorted(cell.ports)}")
    return "XDUT " + " ".join(nodes[subckt.fold(p)] for p in ports) + f" {cell.name}"


def edge_ns(k: int) -> float:
    """Start of CLK's k-th rising ramp (k = 0, 1, 2)."""
    return FIRST_EDGE_NS + k * PERIOD_NS


def stop_ns() -> float:
    return edge_ns(EDGES)


def clk_pwl(vddl: float, slew_ps: float) -> str:
    ramp = slew_ps * RAMP_PER_SLEW * 1e-3
    points = ["0 0"]
    for k in range(EDGES):
        rise = edge_ns(k)
        fall = rise + PERIOD_NS / 2
        points += [f"{rise:.4f}n 0", f"{rise + ramp:.4f}n {vddl}", f"{fall:.4f}n {vddl}", f"{fall + ramp:.4f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def d_pwl(vddl: float) -> str:
    """D: 0 at the first edge, 1 at the second, 0 at the third."""
    ramp = D_SLEW_PS * RAMP_PER_SLEW * 1e-3
    up, down = edge_ns(1) - D_LEAD_NS, edge_ns(2) - D_LEAD_NS
    return f"pwl(0 0 {up:.4f}n 0 {up + ramp:.4f}n {vddl} {down:.4f}n {vddl} {down + ramp:.4f}n 0)"


def check_timing() -> None:
    """D changes after CLK's slowest falling ramp has ended, and before the next rising ramp."""
    slowest = max(CLK_SLEWS_PS) * RAMP_PER_SLEW * 1e-3
    for k in (1, 2):
        fall_end = edge_ns(k - 1) + PERIOD_NS / 2 + slowest
        d_start = edge_ns(k) - D_LEAD_NS
        if not fall_end < d_start:
            raise BenchError(f"edge {k}: D changes at {d_start} ns, before CLK's fall ends at {fall_end} ns")


def deck(cell: Lcff, header: str, netlist_path: str, ports: list[str], temp: float, slew_ps: float,
         vddh: float, vddl: float) -> str:
    """One transient at one temperature and CLK slew."""
    check_timing()
    capture1, capture0 = edge_ns(1), edge_ns(2)
    read1 = edge_ns(2) - READ_BEFORE_NS
    read0 = stop_ns() - READ_BEFORE_NS
    # Capturing 1 moves Q up (QN down); capturing 0 moves Q down (QN up).
    sense1, sense0 = ("fall", "rise") if cell.inverted else ("rise", "fall")
    return f"""convert_{cell.name} at the cross corner, {temp:g} C, CLK slew {slew_ps:g} ps
{header.rstrip()}
.temp {temp:g}
.param vdd={vddh} vddl={vddl}
.include {netlist_path}
{instance(cell, ports)}
VH vh 0 {vddh}
VL vl 0 {vddl}
VCLK clk 0 {clk_pwl(vddl, slew_ps)}
VD d 0 {d_pwl(vddl)}
CL out 0 {LOAD_FF}f
.tran 1p {stop_ns()}n 0 {MAX_STEP_PS}p
.meas tran tcq1 trig v(clk) val={vddl / 2} td={capture1}n rise=1 targ v(out) val={vddh / 2} td={capture1}n {sense1}=1
.meas tran tcq0 trig v(clk) val={vddl / 2} td={capture0}n rise=1 targ v(out) val={vddh / 2} td={capture0}n {sense0}=1
.meas tran out_d1 find v(out) at={read1:.4f}n
.meas tran out_d0 find v(out) at={read0:.4f}n
{spice.control_block("run")}.end
"""


def at_rail(value: float, high: bool, vddh: float) -> bool:
    return value >= (1 - LEVEL) * vddh if high else value <= LEVEL * vddh


def figures(cell: Lcff, per_run: dict[tuple[float, float], dict[str, float]], vddh: float) -> list[tuple[str, float]]:
    """The printed figures from each run's measures (out_d1, out_d0; tcq1, tcq0 where measured)."""
    if not per_run:
        raise BenchError("no run was made")
    out: list[tuple[str, float]] = []
    all_ok, delays = True, []
    for (temp, slew), values in per_run.items():
        tag = run_tag(temp, slew)
        for name in ("out_d1", "out_d0"):
            if name not in values:
                raise BenchError(f"{tag}: {name} was not measured")
        for name in MAY_FAIL:
            if name in values and values[name] <= 0:
                raise BenchError(f"{tag}: {name} = {values[name]:g} s is not a delay")
        # A capture succeeds when the output crossed 50% of VDDH the right way after the edge
        # (its delay was measured) and sits within LEVEL of the rail at the read instant.
        ok1 = "tcq1" in values and at_rail(values["out_d1"], not cell.inverted, vddh)
        ok0 = "tcq0" in values and at_rail(values["out_d0"], cell.inverted, vddh)
        out += [(f"{tag}_capture1_ok", int(ok1)), (f"{tag}_capture0_ok", int(ok0))]
        out += [(f"{tag}_out_d1_v", values["out_d1"]), (f"{tag}_out_d0_v", values["out_d0"])]
        for name in MAY_FAIL:
            if name in values:
                out.append((f"{tag}_{name}_ps", values[name] * 1e12))
                delays.append(values[name] * 1e12)
        all_ok = all_ok and ok1 and ok0
    out.append(("captures", int(all_ok)))
    if all_ok:
        out.append(("tcq_max_ps", max(delays)))
    return out


def main(argv: list[str]) -> int:
    prog = "convert_lcff"
    if len(argv) != 2:
        print(f"{prog}: usage: convert_lcff.py CELL (a flip-flop of cells/)", file=sys.stderr)
        return 2
    try:
        cell = lcff(argv[1])
    except BenchError as err:
        print(f"{prog}: {err}", file=sys.stderr)
        return 2
    prog = f"convert_{cell.name}"
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as err:
        print(f"{prog}: {err.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        cross = template.corners()["cross"]
        header = cross_header(header_path.read_text(), cross.process)
        ports = subckt_ports(netlist_path.read_text(), cell.name)
        plan = [(t, s) for t in cross.temps for s in CLK_SLEWS_PS]
        jobs = [
            spice.Job(
                name=f"convert_{run_tag(t, s)}",
                deck=deck(cell, header, str(netlist_path.resolve()), ports, t, s, cross.vddh, cross.vddl),
                may_fail=MAY_FAIL,
            )
            for t, s in plan
        ]
        results = spice.run_many(jobs, folder)
        per_run = {}
        for (t, s), result in zip(plan, results):
            if not isinstance(result, spice.Values):
                raise BenchError(f"{run_tag(t, s)}: {result}")
            per_run[t, s] = result.values
        lines = figures(cell, per_run, cross.vddh)
    except (BenchError, HeaderError, spice.SpiceError, OSError) as err:
        print(f"{prog}: {err}", file=sys.stderr)
        return 1
    print(f"* cross corner: process {cross.process}, VDDH {cross.vddh} V, VDDL {cross.vddl} V")
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
