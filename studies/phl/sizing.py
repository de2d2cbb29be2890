"""First sizes of dfflc_phl_1 on the schematic: capture at every corner with a slow clock, then clock-to-QN,
pulse width and D's capacitance at tt.

    .venv/bin/python studies/phl/sizing.py --check            # the committed schematic, cells/dfflc_phl_1/dfflc_phl_1.spice
    .venv/bin/python studies/phl/sizing.py --check --include build/extracted/dfflc_phl_1.spice
    .venv/bin/python studies/phl/sizing.py --trial k=v ...    # CHOSEN with some sizes changed (um)
    .venv/bin/python studies/phl/sizing.py --search           # the coordinate search from START
    add --margin to --check or --trial to capture at the margin corners too

Two benches, one deck per corner and size vector. QN drives 17 fF to VSS ("Level conversion for dual-supply
systems", Section IV-B). D is driven by inv_2 (its schematic) on its own VDDL source from a 60 ps ramp; a
0 V source between inv_2's Y and D carries D's current.

- capture (tt, ss, cross at -40 C and 125 C): CLK is an ideal ramp from 0 to VDDL whose 20 to 80% time is
  1.5 ns (0 to 100% in 2.5 ns), the largest clock slew of the tables. Rising edges start at 1, 11 and
  21 ns; D is 1, 0, 1 before them (it changes at 9 and 19 ns, after CLK has fallen). The starting state
  is X = 0 (QN high), so each edge writes the other value. Captured: QN within 10% of the VDDH rails
  9.9 ns after each edge starts. The pulse CK's width above VDDL/2 at each of the three edges is printed
  (`pw1` to `pw3`); the study reports the least.
- delay (tt): CLK comes through inv_2 from a 60 ps ramp on VDDL, as D does. D rises at 0.2 ns, CLK
  rises at 1 ns, falls at 3 ns; D falls at 4 ns, CLK rises at 6 ns. Clock-to-QN from CLK at VDDL/2 to
  QN at VDDH/2, each edge; the pulse width of CK at VDDL/2 after the first edge; D's capacitance as the
  charge into D over its rising (0.1 to 0.9 ns) and falling (3.9 to 5.9 ns) edge, with CLK low, over
  VDDL, the larger of the two.
- margin (with --margin, and in the search): the capture bench at ss and at the cross corner with VDDL 5%
  under the corner's.

ngspice, one thread a run, one folder a run (anysupply.spice); runs in build/studies/phl.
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

RUNS = ROOT / "build" / "studies" / "phl"
CELL = "dfflc_phl_1"
LOAD_F = 17e-15
CIN_MAX_FF = 3.0
FRACTION = 0.10
SLEW_20_80 = 1.5e-9  # the largest clock slew of the tables
RAMP = SLEW_20_80 / 0.6  # 0 to 100%
BAND = {"n": 1.18, "pl": 1.12, "ph": 1.17}


# Simulation conditions: tt, ss and the cross corner at -40 C and 125 C, from the template.
Corner = template.OperatingPoint


MARGIN = 0.95  # margin corners: the corner's VDDL times this


def margin_corners() -> list[Corner]:
    """ss and the cross corner with VDDL 5% under the corner's: capture there is the sizing's margin."""
    return [Corner(c.tag + "_vl95", c.process, c.temp, c.vddh, round(c.vddl * MARGIN, 4)) for c in corners()[1:]]


def corners() -> list[Corner]:
    return template.operating_points()


# Devices: name -> (band, drain, gate, source and body, size key of w, size key of l or None for 0.13).
DEVICES = {
    "XNI1": ("n", "C1", "CLK", "VSS", "wn_dl", "l_dl"),
    "XPI1": ("pl", "C1", "CLK", "VDDL", "wp_dl", "l_dl"),
    "XNI2": ("n", "C2", "C1", "VSS", "wn_dl", "l_dl"),
    "XPI2": ("pl", "C2", "C1", "VDDL", "wp_dl", "l_dl"),
    "XNI3": ("n", "C3", "C2", "VSS", "wn_dl", "l_dl"),
    "XPI3": ("pl", "C3", "C2", "VDDL", "wp_dl", "l_dl"),
    "XNA1": ("n", "PB", "CLK", "NA", "wn_nd", None),
    "XNA2": ("n", "NA", "C3", "VSS", "wn_nd", None),
    "XPA1": ("pl", "PB", "CLK", "VDDL", "wp_nd", None),
    "XPA2": ("pl", "PB", "C3", "VDDL", "wp_nd", None),
    "XNC": ("n", "CK", "PB", "VSS", "wn_ck", None),
    "XPC": ("pl", "CK", "PB", "VDDL", "wp_ck", None),
    "XMN1": ("n", "D", "CK", "X", "w_mn1", None),
    "XMN2": ("n", "XB", "CK", "NS", "w_mn2", None),
    "XMN3": ("n", "NS", "D", "VSS", "w_mn3", None),
    "XNF": ("n", "XB", "X", "VSS", "wnf", "lnf"),
    "XPF": ("ph", "XB", "X", "VDDH", "wpf", "lpf"),
    "XNK": ("n", "X", "XB", "VSS", "wnk", "lnk"),
    "XPK": ("ph", "X", "XB", "VDDH", "wpk", "lpk"),
    "XNO": ("n", "QN", "X", "VSS", "wno", None),
    "XPO": ("ph", "QN", "X", "VDDH", "wpo", None),
}
BODY = {"n": "VSS"}


def fingers(band: str, w: float) -> int:
    return max(1, math.ceil(w / BAND[band] - 1e-9))


def subckt(sizes: dict[str, float]) -> str:
    lines = [f".subckt {CELL} CLK D QN VDDH VDDL VSS"]
    for name, (band, d, g, s, wk, lk) in DEVICES.items():
        model = "sg13_lv_nmos" if band == "n" else "sg13_lv_pmos"
        body = "VSS" if band == "n" else s
        w = sizes[wk]
        length = sizes[lk] if lk else 0.13
        lines.append(f"{name} {d} {g} {s} {body} {model} w={w:.3f}u l={length:.3f}u ng={fingers(band, w)}")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


def _f(v: float) -> str:
    return f"{v:.4g}"


def header(corner: Corner, title: str, cell: str) -> str:
    inv_2 = ROOT / "cells" / "inv_2" / "inv_2.spice"
    head = deckheader.header(corner.process, corner.temp, f"{title} at {corner.tag}: VDDH {corner.vddh:.3f} V, "
                             f"VDDL {corner.vddl:.3f} V, {corner.temp:g} C", includes=[inv_2])
    return "\n".join(head) + f"""
{cell}
VH vh 0 {_f(corner.vddh)}
VL vl 0 {_f(corner.vddl)}
VDD_D vdd_d 0 {_f(corner.vddl)}
CL qn 0 {LOAD_F:.3e}
VAM d1 d 0
XF clk d qn vh vl 0 {CELL}
"""


def nodeset(corner: Corner) -> str:
    """The starting state X = 0: XB and QN at VDDH, the pulse low (.ic holds it through the operating point)."""
    return (f".ic v(xf.x)=0 v(xf.xb)={_f(corner.vddh)} v(qn)={_f(corner.vddh)} v(xf.ck)=0 "
            f"v(xf.pb)={_f(corner.vddl)}\n")


def capture_deck(corner: Corner, cell: str) -> str:
    vl, vh = corner.vddl, corner.vddh
    r = RAMP * 1e9
    clk = ["0 0"]
    for start in (1.0, 11.0, 21.0):
        clk += [f"{start}n 0", f"{start + r:.4f}n {_f(vl)}", f"{start + 5:.4f}n {_f(vl)}", f"{start + 5 + r:.4f}n 0"]
    # D (before inv_2, inverted): D = 1 for the edge at 1 ns, 0 for 11 ns, 1 for 21 ns.
    d0 = f"PWL(0 0 9n 0 9.06n {_f(vl)} 19n {_f(vl)} 19.06n 0)"
    hi, lo = (1 - FRACTION) * vh, FRACTION * vh
    lines = [f"VCLK clk 0 PWL({' '.join(clk)})", f"VD0 d0 0 {d0}", "XD d0 d1 vh vdd_d 0 inv_2", nodeset(corner)]
    control = f"""tran 2p 31n 0 20p
meas tran qn_1 find v(qn) at=10.9n
meas tran qn_0 find v(qn) at=20.9n
meas tran qn_1b find v(qn) at=30.9n
meas tran pw1 trig v(xf.ck) val={_f(vl / 2)} rise=1 targ v(xf.ck) val={_f(vl / 2)} fall=1
meas tran pw2 trig v(xf.ck) val={_f(vl / 2)} rise=2 targ v(xf.ck) val={_f(vl / 2)} fall=2
meas tran pw3 trig v(xf.ck) val={_f(vl / 2)} rise=3 targ v(xf.ck) val={_f(vl / 2)} fall=3
let captured = 1
if qn_1 > {_f(lo)}
  let captured = 0
end
if qn_0 < {_f(hi)}
  let captured = 0
end
if qn_1b > {_f(lo)}
  let captured = 0
end
print captured"""
    return header(corner, f"{CELL} capture, CLK 20-80% {SLEW_20_80 * 1e9:g} ns", cell) + "\n".join(lines) \
        + spice.control_block(control) + ".end\n"


def delay_deck(corner: Corner, cell: str) -> str:
    vl, vh = corner.vddl, corner.vddh
    lines = [
        f"VDD_C vdd_c 0 {_f(vl)}",
        f"VC0 c0 0 PWL(0 {_f(vl)} 0.94n {_f(vl)} 1n 0 2.94n 0 3n {_f(vl)} 5.94n {_f(vl)} 6n 0)",
        "XCD c0 clk vh vdd_c 0 inv_2",
        f"VD0 d0 0 PWL(0 {_f(vl)} 0.14n {_f(vl)} 0.2n 0 3.94n 0 4n {_f(vl)})",
        "XD d0 d1 vh vdd_d 0 inv_2",
        nodeset(corner),
    ]
    control = f"""tran 1p 9n 0 5p
meas tran tcq_fall trig v(clk) val={_f(vl / 2)} rise=1 targ v(qn) val={_f(vh / 2)} fall=1
meas tran tcq_rise trig v(clk) val={_f(vl / 2)} rise=2 targ v(qn) val={_f(vh / 2)} rise=1
meas tran pulse trig v(xf.ck) val={_f(vl / 2)} rise=1 targ v(xf.ck) val={_f(vl / 2)} fall=1
meas tran qd_rise integ i(vam) from=0.1n to=0.9n
meas tran qd_fall integ i(vam) from=3.9n to=5.9n
let cin_rise_ff = qd_rise / {_f(vl)} * 1e15
let cin_fall_ff = -qd_fall / {_f(vl)} * 1e15
print cin_rise_ff
print cin_fall_ff"""
    return header(corner, f"{CELL} clock-to-QN and D capacitance", cell) + "\n".join(lines) \
        + spice.control_block(control) + ".end\n"


@dataclass
class Result:
    name: str
    tcq_fall_ps: float
    tcq_rise_ps: float
    pulse_ps: float
    cin_ff: float
    captured: dict[str, bool]
    pulse_min_ps: dict[str, float]

    @property
    def tcq_ps(self) -> float:
        return max(self.tcq_fall_ps, self.tcq_rise_ps)

    def line(self) -> str:
        cap = " ".join(f"{k}:{'ok' if v else 'MISS'}({self.pulse_min_ps[k]:.0f})" for k, v in self.captured.items())
        return (f"{self.name}: tCQ fall {self.tcq_fall_ps:.1f} rise {self.tcq_rise_ps:.1f} ps | pulse {self.pulse_ps:.1f} ps "
                f"| D {self.cin_ff:.3f} fF | capture (least pulse, ps) {cap}")


def evaluate(batch: list[tuple[str, str]], tag: str, margin: bool = False) -> list[Result]:
    """batch: (name, subcircuit text or include line). With margin, the margin corners too."""
    jobs = []
    tt = corners()[0]
    capture_corners = corners() + (margin_corners() if margin else [])
    for name, cell in batch:
        # A size that does not capture at tt has no delay: its measures may fail (then infinite).
        jobs.append(spice.Job(f"{tag}_{name}_delay", delay_deck(tt, cell), may_fail=("tcq_fall", "tcq_rise", "pulse")))
        for corner in capture_corners:
            jobs.append(spice.Job(f"{tag}_{name}_{corner.tag}", capture_deck(corner, cell),
                                  declared={"captured": 0}, may_fail=("pw1", "pw2", "pw3")))
    outcomes = spice.run_many(jobs, RUNS)
    per = 1 + len(capture_corners)
    results = []
    for k, (name, _) in enumerate(batch):
        outs = outcomes[k * per:(k + 1) * per]
        d = outs[0]
        cap = {c.tag: isinstance(o, spice.Values) for c, o in zip(capture_corners, outs[1:])}
        # A pulse that never crosses VDDL/2 has no width: its measure fails and counts as 0.
        pmin = {c.tag: min(o.values.get(f"pw{n}", 0.0) for n in (1, 2, 3)) * 1e12 for c, o in zip(capture_corners, outs[1:])}
        v = {k: d.values.get(k, math.inf) for k in ("tcq_fall", "tcq_rise", "pulse")}
        results.append(Result(name, v["tcq_fall"] * 1e12, v["tcq_rise"] * 1e12, v["pulse"] * 1e12,
                              max(d["cin_rise_ff"], d["cin_fall_ff"]), cap, pmin))
    return results


# The search's start (um): the first point of the trial runs that captured at every corner and margin corner
# (sizing.md, run 1).
START = {
    "wn_dl": 0.30, "wp_dl": 0.30, "l_dl": 0.80,
    "wn_nd": 1.18, "wp_nd": 0.80,
    "wn_ck": 1.00, "wp_ck": 2.00,
    "w_mn1": 1.18, "w_mn2": 1.18, "w_mn3": 0.90,
    "wnf": 0.30, "lnf": 0.13, "wpf": 0.15, "lpf": 0.80,
    "wnk": 0.30, "lnk": 0.13, "wpk": 0.15, "lpk": 0.70,
    "wno": 1.18, "wpo": 0.80,
}
# The searched sizes and their bounds. One finger a device in the nMOS and VDDH bands, at most two in the
# VDDL band (the pulse inverter's pMOS); XPF and XPK stay 0.15 um wide and vary their length; the delay
# line is held (its length sets the pulse width, chosen after the search).
BOUNDS = {
    "wn_nd": (0.30, 1.18), "wp_nd": (0.30, 1.12), "wn_ck": (0.30, 1.18), "wp_ck": (0.30, 2.24),
    "w_mn1": (0.30, 1.18), "w_mn2": (0.30, 1.18), "w_mn3": (0.30, 1.18),
    "wnf": (0.30, 1.18), "lpf": (0.13, 1.50), "wnk": (0.30, 1.18), "lpk": (0.13, 1.50),
    "wno": (0.30, 1.18), "wpo": (0.30, 1.17),
}
CIN_SEARCH_FF = 2.6  # the search's bound on D: 0.4 fF kept for the layout's wiring on D
STEPS = (0.20, 0.08)
MAX_ROUNDS = 5


def feasible(r: Result) -> bool:
    return all(r.captured.values()) and r.cin_ff < CIN_SEARCH_FF and math.isfinite(r.tcq_ps)


def objective(r: Result) -> float:
    """The slower clock-to-QN edge at tt; an infeasible point is pushed up by its misses."""
    misses = sum(not ok for ok in r.captured.values())
    penalty = 1000 * misses + (1000 * (r.cin_ff - CIN_SEARCH_FF + 0.01) if r.cin_ff >= CIN_SEARCH_FF else 0)
    return (r.tcq_ps if math.isfinite(r.tcq_ps) else 5000) + penalty


def snap(w: float) -> float:
    return round(round(w / 0.01) * 0.01, 2)


def search(start: dict[str, float]) -> dict[str, float]:
    """A coordinate search with the margin corners: each round tries every size up and down by the step
    in one batch and keeps the best move; a step ends when no move improves. Deterministic; counts bounded."""
    best = dict(start)
    best_r = evaluate([("start", subckt(best))], "s0", margin=True)[0]
    print("start", best_r.line(), flush=True)
    count = 1
    for step in STEPS:
        for rnd in range(MAX_ROUNDS):
            cands = []
            for key, (low, high) in BOUNDS.items():
                for sign in (+1, -1):
                    trial = dict(best)
                    trial[key] = snap(min(high, max(low, best[key] * (1 + sign * step))))
                    if trial[key] != best[key]:
                        cands.append(trial)
            results = evaluate([(f"c{i}", subckt(c)) for i, c in enumerate(cands)], f"s{count}", margin=True)
            count += 1
            k = min(range(len(cands)), key=lambda i: objective(results[i]))
            changed = {key: cands[k][key] for key in cands[k] if cands[k][key] != best[key]}
            print(f"step {step} round {rnd}: {changed} {results[k].line()}", flush=True)
            if objective(results[k]) < objective(best_r) - 1.0:
                best, best_r = cands[k], results[k]
            else:
                break
    print("chosen", best_r.line())
    print("sizes", " ".join(f"{k}={v:g}" for k, v in best.items()))
    return best


# The committed first sizes (um), those of cells/dfflc_phl_1/dfflc_phl_1.spice; sizing.md says how.
CHOSEN = dict(START, lpk=0.56, wpo=0.64)


def parse_sizes(words: list[str]) -> dict[str, float]:
    sizes = dict(CHOSEN)
    for word in words:
        key, _, value = word.partition("=")
        if key not in sizes:
            raise SystemExit(f"unknown size {key!r}; known: {', '.join(sizes)}")
        sizes[key] = float(value)
    return sizes


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="run both benches on the committed schematic")
    parser.add_argument("--include", help="with --check: a netlist holding .subckt dfflc_phl_1 (e.g. the extracted one)")
    parser.add_argument("--trial", nargs="*", action="append", help="k=v ...: one trial of CHOSEN with these sizes")
    parser.add_argument("--search", action="store_true", help="the coordinate search from START")
    parser.add_argument("--margin", action="store_true", help="also capture at the margin corners (VDDL x 0.95)")
    args = parser.parse_args(argv)
    if args.search:
        search(START)
        return 0
    if args.check:
        path = Path(args.include) if args.include else ROOT / "cells" / CELL / f"{CELL}.spice"
        if not path.is_file():
            raise SystemExit(f"{path}: no such netlist")
        batch = [("check", f".include {path.resolve()}")]
    elif args.trial:
        batch = [(f"t{i}", subckt(parse_sizes(words))) for i, words in enumerate(args.trial)]
    else:
        batch = [("chosen", subckt(CHOSEN))]
    for r in evaluate(batch, "check" if args.check else "trial", margin=args.margin):
        print(r.line())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
