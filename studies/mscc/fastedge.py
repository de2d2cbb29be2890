"""dfflc_mscc_1 with both output edges fast and light inputs: the candidate circuits, their sizing search and
their figures, on schematics (cells/dfflc_mscc_1/sizing.md, "Both output edges fast" gives the runs).

    .venv/bin/python studies/mscc/fastedge.py --search TOPOLOGY [--start NAME]  # coordinate search
    .venv/bin/python studies/mscc/fastedge.py --table [NAME ...]    # every figure of the named candidates
    .venv/bin/python studies/mscc/fastedge.py --margin NAME         # the candidate with its discharge devices narrowed
    .venv/bin/python studies/mscc/fastedge.py --sweep NAME          # SWEEPS[NAME]: the master's widths against setup
    .venv/bin/python studies/mscc/fastedge.py --kit                 # the tt row on the kit's sg13g2_dfrbp_1
    .venv/bin/python studies/mscc/fastedge.py --write NAME          # CANDIDATES[NAME] as studies/mscc/dfflc_mscc_1_NAME.spice
    .venv/bin/python studies/mscc/fastedge.py --drawn NETLIST ...   # the table's figures of the drawn cell's netlists

The search (studies/fastedge_search.py) minimises the slower clock-to-Q edge at tt (17 fF, CLK slew 50 ps), with a penalty of 1000 ps for
a miss at the cross corner (-40 C, CLK slew 100 ps; the discharge devices of MARGIN_KEYS at MARGIN = 75% of
their width) and of 1000 ps a fF over CLK_SEARCH_FF or D_SEARCH_FF. It is deterministic (no random draw);
its count is bounded (STEPS x MAX_ROUNDS batches).

Topologies (each output edge follows a falling internal node):
- mscc: the first circuit, the cell before issue 11's redraw, kept as studies/mscc/dfflc_mscc_1_first.spice
  (the baseline).
- pullup: the committed slave, written from one side, with a conditional pull-up: M and CLK pull SB low as today;
  for a 0, MB2, S and CLK discharge U, and U's strong VDDH pMOS raises SB. U's discharge stops when S falls.
  Q = !SB. Q rises after SB falls, falls after U falls.
- cond: two conditionally discharged VDDH nodes and no converter latch: U1 (M, QB, CLK) drives Q's pMOS,
  U0 (MB2, Q, CLK) drives Q's nMOS through Z = !U0. Each discharge stops when Q has moved (QB or Q goes low),
  and a pMOS gated by Q or QB raises the node again; a weak pMOS gated by the other keeps it high while it waits. Q is held by a keeper whose pMOS chain is cut by Z and
  whose nMOS chain is cut by U1, so that neither driver fights it. Q rises after U1 falls, falls after U0 falls.
Variants of cond (the functions of the same names): cond_mb (MB in place of MB2), cond_ckb (the paths end on
CKB), cond_cki (the foot on CKI), cond_buf (U1 buffered into Q's pMOS), cond_nor (the stop built into the data by
two VDDL NOR gates) and cond_top (a clocked nMOS of each path's own at its top, the data nMOS at its bottom: the
chosen circuit, cond_top_d).
All: one CLK foot shared by the two discharge paths (only one of them conducts at an edge), but in cond_top;
the master's clocked devices on CKB = !CLK and CKI = !CKB, so that CLK drives the clock inverter and the slave's
clocked nMOS only.

Figures: the characteriser's own decks (anysupply/flipflop.py) at tt, 17 fF, CLK slew 50 ps (clock-to-Q of
both edges, CLK's and D's charge over swing); its setup and hold searches at 10 ps slews; signoff's benches on
the schematic (convert_dfflc_mscc_1 at the cross corner, static_dfflc_mscc_1 at tt and ss, cin_dfflc_mscc_1);
rule R3 read from the schematic (tests/schematic_tools.py); the area estimate (studies/site_estimate.py).
Runs go through anysupply.spice (one ngspice thread a run) under build/studies/fastedge/dfflc_mscc_1.
"""
from __future__ import annotations

import json
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for path in (ROOT / "studies", ROOT / "tests"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import converter_benches as cb  # noqa: E402  (studies/converter_benches.py)
import fastedge_search as fs  # noqa: E402  (studies/fastedge_search.py: the search and the candidates' schematics)
from fastedge_search import LEAST_W  # noqa: E402  (the least width: cond_nor's dropped devices)
from schematic_tools import r3_faults, read_subckt  # noqa: E402  (tests/schematic_tools.py: the R3 reader)
from anysupply import celldesc, cellnetlist, flipflop, spice  # noqa: E402  (on the path from converter_benches)

CELL = "dfflc_mscc_1"
PORTS = "CLK D Q VDDH VDDL VSS"
LOAD = 17e-15
# The first circuit (the table's row "mscc"): the cell's schematic before issue 11's redraw, kept as a study deck.
COMMITTED = HERE / f"{CELL}_first.spice"
# The search's bounds on the schematic: CLK and D at most 3 fF on the drawn cell (the lock), less room
# for the layout's wiring on each pin. On the cells drawn with short pins the extracted input capacitance
# is within 0.02 fF of the schematic's (cclc_1's A: 2.841 against 2.828 fF, cells/cclc_1/sizing.md; inv_2's
# A: 5.87 fF in the tt Liberty against 6.36 fF on the schematic); dfflc_mscc_1's CLK, drawn across 14.8 um,
# gained 5.5 fF. 0.4 fF is kept for CLK and 0.5 fF for D.
CLK_SEARCH_FF = 2.6
D_SEARCH_FF = 2.5
WORKERS = 3  # ngspice runs side by side in a search
D = cb.Device


def clock_and_master(sz: dict) -> list[D]:
    """CKB = !CLK, CKI = !CKB; the master on VDDL, transparent while CLK is low, clocked by CKB and CKI;
    MB2 = !M."""
    return [
        D("XNC1", "n", "CKB", "CLK", "VSS", sz["wnc1"]), D("XPC1", "pl", "CKB", "CLK", "VDDL", sz["wpc1"]),
        D("XNC2", "n", "CKI", "CKB", "VSS", sz["wnc2"]), D("XPC2", "pl", "CKI", "CKB", "VDDL", sz["wpc2"]),
        D("XND1", "n", "N1", "D", "VSS", sz["wnd"]), D("XND2", "n", "MB", "CKB", "N1", sz["wnd"]),
        D("XPD1", "pl", "P1", "D", "VDDL", sz["wpd"]), D("XPD2", "pl", "MB", "CKI", "P1", sz["wpd"]),
        D("XNM", "n", "M", "MB", "VSS", sz["wnm"]), D("XPM", "pl", "M", "MB", "VDDL", sz["wpm"]),
        D("XNF1", "n", "N2", "M", "VSS", sz["wnf"]), D("XNF2", "n", "MB", "CKI", "N2", sz["wnf"]),
        D("XPF1", "pl", "P2", "M", "VDDL", sz["wpf"]), D("XPF2", "pl", "MB", "CKB", "P2", sz["wpf"]),
        D("XNB", "n", "MB2", "M", "VSS", sz["wnb"]), D("XPB", "pl", "MB2", "M", "VDDL", sz["wpb"]),
    ]


MASTER_BANDS = {"pl": "XPC1|XPC2 XPD2-XPD1|XPF1-XPF2 XPM|XPB", "n": "XNC1|XNC2 XND2-XND1|XNF1-XNF2 XNM|XNB"}


def pullup(sz: dict) -> tuple[list[D], dict[str, str]]:
    devs = clock_and_master(sz) + [
        # SB low for a 1: M and CLK, against the weak XPL1
        D("XNW1", "n", "SB", "M", "K", sz["wnw"]),
        # U low for a 0, while SB is still low (S high): MB2, S and CLK, against the weak XPUK
        D("XNU1", "n", "U", "MB2", "U1", sz["wnu"]), D("XNU2", "n", "U1", "S", "K", sz["wnu"]),
        D("XNCK", "n", "K", "CLK", "VSS", sz["wf"]),
        D("XPUK", "ph", "U", "SB", "VDDH", sz["wpuk"], sz["lpuk"]), D("XPUR", "ph", "U", "S", "VDDH", sz["wpur"]),
        D("XPR", "ph", "SB", "U", "VDDH", sz["wpr"]),
        # the latch: S = !SB; SB kept by a weak inverter from S
        D("XPL1", "ph", "SB", "S", "VDDH", sz["wpl1"], sz["lpl1"]), D("XNL1", "n", "SB", "S", "VSS", sz["wnl1"], sz["lnl1"]),
        D("XPL2", "ph", "S", "SB", "VDDH", sz["wpl2"]), D("XNL2", "n", "S", "SB", "VSS", sz["wnl2"]),
        D("XNO", "n", "Q", "SB", "VSS", sz["wno"]), D("XPO", "ph", "Q", "SB", "VDDH", sz["wpo"]),
    ]
    bands = {"pl": MASTER_BANDS["pl"],
             "n": MASTER_BANDS["n"] + " XNW1|XNCK|XNU2-XNU1 XNL1|XNL2 XNO",
             "ph": "XPUK|XPUR XPR|XPL1 XPL2|XPO"}
    return devs, bands


def cond(sz: dict) -> tuple[list[D], dict[str, str]]:
    devs = clock_and_master(sz) + [
        # U1 low for a 1 while Q is low (QB high): QB, M and CLK, against the weak XPK1
        D("XNU1", "n", "U1", "QB", "A1", sz["wc1"]), D("XNW1", "n", "A1", "M", "K", sz["wn1"]),
        # U0 low for a 0 while Q is high: Q, MB2 (or MB itself, sz["mb2"] = 0) and CLK, against the weak XPK0
        D("XNU0", "n", "U0", "Q", "A0", sz["wc0"]), D("XNW0", "n", "A0", "MB2" if sz.get("mb2", 1) else "MB", "K", sz["wn0"]),
        D("XNCK", "n", "K", "CLK", "VSS", sz["wf"]),
        D("XPK1", "ph", "U1", "Q", "VDDH", sz["wpk1"], sz["lpk1"]), D("XPR1", "ph", "U1", "QB", "VDDH", sz["wpr1"]),
        D("XPK0", "ph", "U0", "QB", "VDDH", sz["wpk0"], sz["lpk0"]), D("XPR0", "ph", "U0", "Q", "VDDH", sz["wpr0"]),
        D("XNZ", "n", "Z", "U0", "VSS", sz["wnz"]), D("XPZ", "ph", "Z", "U0", "VDDH", sz["wpz"]),
        # Q's drivers, and QB = !Q
        D("XPQ", "ph", "Q", "U1", "VDDH", sz["wpq"]), D("XNQ", "n", "Q", "Z", "VSS", sz["wnq"]),
        D("XNQB", "n", "QB", "Q", "VSS", sz["wnqb"]), D("XPQB", "ph", "QB", "Q", "VDDH", sz["wpqb"]),
        # Q's keeper: its pMOS chain cut by Z, its nMOS chain by U1
        D("XPK", "ph", "Q", "QB", "KP", sz["wkp"]), D("XPK2", "ph", "KP", "Z", "VDDH", sz["wkp"]),
        D("XNK", "n", "Q", "QB", "KN", sz["wkn"]), D("XNK2", "n", "KN", "U1", "VSS", sz["wkn"]),
    ]
    bands = {"pl": MASTER_BANDS["pl"],
             "n": MASTER_BANDS["n"] + " XNU1-XNW1|XNW0-XNU0 XNCK|XNZ XNQB|XNQ|XNK-XNK2",
             "ph": "XPR1|XPK1 XPZ|XPQ|XPK-XPK2|XPQB XPR0|XPK0"}
    if not sz.get("mb2", 1):
        devs = [d for d in devs if d.name not in ("XNB", "XPB")]
        bands = {k: v.replace(" XPM|XPB", " XPM").replace(" XNM|XNB", " XNM") for k, v in bands.items()}
    return devs, bands


def on_ckb(devs: list[D], bands: dict[str, str]) -> tuple[list[D], dict[str, str]]:
    """No foot of its own: the two discharge paths end on CKB, which the clock inverter's nMOS (XNC1, on CLK)
    pulls low when CLK rises; while CLK is low CKB stands at VDDL and the paths' VDDL-gated devices are off
    (gate at most VDDL, source at VDDL)."""
    devs = [d for d in devs if d.name != "XNCK"]
    devs = [d._replace_s("CKB") if d.s == "K" else d for d in devs]
    bands = dict(bands, n=bands["n"].replace("XNCK|XNZ", "XNZ"))
    return devs, bands


def cond_ckb(sz: dict) -> tuple[list[D], dict[str, str]]:
    """cond, its paths ending on CKB (on_ckb)."""
    return on_ckb(*cond(sz))


def cond_cki(sz: dict) -> tuple[list[D], dict[str, str]]:
    """cond with its foot on CKI = !CKB, two VDDL inverters after CLK, so that the foot may be wide while CLK
    drives the first inverter alone."""
    devs, bands = cond(sz)
    return [D("XNCK", "n", "K", "CKI", "VSS", d.w) if d.name == "XNCK" else d for d in devs], bands


def cond_nor(sz: dict) -> tuple[list[D], dict[str, str]]:
    """cond with the stop built into the data: M1 = NOR(MB, Q) (M while Q is low) and M0 = NOR(M, QB) (MB while
    Q is high), two VDDL NOR gates in place of MB2, so that each discharge path is two nMOS (data, foot)."""
    dropped = {"wc1": LEAST_W, "wc0": LEAST_W, "wnb": LEAST_W, "wpb": LEAST_W}  # sizes of the devices it drops
    devs, bands = cond({**dropped, **sz})
    drop = {"XNB", "XPB", "XNU1", "XNU0", "XNW1", "XNW0"}
    devs = [d for d in devs if d.name not in drop] + [
        D("XNA1", "n", "M1", "MB", "VSS", sz["wna"]), D("XNA2", "n", "M1", "Q", "VSS", sz["wna"]),
        D("XPA1", "pl", "PA", "Q", "VDDL", sz["wpa"]), D("XPA2", "pl", "M1", "MB", "PA", sz["wpa"]),
        D("XNB1", "n", "M0", "M", "VSS", sz["wna"]), D("XNB2", "n", "M0", "QB", "VSS", sz["wna"]),
        D("XPB1", "pl", "PB", "QB", "VDDL", sz["wpa"]), D("XPB2", "pl", "M0", "M", "PB", sz["wpa"]),
        D("XNW1", "n", "U1", "M1", "K", sz["wn1"]), D("XNW0", "n", "U0", "M0", "K", sz["wn0"]),
    ]
    bands = {"pl": "XPC1|XPC2 XPD2-XPD1|XPF1-XPF2 XPM XPA2-XPA1 XPB1-XPB2",
             "n": "XNC1|XNC2 XND2-XND1|XNF1-XNF2 XNM XNA1|XNA2 XNB1|XNB2 XNW1|XNW0 XNCK|XNZ XNQB|XNQ|XNK-XNK2",
             "ph": bands["ph"]}
    return devs, bands


def cond_nor_ckb(sz: dict) -> tuple[list[D], dict[str, str]]:
    """cond_nor, its paths ending on CKB (on_ckb)."""
    return on_ckb(*cond_nor(sz))


def cond_top(sz: dict) -> tuple[list[D], dict[str, str]]:
    """cond with a clocked nMOS of its own at the top of each path (next to U1 and U0) and the data nMOS at the
    bottom, so that the nodes under the clocked nMOS are already discharged when CLK rises."""
    devs, bands = cond(sz)
    b0 = "MB2" if sz.get("mb2", 1) else "MB"
    devs = [d for d in devs if d.name not in ("XNU1", "XNW1", "XNU0", "XNW0", "XNCK")] + [
        D("XNT1", "n", "U1", "CLK", "A1", sz["wf"]), D("XNU1", "n", "A1", "QB", "B1", sz["wc1"]),
        D("XNW1", "n", "B1", "M", "VSS", sz["wn1"]),
        D("XNT0", "n", "U0", "CLK", "A0", sz["wf"]), D("XNU0", "n", "A0", "Q", "B0", sz["wc0"]),
        D("XNW0", "n", "B0", b0, "VSS", sz["wn0"]),
    ]
    bands = dict(bands, n=bands["n"].replace("XNU1-XNW1|XNW0-XNU0 XNCK|XNZ", "XNT1-XNU1-XNW1|XNW0-XNU0-XNT0 XNZ"))
    return devs, bands


def cond_buf(sz: dict) -> tuple[list[D], dict[str, str]]:
    """cond with U1 buffered into Q's pMOS by two VDDH inverters (Y1 = !U1, G1 = !Y1), so that the discharge
    path carries one small gate in place of Q's driver and its Miller charge; the keeper's nMOS chain is cut by
    G1."""
    devs, bands = cond(sz)
    devs = [D("XPQ", "ph", "Q", "G1", "VDDH", d.w) if d.name == "XPQ"
            else D("XNK2", "n", "KN", "G1", "VSS", d.w) if d.name == "XNK2" else d for d in devs]
    devs += [D("XNY1", "n", "Y1", "U1", "VSS", sz["wny"]), D("XPY1", "ph", "Y1", "U1", "VDDH", sz["wpy"]),
             D("XNG1", "n", "G1", "Y1", "VSS", sz["wng"]), D("XPG1", "ph", "G1", "Y1", "VDDH", sz["wpg"])]
    bands = dict(bands, n=bands["n"] + " XNY1|XNG1", ph=bands["ph"] + " XPY1|XPG1")
    return devs, bands


TOPOLOGIES = {"pullup": pullup, "cond": cond, "cond_mb": cond, "cond_top": cond_top, "cond_buf": cond_buf, "cond_ckb": cond_ckb, "cond_cki": cond_cki, "cond_nor": cond_nor,
              "cond_nor_ckb": cond_nor_ckb}

MASTER_START = {"wnc1": 0.30, "wpc1": 0.30, "wnc2": 0.30, "wpc2": 0.45, "wnd": 0.45, "wpd": 0.60, "wnf": 0.30,
                "wpf": 0.30, "wnm": 0.60, "wpm": 0.80, "wnb": 0.45, "wpb": 0.60}
START = {
    "pullup": dict(MASTER_START, wf=1.0, wnw=1.5, wnu=0.9, wpuk=0.30, lpuk=0.50, wpur=0.40, wpr=0.80, wpl1=0.30,
                   lpl1=1.00, wnl1=0.30, lnl1=0.50, wpl2=0.30, wnl2=0.30, wno=0.74, wpo=1.12),
    "cond_nor": dict(MASTER_START, wf=1.0, wna=0.30, wpa=0.60, wn1=1.2, wn0=1.2, wpk1=0.30, lpk1=1.50, wpr1=0.40,
                     wpk0=0.30, lpk0=1.50, wpr0=0.40, wnz=0.30, wpz=0.60, wpq=1.50, wnq=1.00, wnqb=0.30, wpqb=0.30,
                     wkp=0.50, wkn=0.50),
    "cond": dict(MASTER_START, wf=1.2, wn1=1.2, wc1=1.2, wn0=1.2, wc0=1.2, wpk1=0.30, lpk1=1.00, wpr1=0.40,
                 wpk0=0.30, lpk0=1.00, wpr0=0.40, wnz=0.30, wpz=0.60, wpq=1.50, wnq=1.00, wnqb=0.30, wpqb=0.30,
                 wkp=0.50, wkn=0.50),
}
START["cond_ckb"] = dict(START["cond"], wnc1=1.2, wf=0.0)
START["cond_mb"] = dict(START["cond"], mb2=0, wf=1.0, lpk1=1.50, lpk0=1.50)
START["cond_top"] = dict(START["cond_mb"], wf=0.6, wn1=1.5, wkp=0.38)
# The search varies these; the rest stay at START (the master's widths are set apart, for setup).
SEARCHED = {
    "pullup": ("wf", "wnw", "wnu", "lpuk", "wpur", "wpr", "lpl1", "lnl1", "wpl2", "wnl2", "wno", "wpo", "wnm", "wpm"),
    "cond_ckb": ("wnc1", "wn1", "wc1", "wn0", "wc0", "lpk1", "lpk0", "wpr1", "wpr0", "wnz", "wpz", "wpq", "wnq",
                 "wnqb", "wpqb", "wkp", "wkn", "wnm", "wpm", "wnb", "wpb"),
    "cond_nor": ("wf", "wn1", "wn0", "wna", "wpa", "lpk1", "lpk0", "wpr1", "wpr0", "wnz", "wpz", "wpq", "wnq",
                 "wnqb", "wpqb", "wkp", "wkn", "wnm", "wpm"),
    "cond_mb": ("wf", "wn1", "wc1", "wn0", "wc0", "lpk1", "lpk0", "wpr1", "wpr0", "wnz", "wpz", "wpq", "wnq", "wnqb",
                "wpqb", "wkp", "wkn"),
    "cond_top": ("wf", "wn1", "wc1", "wn0", "wc0", "lpk1", "lpk0", "wpr1", "wpr0", "wnz", "wpz", "wpq", "wnq", "wnqb",
                 "wpqb", "wkp", "wkn"),
    "cond": ("wf", "wn1", "wc1", "wn0", "wc0", "lpk1", "lpk0", "wpr1", "wpr0", "wnz", "wpz", "wpq", "wnq", "wnqb",
             "wpqb", "wkp", "wkn", "wnm", "wpm", "wnb", "wpb"),
}
# Candidates with their sizes (um), each from the candidate or start it was found from and the sizes that
# changed. Filled from the searches' results (cells/dfflc_mscc_1/sizing.md).
CANDIDATES: dict[str, tuple[str, dict]] = {
    "pullup_start": ("pullup", START["pullup"]),
    "cond_start": ("cond", START["cond"]),
    "cond_ckb_start": ("cond_ckb", START["cond_ckb"]),
    "cond_nor_start": ("cond_nor", START["cond_nor"]),
    "cond_cki_start": ("cond_cki", dict(START["cond"], wf=2.0, lpk1=1.5, lpk0=1.5, wpc1=0.45, wnc2=0.6, wpc2=0.9)),
    "cond_buf_start": ("cond_buf", dict(START["cond_mb"], lpk1=0.84, wf=0.94, wn1=1.5, wkp=0.38, wny=0.3, wpy=0.3,
                                        wng=0.6, wpg=0.3)),
    # --search cond_mb (2026-12-20): 7 batches
    "cond_mb_a": ("cond_mb", dict(START["cond_mb"], lpk1=0.84, wf=0.94, wn1=1.5, wkp=0.38)),
    "cond_top_start": ("cond_top", START["cond_top"]),
    # --search cond_top (2026-12-20): 7 batches
    "cond_top_a": ("cond_top", dict(START["cond_top"], lpk1=0.84, wn1=2.35, wkn=0.38, wpr0=0.3)),
}
# cond_top_a with the master's widths set for setup (a sweep of the master's widths with the setup search,
# cells/dfflc_mscc_1/sizing.md)
CANDIDATES["cond_top_b"] = ("cond_top", dict(CANDIDATES["cond_top_a"][1], wnd=0.58, wpd=0.82, wnm=0.45, wpm=1.3))
# cond_top_b with keepers long enough for capture at the cross corner with the discharge devices at 75%
CANDIDATES["cond_top_k"] = ("cond_top", dict(CANDIDATES["cond_top_b"][1], lpk0=2.0, lpk1=1.5))
# --search cond_top --start cond_top_k (2026-12-20): 9 batches, cross corner asked at 75% (MARGIN)
CANDIDATES["cond_top_c"] = ("cond_top", dict(CANDIDATES["cond_top_k"][1], lpk0=1.8, lpk1=1.01, wc1=1.5, wn0=1.5,
                                             wnq=1.25, wkn=0.3, wpr1=0.3))
# cond_top_c with the master's widths and XNW1 set for setup (a sweep with the setup search,
# cells/dfflc_mscc_1/sizing.md): the chosen circuit
CANDIDATES["cond_top_d"] = ("cond_top", dict(CANDIDATES["cond_top_c"][1], wnd=0.6, wpd=0.84, wpm=1.4, wn1=2.0))
# cond_top_d with XNT1 and XNT0 (wf) narrowed to 0.36 um for the CLK bound on the drawn cell, and the keepers
# XPK1 and XPK0 lengthened so that the cross corner still captures with the discharge devices at 75%: the cell's
# sizes after round 2 (cells/dfflc_mscc_1/sizing.md, section "Round 2")
CANDIDATES["cond_top_e"] = ("cond_top", dict(CANDIDATES["cond_top_d"][1], wf=0.36, lpk1=1.6, lpk0=2.2))
# --search cond_nor (2026-12-20): 11 batches
CANDIDATES["cond_nor_a"] = ("cond_nor", dict(START["cond_nor"], lpk1=1.12, wf=0.99, wn0=0.9, wpa=1.13, wkn=0.3))


MASTER_NOTE = [
    "Clock on VDDL: CKB = !CLK (XNC1, XPC1), CKI = !CKB (XNC2, XPC2). Master on VDDL, transparent while CLK is",
    "low: the clocked inverter XND1, XND2 (CKB), XPD1, XPD2 (CKI) from D to MB; M = !MB (XNM, XPM); the clocked",
    "inverter XNF1, XNF2 (CKI), XPF1, XPF2 (CKB) from M back to MB. D reaches gates only.",
]
DESCRIPTION = {
    "pullup": ["The committed slave written from one side (M and CLK pull SB low), SB raised by XPR on U, which",
               "MB2, S and CLK discharge while SB is still low. Q = !SB."],
    "cond": ["Two conditionally discharged VDDH nodes; U1 (QB, M, CLK) drives Q's pMOS, U0 (Q, MB2, CLK) drives",
             "Q's nMOS through Z = !U0; one CLK foot shared."],
    "cond_mb": ["cond with MB in place of MB2 (no MB2 inverter)."],
    "cond_ckb": ["cond, its discharge paths ending on CKB (the clock inverter's nMOS is their foot)."],
    "cond_cki": ["cond, its foot on CKI (two VDDL inverters after CLK)."],
    "cond_buf": ["cond, U1 buffered into Q's pMOS by two VDDH inverters."],
    "cond_nor": ["cond, the stop built into the data by two VDDL NOR gates (M1 = NOR(MB, Q), M0 = NOR(M, QB))."],
    "cond_top": [
        "Slave: two conditionally discharged VDDH nodes and no converter latch. For a 1, U1 is discharged through",
        "XNT1 (CLK, at the top), XNU1 (QB: only while Q is low) and XNW1 (M, at the bottom), against the weak",
        "XPK1 (gate Q); U1 drives Q's pMOS XPQ, so Q rises one discharge after CLK. For a 0, U0 is discharged",
        "through XNT0 (CLK), XNU0 (Q: only while Q is high) and XNW0 (MB), against the weak XPK0 (gate QB);",
        "Z = !U0 (XNZ, XPZ) drives Q's nMOS XNQ, so Q falls one discharge and one VDDH inverter after CLK.",
        "Once Q has moved, QB (XNQB, XPQB) or Q stops the discharge and XPR1 (gate QB) or XPR0 (gate Q) raises",
        "the node again, so that neither driver of Q fights the other at the next edge. Q is kept between",
        "edges by XPK, XPK2 (gates QB, Z) and XNK, XNK2 (gates QB, U1): the chain that would fight a driver is",
        "cut by that driver's own gate. Each output edge follows a falling VDDH node (U1, U0); the VDDL-gated",
        "nMOS fight a weak keeper only, and only until Q moves. With D = Q at an edge nothing switches.",
        "Swings: CLK, CKB, CKI, D, MB and M are VDDL-swing and drive nMOS gates and VDDL pMOS gates only. The",
        "VDDH pMOS gates (U1, U0, Z, Q, QB) swing to VDDH in every static state (Library design, section 2, R3).",
    ],
}


def notes(name: str, topology: str) -> list[str]:
    return [f"dfflc_mscc_1, study deck {name} ({topology} topology): written by studies/mscc/fastedge.py --write {name};",
            "not the cell's schematic. Q = D at the rising edge of CLK; D and CLK at VDDL swing, Q at VDDH swing.",
            *MASTER_NOTE, *DESCRIPTION[topology],
            "cells/dfflc_mscc_1/sizing.md, \"Both output edges fast\", gives its runs and figures.",
            "Widths in um are totals; ng is the finger count in the template's bands."]


def r3(path: Path) -> list[str]:
    _, devices = read_subckt(path, CELL)
    return r3_faults(devices, ("CLK", "D"))


def objective(f: dict) -> float:
    """The slower edge at tt, pushed up by each bound it misses."""
    worst = max(f["rise_ps"], f["fall_ps"])
    penalty = 1000.0 * (1 - f["captures"])
    penalty += 1000.0 * max(0.0, f["clk_ff"] - CLK_SEARCH_FF) + 1000.0 * max(0.0, f["d_ff"] - D_SEARCH_FF)
    return worst + penalty


# The discharge devices of each topology: capture at the cross corner is asked of the candidate with these at
# MARGIN of their width (the search), so that the drawn cell keeps that much width in hand.
MARGIN_KEYS = {"pullup": ("wf", "wnw", "wnu"), "cond": ("wf", "wn1", "wc1", "wn0", "wc0"),
               "cond_mb": ("wf", "wn1", "wc1", "wn0", "wc0"), "cond_top": ("wf", "wn1", "wc1", "wn0", "wc0"),
               "cond_nor": ("wf", "wn1", "wn0"), "cond_ckb": ("wnc1", "wn1", "wc1", "wn0", "wc0"),
               "cond_cki": ("wf", "wn1", "wc1", "wn0", "wc0"), "cond_buf": ("wf", "wn1", "wc1", "wn0", "wc0")}


def plan(name: str, path: Path, conv_path: Path | None = None):
    """What the search reads, as jobs for one pool: the tt row (LOAD) and the cross corner's -40 C transient (fast CLK)."""
    return cb.point_plan(CELL, cb.flop_row_plan, LOAD, name, path, conv_path)


# A point that does not simulate to the end: a miss of the search.
MISS = {"rise_ps": float("inf"), "fall_ps": float("inf"), "clk_ff": 0.0, "d_ff": 0.0, "captures": 0,
        "cross_tcq_max_ps": float("inf")}


def line(name: str, f: dict) -> str:
    return (f"{name}: rise {f['rise_ps']:.1f} ps, fall {f['fall_ps']:.1f} ps | CLK {f['clk_ff']:.3f} fF, D {f['d_ff']:.3f} fF"
            f" | cross {'captures' if f['captures'] else 'MISSES'} (worst {f['cross_tcq_max_ps']:.0f} ps)"
            + (f" | {f['error']}" if "error" in f else ""))


STUDY = fs.Study(CELL, PORTS, HERE, TOPOLOGIES, START, SEARCHED, CANDIDATES, MARGIN_KEYS, notes,
                 fs.pool_evaluator(CELL, plan, MISS, workers=WORKERS), objective, line)
build, netlist, margined, point, search, margin, write_deck = (
    STUDY.build, STUDY.netlist, STUDY.margined, STUDY.point, STUDY.search, STUDY.margin, STUDY.write_deck)
evaluate = STUDY.evaluate


# The first circuit (COMMITTED) on the template's bands, diffusion shared where two neighbours share a net (the
# redraw of issue 11, item 1): the estimate that the candidates' is compared with.
COMMITTED_BANDS = {
    "pl": "XPC1 XPD2-XPD1|XPF1-XPF2 XPM|XPB",
    "n": "XNC1 XND2-XND1|XNF1-XNF2 XNM|XNB XNW1A-XNW2A|XNW2B-XNW1B XNW3A-XNW4A|XNW4B-XNW3B XNL1|XNL2 XNO",
    "ph": "XPL1|XPL2 XPO",
}


def table(names: list[str]) -> list[dict]:
    """Every figure of each named candidate ('mscc' is the first circuit, the cell before issue 11's redraw)."""
    rows = []
    for name in names:
        if name == "mscc":
            path, sites = COMMITTED, fs.committed_sites(COMMITTED, CELL, COMMITTED_BANDS)
        else:
            path, sites = STUDY.candidate(name)
        tasks = [lambda: cb.flop_row(path, CELL, (LOAD,), name)[LOAD],
                 lambda: cb.flop_row(path, CELL, (LOAD,), name, corner="ss")[LOAD],
                 lambda: cb.flop_constraints(path, CELL, name),
                 lambda: cb.convert(CELL, path, name),
                 lambda: cb.static(CELL, path, "tt", name),
                 lambda: cb.static(CELL, path, "ss", name),
                 lambda: cb.cin_d(CELL, path, name)]
        row, row_ss, cons, conv, st_tt, st_ss, d_ff = cb.run_parallel(tasks)
        captures, worst = cb.cross_verdict(CELL, conv, f"convert {name}")
        out = {"name": name, **row, "rise_ss_ps": row_ss["rise_ps"], "fall_ss_ps": row_ss["fall_ps"], **{k: v for k, v in cons.items() if k != "reference_ps"},
               "captures": captures, "cross_tcq_max_ps": worst,
               "cross_ps": {k: v for k, v in conv.items() if k.endswith("_ps") and k != "tcq_max_ps"},
               "ratio_tt": st_tt["ivddh_ratio"], "ratio_ss": st_ss["ivddh_ratio"],
               "leak_tt_na": st_tt["ivddh_max_na"], "leak_ss_na": st_ss["ivddh_max_na"], "cin_d_ff": d_ff,
               "r3": r3(path), "sites": sites}
        print(json.dumps(out), flush=True)
        rows.append(out)
    return rows


def cin(path: Path, name: str) -> dict[str, float]:
    """benches/cin_dfflc_mscc_1.sp and benches/cin_charge.py --pins d,clk at tt, as signoff runs the locked rows
    cin_dfflc_mscc_1 and cin_clk_dfflc_mscc_1: D's and CLK's greatest charge over swing, fF."""
    return cb.deck_bench(f"cin_{CELL}", path, cb.tt(), name, "cin_charge", (("d", "clk"),))


def drawn(paths: list[tuple[str, Path]]) -> list[dict]:
    """The table's figures of the drawn cell: each (name, netlist), the committed schematic and the netlist that
    `signoff extract` writes from the layout. The cross-corner bench runs alone (it starts four ngspice runs of
    its own); the other benches two at a time. CLK and D also from the cin bench (the locked rows' deck)."""
    rows = []
    for name, path in paths:
        tasks = [lambda: cb.flop_row(path, CELL, (LOAD,), name)[LOAD],
                 lambda: cb.flop_row(path, CELL, (LOAD,), name, corner="ss")[LOAD],
                 lambda: cb.flop_constraints(path, CELL, name),
                 lambda: cb.static(CELL, path, "tt", name),
                 lambda: cb.static(CELL, path, "ss", name),
                 lambda: cin(path, name)]
        row, row_ss, cons, st_tt, st_ss, cin_f = cb.run_parallel(tasks, workers=2)
        conv = cb.convert(CELL, path, name)
        out = {"name": name, "netlist": str(path.relative_to(ROOT)), **row, "rise_ss_ps": row_ss["rise_ps"],
               "fall_ss_ps": row_ss["fall_ps"], **{k: v for k, v in cons.items() if k != "reference_ps"},
               "captures": int(conv["captures"]), "cross_tcq_max_ps": conv.get("tcq_max_ps"),
               "cross_ps": {k: v for k, v in conv.items() if k.endswith("_ps") and k != "tcq_max_ps"},
               "ratio_tt": st_tt["ivddh_ratio"], "ratio_ss": st_ss["ivddh_ratio"],
               "leak_tt_na": st_tt["ivddh_max_na"], "leak_ss_na": st_ss["ivddh_max_na"],
               "cin_d_ff": cin_f["d_ff"], "cin_clk_ff": cin_f["clk_ff"]}
        print(json.dumps(out), flush=True)
        rows.append(out)
    return rows


# The master's widths (and XNW1's) against setup: each variant is the named candidate with these changes.
SWEEPS = {
    "cond_top_a": {
        "A": {"wnd": 0.6, "wpd": 0.8}, "B": {"wnm": 0.9, "wpm": 1.2}, "C": {"wnd": 0.6, "wpd": 0.8, "wnm": 0.9, "wpm": 1.2},
        "D": {"wnd": 0.6, "wpd": 0.8, "wnm": 0.9, "wpm": 1.2, "wn1": 1.5},
        "E": {"wnd": 0.6, "wpd": 0.8, "wnm": 1.2, "wpm": 1.6},
        "F": {"wnd": 0.6, "wpd": 0.8, "wnm": 0.9, "wpm": 1.2, "wn0": 0.9},
        "G": {"wnd": 0.6, "wpd": 0.8, "wpm": 1.2}, "H": {"wnd": 0.6, "wpd": 0.8, "wn1": 1.8},
        "K": {"wnd": 0.6, "wpd": 0.8, "wpm": 1.0, "wn1": 2.0}, "L": {"wnd": 0.7, "wpd": 0.7, "wpm": 1.1},
        "M": {"wnd": 0.6, "wpd": 0.8, "wpm": 1.2, "wnm": 0.45}, "N": {"wnd": 0.6, "wpd": 0.8, "wpm": 1.4, "wnm": 0.45, "wn1": 2.0},
        "P": {"wnd": 0.5, "wpd": 0.9, "wpm": 1.2, "wnm": 0.45}, "R": {"wnd": 0.55, "wpd": 0.85, "wpm": 1.2, "wnm": 0.45},
        "S": {"wnd": 0.5, "wpd": 0.9, "wpm": 1.1, "wnm": 0.45}, "T": {"wnd": 0.55, "wpd": 0.85, "wpm": 1.3, "wnm": 0.45, "wn0": 1.1},
        "U": {"wnd": 0.58, "wpd": 0.82, "wpm": 1.2, "wnm": 0.45}, "V": {"wnd": 0.58, "wpd": 0.82, "wpm": 1.3, "wnm": 0.45},
        "W": {"wnd": 0.6, "wpd": 0.85, "wpm": 1.2, "wnm": 0.45}, "X": {"wnd": 0.57, "wpd": 0.85, "wpm": 1.25, "wnm": 0.45},
    },
    "cond_top_c": {
        "c1": {"wpm": 1.4}, "c2": {"wpm": 1.5}, "c3": {"wpm": 1.4, "wnd": 0.6, "wpd": 0.8}, "c4": {"wpm": 1.45, "wnm": 0.5},
        "d1": {"wn1": 2.0, "wpm": 1.4, "wnd": 0.6, "wpd": 0.8}, "d2": {"wn1": 2.0, "wn0": 1.2, "wpm": 1.4, "wnd": 0.6, "wpd": 0.8},
        "d3": {"wn0": 1.2, "wpm": 1.4, "wnd": 0.6, "wpd": 0.8}, "d4": {"wn1": 1.8, "wn0": 1.2, "wpm": 1.3},
        "e1": {"wn1": 2.0, "wpm": 1.4, "wnd": 0.5, "wpd": 0.9}, "e2": {"wn1": 2.0, "wpm": 1.5, "wnd": 0.5, "wpd": 0.9},
        "e3": {"wn1": 2.0, "wpm": 1.4, "wnd": 0.55, "wpd": 0.85}, "e4": {"wn1": 2.2, "wpm": 1.5, "wnd": 0.5, "wpd": 0.9},
        "f1": {"wn1": 2.0, "wpm": 1.4, "wnd": 0.58, "wpd": 0.82}, "f2": {"wn1": 2.0, "wpm": 1.3, "wnd": 0.58, "wpd": 0.82},
        "f3": {"wn1": 2.0, "wpm": 1.4, "wnd": 0.58, "wpd": 0.84}, "f4": {"wn1": 2.0, "wpm": 1.4, "wnd": 0.6, "wpd": 0.84},
    },
}


def sweep(name: str) -> None:
    """SWEEPS[name]: each variant's tt clock-to-Q, CLK and D charge, setup and hold (10 ps slews)."""
    topology, base = CANDIDATES[name]

    def one(key: str, change: dict) -> str:
        tag = f"sweep_{name}_{key}"
        path = netlist(tag, topology, dict(base, **change))
        row = cb.flop_row(path, CELL, (LOAD,), tag)[LOAD]
        cons = cb.flop_constraints(path, CELL, tag)
        return (f"{key} {json.dumps(change)}: rise {row['rise_ps']:.1f} ps, fall {row['fall_ps']:.1f} ps, CLK {row['clk_ff']:.2f} fF, "
                f"D {row['d_ff']:.2f} fF | setup {cons['setup_rise_ps']:.1f} / {cons['setup_fall_ps']:.1f} ps, "
                f"hold {cons['hold_rise_ps']:.1f} / {cons['hold_fall_ps']:.1f} ps")
    for text in cb.run_parallel([lambda k=k, c=c: one(k, c) for k, c in SWEEPS[name].items()], workers=4):
        print(text, flush=True)


def kit_reference() -> None:
    """The same tt row (CLK slew 50 ps, 17 fF) on the kit's sg13g2_dfrbp_1 schematic, at VDDH: its description
    is the characteriser's test input tests/cases/kitcells/sg13g2_dfrbp_1 (RESET_B held at VDD)."""
    kit_cell = celldesc.describe("sg13g2_dfrbp_1", ROOT / "tests" / "cases" / "kitcells")
    spice_file = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    net = cellnetlist.read_netlist(spice_file, kit_cell)
    row = flipflop.TableRow(kit_cell, cb.tt(), 1, (LOAD,), name="sg13g2_dfrbp_1.row", output="Q")
    result = spice.run(spice.Job(row.name, flipflop.table_deck(row, net)), cb.RUNS / "sg13g2_dfrbp_1" / row.name)
    found = flipflop.read_table_row(row, result)
    clk = cb.greatest_pin_charge(found, "CLK", 0)
    print(f"sg13g2_dfrbp_1 (schematic, tt, CLK slew 50 ps, 17 fF): Q rise {found['delay']['rise', 0] * 1e12:.1f} ps, "
          f"fall {found['delay']['fall', 0] * 1e12:.1f} ps; CLK {clk * 1e15:.2f} fF (charge over a 1.2 V swing)")


if __name__ == "__main__":
    parser = fs.parser(__doc__, STUDY)
    parser.add_argument("--sweep", choices=sorted(SWEEPS))
    parser.add_argument("--kit", action="store_true", help="the tt row on the kit's sg13g2_dfrbp_1")
    parser.add_argument("--drawn", nargs="+", metavar="NETLIST",
                        help="the table's figures of these netlists of the cell (the schematic, the extracted netlist)")
    args = parser.parse_args()
    if fs.run(args, STUDY, table, "mscc"):
        pass
    elif args.sweep:
        sweep(args.sweep)
    elif args.kit:
        kit_reference()
    elif args.drawn:
        drawn([(Path(p).stem + ("_extracted" if "extracted" in p else "_schematic"), Path(p).resolve()) for p in args.drawn])
    else:
        parser.print_help()
