"""convert_cclc_1: cclc_1 converts at the cross corner (Library design, section 4; design review, finding
L1).

A command bench. signoff runs it from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. The cross corner is not one of signoff's corners: this bench sets it itself from
anysupply/template.py, corners()["cross"] (process sf, VDDH 1.1 x 1.2 V, VDDL 0.9 x VDDL_NOM, at
-40 C and 125 C). From signoff's header it keeps every line but the MOS corner sections, which
become the cross corner's, and the temperature and supply parameters, which it sets itself. The
resistor, capacitor and diode sections stay as the header gives them; cclc_1 has none of those
devices (its extracted netlist holds MOS devices and plain wiring capacitors).

Per temperature, one transient on the netlist: A is a ramp from 0 to VDDL at 1 ns and back at 5 ns
(100 ps from 0 to 100%), X drives 10 fF to VSS; each level is read 0.1 ns before its phase ends, so
an edge that takes longer than about 3.9 ns counts as not converted. The bench prints, with T the
temperature tag (tm40, t125):
    T_rise_ok  1 when X crosses 50% of VDDH after A rises and is within 10% of VDDH at the
               end of A's high phase, else 0
    T_fall_ok  1 when X crosses 50% of VDDH after A falls and is within 10% of VSS at the end
               of A's low phase, else 0
    T_x_high_v, T_x_low_v   X at those two instants, in volts
    T_tplh_ps, T_tphl_ps    delay from A at 50% of VDDL to X at 50% of VDDH, in ps, where X crossed
and then converts = 1 when every edge at every temperature converted (else 0), and tpd_max_ps,
the greatest delay (printed only when converts = 1). A missing crossing is a functional miss
(converts = 0), not an error.

It exits non-zero when a simulation fails (an ngspice error, a run that did not finish, an
unparsed line, a failed measure other than the two delays), when the netlist or the header is
not what it expects, and when a delay is zero or negative.
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from anysupply import spice, subckt, template  # noqa: E402  (stdlib-only modules of the project)

CELL = "cclc_1"
PORTS = {"A": "a", "X": "x", "VDDH": "vh", "VDDL": "vl", "VSS": "0"}
INPUT_RAMP_PS = 100.0  # A's ramp, 0 to 100% of VDDL
LOAD_FF = 10.0  # X to VSS
EDGE_NS = (1.0, 5.0)  # A rises, A falls
PHASE_NS = 4.0  # each phase lasts this long after its edge
SETTLE_NS = 0.1  # the level is read this long before the phase ends
MAX_STEP_PS = 5.0
LEVEL = 0.10  # within 10% of a rail

MOS_LIB = re.compile(r"^(\s*\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+)mos_[a-z]+(_mismatch)?(\s*)$", re.IGNORECASE)
TEMP_LINE = re.compile(r"^\s*\.temp\b", re.IGNORECASE)
PARAM_LINE = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)
SUPPLY_PARAMS = {"vdd", "vddl"}


class BenchError(RuntimeError):
    """The bench could not give its figures."""


def temp_tag(temp: float) -> str:
    """-40 -> tm40, 125 -> t125."""
    return f"tm{int(-temp)}" if temp < 0 else f"t{int(temp)}"


def cross_header(header: str, process: str) -> str:
    """signoff's header with the MOS sections set to `process`, and no temperature or supply values."""
    return _rewritten(header, process, keep_mismatch=False)


def corner_header(header: str, process: str) -> str:
    """As cross_header, but a MOS section's mismatch suffix stays (mos_tt_mismatch becomes mos_ss_mismatch
    for process ss): a sample that signoff draws (samples = N, with its .option seed) is run at `process`."""
    return _rewritten(header, process, keep_mismatch=True)


def _rewritten(header: str, process: str, keep_mismatch: bool) -> str:
    out, mos_lv = [], 0
    for line in header.splitlines():
        m = MOS_LIB.match(line)
        if m:
            mos_lv += "cornermoslv" in line.lower()
            suffix = (m.group(2) or "") if keep_mismatch else ""
            out.append(f"{m.group(1)}mos_{process}{suffix}{m.group(3)}")
            continue
        if TEMP_LINE.match(line):
            continue
        m = PARAM_LINE.match(line)
        if m:
            names = {part.split("=")[0].strip().lower() for part in re.split(r"\s+(?=\w+\s*=)", m.group(1).strip())}
            if names & SUPPLY_PARAMS:
                if names - SUPPLY_PARAMS:
                    raise BenchError(f"header line sets supplies and other parameters together: {line.strip()}")
                continue
        out.append(line)
    if mos_lv != 1:
        raise BenchError(f"the header has {mos_lv} cornerMOSlv.lib lines; one was expected")
    return "\n".join(out) + "\n"


def seed_of(text: str) -> int:
    """signoff's SIGNOFF_SEED: empty for nominal devices (0), else a whole number of at least 1."""
    if text.strip() == "":
        return 0
    try:
        seed = int(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED is {text!r}, not a whole number") from None
    if seed < 1:
        raise BenchError(f"SIGNOFF_SEED is {seed}, not a seed")
    return seed


def subckt_ports(netlist: str, cell: str = CELL) -> list[str]:
    """The port names of `cell` in the netlist, in order (the project's .subckt reader, anysupply.subckt)."""
    try:
        return list(subckt.parse(netlist, cell).ports)
    except subckt.SubcktError as error:
        raise BenchError(f"the netlist: {error}") from None


def instance(ports: list[str]) -> str:
    """The DUT line, its nodes in the netlist's own port order."""
    nodes = {subckt.fold(p): node for p, node in PORTS.items()}  # SPICE names are case-blind
    if sorted(subckt.fold(p) for p in ports) != sorted(nodes):
        raise BenchError(f"{CELL} has ports {ports}; expected {sorted(PORTS)}")
    return "XDUT " + " ".join(nodes[subckt.fold(p)] for p in ports) + f" {CELL}"


def deck(header: str, netlist_path: str, ports: list[str], temp: float, vddh: float, vddl: float) -> str:
    """One transient at one temperature."""
    rise, fall = EDGE_NS
    ramp = INPUT_RAMP_PS * 1e-3
    stop = fall + PHASE_NS
    at_high = fall - SETTLE_NS
    at_low = stop - SETTLE_NS
    return f"""convert_cclc_1 at the cross corner, {temp:g} C
{header.rstrip()}
.temp {temp:g}
.param vdd={vddh} vddl={vddl}
.include {netlist_path}
{instance(ports)}
VH vh 0 {vddh}
VL vl 0 {vddl}
VA a 0 pwl(0 0 {rise}n 0 {rise + ramp:.4f}n {vddl} {fall}n {vddl} {fall + ramp:.4f}n 0)
CL x 0 {LOAD_FF}f
.tran 1p {stop}n 0 {MAX_STEP_PS}p
.meas tran tplh trig v(a) val={vddl / 2} td={rise}n rise=1 targ v(x) val={vddh / 2} td={rise}n rise=1
.meas tran tphl trig v(a) val={vddl / 2} td={fall}n fall=1 targ v(x) val={vddh / 2} td={fall}n fall=1
.meas tran x_high find v(x) at={at_high}n
.meas tran x_low find v(x) at={at_low}n
{spice.control_block("run")}.end
"""


def figures(per_temp: dict[float, dict[str, float]], vddh: float) -> list[tuple[str, float]]:
    """The printed figures from each temperature's measures (x_high, x_low; tplh, tphl where measured)."""
    out: list[tuple[str, float]] = []
    all_ok, delays = True, []
    for temp, values in per_temp.items():
        tag = temp_tag(temp)
        for name in ("x_high", "x_low"):
            if name not in values:
                raise BenchError(f"{tag}: {name} was not measured")
        for name in ("tplh", "tphl"):
            if name in values and values[name] <= 0:
                raise BenchError(f"{tag}: {name} = {values[name]:g} s is not a delay")
        # An edge converts when X crosses 50% of VDDH after it (its delay was measured) and
        # ends its phase within LEVEL of the rail. X stuck at a rail converts neither edge.
        rise_ok = "tplh" in values and values["x_high"] >= (1 - LEVEL) * vddh
        fall_ok = "tphl" in values and values["x_low"] <= LEVEL * vddh
        out += [(f"{tag}_rise_ok", int(rise_ok)), (f"{tag}_fall_ok", int(fall_ok))]
        out += [(f"{tag}_x_high_v", values["x_high"]), (f"{tag}_x_low_v", values["x_low"])]
        for name in ("tplh", "tphl"):
            if name in values:
                out.append((f"{tag}_{name}_ps", values[name] * 1e12))
                delays.append(values[name] * 1e12)
        all_ok = all_ok and rise_ok and fall_ok
    if not per_temp:
        raise BenchError("no temperature was run")
    out.append(("converts", int(all_ok)))
    if all_ok:
        out.append(("tpd_max_ps", max(delays)))
    return out


def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as err:
        print(f"convert_cclc_1: {err.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        cross = template.corners()["cross"]
        header = cross_header(header_path.read_text(), cross.process)
        ports = subckt_ports(netlist_path.read_text())
        jobs = [
            spice.Job(
                name=f"convert_{temp_tag(t)}",
                deck=deck(header, str(netlist_path.resolve()), ports, t, cross.vddh, cross.vddl),
                may_fail=("tplh", "tphl"),
            )
            for t in cross.temps
        ]
        results = spice.run_many(jobs, folder)
        per_temp = {}
        for t, result in zip(cross.temps, results):
            if not isinstance(result, spice.Values):
                raise BenchError(f"{temp_tag(t)}: {result}")
            per_temp[t] = result.values
        lines = figures(per_temp, cross.vddh)
    except (BenchError, spice.SpiceError, OSError) as err:
        print(f"convert_cclc_1: {err}", file=sys.stderr)
        return 1
    print(f"* cross corner: process {cross.process}, VDDH {cross.vddh} V, VDDL {cross.vddl} V")
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
