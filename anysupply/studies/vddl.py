"""The VDDL sweep (Library design, section 3): the figures that choose VDDL_NOM.

Run by `python -m anysupply vddl`. On schematics (studies/vddl/*.sp, provisional sizes), with the kit's
PSP models through ngspice:

- at tt, 25 C, VDDH = 1.2 V, for each VDDL point from 0.70 to 1.10 V in 25 mV steps (17 points):
  the FO4 delay and energy of a VDDL inverter chain, and once of the same chain at VDDH; the delay,
  energy and static VDDH current of the CCLC; the clock-to-QN delay and the energy per cycle of the PHL
  (for the CVS model's flip-flop figures), and once of the same PHL with clock, data and VDDL all at VDDH
  (the single-supply reference flip-flop);
- the constraint, at each point: the CCLC converts, and the MSCC and the PHL capture both data values
  (the output within 10% of the VDDH rails at the end of the cycle), at ss (125 C) and at the cross
  corner (sf, -40 C and 125 C). The corner supplies come from `template.corners(point)`: the corner
  VDDL is a factor of the point's VDDL, never a fixed voltage (second review of the plan, case 2);
- the objective: the CVS power ratio of `anysupply.studies.cvs`, fed with the tt ratios, averaged over
  the lambda and wedge distributions and logic depths 12, 20 and 40 FO4. The choice is the feasible
  point with the least objective.

A point that fails the constraint is recorded as infeasible: its deck prints `converts = 0` or
`captured = 0`, which `anysupply.spice` returns as a declared Miss. Any other failure stops the sweep.
Every job is one transient; a Budget bounds the count and the run prints planned and done.

Measurement definitions (the same in every deck):
- delays at 50% of each node's own supply; a figure is the mean of the rising and the falling output;
- the FO4 stage is the third of five inverters, each loaded by the next stage and three more inverters;
  its energy is the charge drawn from its own supply source over one full input cycle, times that supply;
- the CCLC input comes through two VDDL inverters and its output X drives four VDDH inverters; its energy
  is the charge from its own VDDH and VDDL sources over one 10 ns cycle (A rises and falls once), times
  each supply; its static VDDH current is from a DC solution of a second instance, for A = 0 and A = VDDL,
  and the table gives the larger;
- flip-flop benches: D and CLK come through two inverters on their own VDDL sources, the output carries
  17 fF (as the bench of "Level conversion for dual-supply systems", Section IV-B); clock period 5 ns, CLK high from 1.5 to 3.0 ns of each
  cycle, D changes 0.25 ns into a cycle. Cycles: 0 and 1 hold D = 0, cycle 2 raises D, cycle 3 holds it,
  cycle 4 lowers it. Capture is judged at 4.9 ns into cycles 2 and 4;
- flip-flop energy per cycle sums the charge from VDDH, VDDL, the clock driver's and the data driver's
  sources, each times its supply, over each 5 ns cycle; the mean weights D transitions at 10% each way
  (Section IV-B): 0.4 (E00 + E11) + 0.1 (E01 + E10).
"""
from __future__ import annotations

import argparse
import csv
import datetime
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import deckheader, spice, template
from . import cvs

REPO = Path(__file__).resolve().parents[2]
STUDY = REPO / "studies" / "vddl"
DOC = REPO / "docs" / "vddl.md"
CSV = STUDY / "vddl_sweep.csv"
RUN_ROOT = REPO / "build" / "vddl"

POINTS = tuple(round(0.70 + 0.025 * i, 3) for i in range(17))
TT_TEMP = 25.0
CAPTURE_FRACTION = 0.10  # the output within 10% of the VDDH rails
FF_LOAD = 17e-15  # F, as the bench of "Level conversion for dual-supply systems", Section IV-B
DATA_ACTIVITY = 0.10  # D transitions per cycle, each way (Section IV-B)
PERIOD = 5e-9
BUDGET_LIMIT = 220  # transients for the full sweep: 17 x 12 + 2 references = 206 planned

SUBCIRCUITS = ("inv.sp", "cclc.sp", "mscc.sp", "phl.sp")


@dataclass(frozen=True)
class Condition:
    """Process, temperature and the two supplies of one simulation."""

    name: str
    process: str
    temp: float
    vddh: float
    vddl: float

    @property
    def tag(self) -> str:
        t = f"m{int(-self.temp)}" if self.temp < 0 else f"{int(self.temp)}"
        return f"{self.name}_{t}C"


def tt_condition(vddl: float) -> Condition:
    c = template.corners(vddl)["tt"]
    return Condition("tt", c.process, c.temp, c.vddh, c.vddl)


def constraint_conditions(vddl: float) -> list[Condition]:
    """The corners of the constraint for one nominal VDDL: ss at its temperature, cross at both."""
    table = template.corners(vddl)
    out = []
    for name in ("ss", "cross"):
        c = table[name]
        for t in c.temps:
            out.append(Condition(name, c.process, t, c.vddh, c.vddl))
    return out


# ---------------------------------------------------------------- decks
def _fmt(x: float) -> str:
    return f"{x:.6g}"


def header(title: str, cond: Condition) -> str:
    """The deck header (anysupply.deckheader) with the study's subcircuits included."""
    paths = [STUDY / name for name in SUBCIRCUITS]
    lines = deckheader.header(cond.process, cond.temp, title, includes=paths)
    for path in paths:
        if not path.is_file():
            raise spice.SpiceError(f"{path}: subcircuit file missing")
    return "\n".join(lines) + "\n"


def fo4_deck(v: float) -> str:
    """FO4 chain of five as_inv on one supply v; stage 3 on its own source VM."""
    cond = Condition("tt", "tt", TT_TEMP, v, v)
    body = [
        f"VDD vdd 0 {_fmt(v)}",
        f"VM vm 0 {_fmt(v)}",
        f"VIN n0 0 PULSE(0 {_fmt(v)} 0.5n 50p 50p 1.95n 4n)",
    ]
    for k in range(1, 6):
        supply = "vm" if k == 3 else "vdd"
        body.append(f"X{k} n{k - 1} n{k} {supply} 0 as_inv")
        for j in range(3):
            body.append(f"XL{k}_{j} n{k} l{k}_{j} vdd 0 as_inv")
    half = _fmt(v / 2)
    control = f"""tran 2p 9n 0 5p
meas tran fo4_tphl trig v(n2) val={half} rise=2 targ v(n3) val={half} fall=2
meas tran fo4_tplh trig v(n2) val={half} fall=2 targ v(n3) val={half} rise=2
meas tran fo4_q integ i(vm) from=4.3n to=8.3n
let fo4_energy = -fo4_q * {_fmt(v)}
print fo4_energy
"""
    return header(f"FO4 chain at {v:.3f} V", cond) + "\n".join(body) + "\n" + spice.control_block(control) + ".end\n"


def cclc_deck(cond: Condition, measure: bool) -> str:
    """The CCLC: A rises at 1 ns and falls at 6 ns; X judged at 5.9 and 10.9 ns.

    With `measure` (tt), also its delays, energy and static VDDH current."""
    vh, vl = cond.vddh, cond.vddl
    body = [
        f"VH vh 0 {_fmt(vh)}",
        f"VL vl 0 {_fmt(vl)}",
        f"VDRV vdrv 0 {_fmt(vl)}",
        f"VLOAD vload 0 {_fmt(vh)}",
        f"VIN a0 0 PULSE(0 {_fmt(vl)} 1n 30p 30p 5n 20n)",
        "XD1 a0 a1 vdrv 0 as_inv",
        "XD2 a1 a vdrv 0 as_inv",
        "XC a x vh vl 0 as_cclc",
    ]
    body += [f"XL{j} x l{j} vload 0 as_inv" for j in range(4)]
    lo, hi = _fmt(CAPTURE_FRACTION * vh), _fmt((1 - CAPTURE_FRACTION) * vh)
    control = f"""tran 2p 11n 0 10p
meas tran x_high find v(x) at=5.9n
meas tran x_low find v(x) at=10.9n
let converts = 1
if x_high < {hi}
  let converts = 0
end
if x_low > {lo}
  let converts = 0
end
print converts
"""
    if measure:
        body += [
            f"VHS vhs 0 {_fmt(vh)}",
            f"VLS vls 0 {_fmt(vl)}",
            "VAS as 0 0",
            "XS as xs vhs vls 0 as_cclc",
        ]
        control += f"""meas tran cclc_tplh trig v(a) val={_fmt(vl / 2)} rise=1 targ v(x) val={_fmt(vh / 2)} rise=1
meas tran cclc_tphl trig v(a) val={_fmt(vl / 2)} fall=1 targ v(x) val={_fmt(vh / 2)} fall=1
meas tran cclc_qh integ i(vh) from=0.5n to=10.5n
meas tran cclc_ql integ i(vl) from=0.5n to=10.5n
let cclc_energy = -cclc_qh * {_fmt(vh)} - cclc_ql * {_fmt(vl)}
print cclc_energy
dc VAS 0 {_fmt(vl)} {_fmt(vl)}
let cclc_istat_a0 = -vhs#branch[0]
let cclc_istat_a1 = -vhs#branch[1]
print cclc_istat_a0
print cclc_istat_a1
"""
    title = f"CCLC at {cond.tag}, VDDH {vh:.3f} V, VDDL {vl:.3f} V"
    return header(title, cond) + "\n".join(body) + "\n" + spice.control_block(control) + ".end\n"


FF_CELLS = {"mscc": ("as_mscc", "q", +1), "phl": ("as_phl", "qn", -1)}  # subckt, output, sense


def ff_deck(cell: str, cond: Condition, measure: bool, swing: float | None = None) -> str:
    """A flip-flop bench (see the module docstring). `swing` overrides the D and CLK level (default VDDL)."""
    if cell not in FF_CELLS:
        raise ValueError(f"unknown flip-flop {cell!r}")
    sub, out, sense = FF_CELLS[cell]
    vh, vl = cond.vddh, cond.vddl
    vin = vl if swing is None else swing
    t = PERIOD
    body = [
        f"VH vh 0 {_fmt(vh)}",
        f"VL vl 0 {_fmt(vl)}",
        f"VCK vck 0 {_fmt(vin)}",
        f"VDD_D vdd_d 0 {_fmt(vin)}",
        f"VCLK c0 0 PULSE(0 {_fmt(vin)} 1.5n 30p 30p 1.47n {_fmt(t)})",
        "XC1 c0 c1 vck 0 as_inv",
        "XC2 c1 clk vck 0 as_inv",
        f"VDATA d0 0 PWL(0 0 10.25n 0 10.28n {_fmt(vin)} 20.25n {_fmt(vin)} 20.28n 0)",
        "XD1 d0 d1 vdd_d 0 as_inv",
        "XD2 d1 d vdd_d 0 as_inv",
        f"XF d clk {out} vh vl 0 {sub}",
        f"CL {out} 0 {_fmt(FF_LOAD)}",
    ]
    lo, hi = _fmt(CAPTURE_FRACTION * vh), _fmt((1 - CAPTURE_FRACTION) * vh)
    # after cycle 2 (D = 1) and cycle 4 (D = 0)
    first_ok, second_ok = (f"out_d1 < {hi}", f"out_d0 > {lo}") if sense > 0 else (f"out_d1 > {lo}", f"out_d0 < {hi}")
    control = f"""tran 2p 25n 0 10p
meas tran out_d1 find v({out}) at=14.9n
meas tran out_d0 find v({out}) at=24.9n
let captured = 1
if {first_ok}
  let captured = 0
end
if {second_ok}
  let captured = 0
end
print captured
"""
    if measure:
        edge1, edge0 = ("rise", "fall") if sense > 0 else ("fall", "rise")
        control += f"""meas tran {cell}_tcq_d1 trig v(clk) val={_fmt(vin / 2)} td=11n rise=1 targ v({out}) val={_fmt(vh / 2)} td=11n {edge1}=1
meas tran {cell}_tcq_d0 trig v(clk) val={_fmt(vin / 2)} td=21n rise=1 targ v({out}) val={_fmt(vh / 2)} td=21n {edge0}=1
"""
        for k in range(1, 5):
            a, b = f"{k * 5}n", f"{(k + 1) * 5}n"
            control += f"""meas tran qh{k} integ i(vh) from={a} to={b}
meas tran ql{k} integ i(vl) from={a} to={b}
meas tran qc{k} integ i(vck) from={a} to={b}
meas tran qd{k} integ i(vdd_d) from={a} to={b}
let e{k} = -qh{k} * {_fmt(vh)} - ql{k} * {_fmt(vl)} - (qc{k} + qd{k}) * {_fmt(vin)}
"""
        a = DATA_ACTIVITY
        control += f"let {cell}_energy = {_fmt(0.5 - a)} * (e1 + e3) + {_fmt(a)} * (e2 + e4)\nprint {cell}_energy\n"
    title = f"{cell.upper()} at {cond.tag}, VDDH {vh:.3f} V, VDDL {vl:.3f} V, inputs {vin:.3f} V"
    return header(title, cond) + "\n".join(body) + "\n" + spice.control_block(control) + ".end\n"


# ---------------------------------------------------------------- plan and results
def _vtag(v: float) -> str:
    return f"{v:.3f}".replace(".", "p")


def plan(points=POINTS) -> list[spice.Job]:
    """Every job of the sweep, in a fixed order."""
    for v in points:
        if not 0.70 - 1e-9 <= v <= 1.10 + 1e-9:
            raise ValueError(f"VDDL point {v} V lies outside the sweep's 0.70 to 1.10 V")
    vh = template.VDDH
    jobs = [
        spice.Job("fo4_vddh", fo4_deck(vh)),
        spice.Job("phl_ref_vddh", ff_deck("phl", Condition("tt", "tt", TT_TEMP, vh, vh), True), declared={"captured": 0}),
    ]
    for v in points:
        tag = _vtag(v)
        tt = tt_condition(v)
        jobs.append(spice.Job(f"fo4_{tag}", fo4_deck(v)))
        jobs.append(spice.Job(f"cclc_tt_{tag}", cclc_deck(tt, True), declared={"converts": 0}))
        jobs.append(spice.Job(f"phl_tt_{tag}", ff_deck("phl", tt, True), declared={"captured": 0}))
        for cond in constraint_conditions(v):
            jobs.append(spice.Job(f"cclc_{cond.tag}_{tag}", cclc_deck(cond, False), declared={"converts": 0}))
            for cell in FF_CELLS:
                jobs.append(spice.Job(f"{cell}_{cond.tag}_{tag}", ff_deck(cell, cond, False), declared={"captured": 0}))
    return jobs


def constraint_names(v: float) -> list[str]:
    return [f"{cell}_{c.tag}" for c in constraint_conditions(v) for cell in ("cclc", *FF_CELLS)]


@dataclass
class Row:
    vddl: float
    fo4_delay: float  # s
    fo4_energy: float  # J per cycle
    cclc_delay: float  # s
    cclc_energy: float  # J per cycle
    cclc_istat: float  # A, larger of the two states
    phl_tcq: float  # s
    phl_energy: float  # J per cycle
    checks: dict[str, bool]  # constraint name -> passed
    misses: dict[str, str] = field(default_factory=dict)
    objective: float = math.nan
    logic_objective: float = math.nan  # the same mean, combinational logic alone (not the objective)
    ratios: dict = field(default_factory=dict)

    @property
    def feasible(self) -> bool:
        return all(self.checks.values())


def _mean(values: spice.Values, a: str, b: str) -> float:
    return 0.5 * (values[a] + values[b])


def _need_values(result, name: str) -> spice.Values:
    if isinstance(result, spice.Miss):
        raise spice.SpiceError(f"{name}: a measurement job missed ({result.reason}); tt figures cannot be taken")
    if not isinstance(result, spice.Values):
        raise spice.SpiceError(f"{name}: no result")
    return result


def collect(points, jobs: list[spice.Job], results: list) -> tuple[dict, list[Row]]:
    """Turn the job results into the reference figures and one Row a point."""
    if len(jobs) != len(results):
        raise spice.SpiceError(f"{len(jobs)} jobs but {len(results)} results")
    by_name = dict(zip([j.name for j in jobs], results))
    fo4h = _need_values(by_name["fo4_vddh"], "fo4_vddh")
    ref = _need_values(by_name["phl_ref_vddh"], "phl_ref_vddh")
    reference = {
        "fo4_delay": _mean(fo4h, "fo4_tphl", "fo4_tplh"),
        "fo4_energy": fo4h["fo4_energy"],
        "phl_tcq": _mean(ref, "phl_tcq_d1", "phl_tcq_d0"),
        "phl_energy": ref["phl_energy"],
    }
    rows = []
    for v in points:
        tag = _vtag(v)
        fo4 = _need_values(by_name[f"fo4_{tag}"], f"fo4_{tag}")
        cc = by_name[f"cclc_tt_{tag}"]
        ph = by_name[f"phl_tt_{tag}"]
        checks, misses = {}, {}
        for name in constraint_names(v):
            r = by_name[f"{name}_{tag}"]
            checks[name] = isinstance(r, spice.Values)
            if isinstance(r, spice.Miss):
                misses[name] = r.reason
        # tt itself is part of the constraint: a miss at tt makes the point infeasible, with no tt figures
        checks["cclc_tt"] = isinstance(cc, spice.Values)
        checks["phl_tt"] = isinstance(ph, spice.Values)
        nan = math.nan
        row = Row(
            vddl=v,
            fo4_delay=_mean(fo4, "fo4_tphl", "fo4_tplh"),
            fo4_energy=fo4["fo4_energy"],
            cclc_delay=_mean(cc, "cclc_tplh", "cclc_tphl") if checks["cclc_tt"] else nan,
            cclc_energy=cc["cclc_energy"] if checks["cclc_tt"] else nan,
            cclc_istat=max(cc["cclc_istat_a0"], cc["cclc_istat_a1"]) if checks["cclc_tt"] else nan,
            phl_tcq=_mean(ph, "phl_tcq_d1", "phl_tcq_d0") if checks["phl_tt"] else nan,
            phl_energy=ph["phl_energy"] if checks["phl_tt"] else nan,
            checks=checks,
            misses=misses,
        )
        rows.append(row)
    return reference, rows


def model_inputs(reference: dict, row: Row) -> cvs.Ratios:
    """The CVS model's inputs at one point, from the measured figures."""
    return cvs.Ratios(
        delay_ratio=row.fo4_delay / reference["fo4_delay"],
        energy_ratio=row.fo4_energy / reference["fo4_energy"],
        lcff_penalty=(row.phl_tcq - reference["phl_tcq"]) / reference["fo4_delay"],
        ff_energy_single=reference["phl_energy"] / (reference["fo4_energy"] / 2),
        ff_energy_lcff=row.phl_energy / (reference["fo4_energy"] / 2),
    )


def evaluate(reference: dict, rows: list[Row]) -> Row:
    """Fill each feasible row's objective and return the chosen row."""
    candidates = {}
    for row in rows:
        if not row.feasible:
            continue
        inputs = model_inputs(reference, row)
        try:
            row.ratios = cvs.power_ratios(inputs)
            row.logic_objective = cvs.objective(cvs.power_ratios(inputs, flip_flops=False))
        except cvs.TimingMiss as miss:
            row.checks["cvs_timing"] = False
            row.misses["cvs_timing"] = str(miss)
            row.ratios = {}
            continue
        row.objective = cvs.objective(row.ratios)
        candidates[row.vddl] = row.objective
    best = cvs.choose(candidates)
    return next(r for r in rows if r.vddl == best)


# ---------------------------------------------------------------- the case 1 probe
PROBE_DECK = STUDY / "static_probe.sp"


def static_probe(vddl: float = template.VDDL_NOM, root: Path = RUN_ROOT / "static_probe") -> dict[str, float]:
    """Second review of the plan, case 1: a VDDH pMOS gated by an internal VDDL inverter.

    Returns the VDDH currents and the ratios of methods (a) and (b) for both input states."""
    text = PROBE_DECK.read_text()
    marker = ".param vddl="
    if marker not in text:
        raise spice.SpiceError(f"{PROBE_DECK}: no '{marker}' line")
    lines = [f".param vddl={_fmt(vddl)}" if ln.startswith(marker) else ln for ln in text.splitlines()]
    result = spice.run(spice.Job("static_probe", "\n".join(lines) + "\n"), root)
    values = _need_values(result, "static_probe")
    out = dict(values.values)
    for state in ("in0", "in1"):
        nominal = values[f"i_nom_{state}"]
        out[f"ratio_a_{state}"] = nominal / values[f"i_a_{state}"]
        out[f"ratio_b_{state}"] = nominal / values[f"i_b_{state}"]
    return out


# ---------------------------------------------------------------- writers
def _ps(x):
    return "-" if math.isnan(x) else f"{x * 1e12:.1f}"


def _fj(x):
    return "-" if math.isnan(x) else f"{x * 1e15:.2f}"


def _na(x):
    return "-" if math.isnan(x) else f"{x * 1e9:.3g}"


CSV_FIELDS = [
    "vddl_V", "fo4_delay_ps", "fo4_energy_fJ", "fo4_delay_ratio", "fo4_energy_ratio",
    "cclc_delay_ps", "cclc_energy_fJ", "cclc_istat_vddh_nA", "phl_tcq_ps", "phl_energy_fJ",
    "lcff_penalty_fo4",
]


def write_csv(path: Path, reference: dict, rows: list[Row], command: str, date: str) -> None:
    checks = sorted({k for r in rows for k in r.checks})
    cases = [f"{d}_{n}" for d in cvs.DISTRIBUTIONS for n in cvs.DEPTHS]
    with open(path, "w", newline="") as fh:
        fh.write(f"# generated by anysupply.studies.vddl ({command}, {date}); do not edit\n")
        w = csv.writer(fh)
        w.writerow(CSV_FIELDS + [f"ok_{c}" for c in checks] + ["feasible", "objective", "logic_alone"] + [f"cvs_{c}" for c in cases])
        for r in rows:
            pen = (r.phl_tcq - reference["phl_tcq"]) / reference["fo4_delay"]
            w.writerow(
                [f"{r.vddl:.3f}", _ps(r.fo4_delay), _fj(r.fo4_energy),
                 f"{r.fo4_delay / reference['fo4_delay']:.4f}", f"{r.fo4_energy / reference['fo4_energy']:.4f}",
                 _ps(r.cclc_delay), _fj(r.cclc_energy), _na(r.cclc_istat), _ps(r.phl_tcq), _fj(r.phl_energy),
                 "-" if math.isnan(pen) else f"{pen:.3f}"]
                + [int(r.checks[c]) for c in checks]
                + [int(r.feasible), "-" if math.isnan(r.objective) else f"{r.objective:.4f}",
                   "-" if math.isnan(r.logic_objective) else f"{r.logic_objective:.4f}"]
                + [f"{r.ratios[c]:.4f}" if c in r.ratios else "-" for c in cases]
            )


def _flags(row: Row, cell: str) -> str:
    out = []
    for key in (f"{cell}_ss_125C", f"{cell}_cross_m40C", f"{cell}_cross_125C"):
        out.append("ok" if row.checks[key] else "miss")
    return "/".join(out)


def _floor_note(rows: list[Row], chosen: Row) -> str:
    """One sentence on where the choice lies against the feasibility floor."""
    feasible = [r for r in rows if r.feasible]
    lowest = min(feasible, key=lambda r: r.vddl)
    below = [r for r in rows if r.vddl < lowest.vddl]
    if chosen is not lowest:
        return f"The choice lies above the lowest feasible point, {lowest.vddl:.3f} V."
    text = "The choice is the lowest feasible point"
    objs = [r.objective for r in sorted(feasible, key=lambda r: r.vddl)]
    if all(a < b for a, b in zip(objs, objs[1:])):
        text += ": over the feasible points the objective rises with VDDL"
    if below:
        nxt = max(below, key=lambda r: r.vddl)
        failed = ", ".join(k for k, ok in sorted(nxt.checks.items()) if not ok)
        text += f"; the next point down, {nxt.vddl:.3f} V, fails {failed}"
    return text + "."


def write_doc(path: Path, reference: dict, rows: list[Row], chosen: Row, probe: dict, command: str, date: str,
              budget: str, seconds: float) -> None:
    """docs/vddl.md: the table, the choice, the objective in words, the probe of case 1, and the run."""
    pen_ref = reference["phl_tcq"]
    lines = [
        "<!-- generated by anysupply.studies.vddl (python -m anysupply vddl); do not edit -->",
        "# VDDL: the sweep and the choice",
        "",
        f"Run: `{command}` on {date}, {seconds:.0f} s wall time; {budget}.",
        "The same run wrote `studies/vddl/vddl_sweep.csv` (the table's figures, each corner check on its own,",
        "the logic-alone figure and each of the six CVS cases).",
        "",
        f"**Chosen: VDDL_NOM = {chosen.vddl:.3f} V** (objective {chosen.objective:.4f}), "
        "the least objective among the feasible points.",
        _floor_note(rows, chosen),
        "",
        "## What was run",
        "",
        "Schematics only (`studies/vddl/*.sp`): an inverter (the kit's sg13g2_inv_1 sizes), a provisional CCLC,",
        "a provisional MSCC and a provisional PHL. Their sizes are provisional: picked from a few trial runs of the",
        "constraint benches, not swept for energy or delay. The cells that the library builds will have their own,",
        "and the feasibility floor below belongs to these provisional circuits. ngspice with the kit's PSP models,",
        "one thread a run, one job a point and condition.",
        "",
        "- tt, 25 C, VDDH 1.20 V, each VDDL point: the FO4 delay and energy of a VDDL inverter chain; the CCLC's",
        "  delay, energy and static VDDH current; the PHL's clock-to-QN delay and energy per cycle.",
        "- tt, 25 C, once at 1.20 V: the same inverter chain (the VDDH reference) and the same PHL with clock, data",
        "  and VDDL all at VDDH (the single-supply reference flip-flop of the CVS model).",
        "- The constraint at each point: the CCLC converts (X within 10% of the VDDH rails 4.9 ns after each edge",
        "  of A), and the MSCC and the PHL capture both data values (Q or QN within 10% of the VDDH rails 4.9 ns",
        "  into the cycle after each capturing edge), at ss (process ss, VDDH 1.08 V, VDDL 0.9 x the point, 125 C)",
        "  and at cross (process sf, VDDH 1.32 V, VDDL 0.9 x the point, -40 C and 125 C). The corner VDDL is a",
        "  factor of the point's VDDL (`template.corners`), never a fixed voltage. The tt runs are also judged.",
        "- Definitions: delays at 50% of each node's own supply, the mean of the rising and falling output.",
        "  FO4 energy: the charge of one stage's own supply over a full input cycle, times that supply. CCLC energy:",
        "  both supplies over one cycle of A (one rise, one fall), the load's supply excluded; X drives four VDDH",
        "  inverters. CCLC static VDDH current: DC, the larger of A = 0 and A = VDDL. Flip-flops: D and CLK through",
        "  two inverters on their own sources, 17 fF on the output, clock period 5 ns; energy per cycle from VDDH,",
        "  VDDL and both drivers' sources, weighted 0.4 (E00 + E11) + 0.1 (E01 + E10) (D changes at 10% of cycles",
        "  each way, as in the bench of 'Level conversion for dual-supply systems', Section IV-B).",
        "",
        "Not run: extracted netlists, other temperatures at tt, the ff corner, mismatch, supply bounce, setup and",
        "hold. The MSCC's tt figures are not taken (it enters only the constraint).",
        "",
        "Checks of these figures, in `tests/test_vddl.py` and `tests/test_cvs.py` (a separate run, not this one):",
        "at tt, 0.90 V, the FO4 delay of each edge and the FO4 energy (within 2%), the CCLC delay of each edge and",
        "its energy (5%) and static VDDH current (1%), and the PHL clock-to-QN of each data value (2%) and energy",
        "per cycle (5%) are compared with two benches written apart (`tests/cases/vddl/`); the CVS model is compared",
        "with cases worked out in the tests' comments; an infeasible point is recorded from a canned log.",
        "",
        "## Reference figures (tt, 25 C, 1.20 V)",
        "",
        f"- FO4 delay of the VDDH chain: {reference['fo4_delay'] * 1e12:.1f} ps; FO4 stage energy: "
        f"{reference['fo4_energy'] * 1e15:.2f} fJ per cycle.",
        f"- Single-supply PHL: clock-to-QN {pen_ref * 1e12:.1f} ps, energy {reference['phl_energy'] * 1e15:.2f} fJ per cycle.",
        "",
        "## The table",
        "",
        "Delays in ps, energies in fJ per cycle, static current in nA. Ratios are over the VDDH reference.",
        "Feasibility columns read ss 125 C / cross -40 C / cross 125 C. The objective is given for feasible points.",
        "",
        "| VDDL (V) | FO4 (ps) | FO4 E (fJ) | delay ratio | energy ratio | CCLC (ps) | CCLC E (fJ) | CCLC I(VDDH) (nA) "
        "| PHL tCQ (ps) | PHL E (fJ) | LCFF penalty (FO4) | CCLC | MSCC | PHL | feasible | objective |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        pen = (r.phl_tcq - pen_ref) / reference["fo4_delay"]
        obj = "-" if math.isnan(r.objective) else f"{r.objective:.4f}"
        mark = " **(chosen)**" if r is chosen else ""
        lines.append(
            f"| {r.vddl:.3f}{mark} | {_ps(r.fo4_delay)} | {_fj(r.fo4_energy)} | {r.fo4_delay / reference['fo4_delay']:.3f} "
            f"| {r.fo4_energy / reference['fo4_energy']:.3f} | {_ps(r.cclc_delay)} | {_fj(r.cclc_energy)} | {_na(r.cclc_istat)} "
            f"| {_ps(r.phl_tcq)} | {_fj(r.phl_energy)} | {'-' if math.isnan(pen) else f'{pen:.2f}'} "
            f"| {_flags(r, 'cclc')} | {_flags(r, 'mscc')} | {_flags(r, 'phl')} | {'yes' if r.feasible else 'no'} | {obj} |"
        )
    infeasible = [r for r in rows if not r.feasible]
    lines += ["", "## Infeasible points", ""]
    if not infeasible:
        lines.append("None: every point met the constraint.")
    for r in infeasible:
        failed = ", ".join(f"{k} ({r.misses.get(k, 'miss')})" for k, ok in sorted(r.checks.items()) if not ok)
        lines.append(f"- {r.vddl:.3f} V: {failed}.")
    lines += [
        "",
        "## The objective",
        "",
        "The objective is the mean, over the lambda and wedge path-delay distributions and logic depths 12, 20 and",
        "40 FO4 (six cases), of the power of the CVS structure over the power of the single-supply design, from the",
        "path model of Sections II-A and II-B in `anysupply/studies/cvs.py`. Its inputs at each point are measured",
        "here at tt: the VDDL FO4 delay and energy over the VDDH ones; the LCFF's delay penalty, the PHL's",
        "clock-to-QN at the point minus the single-supply PHL's, in VDDH FO4 delays; both flip-flops' energies per",
        "cycle, in units of one VDDH FO4 stage transition. The point with the least objective among the feasible",
        "points is chosen.",
        "",
        "The model's assumptions (the module's docstring gives them in full):",
        "",
        "- Paths are chains of n inverter stages between flip-flops, one launching flip-flop a path; each stage drives",
        "  the next stage and an FO3-equivalent side load (three inverter inputs), so a stage is one FO4 delay.",
        "- Path counts over n = 1..D: lambda, min(n, D + 1 - n) (a triangle peaking at D/2); wedge, n (most paths at",
        "  n = D). The insets of that paper's Fig. 3 and Fig. 14 could not be read from the text available; these",
        "  shapes are the project's reading of the names.",
        "- Slack of a path of n stages: D - n FO4 before conversion, D - n - penalty after every flip-flop becomes an LCFF.",
        "- A path with negative slack keeps VDDH and is upsized by one common factor (logical effort: parasitic 1,",
        "  load 4, the load held fixed); its energy grows with the size.",
        "- A path with positive slack gets VDDL stages from its end backwards, each costing (delay ratio - 1) FO4,",
        "  until the next would make the slack negative.",
        "- Each stage makes 0.2 output transitions a cycle (D changes at 10% of cycles each way, rippling down the",
        "  path); each flip-flop spends its measured energy per cycle at that activity.",
        "",
        "Per case at each feasible point (CVS power over single-supply power):",
        "",
        "| VDDL (V) | " + " | ".join(f"{d} {n}" for d in cvs.DISTRIBUTIONS for n in cvs.DEPTHS) + " | objective | logic alone |",
        "|---|" + "---|" * (len(cvs.DISTRIBUTIONS) * len(cvs.DEPTHS) + 2),
    ]
    for r in rows:
        if r.ratios:
            cells = " | ".join(f"{r.ratios[f'{d}_{n}']:.4f}" for d in cvs.DISTRIBUTIONS for n in cvs.DEPTHS)
            lines.append(f"| {r.vddl:.3f} | {cells} | {r.objective:.4f} | {r.logic_objective:.4f} |")
    scored = [r for r in rows if r.ratios]
    logic_best = min(scored, key=lambda r: (r.logic_objective, -r.vddl))
    share = {f"{d}_{n}": cvs.flip_flop_share(d, n, model_inputs(reference, chosen)) for d in cvs.DISTRIBUTIONS for n in cvs.DEPTHS}
    lines += [
        "",
        f"In this model the flip-flops carry {min(share.values()) * 100:.0f}% to {max(share.values()) * 100:.0f}% of the",
        "single-supply power (one flip-flop a path, clocked every cycle; logic at 0.2 transitions a stage a cycle), so",
        "the LCFF's energy, which falls with VDDL, weighs most in the objective. The combinational logic alone",
        f"(last column, not the objective) is least at {logic_best.vddl:.3f} V ({logic_best.logic_objective:.4f}): below that",
        "point the slower VDDL stages and the larger LCFF penalty leave fewer stages to replace.",
    ]
    lines += [
        "",
        "## Second review of the plan, case 1: a VDDH pMOS gated by an internal VDDL inverter",
        "",
        f"Deck `studies/vddl/static_probe.sp`, tt, 25 C, VDDH 1.20 V, VDDL {probe['vddl']:.3f} V (the chosen point), from the same run.",
        "An input IN drives an inverter supplied from VDDL inside the cell; its output drives the gate of a VDDH",
        "inverter (a sg13_lv_pmos on VDDH). The figure is the VDDH current with IN at VDDL swing over the VDDH current",
        "in the same state with IN at VDDH swing, two ways: (a) only IN is raised to VDDH; (b) IN and the VDDL supply",
        "are raised to VDDH together.",
        "",
        "| state | I(VDDH), IN at VDDL swing (nA) | (a) I(VDDH) (nA) | (a) ratio | (b) I(VDDH) (nA) | (b) ratio |",
        "|---|---|---|---|---|---|",
    ]
    for state, label in (("in0", "IN = 0 (VDDH pMOS gate at VDDL)"), ("in1", "IN high (VDDH pMOS gate at 0)")):
        lines.append(
            f"| {label} | {probe[f'i_nom_{state}'] * 1e9:.4g} | {probe[f'i_a_{state}'] * 1e9:.4g} | {probe[f'ratio_a_{state}']:.3g} "
            f"| {probe[f'i_b_{state}'] * 1e9:.4g} | {probe[f'ratio_b_{state}']:.3g} |"
        )
    worst_a = max(probe["ratio_a_in0"], probe["ratio_a_in1"])
    worst_b = max(probe["ratio_b_in0"], probe["ratio_b_in1"])
    lines += [
        "",
        f"Worst state: (a) {worst_a:.3g}, (b) {worst_b:.3g}. Method (a) leaves the internal inverter's output at VDDL",
        "in the IN = 0 state, so the fault is present in both terms of its ratio; method (b) lifts that node to VDDH.",
        "",
    ]
    path.write_text("\n".join(lines))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m anysupply vddl", description="the VDDL sweep (Library design, section 3)")
    parser.add_argument("--points", help="comma-separated VDDL points in V (default: the 17 of the sweep)")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--root", type=Path, default=RUN_ROOT, help="run folders (default build/vddl)")
    parser.add_argument("--no-write", action="store_true", help="print only; write neither the doc nor the CSV")
    args = parser.parse_args(argv if argv is not None else sys.argv[1:])
    points = POINTS if not args.points else tuple(round(float(x), 3) for x in args.points.split(","))
    command = "python -m anysupply vddl" + (" " + " ".join(argv) if argv else "")
    date = datetime.date.today().isoformat()
    start = datetime.datetime.now()

    jobs = plan(points)
    budget = spice.Budget("vddl sweep", BUDGET_LIMIT)
    print(f"vddl: {len(points)} points, {len(jobs)} jobs, {sum(j.transients for j in jobs)} transients planned "
          f"(bound {BUDGET_LIMIT}), {args.workers} workers")
    results = spice.run_many(jobs, args.root, budget=budget, workers=args.workers)
    print(budget.report())
    reference, rows = collect(points, jobs, results)
    if not any(r.feasible for r in rows):
        for r in rows:
            print(f"  {r.vddl:.3f} V infeasible: {sorted(k for k, ok in r.checks.items() if not ok)}")
        raise SystemExit("vddl: no feasible point")
    chosen = evaluate(reference, rows)
    probe = static_probe(chosen.vddl, args.root / "static_probe")
    probe["vddl"] = chosen.vddl
    seconds = (datetime.datetime.now() - start).total_seconds()

    for r in rows:
        state = f"objective {r.objective:.4f}" if r.feasible else "infeasible: " + ", ".join(
            k for k, ok in sorted(r.checks.items()) if not ok)
        print(f"  {r.vddl:.3f} V  FO4 {r.fo4_delay * 1e12:6.1f} ps  {state}")
    print(f"vddl: chosen VDDL_NOM = {chosen.vddl:.3f} V (objective {chosen.objective:.4f})")
    print(f"vddl: case 1 probe at {chosen.vddl:.3f} V: (a) {probe['ratio_a_in0']:.3g} / {probe['ratio_a_in1']:.3g}, "
          f"(b) {probe['ratio_b_in0']:.3g} / {probe['ratio_b_in1']:.3g} (IN = 0 / IN high)")
    if not args.no_write:
        write_csv(CSV, reference, rows, command, date)
        write_doc(DOC, reference, rows, chosen, probe, command, date, budget.report(), seconds)
        print(f"vddl: wrote {DOC.relative_to(REPO)} and {CSV.relative_to(REPO)}")
    return 0
