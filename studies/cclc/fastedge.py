"""cclc_1 with both output edges fast and a light A: the candidate circuits, their sizing search and their
figures, on schematics (cells/cclc_1/sizing.md, "Both output edges fast" gives the runs).

    .venv/bin/python studies/cclc/fastedge.py --search TOPOLOGY [--start NAME]  # coordinate search
    .venv/bin/python studies/cclc/fastedge.py --table [NAME ...]    # every figure of the named candidates
    .venv/bin/python studies/cclc/fastedge.py --margin NAME         # the candidate with its fighting nMOS narrowed
    .venv/bin/python studies/cclc/fastedge.py --write NAME          # CANDIDATES[NAME] as studies/cclc/cclc_1_NAME.spice
    .venv/bin/python studies/cclc/fastedge.py --heavy NAME|PATH ... [--slew-index N]  # the whole swing at 150 fF

The search (studies/fastedge_search.py) minimises the slower edge at tt (8 fF, A slew 50 ps), with a penalty of
1000 ps for a miss at the cross corner (-40 C; from the searches of direct_a_k on, the nMOS of MARGIN_KEYS at
MARGIN = 75% of their width) and of 1000 ps a fF over A_SEARCH_FF. It is deterministic (no random draw); its
count is bounded.

Topologies (each output edge follows a falling internal node, or a VDDL node rising into an nMOS gate):
- cclc: the cross-coupled cell as committed before the redraw, studies/cclc/cclc_1_crosscoupled.spice (the
  baseline; the cell's schematic is direct_b since).
- pullup: the cross-coupled converter (A and AB pull XB and XT low against a weak cross-coupled pMOS pair, X = !XB)
  with a conditional pull-up of XB: while A is low and X still high, AB and X discharge U, and U's strong
  VDDH pMOS raises XB. The discharge stops when X falls; a pMOS gated by X raises U again.
- direct: no converter latch. X's nMOS is on AB (VDDL), so X falls one VDDL inverter after A; X's pMOS is on U,
  which A and XN = !X discharge while X is still low, so X rises one discharge after A. U's discharge stops when
  X has risen (XN low), and a pMOS gated by XN raises U again; a weak pMOS gated by XN keeps X high while A is
  high, and AB's nMOS holds X low while A is low.

`--heavy` takes candidates by name, or netlists by path (the cell's schematic, the extracted cell): at HEAVY_LOAD
(150 fF, the index's greatest load) and A slew 50 ps (or the index's slew of --slew-index), at tt and ss, the characteriser's rise and fall transitions
(20% to 80% of VDDH; the row's window 19.5 ns, HEAVY_SETTLE_PER_FARAD) and the time from A's 50% to X's 90% and
98% of VDDH (rising; 10% and 2% falling), in a deck whose window (REACH_WINDOW) is longer than any of those times.

Figures: the characteriser's own deck (anysupply/combinational.py) at tt, A slew 50 ps, 8 fF and 17 fF (both
edges' delays, A's charge over swing); signoff's benches on the schematic (convert_cclc_1 at the cross corner,
static_cclc_1 at tt and ss); rule R3 read from the schematic (tests/schematic_tools.py); the area estimate
(studies/site_estimate.py). Runs go through anysupply.spice (one ngspice thread a run) under
build/studies/fastedge/cclc_1.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for path in (ROOT / "studies", ROOT / "tests"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import converter_benches as cb  # noqa: E402  (studies/converter_benches.py)
import fastedge_search as fs  # noqa: E402  (studies/fastedge_search.py: the search and the candidates' schematics)
from schematic_tools import r3_faults, read_subckt  # noqa: E402  (tests/schematic_tools.py: the R3 reader)

CELL = "cclc_1"
PORTS = "A X VDDH VDDL VSS"
LOADS = (8e-15, 17e-15)
COMMITTED = HERE / "cclc_1_crosscoupled.spice"  # the cross-coupled cell, committed before the redraw
A_SEARCH_FF = 2.5  # the search's bound on A's charge over swing: 3 fF on the drawn cell, less the wiring on A
D = cb.Device


def pullup(sz: dict) -> tuple[list[D], dict[str, str]]:
    devs = [
        D("XNI", "n", "AB", "A", "VSS", sz["wni"]), D("XPI", "pl", "AB", "A", "VDDL", sz["wpi"]),
        D("XN1", "n", "XB", "A", "VSS", sz["wn1"]), D("XN2", "n", "XT", "AB", "VSS", sz["wn2"]),
        D("XP1", "ph", "XB", "XT", "VDDH", sz["wp1"], sz["lp1"]), D("XP2", "ph", "XT", "XB", "VDDH", sz["wp2"], sz["lp2"]),
        # U low while A is low and X still high: AB and X, against the weak XPUK
        D("XNU1", "n", "U", "AB", "U1", sz["wnu"]), D("XNU2", "n", "U1", "X", "VSS", sz["wnu"]),
        D("XPUK", "ph", "U", "XB", "VDDH", sz["wpuk"], sz["lpuk"]), D("XPUR", "ph", "U", "X", "VDDH", sz["wpur"]),
        D("XPR", "ph", "XB", "U", "VDDH", sz["wpr"]),
        D("XNO", "n", "X", "XB", "VSS", sz["wno"]), D("XPO", "ph", "X", "XB", "VDDH", sz["wpo"]),
    ]
    bands = {"pl": "XPI", "n": "XNI|XN1|XN2 XNU1-XNU2|XNO", "ph": "XP1|XP2 XPUK|XPUR XPR|XPO"}
    return devs, bands


def direct(sz: dict) -> tuple[list[D], dict[str, str]]:
    devs = [
        D("XNI", "n", "AB", "A", "VSS", sz["wni"]), D("XPI", "pl", "AB", "A", "VDDL", sz["wpi"]),
        # X low: AB's nMOS
        D("XND", "n", "X", "AB", "VSS", sz["wnd"]),
        # U low while A is high and X still low (XN high): A and XN, against the weak XPUK
        D("XNU1", "n", "U", "A", "U1", sz["wnu1"]), D("XNU2", "n", "U1", "XN", "VSS", sz["wnu2"]),
        D("XPUK", "ph", "U", "X", "VDDH", sz["wpuk"], sz["lpuk"]),
        D("XPUR", "ph", "U", "XN", "VDDH", sz["wpur"], sz["lpur"]),
        # X high: U's pMOS; XN = !X; X kept high by a weak pMOS gated by XN
        D("XPU", "ph", "X", "U", "VDDH", sz["wpu"]),
        D("XNX", "n", "XN", "X", "VSS", sz["wnx"], sz["lnx"]), D("XPX", "ph", "XN", "X", "VDDH", sz["wpx"]),
        D("XPK", "ph", "X", "XN", "VDDH", sz["wpk"], sz["lpk"]),
    ]
    bands = {"pl": "XPI", "n": "XNI|XND XNU1-XNU2|XNX", "ph": "XPUK|XPUR|XPX|XPK|XPU"}
    return devs, bands


TOPOLOGIES = {"pullup": pullup, "direct": direct}
START = {
    "pullup": {"wni": 0.30, "wpi": 0.45, "wn1": 0.60, "wn2": 0.30, "wp1": 0.30, "lp1": 0.50, "wp2": 0.50, "lp2": 0.13,
               "wnu": 0.80, "wpuk": 0.30, "lpuk": 0.80, "wpur": 0.50, "wpr": 1.20, "wno": 0.62, "wpo": 0.90},
    "direct": {"lnx": 0.13, "lpur": 0.13, "wni": 0.30, "wpi": 0.55, "wnd": 1.60, "wnu1": 0.80, "wnu2": 1.00, "wpuk": 0.30, "lpuk": 1.00,
               "wpur": 0.40, "wpu": 1.20, "wnx": 0.30, "wpx": 0.30, "wpk": 0.30, "lpk": 0.26},
}
SEARCHED = {
    "pullup": ("wni", "wpi", "wn1", "wn2", "lp1", "wp2", "wnu", "lpuk", "wpur", "wpr", "wno", "wpo"),
    "direct": ("wni", "wpi", "wnd", "wnu1", "wnu2", "lpuk", "wpur", "wpu", "wnx", "wpx", "lpk"),
}
CANDIDATES: dict[str, tuple[str, dict]] = {
    "pullup_start": ("pullup", START["pullup"]),
    "direct_start": ("direct", START["direct"]),
    # --search pullup (2026-12-20): 12 batches
    "pullup_a": ("pullup", {"lp1": 0.5, "lp2": 0.13, "lpuk": 0.72, "wn1": 0.6, "wn2": 0.3, "wni": 0.3, "wno": 1.49,
                            "wnu": 0.88, "wp1": 0.3, "wp2": 0.5, "wpi": 0.3, "wpo": 0.73, "wpr": 1.2, "wpuk": 0.3,
                            "wpur": 0.38}),
    # --search direct (2026-12-20): 8 batches
    "direct_a": ("direct", {"lnx": 0.13, "lpk": 0.51, "lpuk": 0.42, "lpur": 0.13, "wnd": 1.6, "wni": 0.3, "wnu1": 0.8, "wnu2": 1.0, "wnx": 0.3,
                            "wpi": 0.61, "wpk": 0.3, "wpu": 1.2, "wpuk": 0.3, "wpur": 0.4, "wpx": 0.3}),
    # --search direct --start direct_a_k (2026-12-20): 4 batches, cross corner asked at 75% (MARGIN); XPU then
    # set to 1.17 um, one finger of the VDDH band, from 1.20 (two)
    "direct_b": ("direct", {"lnx": 0.13, "lpk": 0.64, "lpuk": 0.6, "lpur": 0.13, "wnd": 1.6, "wni": 0.3, "wnu1": 0.8, "wnu2": 1.0, "wnx": 0.3,
                            "wpi": 0.61, "wpk": 0.3, "wpu": 1.17, "wpuk": 0.3, "wpur": 0.4, "wpx": 0.3}),
    # direct_b with X's last part of the rise taken over sooner and harder (cells/cclc_1/sizing.md, "X's rise at
    # heavy loads"): XPK 0.80 wide (from 0.30), XPX 0.60 (from 0.30; XN rises earlier as X falls, so that XPK
    # lets go of X sooner), XPUR 0.30 (from 0.40; U rises later once XN falls)
    "direct_c": ("direct", {"lnx": 0.13, "lpk": 0.64, "lpuk": 0.6, "lpur": 0.13, "wnd": 1.6, "wni": 0.3, "wnu1": 0.8,
                            "wnu2": 1.0, "wnx": 0.3, "wpi": 0.61, "wpk": 0.8, "wpu": 1.17, "wpuk": 0.3, "wpur": 0.3,
                            "wpx": 0.6}),
    # Tried for X's rise at heavy loads and not taken (cells/cclc_1/sizing.md, "X's rise at heavy loads"):
    # XPUR 0.30/2.00, so that U rises late and XPU itself ends the rise: 1.87 um more gate in the VDDH band
    "direct_b_lpur2": ("direct", {"lnx": 0.13, "lpk": 0.64, "lpuk": 0.6, "lpur": 2.0, "wnd": 1.6, "wni": 0.3,
                                  "wnu1": 0.8, "wnu2": 1.0, "wnx": 0.3, "wpi": 0.61, "wpk": 0.3, "wpu": 1.17,
                                  "wpuk": 0.3, "wpur": 0.3, "wpx": 0.3}),
    # XN's inverter skewed (XPX 0.90, XNX 0.30/0.30), so that XN falls later
    "direct_b_skew": ("direct", {"lnx": 0.3, "lpk": 0.64, "lpuk": 0.6, "lpur": 0.13, "wnd": 1.6, "wni": 0.3,
                                 "wnu1": 0.8, "wnu2": 1.0, "wnx": 0.3, "wpi": 0.61, "wpk": 0.3, "wpu": 1.17,
                                 "wpuk": 0.3, "wpur": 0.4, "wpx": 0.9}),
    # direct_c with XPK 0.90 wide: one step past what XND overcomes at the cross corner
    "direct_c_pk90": ("direct", {"lnx": 0.13, "lpk": 0.64, "lpuk": 0.6, "lpur": 0.13, "wnd": 1.6, "wni": 0.3,
                                 "wnu1": 0.8, "wnu2": 1.0, "wnx": 0.3, "wpi": 0.61, "wpk": 0.9, "wpu": 1.17,
                                 "wpuk": 0.3, "wpur": 0.3, "wpx": 0.6}),
    # XND at two full fingers (2.36) and XPK 0.30/0.13
    "direct_c_nd236": ("direct", {"lnx": 0.13, "lpk": 0.13, "lpuk": 0.6, "lpur": 0.13, "wnd": 2.36, "wni": 0.3,
                                  "wnu1": 0.8, "wnu2": 1.0, "wnx": 0.3, "wpi": 0.61, "wpk": 0.3, "wpu": 1.17,
                                  "wpuk": 0.3, "wpur": 0.3, "wpx": 0.6}),
    # direct_a with XPUK long enough for conversion at the cross corner with the fighting nMOS at 75%
    "direct_a_k": ("direct", {"lnx": 0.13, "lpk": 0.51, "lpuk": 0.8, "lpur": 0.13, "wnd": 1.6, "wni": 0.3, "wnu1": 0.8, "wnu2": 1.0, "wnx": 0.3,
                              "wpi": 0.61, "wpk": 0.3, "wpu": 1.2, "wpuk": 0.3, "wpur": 0.4, "wpx": 0.3}),
}


DESCRIPTION = {
    "pullup": [
        "The committed converter (Level conversion for dual-supply systems, Section III, Fig. 1(a)): A pulls XB",
        "low (XN1) and AB = !A pulls XT low (XN2) against the cross-coupled pair XP1, XP2 on VDDH; X = !XB.",
        "A conditional pull-up raises XB for a falling A: AB and X (XNU1, XNU2) discharge U while X is still",
        "high, and U's pMOS XPR raises XB; X's fall stops the discharge and XPUR (gate X) raises U again;",
        "XPUK (gate XB) keeps U high in between.",
    ],
    "direct": [
        "No converter latch. X falls through XND, on AB = !A (the VDDL inverter XNI, XPI): one VDDL inverter",
        "after A falls. X rises through XPU, on U: A and XN = !X (XNU1, XNU2) discharge U while X is still low,",
        "against the weak XPUK (gate X); once X has risen, XN falls, the discharge stops and XPUR (gate XN)",
        "raises U again. The weak XPK (gate XN) keeps X high while A is high; XND holds X low while A is low.",
        "Each output edge follows a VDDL node rising into an nMOS gate (AB) or a falling VDDH node (U).",
        "Swings: A and AB are VDDL-swing and drive nMOS gates and the VDDL pMOS XPI only. The VDDH pMOS gates",
        "(U, X, XN) swing to VDDH in every static state (Library design, section 2, R3).",
    ],
}


def notes(name: str, topology: str) -> list[str]:
    return [f"cclc_1, study deck {name} ({topology} topology): written by studies/cclc/fastedge.py --write {name};",
            "not the cell's schematic. X = A, A at VDDL swing, X at VDDH swing.", *DESCRIPTION[topology],
            "cells/cclc_1/sizing.md, \"Both output edges fast\", gives its runs and figures.",
            "Widths in um are totals; ng is the finger count in the template's bands."]


def r3(path: Path) -> list[str]:
    _, devices = read_subckt(path, CELL)
    return r3_faults(devices, ("A",))


# The nMOS that fight a pMOS in each topology: conversion at the cross corner is asked of the candidate with
# these at MARGIN of their width (the search), so that the drawn cell keeps that much width in hand.
MARGIN_KEYS = {"pullup": ("wn1", "wn2", "wnu"), "direct": ("wnu1", "wnu2", "wnd")}


def plan(name: str, path: Path, conv_path: Path | None = None):
    """What the search reads, as jobs for one pool: the tt row (LOADS[0]) and the cross corner's -40 C transient."""
    return cb.point_plan(CELL, cb.comb_row_plan, LOADS[0], name, path, conv_path)


# A point that does not simulate to the end: a miss of the search.
MISS = {"rise_ps": float("inf"), "fall_ps": float("inf"), "cin_ff": 0.0, "converts": 0, "cross_tpd_max_ps": float("inf")}


def objective(f: dict) -> float:
    """The slower edge at tt, pushed up by each bound it misses."""
    worst = max(f["rise_ps"], f["fall_ps"])
    return worst + 1000.0 * (1 - f["converts"]) + 1000.0 * max(0.0, f["cin_ff"] - A_SEARCH_FF)


def line(name: str, f: dict) -> str:
    return (f"{name}: rise {f['rise_ps']:.1f} ps, fall {f['fall_ps']:.1f} ps (8 fF) | A {f['cin_ff']:.3f} fF"
            f" | cross {'converts' if f['converts'] else 'MISSES'} (worst {f['cross_tpd_max_ps']:.0f} ps)"
            + (f" | {f['error']}" if "error" in f else ""))


STUDY = fs.Study(CELL, PORTS, HERE, TOPOLOGIES, START, SEARCHED, CANDIDATES, MARGIN_KEYS, notes,
                 fs.pool_evaluator(CELL, plan, MISS, workers=2), objective, line)
build, netlist, margined, point, search, margin, write_deck = (
    STUDY.build, STUDY.netlist, STUDY.margined, STUDY.point, STUDY.search, STUDY.margin, STUDY.write_deck)
evaluate = STUDY.evaluate


# The cross-coupled schematic on the template's bands, diffusion shared where two neighbours share a net.
COMMITTED_BANDS = {"pl": "XPI", "n": "XNI|XN1 XN2|XNO", "ph": "XP1|XP2 XPO"}


def table(names: list[str]) -> list[dict]:
    rows = []
    for name in names:
        if name == "cclc":
            path, sites = COMMITTED, fs.committed_sites(COMMITTED, CELL, COMMITTED_BANDS)
        else:
            path, sites = STUDY.candidate(name)
        tasks = [lambda: cb.comb_row(path, CELL, LOADS, name),
                 lambda: cb.comb_row(path, CELL, (LOADS[0],), name, corner="ss")[LOADS[0]],
                 lambda: cb.convert(CELL, path, name),
                 lambda: cb.static(CELL, path, "tt", name),
                 lambda: cb.static(CELL, path, "ss", name)]
        rowd, row_ss, conv, st_tt, st_ss = cb.run_parallel(tasks)
        converts, worst = cb.cross_verdict(CELL, conv, f"convert {name}")
        out = {"name": name, "rise_ss_ps_8fF": row_ss["rise_ps"], "fall_ss_ps_8fF": row_ss["fall_ps"],
               **{f"{k}_{int(l * 1e15)}fF": v for l, f in rowd.items() for k, v in f.items()},
               "converts": converts, "cross_tpd_max_ps": worst,
               "cross_ps": {k: v for k, v in conv.items() if k.endswith("_ps") and k != "tpd_max_ps"},
               "ratio_tt": st_tt["ivddh_ratio"], "ratio_ss": st_ss["ivddh_ratio"],
               "leak_tt_na": st_tt["ivddh_max_na"], "leak_ss_na": st_ss["ivddh_max_na"],
               "r3": r3(path), "sites": sites}
        print(json.dumps(out), flush=True)
        rows.append(out)
    return rows


HEAVY_LOAD = 150e-15  # F: the greatest load of the library's index
REACH_WINDOW = 40e-9  # s: each edge's window in the reach deck; a share not reached in it fails the run
# s/F: the row's settle window grows by this with load, 19.5 ns at 150 fF with the library's 1.5 ns: the window that
# cclc_1's description asked before X's rise was mended, so that every circuit's row is read in one window
HEAVY_SETTLE_PER_FARAD = 1.2e5
HEAVY_CORNERS = ("tt", "ss")


def heavy_netlist(item: str) -> Path:
    """A candidate's schematic by name, or a netlist by path (a missing file fails)."""
    if item in CANDIDATES:
        return STUDY.candidate(item)[0]
    path = Path(item)
    if not path.is_file():
        raise FileNotFoundError(f"{item}: neither a candidate nor a netlist file")
    return path


def heavy_figures(row: dict, reach: dict) -> dict:
    """One corner's heavy-load figures from comb_row's row at HEAVY_LOAD and reach's times, in ps."""
    f = row[HEAVY_LOAD]
    return {"rise_tr_ps": f["rise_slew_ps"], "fall_tr_ps": f["fall_slew_ps"], "rise_ps": f["rise_ps"],
            "fall_ps": f["fall_ps"], **reach}


def heavy(items: list[str], slew_index: int = 1) -> list[dict]:
    """The whole swing at HEAVY_LOAD, tt and ss, A's slew the index's SLEWS[slew_index], of each candidate or
    netlist; one JSON line each."""
    rows = []
    for item in items:
        path = heavy_netlist(item)
        tag = (f"heavy.{path.stem}" if item not in CANDIDATES else f"heavy.{item}") + f".s{slew_index}"
        tasks = []
        for corner in HEAVY_CORNERS:
            tasks.append(lambda c=corner: cb.comb_row(path, CELL, (HEAVY_LOAD,), tag, slew_index, corner=c,
                                                      settle_per_farad=HEAVY_SETTLE_PER_FARAD))
            tasks.append(lambda c=corner: cb.reach(path, CELL, HEAVY_LOAD, REACH_WINDOW, tag, c, slew_index))
        found = cb.run_parallel(tasks)
        out = {"name": item, "netlist": str(path), "load_ff": HEAVY_LOAD * 1e15, "slew_index": slew_index}
        for k, corner in enumerate(HEAVY_CORNERS):
            out[corner] = heavy_figures(found[2 * k], found[2 * k + 1])
        print(json.dumps(out), flush=True)
        rows.append(out)
    return rows


if __name__ == "__main__":
    parser = fs.parser(__doc__, STUDY)
    parser.add_argument("--heavy", nargs="+", metavar="NAME|PATH")
    parser.add_argument("--slew-index", type=int, default=1, help="with --heavy: A's slew, an index of the library's"
                        " slews (default 1: 50 ps)")
    args = parser.parse_args()
    if args.heavy:
        heavy(args.heavy, args.slew_index)
    elif not fs.run(args, STUDY, table, "cclc"):
        parser.print_help()
