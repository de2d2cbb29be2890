"""convert_ss_cclc_1: cclc_1 converts both edges at the ss crossing, X within 10% of its rail within the
cell's stated settling time after each edge of A (Library design, section 4).

A command bench. signoff runs it from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set, and SIGNOFF_SEED for a row with samples. The ss crossing is not one of signoff's corners:
this bench sets it itself from anysupply/template.py, corners()["ss_cross"] (process ss, -40 C, VDDH 1.1 x
1.2 V, VDDL 0.9 x VDDL_NOM). From signoff's header it keeps every line but the MOS corner sections, whose
process becomes ss, and the temperature and supply parameters, which it sets itself. A MOS section's mismatch
suffix stays (benches/convert_cclc_1.py, corner_header): for a row with samples = N, this bench runs signoff's
sample (its mismatch sections and .option seed) at the ss crossing; the four transients of one sample read the
same header and see the same devices.

The settling time is the cell's stated one, `[convert] settle_s` of its description, which its datasheet
prints. One transient per load and A slew, four in all: 10 fF (the load of convert_cclc_1) and 150 fF (the
Liberty's largest load) on X, A slews (20% to 80%) of 100 ps and 1.5 ns (the greatest input slew of the
characteriser's tables); a ramp lasts slew / 0.6 from rail to rail. A starts low, rises at 1 ns, stays high
for PHASE_EXTRA_NS more than the settling time (50% to 50%), falls, and stays low as long. X is read twice
after each edge: at A's 50% point plus the settling time, and 0.1 ns before the phase ends.

The bench prints, with T the tag of the load and the slew (l10_s100, l150_s1500, ...):
    T_rise_ok  1 when X crosses 50% of VDDH after A rises and is within 10% of VDDH at both reads, else 0
    T_fall_ok  1 when X crosses 50% of VDDH after A falls and is within 10% of VSS at both reads, else 0
    T_x_high_v, T_x_low_v   X at the settling read after each edge, in volts
    T_tplh_ps, T_tphl_ps    A at 50% of VDDL to X at 50% of VDDH, in ps, where X crossed
and then converts = 1 when every edge of every run converted (else 0), tpd_max_ps, the greatest delay
(printed only when converts = 1), settle_ns, the settling time used, and seed, signoff's seed (0 for nominal
devices). A missing crossing is a functional miss (converts = 0), not an error.

It exits non-zero when a simulation fails (an ngspice error, a run that did not finish, an unparsed line, a
failed measure other than the two delays), when the netlist or the header is not what it expects, when the
cell's description states no settling time, and when a delay is zero or negative.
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

_cclc = beside("convert_cclc_1")
CELL = _cclc.CELL
corner_header = _cclc.corner_header
subckt_ports = _cclc.subckt_ports
instance = _cclc.instance
BenchError = _cclc.BenchError
seed_of = _cclc.seed_of

CORNER = "ss_cross"
LOADS_FF = (10.0, 150.0)
A_SLEWS_PS = (100.0, 1500.0)  # 20% to 80% of VDDL
RAMP_PER_SLEW = 1 / 0.6  # a straight ramp lasts slew / 0.6 from rail to rail
RISE_NS = 1.0  # A's rising ramp starts here
PHASE_EXTRA_NS = 4.0  # each phase (50% to 50%) lasts the settling time and this much more
READ_BEFORE_NS = 0.1  # the second read: this long before the phase ends
MAX_STEP_PS = 5.0
LEVEL = 0.10  # within 10% of a rail
MAY_FAIL = ("tplh", "tphl")
READS = ("x_high_settle", "x_high_end", "x_low_settle", "x_low_end")


def settle_ns(cell: str = CELL) -> float:
    """The cell's stated settling time at the ss crossing, in ns."""
    try:
        value = celldesc.describe(cell).convert_settle
    except celldesc.DescriptionError as error:
        raise BenchError(str(error)) from None
    if value is None:
        raise BenchError(f"{cell} states no settling time ([convert] settle_s in its description)")
    return value * 1e9


def tag(load_ff: float, slew_ps: float) -> str:
    """10 fF, 100 ps -> l10_s100."""
    return f"l{load_ff:g}_s{slew_ps:g}"


def ramp_ns(slew_ps: float) -> float:
    return slew_ps * RAMP_PER_SLEW * 1e-3


def phase_ns(settle: float) -> float:
    return settle + PHASE_EXTRA_NS


def times(slew_ps: float, settle: float) -> dict[str, float]:
    """A's ramp starts and 50% points, the reads, and the run's end, in ns."""
    ramp, phase = ramp_ns(slew_ps), phase_ns(settle)
    rise, fall = RISE_NS, RISE_NS + phase
    stop = fall + phase
    out = {"rise": rise, "fall": fall, "stop": stop, "rise_50": rise + ramp / 2, "fall_50": fall + ramp / 2}
    out |= {"x_high_settle": out["rise_50"] + settle, "x_high_end": fall - READ_BEFORE_NS,
            "x_low_settle": out["fall_50"] + settle, "x_low_end": stop - READ_BEFORE_NS}
    if not (out["x_high_settle"] < out["x_high_end"] and out["x_low_settle"] < out["x_low_end"]):
        raise BenchError(f"a settling time of {settle:g} ns leaves no second read inside its phase")
    return out


def deck(header: str, netlist_path: str, ports: list[str], load_ff: float, slew_ps: float, settle: float,
         corner: template.Corner) -> str:
    """One transient at one load and A slew."""
    if not settle > 0:
        raise BenchError(f"a settling time of {settle:g} ns is no time")
    vddh, vddl = corner.vddh, corner.vddl
    k, ramp = times(slew_ps, settle), ramp_ns(slew_ps)
    reads = "\n".join(f".meas tran {name} find v(x) at={k[name]:.4f}n" for name in READS)
    return f"""convert_ss_cclc_1 at the ss crossing, {load_ff:g} fF, A slew {slew_ps:g} ps, settling time {settle:g} ns
{header.rstrip()}
.temp {corner.temp:g}
.param vdd={vddh} vddl={vddl}
.include {netlist_path}
{instance(ports)}
VH vh 0 {vddh}
VL vl 0 {vddl}
VA a 0 pwl(0 0 {k['rise']:.4f}n 0 {k['rise'] + ramp:.4f}n {vddl} {k['fall']:.4f}n {vddl} {k['fall'] + ramp:.4f}n 0)
CL x 0 {load_ff}f
.tran 1p {k['stop']:.4f}n 0 {MAX_STEP_PS}p
.meas tran tplh trig v(a) val={vddl / 2} td={k['rise']:.4f}n rise=1 targ v(x) val={vddh / 2} td={k['rise']:.4f}n rise=1
.meas tran tphl trig v(a) val={vddl / 2} td={k['fall']:.4f}n fall=1 targ v(x) val={vddh / 2} td={k['fall']:.4f}n fall=1
{reads}
{spice.control_block("run")}.end
"""


def figures(per_run: dict[tuple[float, float], dict[str, float]], vddh: float) -> list[tuple[str, float]]:
    """The printed figures from each run's measures (the four reads; tplh, tphl where measured)."""
    if not per_run:
        raise BenchError("no run was made")
    out: list[tuple[str, float]] = []
    all_ok, delays = True, []
    for (load, slew), values in per_run.items():
        name = tag(load, slew)
        for read in READS:
            if read not in values:
                raise BenchError(f"{name}: {read} was not measured")
        for delay in MAY_FAIL:
            if delay in values and values[delay] <= 0:
                raise BenchError(f"{name}: {delay} = {values[delay]:g} s is not a delay")
        # An edge converts when X crosses 50% of VDDH after it (its delay was measured) and is within LEVEL of
        # the rail at the settling read and at the end of the phase.
        rise_ok = "tplh" in values and all(values[r] >= (1 - LEVEL) * vddh for r in ("x_high_settle", "x_high_end"))
        fall_ok = "tphl" in values and all(values[r] <= LEVEL * vddh for r in ("x_low_settle", "x_low_end"))
        out += [(f"{name}_rise_ok", int(rise_ok)), (f"{name}_fall_ok", int(fall_ok))]
        out += [(f"{name}_x_high_v", values["x_high_settle"]), (f"{name}_x_low_v", values["x_low_settle"])]
        for delay in MAY_FAIL:
            if delay in values:
                out.append((f"{name}_{delay}_ps", values[delay] * 1e12))
                delays.append(values[delay] * 1e12)
        all_ok = all_ok and rise_ok and fall_ok
    out.append(("converts", int(all_ok)))
    if all_ok:
        out.append(("tpd_max_ps", max(delays)))
    return out




def main(argv: list[str]) -> int:
    prog = "convert_ss_cclc_1"
    if len(argv) != 1:
        print(f"{prog}: usage: convert_ss_cclc_1.py (no arguments)", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as err:
        print(f"{prog}: {err.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        settle = settle_ns()
        seed = seed_of(os.environ.get("SIGNOFF_SEED", ""))
        corner = template.corners()[CORNER]
        header = corner_header(header_path.read_text(), corner.process)
        ports = subckt_ports(netlist_path.read_text())
        plan = [(load, slew) for load in LOADS_FF for slew in A_SLEWS_PS]
        jobs = [
            spice.Job(
                name=f"convert_ss_{tag(load, slew)}",
                deck=deck(header, str(netlist_path.resolve()), ports, load, slew, settle, corner),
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
        lines = figures(per_run, corner.vddh)
    except (BenchError, spice.SpiceError, OSError) as err:
        print(f"{prog}: {err}", file=sys.stderr)
        return 1
    print(f"* ss crossing: process {corner.process}, {corner.temp:g} C, VDDH {corner.vddh} V, VDDL {corner.vddl} V")
    for name, value in lines + [("settle_ns", settle), ("seed", seed)]:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
