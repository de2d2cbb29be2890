"""First sizes of dfflc_mscc_1 on the schematic: clock-to-Q at a 17 fF load and D's capacitance at tt,
capture at ss and at the cross corner (-40 C and 125 C), with a fast and a 1.5 ns CLK slew.

    .venv/bin/python studies/mscc/sizing.py --trial SET    # CHOSEN with each change of TRIALS[SET] (topology, latch, latch_margin, master)
    .venv/bin/python studies/mscc/sizing.py --margin       # CHOSEN, then narrower write stacks
    .venv/bin/python studies/mscc/sizing.py --check        # the committed schematic, cells/dfflc_mscc_1/dfflc_mscc_1.spice
    .venv/bin/python studies/mscc/sizing.py --check --netlist build/extracted/dfflc_mscc_1.spice

Bench (one deck per corner, CLK slew and size vector), period P:
- CLK rises at 0.5P, 1.5P, ... 4.5P (50% points). Fast slew: a 60 ps ramp through two inv_2 (the library's
  VDDL inverter, its schematic). Slow slew: a straight ramp of 2.5 ns from 0 to VDDL (1.5 ns from 20% to 80%)
  on CLK itself, with P = 10 ns.
- D is driven by inv_2 from a 60 ps ramp; a 0 V source between inv_2's Y and D carries D's current. D rises
  at 1.1P (CLK low), falls at 2.1P (CLK low), rises at 2.7P (CLK high), falls at 3.7P (CLK high).
- Q drives 17 fF to VSS.
- captures: Q within 10% of the VDDH rails at 1.3P (low: D's rise at 1.1P not yet taken), 2.3P (high),
  3.3P (low; D's rise at 2.7P, while CLK was high, not taken), 4.3P (high), 5.3P (low).
- clock-to-Q: CLK at VDDL/2 to Q at VDDH/2, the edge at 1.5P (Q rises) and at 2.5P (Q falls).
- D's capacitance: the charge into D over each D edge (from 0.1 ns before it to 0.1 ns before the next
  CLK edge) over VDDL; the figure is the largest of the four.
ngspice, one thread a run, one folder a run (anysupply.spice); runs in build/studies/mscc.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from anysupply import deckheader, spice, template  # noqa: E402

RUNS = ROOT / "build" / "studies" / "mscc"
LOAD_F = 17e-15
CIN_MAX_FF = 3.0
FRACTION = 0.10
FAST_P, SLOW_P = 5e-9, 10e-9
SLOW_RAMP = 2.5e-9  # 0 to 100%: 1.5 ns from 20% to 80%, the largest CLK slew of the tables
BAND = {"n": 1.18, "pl": 1.12, "ph": 1.17}


# Simulation conditions: tt, ss and the cross corner at -40 C and 125 C, from the template.
Corner = template.OperatingPoint


def corners() -> list[Corner]:
    return template.operating_points()


# name -> (band, drain, gate, source, size key); body: VSS for "n", VDDL for "pl", VDDH for "ph".
# Variant "cki": CKB = !CLK and CKI = !CKB on VDDL clock the master and the write stacks' feet.
# Variant "clk": one clock inverter (CKB = !CLK); the master takes CLK and CKB, the feet take CLK itself.
# shared_foot: one clocked foot under both sides' data nMOS. buffered: MB2 = !M drives the S side's data
# nMOS; unbuffered, MB (the clocked inverters' node) drives them.
def devices(variant: str = "clk", shared_foot: bool = False, buffered: bool = True) -> list[tuple[str, str, str, str, str, str]]:
    if variant not in ("cki", "clk"):
        raise ValueError(f"unknown variant {variant!r}")
    ck = "CKI" if variant == "cki" else "CLK"
    out = [("XNC1", "n", "CKB", "CLK", "VSS", "wnc1"), ("XPC1", "pl", "CKB", "CLK", "VDDL", "wpc1")]
    if variant == "cki":
        out += [("XNC2", "n", "CKI", "CKB", "VSS", "wnc"), ("XPC2", "pl", "CKI", "CKB", "VDDL", "wpc")]
    out += [
        # master input: a clocked inverter, on while CLK is low; D reaches gates only
        ("XND1", "n", "N1", "D", "VSS", "wnd"),
        ("XND2", "n", "MB", "CKB", "N1", "wnd"),
        ("XPD1", "pl", "P1", "D", "VDDL", "wpd"),
        ("XPD2", "pl", "MB", ck, "P1", "wpd"),
        # master: M = !MB, and a clocked inverter from M back to MB, on while CLK is high
        ("XNM", "n", "M", "MB", "VSS", "wnm"),
        ("XPM", "pl", "M", "MB", "VDDL", "wpm"),
        ("XNF1", "n", "N2", "M", "VSS", "wnf"),
        ("XNF2", "n", "MB", ck, "N2", "wnf"),
        ("XPF1", "pl", "P2", "M", "VDDL", "wpf"),
        ("XPF2", "pl", "MB", "CKB", "P2", "wpf"),
    ]
    if buffered:
        # MB2 = !M drives the S side's write chains, so that MB, the clocked inverters' node, carries no large gate
        out += [("XNB", "n", "MB2", "M", "VSS", "wnb"), ("XPB", "pl", "MB2", "M", "VDDL", "wpb")]
    sb = "MB2" if buffered else "MB"
    # converter write stacks, on while CLK is high: M high pulls SB low, MB2 (or MB) high pulls S low
    if shared_foot:
        out += [("XNW1", "n", "SB", "M", "W", "wwb"), ("XNW3", "n", "S", sb, "W", "wws"),
                ("XNW2", "n", "W", ck, "VSS", "wwf")]
    else:
        out += [("XNW1", "n", "SB", "M", "W1", "wwb"), ("XNW2", "n", "W1", ck, "VSS", "wwb"),
                ("XNW3", "n", "S", sb, "W2", "wws"), ("XNW4", "n", "W2", ck, "VSS", "wws")]
    out += [
        # cross-coupled VDDH latch: the converter's pMOS pair and the slave's hold
        ("XPL1", "ph", "SB", "S", "VDDH", "wpl1"),
        ("XPL2", "ph", "S", "SB", "VDDH", "wpl2"),
        ("XNL1", "n", "SB", "S", "VSS", "wnl"),
        ("XNL2", "n", "S", "SB", "VSS", "wnl"),
        # output inverter on VDDH: Q = !SB
        ("XNO", "n", "Q", "SB", "VSS", "wno"),
        ("XPO", "ph", "Q", "SB", "VDDH", "wpo"),
    ]
    return out


LENGTHS = {"XPL1": "lpl1", "XPL2": "lpl2"}  # the rest are 0.13 um
BODY = {"n": "VSS", "pl": "VDDL", "ph": "VDDH"}


def fingers(band: str, w: float) -> int:
    return max(1, math.ceil(w / BAND[band] - 1e-9))


def subckt(sz: dict[str, float]) -> str:
    lines = [".subckt dfflc_mscc_1 CLK D Q VDDH VDDL VSS"]
    buffered = bool(sz.get("buffered", True))
    for name, band, d, g, s, key in devices(sz.get("variant", "clk"), bool(sz.get("shared_foot", False)), buffered):
        model = "sg13_lv_nmos" if band == "n" else "sg13_lv_pmos"
        w = sz[key]
        length = sz[LENGTHS[name]] if name in LENGTHS else 0.13
        lines.append(f"{name} {d} {g} {s} {BODY[band]} {model} w={w:.2f}u l={length:.2f}u ng={fingers(band, w)}")
    if not buffered:
        lines.append("VMB2 MB2 MB 0")  # the bench's master figure reads MB2: here it is MB
    # Wiring estimates from the extracted layout (`--wired`): capacitance to VSS on the long master nets.
    for net, c_ff in sz.get("wiring", {}).items():
        lines.append(f"CW_{net} {net} VSS {c_ff:.2f}f")
    lines.append(".ends dfflc_mscc_1")
    return "\n".join(lines) + "\n"


def deck(corner: Corner, cell: str, slow: bool) -> str:
    vh, vl = corner.vddh, corner.vddl
    p = SLOW_P if slow else FAST_P
    inv_2 = ROOT / "cells" / "inv_2" / "inv_2.spice"
    ns = lambda f: f"{f * p * 1e9:.4f}n"  # noqa: E731
    r = 0.06e-9
    if slow:
        pts = ["0 0"]
        for k in range(5):
            t0 = (k + 0.5) * p
            pts += [f"{(t0 - SLOW_RAMP / 2) * 1e9:.4f}n 0", f"{(t0 + SLOW_RAMP / 2) * 1e9:.4f}n {vl:.4f}",
                    f"{(t0 + p / 2 - SLOW_RAMP / 2) * 1e9:.4f}n {vl:.4f}", f"{(t0 + p / 2 + SLOW_RAMP / 2) * 1e9:.4f}n 0"]
        clock = f"VCLK clk 0 PWL({' '.join(pts)})\n"
    else:
        # two inv_2 from a ramp: the ramp's 50% points lead CLK's by the pair's delay (about 40 ps at tt)
        clock = (f"VCLK c0 0 PULSE(0 {vl:.4f} {(0.5 * p - r / 2) * 1e9:.4f}n 60p 60p {(p / 2 - r) * 1e9:.4f}n {p * 1e9:.4f}n)\n"
                 f"XC1 c0 c1 vh vd 0 inv_2\nXC2 c1 clk vh vd 0 inv_2\n")

    def edge(f, up):
        a, b = (0, vl) if up else (vl, 0)
        return f"{ns(f)} {a:.4f} {(f * p + r) * 1e9:.4f}n {b:.4f}"
    # D through two inv_2 from a PWL: the PWL has D's sense
    dpwl = f"0 0 {edge(1.1, True)} {edge(2.1, False)} {edge(2.7, True)} {edge(3.7, False)}"
    hi, lo = (1 - FRACTION) * vh, FRACTION * vh
    checks = [(1.3, "low"), (2.3, "high"), (3.3, "low"), (4.3, "high"), (5.3, "low")]
    meas = "\n".join(f"meas tran q{k} find v(q) at={ns(f)}" for k, (f, _) in enumerate(checks))
    tests = "\n".join(
        f"if q{k} {'>' if s == 'low' else '<'} {(lo if s == 'low' else hi):.4f}\n  let captures = 0\nend"
        for k, (f, s) in enumerate(checks))
    windows = [(1.1, 1.48), (2.1, 2.48), (2.7, 2.98), (3.7, 3.98)]  # D edges to before the next CLK edge
    if slow:
        windows = [(a, b - SLOW_RAMP / p / 2) for a, b in windows]
    qd = "\n".join(f"meas tran qd{k} integ i(vdm) from={(a * p - 0.1e-9) * 1e9:.4f}n to={ns(b)}"
                   for k, (a, b) in enumerate(windows))
    cin = "\n".join(f"let cin{k}_ff = abs(qd{k}) / {vl:.4f} * 1e15\nprint cin{k}_ff" for k in range(4))
    head = deckheader.header(corner.process, corner.temp, f"dfflc_mscc_1 sizing bench at {corner.tag}: VDDH {vh:.3f} V, "
                             f"VDDL {vl:.3f} V, {corner.temp:g} C, {'slow' if slow else 'fast'} CLK", includes=[inv_2])
    return "\n".join(head) + f"""
{cell}
VH vh 0 {vh:.4f}
VL vl 0 {vl:.4f}
VD vd 0 {vl:.4f}
{clock}VDIN d0 0 PWL({dpwl})
XD1 d0 d1 vh vd 0 inv_2
XD2 d1 d2 vh vd 0 inv_2
VDM d2 d 0
XF clk d q vh vl 0 dfflc_mscc_1
CL q 0 {LOAD_F:.3e}
.nodeset v(q)=0 v(xf.sb)={vh:.4f} v(xf.s)=0 v(xf.m)=0 v(xf.mb)={vl:.4f}
""" + spice.control_block(f"""tran 2p {ns(5.4)} 0 10p
{meas}
let captures = 1
{tests}
print captures
meas tran tcq_rise trig v(clk) val={vl / 2:.4f} td={ns(1.2)} rise=1 targ v(q) val={vh / 2:.4f} td={ns(1.2)} rise=1
meas tran tcq_fall trig v(clk) val={vl / 2:.4f} td={ns(2.2)} rise=1 targ v(q) val={vh / 2:.4f} td={ns(2.2)} fall=1
{qd}
{cin}
meas tran master_d1 trig v(d) val={vl / 2:.4f} td={ns(1.0)} rise=1 targ v(xf.mb2) val={vl / 2:.4f} td={ns(1.0)} fall=1
meas tran master_d0 trig v(d) val={vl / 2:.4f} td={ns(2.0)} fall=1 targ v(xf.mb2) val={vl / 2:.4f} td={ns(2.0)} rise=1""") + ".end\n"


@dataclass
class Result:
    name: str
    tcq_rise_ps: float
    tcq_fall_ps: float
    cin_ff: float
    captures: dict[str, bool]
    tcq: dict[str, tuple[float, float]]
    master: dict[str, tuple[float, float]]  # D to MB2 at VDDL/2, D rising and falling: the master's share of setup

    @property
    def tcq_ps(self) -> float:
        return (self.tcq_rise_ps + self.tcq_fall_ps) / 2

    def line(self) -> str:
        cap = " ".join(f"{k}:{'ok' if v else 'MISS'}" for k, v in self.captures.items())
        return (f"{self.name}: tt clock-to-Q {self.tcq_ps:.1f} ps (rise {self.tcq_rise_ps:.1f}, fall {self.tcq_fall_ps:.1f}) "
                f"| D {self.cin_ff:.3f} fF | {cap}")


CIN_NAMES = tuple(f"cin{i}_ff" for i in range(4))


def largest_cin(outcome) -> float:
    """D's capacitance: the largest of the four edges' charge over swing, in fF. A missing figure raises."""
    if not isinstance(outcome, (spice.Values, spice.Miss)):
        raise spice.SpiceError(f"no run to read D's capacitance from: {outcome!r}")
    missing = [n for n in CIN_NAMES if n not in outcome.values]
    if missing:
        raise spice.SpiceError(f"{outcome.log}: D's capacitance figures {missing} were not printed")
    return max(outcome.values[n] for n in CIN_NAMES)


def evaluate(batch: list[tuple[str, str]], tag: str) -> list[Result]:
    """batch: (name, subcircuit text or include line). One job per corner, CLK slew and entry."""
    plan = [(c, slow) for c in corners() for slow in (False, True)]
    jobs = []
    for name, cell in batch:
        for c, slow in plan:
            jobs.append(spice.Job(f"{tag}_{name}_{c.tag}_{'slow' if slow else 'fast'}", deck(c, cell, slow),
                                  declared={"captures": 0}, may_fail=("tcq_rise", "tcq_fall", "master_d1", "master_d0")))
    outcomes = spice.run_many(jobs, RUNS)
    results = []
    for k, (name, _) in enumerate(batch):
        outs = outcomes[k * len(plan):(k + 1) * len(plan)]
        caps, tcq, master = {}, {}, {}
        for (c, slow), o in zip(plan, outs):
            key = f"{c.tag}/{'1.5ns' if slow else 'fast'}"
            caps[key] = isinstance(o, spice.Values)
            tcq[key] = (o.values.get("tcq_rise", math.inf) * 1e12, o.values.get("tcq_fall", math.inf) * 1e12)
            master[key] = (o.values.get("master_d1", math.inf) * 1e12, o.values.get("master_d0", math.inf) * 1e12)
        cin = largest_cin(outs[0])
        results.append(Result(name, *tcq["tt/fast"], cin, caps, tcq, master))
    return results


# The committed sizes (um), in this bench's form: each side's two write chains are one device of two
# fingers here (w is the total), two devices of 1.18 um in the cell. The master's input clocked inverter is
# widened for setup within D's 3 fF; M and MB2 drive the write stacks and the long master wiring; the
# write stacks are wide, so that the VDDL-driven nMOS beat the VDDH pMOS at the cross corner; the VDDH
# pMOS pair narrow and long, XPL1 (SB's pull-up, which drives Q's inverter) the shorter.
CHOSEN = {"variant": "clk", "shared_foot": False, "buffered": True,
          "wnc1": 0.30, "wpc1": 0.45, "wnc": 0.30, "wpc": 0.45, "wwf": 2.36,
          "wnd": 0.45, "wpd": 0.60, "wnf": 0.45, "wpf": 0.60, "wnm": 0.90, "wpm": 1.00, "wnb": 0.90, "wpb": 1.00,
          "wwb": 2.36, "wws": 2.36, "wpl1": 0.30, "lpl1": 0.40, "wpl2": 0.30, "lpl2": 0.60, "wnl": 0.30,
          "wno": 0.74, "wpo": 1.12}
# Capacitance to VSS on the long master nets, from the extracted layout (signoff extract, 2026-12-19): the
# sum of each net's wiring capacitances in build/extracted/dfflc_mscc_1.spice, rounded.
WIRING = {"M": 8.0, "MB": 5.2, "MB2": 6.5, "CKB": 5.5, "CLK": 7.4}
LEAST_MASTER = {"wnd": 0.30, "wpd": 0.30, "wnf": 0.30, "wpf": 0.30, "wnm": 0.30, "wpm": 0.45, "wnb": 0.60, "wpb": 0.90}
TRIALS = {
    # the clocking and the slave's data drive
    "topology": {"chosen": {}, "two_clock_inverters": {"variant": "cki", "wnc": 0.60, "wpc": 0.90},
                 "shared_foot": {"shared_foot": True}, "unbuffered": {"buffered": False}},
    # the VDDH pMOS pair's lengths
    "latch": {f"l1_{a}_l2_{b}": {"lpl1": a, "lpl2": b} for a in (0.30, 0.40, 0.50) for b in (0.40, 0.60)},
    # the faster lengths of "latch" with the write stacks at 75% of their width: the margin kept
    "latch_margin": {f"l1_{a}_l2_{b}_write_75pct": {"lpl1": a, "lpl2": b, "wwb": 1.77, "wws": 1.77}
                     for a, b in ((0.30, 0.40), (0.30, 0.60), (0.35, 0.50), (0.40, 0.60))},
    # the master's widths, with and without the layout's wiring
    "master": {"chosen": {}, "least_master": LEAST_MASTER, "chosen_wired": {"wiring": WIRING},
               "least_master_wired": dict(LEAST_MASTER, wiring=WIRING)},
}


def trial(overrides: dict[str, dict[str, float]]) -> list[Result]:
    batch = [(name, subckt(dict(CHOSEN, **o))) for name, o in overrides.items()]
    results = evaluate(batch, "trial")
    for name, r in zip(overrides, results):
        print(r.line(), flush=True)
        print("   tcq (rise, fall) ps:", " ".join(f"{k}=({a:.0f},{b:.0f})" for k, (a, b) in r.tcq.items()), flush=True)
        print("   D to MB2 (D rise, D fall) ps:", " ".join(f"{k}=({a:.0f},{b:.0f})" for k, (a, b) in r.master.items()), flush=True)
    return results


def margin() -> list[Result]:
    """CHOSEN, then the write stacks at 75%, 62% and 50% of their width: the capture margin at each corner."""
    trials = {"chosen": {}, "write_75pct": {"wwb": 1.77, "wws": 1.77}, "write_62pct": {"wwb": 1.47, "wws": 1.47},
              "write_50pct": {"wwb": 1.18, "wws": 1.18}}
    return trial(trials)


def check(netlist: Path) -> Result:
    r = evaluate([(netlist.stem, f".include {netlist}")], "check")[0]
    print(r.line())
    print("   tcq (rise, fall) ps:", " ".join(f"{k}=({a:.1f},{b:.1f})" for k, (a, b) in r.tcq.items()))
    print("   D to MB2 (D rise, D fall) ps:", " ".join(f"{k}=({a:.1f},{b:.1f})" for k, (a, b) in r.master.items()))
    return r


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="run the bench on a netlist")
    parser.add_argument("--netlist", type=Path, default=ROOT / "cells" / "dfflc_mscc_1" / "dfflc_mscc_1.spice")
    parser.add_argument("--trial", choices=sorted(TRIALS), help="CHOSEN with each change of one set of TRIALS")
    parser.add_argument("--margin", action="store_true", help="CHOSEN, then narrower write stacks")
    args = parser.parse_args()
    if args.check:
        check(args.netlist.resolve())
    elif args.margin:
        margin()
    elif args.trial:
        trial(TRIALS[args.trial])
    else:
        parser.print_help()
