"""convert_ss_<cell>: a level-converting flip-flop captures both data values at the ss crossing, within its
stated CLK high time (Library design, section 4).

    python3 benches/convert_ss_lcff.py dfflc_mscc_1

A command bench, one for each cell. signoff runs it from the project's root with SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR set, and SIGNOFF_SEED for a row with samples. The ss crossing is not one of
signoff's corners: this bench sets it itself from anysupply/template.py, corners()["ss_cross"] (process ss,
-40 C, VDDH 1.1 x 1.2 V, VDDL 0.9 x VDDL_NOM). From signoff's header it keeps every line but the MOS corner
sections, whose process becomes ss, and the temperature and supply parameters, which it sets itself. A MOS
section's mismatch suffix stays: for a row with samples = N, signoff's header names the kit's mismatch
sections (mos_tt_mismatch) and a fixed seed (.option seed), and this bench runs that sample at the ss
crossing (mos_ss_mismatch). Every run of one sample reads the same header, so the four transients below
see the same devices.

The CLK high time is the cell's stated one, `[convert] clk_high_s` of its description, which its datasheet
prints. CLK is low for LOW_NS between its high phases. One transient per load and CLK slew, four in all: 17 fF
(Level conversion for dual-supply systems, Section IV-B) and 150 fF (the Liberty's largest load) on the
output, CLK slews (20% to 80%) of 100 ps and 1.5 ns (the greatest input slew of the characteriser's tables);
a ramp lasts slew / 0.6 from rail to rail. D's slew is 100 ps. CLK's ramps start rising at 4 ns and then one
period apart; D is 0 at the first edge, 1 at the second and 0 at the third, and changes D_LEAD_NS before a
rising ramp starts. The output starts at the level that D = 0 gives (an initial condition on the output
node), so that the first edge must keep it. Each level is read twice: when CLK's falling ramp passes 50% of
VDDL (the end of the stated high time), and 0.1 ns before the next rising ramp would start.

The bench prints, with T the tag of the load and the slew (l17_s100, l150_s1500, ...):
    T_keep_ok      1 when the output is within 10% of its D = 0 rail at both reads after the first edge
    T_capture1_ok  1 when the output crosses 50% of VDDH after the second edge (up for Q, down for QN) and
                   is within 10% of its rail at both reads after it, else 0
    T_capture0_ok  the same for the third edge
    T_out_d1_end_v, T_out_d0_end_v   the output at the end of the second and third high times, in volts
    T_tcq1_ps, T_tcq0_ps   clock to output: CLK at 50% of VDDL to the output at 50% of VDDH, in ps, where
                           the output crossed
and then captures = 1 when every check of every run succeeded (else 0), tcq_max_ps, the greatest delay
(printed only when captures = 1), clk_high_ns, the high time used, and seed, signoff's seed (0 for nominal
devices). A missing crossing is a functional miss (captures = 0), not an error.

It exits non-zero when a simulation fails (an ngspice error, a run that did not finish, an unparsed line, a
failed measure other than the two delays), when the netlist or the header is not what it expects, when the
cell is not one it knows or states no CLK high time, and when a delay is zero or negative.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from anysupply import celldesc, spice, template  # noqa: E402  (stdlib-only modules of the project)
from benchload import beside  # noqa: E402  (benches/benchload.py)

_cross = beside("convert_lcff")
_cclc = _cross._cclc
Lcff = _cross.Lcff
instance = _cross.instance
at_rail = _cross.at_rail
corner_header = _cclc.corner_header
subckt_ports = _cclc.subckt_ports
HeaderError = _cclc.BenchError
BenchError = _cclc.BenchError  # the bench could not give its figures (one class with the header's errors)
seed_of = _cclc.seed_of


CORNER = "ss_cross"
LOADS_FF = (17.0, 150.0)
CLK_SLEWS_PS = (100.0, 1500.0)  # 20% to 80% of VDDL
D_SLEW_PS = 100.0  # 20% to 80% of VDDL
RAMP_PER_SLEW = 1 / 0.6  # a straight ramp lasts slew / 0.6 from rail to rail
LOW_NS = 6.0  # CLK low between high phases, 50% to 50%
FIRST_EDGE_NS = 4.0  # CLK's first rising ramp starts here
D_LEAD_NS = 2.5  # D changes this long before a rising ramp starts
READ_BEFORE_NS = 0.1  # the second read: this long before the next rising ramp would start
EDGES = 3
MAX_STEP_PS = 5.0
LEVEL = 0.10  # within 10% of a rail
MAY_FAIL = ("tcq1", "tcq0")
READS = ("keep_end", "keep_next", "d1_end", "d1_next", "d0_end", "d0_next")


def lcff(name: str) -> tuple[Lcff, float]:
    """The flip-flop's bench view and its stated CLK high time in ns."""
    try:
        cell = _cross.lcff(name)
        high = celldesc.describe(name).convert_clk_high
    except (_cross.BenchError, celldesc.DescriptionError) as error:
        raise BenchError(str(error)) from None
    if high is None:
        raise BenchError(f"{name} states no CLK high time ([convert] clk_high_s in its description)")
    return cell, high * 1e9


def tag(load_ff: float, slew_ps: float) -> str:
    """17 fF, 100 ps -> l17_s100."""
    return f"l{load_ff:g}_s{slew_ps:g}"


def ramp_ns(slew_ps: float) -> float:
    return slew_ps * RAMP_PER_SLEW * 1e-3


def period_ns(high_ns: float) -> float:
    return high_ns + LOW_NS


def edge_ns(k: int, high_ns: float) -> float:
    """Start of CLK's k-th rising ramp (k = 0, 1, 2); its falling ramp starts high_ns later."""
    return FIRST_EDGE_NS + k * period_ns(high_ns)


def stop_ns(high_ns: float) -> float:
    return edge_ns(EDGES, high_ns)


def check_timing(high_ns: float) -> None:
    """D changes after CLK's slowest falling ramp has ended, and the second read of each edge comes after it."""
    slowest = ramp_ns(max(CLK_SLEWS_PS))
    if not high_ns > 0:
        raise BenchError(f"a CLK high time of {high_ns:g} ns is no time")
    for k in (1, 2):
        fall_end = edge_ns(k - 1, high_ns) + high_ns + slowest
        d_start = edge_ns(k, high_ns) - D_LEAD_NS
        if not fall_end < d_start:
            raise BenchError(f"edge {k}: D changes at {d_start:g} ns, before CLK's fall ends at {fall_end:g} ns")


def clk_pwl(vddl: float, slew_ps: float, high_ns: float) -> str:
    ramp = ramp_ns(slew_ps)
    points = ["0 0"]
    for k in range(EDGES):
        rise = edge_ns(k, high_ns)
        fall = rise + high_ns
        points += [f"{rise:.4f}n 0", f"{rise + ramp:.4f}n {vddl}", f"{fall:.4f}n {vddl}", f"{fall + ramp:.4f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def d_pwl(vddl: float, high_ns: float) -> str:
    """D: 0 at the first edge, 1 at the second, 0 at the third."""
    ramp = ramp_ns(D_SLEW_PS)
    up, down = edge_ns(1, high_ns) - D_LEAD_NS, edge_ns(2, high_ns) - D_LEAD_NS
    return f"pwl(0 0 {up:.4f}n 0 {up + ramp:.4f}n {vddl} {down:.4f}n {vddl} {down + ramp:.4f}n 0)"


def read_times(slew_ps: float, high_ns: float) -> dict[str, float]:
    """The two reads after each edge, in ns: CLK's falling 50% point, and just before the next rising ramp."""
    half = ramp_ns(slew_ps) / 2
    out = {}
    for k, name in enumerate(("keep", "d1", "d0")):
        out[f"{name}_end"] = edge_ns(k, high_ns) + high_ns + half
        out[f"{name}_next"] = edge_ns(k + 1, high_ns) - READ_BEFORE_NS
    return out


def deck(cell: Lcff, header: str, netlist_path: str, ports: list[str], load_ff: float, slew_ps: float,
         high_ns: float, corner: template.Corner) -> str:
    """One transient at one load and CLK slew."""
    check_timing(high_ns)
    vddh, vddl = corner.vddh, corner.vddl
    capture1, capture0 = edge_ns(1, high_ns), edge_ns(2, high_ns)
    # Capturing 1 moves Q up (QN down); capturing 0 moves Q down (QN up). D = 0 leaves Q at 0, QN at VDDH.
    sense1, sense0 = ("fall", "rise") if cell.inverted else ("rise", "fall")
    start = vddh if cell.inverted else 0.0
    reads = "\n".join(f".meas tran {name} find v(out) at={at:.4f}n" for name, at in read_times(slew_ps, high_ns).items())
    return f"""convert_ss_{cell.name} at the ss crossing, {load_ff:g} fF, CLK slew {slew_ps:g} ps, CLK high {high_ns:g} ns
{header.rstrip()}
.temp {corner.temp:g}
.param vdd={vddh} vddl={vddl}
.include {netlist_path}
{instance(cell, ports)}
VH vh 0 {vddh}
VL vl 0 {vddl}
VCLK clk 0 {clk_pwl(vddl, slew_ps, high_ns)}
VD d 0 {d_pwl(vddl, high_ns)}
CL out 0 {load_ff}f
.ic v(out)={start}
.tran 1p {stop_ns(high_ns):.4f}n 0 {MAX_STEP_PS}p
.meas tran tcq1 trig v(clk) val={vddl / 2} td={capture1:.4f}n rise=1 targ v(out) val={vddh / 2} td={capture1:.4f}n {sense1}=1
.meas tran tcq0 trig v(clk) val={vddl / 2} td={capture0:.4f}n rise=1 targ v(out) val={vddh / 2} td={capture0:.4f}n {sense0}=1
{reads}
{spice.control_block("run")}.end
"""


def figures(cell: Lcff, per_run: dict[tuple[float, float], dict[str, float]], vddh: float) -> list[tuple[str, float]]:
    """The printed figures from each run's measures (the six reads; tcq1, tcq0 where measured)."""
    if not per_run:
        raise BenchError("no run was made")
    out: list[tuple[str, float]] = []
    all_ok, delays = True, []
    low = cell.inverted  # the output's D = 0 level is high for QN
    for (load, slew), values in per_run.items():
        name = tag(load, slew)
        for read in READS:
            if read not in values:
                raise BenchError(f"{name}: {read} was not measured")
        for delay in MAY_FAIL:
            if delay in values and values[delay] <= 0:
                raise BenchError(f"{name}: {delay} = {values[delay]:g} s is not a delay")

        def held(prefix: str, high: bool) -> bool:
            return all(at_rail(values[f"{prefix}_{when}"], high, vddh) for when in ("end", "next"))

        keep = held("keep", low)
        # A capture succeeds when the output crossed 50% of VDDH the right way after the edge (its delay was
        # measured) and sits within LEVEL of its rail at the end of the high time and before the next edge.
        ok1 = "tcq1" in values and held("d1", not low)
        ok0 = "tcq0" in values and held("d0", low)
        out += [(f"{name}_keep_ok", int(keep)), (f"{name}_capture1_ok", int(ok1)), (f"{name}_capture0_ok", int(ok0))]
        out += [(f"{name}_out_d1_end_v", values["d1_end"]), (f"{name}_out_d0_end_v", values["d0_end"])]
        for delay in MAY_FAIL:
            if delay in values:
                out.append((f"{name}_{delay}_ps", values[delay] * 1e12))
                delays.append(values[delay] * 1e12)
        all_ok = all_ok and keep and ok1 and ok0
    out.append(("captures", int(all_ok)))
    if all_ok:
        out.append(("tcq_max_ps", max(delays)))
    return out




def main(argv: list[str]) -> int:
    prog = "convert_ss_lcff"
    if len(argv) != 2:
        print(f"{prog}: usage: convert_ss_lcff.py CELL (a flip-flop of cells/)", file=sys.stderr)
        return 2
    try:
        cell, high = lcff(argv[1])
    except BenchError as err:
        print(f"{prog}: {err}", file=sys.stderr)
        return 2
    prog = f"convert_ss_{cell.name}"
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as err:
        print(f"{prog}: {err.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        seed = seed_of(os.environ.get("SIGNOFF_SEED", ""))
        corner = template.corners()[CORNER]
        header = corner_header(header_path.read_text(), corner.process)
        ports = subckt_ports(netlist_path.read_text(), cell.name)
        plan = [(load, slew) for load in LOADS_FF for slew in CLK_SLEWS_PS]
        jobs = [
            spice.Job(
                name=f"convert_ss_{tag(load, slew)}",
                deck=deck(cell, header, str(netlist_path.resolve()), ports, load, slew, high, corner),
                may_fail=MAY_FAIL,
            )
            for load, slew in plan
        ]
        results = spice.run_many(jobs, folder)
        per_run = {}
        for (load, slew), result in zip(plan, results):
            if not isinstance(result, spice.Values):
                raise BenchError(f"{tag(load, slew)}: {result}")
            per_run[load, slew] = result.values
        lines = figures(cell, per_run, corner.vddh)
    except (BenchError, HeaderError, spice.SpiceError, OSError) as err:
        print(f"{prog}: {err}", file=sys.stderr)
        return 1
    print(f"* ss crossing: process {corner.process}, {corner.temp:g} C, VDDH {corner.vddh} V, VDDL {corner.vddl} V")
    for name, value in lines + [("clk_high_ns", high), ("seed", seed)]:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
