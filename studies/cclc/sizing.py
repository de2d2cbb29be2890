"""Sizing of cclc_1 on the schematic: delay at a 17 fF load and A's capacitance at tt, conversion at ss
and at the cross corner (-40 C and 125 C).

    .venv/bin/python studies/cclc/sizing.py            # the coordinate search from START
    .venv/bin/python studies/cclc/sizing.py --margin   # CHOSEN, then narrower pull-downs
    .venv/bin/python studies/cclc/sizing.py --check    # the committed schematic, cells/cclc_1/cclc_1.spice

Bench (one deck per corner and size vector): A is driven by inv_2 (the library's VDDL inverter, its
schematic) from a 60 ps ramp on VDDL; a 0 V source between inv_2's Y and A carries A's current. X drives
17 fF to VSS. A rises at 1 ns and falls at 6 ns.
- delay: A at VDDL/2 to X at VDDH/2, each edge; the figure is the mean of the two edges;
- A's capacitance: the charge into A over the rising edge (0.9 to 3 ns) and over the falling edge
  (5.9 to 8 ns), each over VDDL; the figure is the larger;
- converts: X within 10% of each VDDH rail 4.9 ns after each edge of A (as in docs/vddl.md).
ngspice, one thread a run, one folder a run (anysupply.spice); runs in build/studies/cclc.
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

RUNS = ROOT / "build" / "studies" / "cclc"
LOAD_F = 17e-15
CIN_MAX_FF = 3.0  # the brief's bound on A's capacitance
CIN_SEARCH_FF = 2.9  # the search's bound on the schematic: room for the layout's wiring on A
FRACTION = 0.10
# Finger widths the template's bands allow (docs/template.md), um.
BAND = {"n": 1.18, "pl": 1.12, "ph": 1.17}


# Simulation conditions: tt, ss and the cross corner at -40 C and 125 C, from the template.
Corner = template.OperatingPoint


def corners() -> list[Corner]:
    return template.operating_points()


# Devices: name -> (band, drain, gate, source and body). Widths are totals in um; fingers from the band.
DEVICES = {
    "wni": ("n", "AB", "A", "VSS"),
    "wpi": ("pl", "AB", "A", "VDDL"),
    "wn1": ("n", "XB", "A", "VSS"),
    "wn2": ("n", "XT", "AB", "VSS"),
    "wp1": ("ph", "XB", "XT", "VDDH"),
    "wp2": ("ph", "XT", "XB", "VDDH"),
    "wno": ("n", "X", "XB", "VSS"),
    "wpo": ("ph", "X", "XB", "VDDH"),
}


def fingers(band: str, w: float) -> int:
    return max(1, math.ceil(w / BAND[band] - 1e-9))


def subckt(sizes: dict[str, float]) -> str:
    lines = [".subckt cclc_1 A X VDDH VDDL VSS"]
    for name, (band, d, g, s) in DEVICES.items():
        model = "sg13_lv_nmos" if band == "n" else "sg13_lv_pmos"
        w = sizes[name]
        length = sizes.get("l" + name[1:], 0.13)
        lines.append(f"X{name[1:].upper()} {d} {g} {s} {s} {model} w={w:.3f}u l={length:.3f}u ng={fingers(band, w)}")
    lines.append(".ends cclc_1")
    return "\n".join(lines) + "\n"


def deck(corner: Corner, cell: str) -> str:
    """cell: the text of a .subckt cclc_1 (or an .include line)."""
    vh, vl = corner.vddh, corner.vddl
    inv_2 = ROOT / "cells" / "inv_2" / "inv_2.spice"
    hi, lo = (1 - FRACTION) * vh, FRACTION * vh
    head = deckheader.header(corner.process, corner.temp, f"cclc_1 sizing bench at {corner.tag}: VDDH {vh:.3f} V, "
                             f"VDDL {vl:.3f} V, {corner.temp:g} C", includes=[inv_2])
    return "\n".join(head) + f"""
{cell}
VH vh 0 {vh:.4f}
VL vl 0 {vl:.4f}
VD vd 0 {vl:.4f}
VIN a0 0 PWL(0 {vl:.4f} 0.94n {vl:.4f} 1n 0 5.94n 0 6n {vl:.4f})
XD a0 a1 vh vd 0 inv_2
VAM a1 a 0
XC a x vh vl 0 cclc_1
CL x 0 {LOAD_F:.3e}
* The starting state (A low), so that the operating point needs no gmin stepping.
.nodeset v(a)=0 v(xc.ab)={vl:.4f} v(xc.xb)={vh:.4f} v(xc.xt)=0 v(x)=0
""" + spice.control_block(f"""tran 1p 11n 0 5p
meas tran tplh trig v(a) val={vl / 2:.4f} rise=1 targ v(x) val={vh / 2:.4f} rise=1
meas tran tphl trig v(a) val={vl / 2:.4f} fall=1 targ v(x) val={vh / 2:.4f} fall=1
meas tran qa_rise integ i(vam) from=0.9n to=3n
meas tran qa_fall integ i(vam) from=5.9n to=8n
meas tran x_high find v(x) at=5.9n
meas tran x_low find v(x) at=10.9n
let cin_rise_ff = qa_rise / {vl:.4f} * 1e15
let cin_fall_ff = -qa_fall / {vl:.4f} * 1e15
print cin_rise_ff
print cin_fall_ff
let converts = 1
if x_high < {hi:.4f}
  let converts = 0
end
if x_low > {lo:.4f}
  let converts = 0
end
print converts""") + ".end\n"


@dataclass
class Result:
    sizes: dict[str, float]
    delay_ps: float
    tplh_ps: float
    tphl_ps: float
    cin_ff: float
    converts: dict[str, bool]

    @property
    def feasible(self) -> bool:
        return self.cin_ff < CIN_MAX_FF and all(self.converts.values())

    def line(self) -> str:
        size = " ".join(f"{k}={v:.2f}" for k, v in self.sizes.items())
        conv = " ".join(f"{k}:{'ok' if v else 'MISS'}" for k, v in self.converts.items())
        return (f"{size} | delay {self.delay_ps:.1f} ps (rise {self.tplh_ps:.1f}, fall {self.tphl_ps:.1f}) "
                f"| Cin {self.cin_ff:.3f} fF | {conv}")


def evaluate(batch: list[tuple[str, str]], tag: str) -> list[Result]:
    """batch: (name, subcircuit text or include line). One job per corner and entry."""
    jobs = []
    for name, cell in batch:
        for corner in corners():
            # A point that does not switch is a miss of the search, not an error: its delays may fail.
            jobs.append(spice.Job(f"{tag}_{name}_{corner.tag}", deck(corner, cell),
                                  declared={"converts": 0}, may_fail=("tplh", "tphl")))
    outcomes = spice.run_many(jobs, RUNS)
    results = []
    per = len(corners())
    for k, (name, _) in enumerate(batch):
        outs = outcomes[k * per:(k + 1) * per]
        tt = outs[0]
        conv = {c.tag: isinstance(o, spice.Values) for c, o in zip(corners(), outs)}
        v = tt.values
        if "tplh" in v and "tphl" in v:
            rise, fall = v["tplh"] * 1e12, v["tphl"] * 1e12
        else:
            rise = fall = math.inf
        cin = max(v.get("cin_rise_ff", math.inf), v.get("cin_fall_ff", math.inf))
        results.append(Result({}, (rise + fall) / 2, rise, fall, cin, conv))
    return results


def objective(r: Result) -> float:
    """Mean delay; an infeasible point is pushed up by how far it misses."""
    penalty = 0.0
    if r.cin_ff >= CIN_SEARCH_FF:
        penalty += 1000 * (r.cin_ff - CIN_SEARCH_FF + 0.01)
    penalty += 1000 * sum(not ok for ok in r.converts.values())
    return r.delay_ps + penalty


# Widths (w..) and the cross-coupled pair's lengths (lp1, lp2) in um. A long, narrow pMOS pair lets the
# VDDL-driven pull-downs win at the cross corner without widening A's nMOS.
START = {"wni": 0.30, "wpi": 0.30, "wn1": 0.70, "wn2": 1.20, "wp1": 0.30, "wp2": 0.30, "wno": 0.62, "wpo": 1.20,
         "lp1": 0.45, "lp2": 0.45}
# 0.30 um is the least width with a Cont in the Activ (Cnt.a 0.16, Cnt.c 0.07 each side): the
# project's mos_stack draws no dog-bone.
LOWER = {"wni": 0.30, "wpi": 0.30, "wn1": 0.30, "wn2": 0.30, "wp1": 0.30, "wp2": 0.30, "wno": 0.30, "wpo": 0.30,
         "lp1": 0.13, "lp2": 0.13}
UPPER = {"wni": 2.0, "wpi": 2.24, "wn1": 3.54, "wn2": 4.72, "wp1": 2.34, "wp2": 2.34, "wno": 3.54, "wpo": 4.68,
         "lp1": 1.0, "lp2": 1.0}
STEPS = (0.25, 0.10, 0.04)  # relative steps of the coordinate search
MAX_ROUNDS = 6  # rounds of the coordinate search at each step


def snap(w: float) -> float:
    return round(round(w / 0.01) * 0.01, 2)


def search(start: dict[str, float] = START) -> dict[str, float]:
    """A coordinate search: at each step size, try each width up and down in one batch; keep the best
    move of the batch; stop a step size when no move improves. Deterministic; counts bounded."""
    best = dict(start)
    best_r = evaluate([("start", subckt(best))], "s0")[0]
    best_r.sizes = dict(best)
    print("start", best_r.line(), flush=True)
    count = 1
    for step in STEPS:
        for rnd in range(MAX_ROUNDS):
            cands = []
            for key in best:
                for sign in (+1, -1):
                    trial = dict(best)
                    trial[key] = snap(min(UPPER[key], max(LOWER[key], best[key] * (1 + sign * step))))
                    if trial[key] != best[key]:
                        cands.append(trial)
            results = evaluate([(f"c{i}", subckt(c)) for i, c in enumerate(cands)], f"s{count}")
            count += 1
            for c, r in zip(cands, results):
                r.sizes = c
            pick = min(results, key=objective)
            print(f"step {step} round {rnd}: best of {len(cands)}: {pick.line()}", flush=True)
            if objective(pick) < objective(best_r) - 0.05:
                best, best_r = pick.sizes, pick
            else:
                break
    print("chosen", best_r.line())
    return best


CHOSEN = {"wni": 0.30, "wpi": 0.30, "wn1": 0.70, "wn2": 1.16, "wp1": 0.30, "wp2": 0.30, "wno": 0.62, "wpo": 0.75,
          "lp1": 0.50, "lp2": 0.26}


def margin() -> list[Result]:
    """The committed sizes (CHOSEN, one finger a device), then each VDDL-driven pull-down made narrower
    until the cross corner at -40 C misses: the conversion margin that the layout's parasitics may use."""
    trials = [dict(CHOSEN)] + [dict(CHOSEN, wn1=w) for w in (0.66, 0.62, 0.58)] \
        + [dict(CHOSEN, wn2=w) for w in (1.00, 0.90, 0.80)]
    results = evaluate([(f"m{i}", subckt(d)) for i, d in enumerate(trials)], "margin")
    for d, r in zip(trials, results):
        r.sizes = d
        print(r.line())
    return results


def check() -> Result:
    spice_file = ROOT / "cells" / "cclc_1" / "cclc_1.spice"
    r = evaluate([("cclc_1", f".include {spice_file}")], "check")[0]
    print(r.line())
    return r


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="run the bench on cells/cclc_1/cclc_1.spice")
    parser.add_argument("--margin", action="store_true", help="CHOSEN and narrower pull-downs at every corner")
    args = parser.parse_args()
    if args.check:
        check()
    elif args.margin:
        margin()
    else:
        search()
