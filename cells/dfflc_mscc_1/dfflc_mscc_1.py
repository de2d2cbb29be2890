"""dfflc_mscc_1: Q = D at the rising edge of CLK; D and CLK at VDDL swing, Q at VDDH swing. 38 sites (18.24 um).

Five regions, left to right (the schematic, dfflc_mscc_1.spice, is written apart; LVS compares the two):

- P: the master's VDDL sg13_lv_pmos in the VDDL band, nothing above them: XPB [VDDL | M | MB2],
  XPC1 [VDDL | CLK | CKB], XPM [VDDL | MB | M] and the clocked pull-ups
  [VDDL | M | - | CKB | MB | CLK | - | D | VDDL] (XPF1, XPF2, XPD2, XPD1).
- N: the master's sg13_lv_nmos in the nMOS band, nothing below them: [VSS | D | - | CKB | MB | CLK | - | M | VSS]
  (XND1, XND2, XNF2, XNF1), XNM [VSS | MB | M], XNC1 [VSS | CLK | CKB], XNB [VSS | M | MB2].
- W1: the write chains of S, [S | MB2 | - | CLK | VSS | CLK | - | MB2 | S] (XNW3A, XNW4A, XNW4B, XNW3B).
- L: the VDDH latch, each an sg13_lv_pmos in the VDDH band over an sg13_lv_nmos on one GatPoly line:
  XPL2 over XNL2 (gate SB, drain S), XPL1 over XNL1 (gate S, drain SB).
- W2: the write chains of SB, [SB | M | - | CLK | VSS | CLK | - | M | SB] (XNW1A, XNW2A, XNW2B, XNW1B);
  then the output inverter, XPO over XNO (gate SB, drain Q).

Wiring. Every gate has a GatPoly contact (a pad) beside its line, over a source column whose Metal1
runs the other way; drain columns and pads rise on Metal1 stubs to Via1 on a Metal2 track of their
net. Tracks over P and N: M 3.27, CKB 3.68, MB 4.09, MB2 4.50, CLK 4.91 (M is kept off MB and MB2,
which switch the other way). D stays on Metal1: XPD1's pad rises to a bar that runs to XND1's pad,
the two D gates being side by side at the P-N boundary. M and MB2 drop on Metal2 at the end of N to
tracks below the nMOS band (M 1.30, MB2 1.71), where the write chains' data gates have their pads; the
chains' CLK gates meet on a GatPoly bar over their VSS column and rise on Metal2 to the CLK track. S
and SB join their chains and the latch on Metal1 bars at 3.83 to 3.99; SB reaches XPL2's gate on
Metal2 at 3.00 and the output inverter on Metal1 at 3.22 to 3.38. The P region's sources reach the
VDDL rail by Via1; every other source has its own Metal1 strap to its rail.
No VDDL-swing net (CLK, CKB, D, M, MB, MB2) reaches a VDDH pMOS gate: those gates are S and SB only.

Pins (Library design, section 1): each has Via1 points on the routing grid (x a multiple of 0.48,
y of 0.42 from the cell's origin) whose Metal1 enclosure lies inside it, clear of the Metal2 tracks.
The cell is to be redrawn; these are the least changes that give each pin two or more points. CLK's
strip (XPC1's pad) is widened over x = 1.44 on the tracks y = 1.68 to 2.52, under the M track. D's
stub (XPD1's pad) is widened to the left over x = 4.80 on the tracks y = 1.68 and 2.10; for that,
XPF2's CLK pad stands at y = 2.60 (CLK_CLEAR_PAD) rather than at P_HIGH, so that its stub starts M1.b
above D. Q's strip is widened to 0.21 um, centred on x = 17.76, on the tracks y = 2.52 to 4.62.
"""
from anysupply import template as t
from anysupply.layout import CellLayout
from anysupply.pcells import StackSpec

NAME = "dfflc_mscc_1"
SITES = 38
L = 0.13
XPL1_L, XPL2_L = 0.40, 0.60
X0 = 0.18  # the first pMOS Activ: pSD.c (0.18) inside the cell, as a tap beside it has no lower pSD

# Metal2 tracks (centres) over P and N, and below the nMOS band in W1 and W2.
TRACK = {"M": 3.27, "CKB": 3.68, "MB": 4.09, "MB2": 4.50, "CLK": 4.91}
LOW_TRACK = {"M": 1.30, "MB2": 1.71}
SB_TRACK = 3.00  # Metal2 from XPL1's drain column to XPL2's gate pad
BAR = (3.83, 3.99)  # Metal1 bars of S and SB above the write chains
OUT_BAR = (3.22, 3.38)  # Metal1 from SB to the output inverter's gate pad

# Gate pad heights (Cont centres) and their jog from the gate line's centre.
P_LOW, P_HIGH = 1.70, 2.20  # over the VDDL pMOS (Activ top 1.39)
CLK_CLEAR_PAD = 2.60  # XPF2's CLK pad: its stub starts M1.b above D's access metal (to y = 2.245)
CLK_BAR = 3.50  # the write chains' CLK pad, over the VSS column
JOG = 0.20  # a low pad's centre from its line, over the source column beside it
HIGH_JOG = 0.125  # a high pad's centre from its line, away from the drain column


def r(v: float) -> float:
    return round(v + 0.0, 3)


class Wiring:
    """Metal1 stubs, Via1 and Metal2 tracks, gathered per net and drawn at the end."""

    def __init__(self, cell: CellLayout):
        self.cell = cell
        self.vias: dict[str, list[tuple[float, float]]] = {}

    def stub(self, x: float, bottom: float, top: float) -> tuple:
        return self.cell.wire("Metal1", (r(x - 0.08), r(bottom), r(x + 0.08), r(top)))

    def to_track(self, net: str, x: float, bottom: float, y: float) -> None:
        """A Metal1 stub at x from bottom up to a Via1 on net's track at y."""
        self.stub(x, bottom, max(y + 0.145, bottom + 0.57))  # M1.d: 0.09 um2 at least
        self.cell.via1(x, y)
        self.vias.setdefault(f"{net}@{y}", []).append((x, y))

    def tracks(self) -> None:
        for key, points in self.vias.items():
            y = points[0][1]
            xs = [p[0] for p in points]
            if len(xs) > 1:
                self.cell.wire("Metal2", (r(min(xs) - 0.145), r(y - 0.10), r(max(xs) + 0.145), r(y + 0.10)))


def pad(cell: CellLayout, gate: tuple, x: float, y: float) -> tuple:
    """A GatPoly contact centred at (x, y), joined to the gate line `gate` (its GatPoly box): the line is
    run on to the pad's far edge and one GatPoly rectangle covers the pad and the line across."""
    cont = cell.gate_contact(x, y)
    lo, hi = r(y - 0.15), r(y + 0.15)
    if hi > gate[3]:
        cell.rect("GatPoly", (gate[0], r(gate[3] - 0.01), gate[2], hi))
    if lo < gate[1]:
        cell.rect("GatPoly", (gate[0], lo, gate[2], r(gate[1] + 0.01)))
    cell.rect("GatPoly", (r(min(x - 0.15, gate[0])), lo, r(max(x + 0.15, gate[2])), hi))
    return cont


def gx(gate: tuple) -> float:
    return r((gate[0] + gate[2]) / 2)


def build() -> CellLayout:
    cell = CellLayout(NAME, SITES)
    cell.template()
    w = Wiring(cell)
    plow, phigh = t.PMOS_LOW_BAND
    nlow, nhigh = t.NMOS_BAND
    hlow, hhigh = t.PMOS_HIGH_BAND
    vss_top = 0.0

    def vddl(x: float, contact_top: float) -> None:
        cell.via1(x, t.VDDL_RAIL_Y)
        w.stub(x, t.VDDL_RAIL_Y - 0.145, contact_top)

    def vss(x: float, contact_top: float) -> None:
        w.stub(x, vss_top, contact_top)

    def vddh(x: float, contact_bottom: float) -> None:
        w.stub(x, contact_bottom, t.HEIGHT)

    # ================================================================ P: VDDL pMOS
    # Each stack's Activ keeps Act.b (0.21) from the last; 1.02 after a one-gate stack.
    pb = cell.stack(StackSpec("p", 1.00, L, "CC"), X0, r(phigh - 1.00))  # XPB [VDDL | M | MB2]
    pc1 = cell.stack(StackSpec("p", 0.45, L, "CC"), r(X0 + 1.02), r(phigh - 0.45))  # XPC1 [VDDL | CLK | CKB]
    pmi = cell.stack(StackSpec("p", 1.00, L, "CC"), r(X0 + 2.04), r(phigh - 1.00))  # XPM [VDDL | MB | M]
    # XPF1, XPF2, XPD2, XPD1: [VDDL | M | - | CKB | MB | CLK | - | D | VDDL]
    pm = cell.stack(StackSpec("p", 0.60, L, "C-C-C"), r(X0 + 3.06), r(phigh - 0.60))
    for s in (pb, pmi, pc1, pm):
        if not (plow <= s.activ[1] and s.activ[3] <= phigh):
            raise ValueError(f"VDDL pMOS Activ {s.activ} leaves the band {t.PMOS_LOW_BAND}")
    for s, c in ((pb, 0), (pmi, 0), (pc1, 0), (pm, 0), (pm, 4)):
        vddl(s.columns[c], s.metal1[c][3])
    low_bottom = r(P_LOW - 0.13)  # the pad's Metal1: Cont bottom less the 0.05 end cap
    high_bottom = r(P_HIGH - 0.13)
    for s, gate_net, drain_net in ((pb, "M", "MB2"), (pmi, "MB", "M"), (pc1, "CLK", "CKB")):
        x = r(gx(s.gates[0]) - JOG)  # the pad over the VDDL column
        pad(cell, s.gates[0], x, P_LOW)
        w.to_track(gate_net, x, low_bottom, TRACK[gate_net])
        w.to_track(drain_net, s.columns[1], s.metal1[1][1], TRACK[drain_net])
        if s is pc1:
            clk_pin_x = x
    x = r(gx(pm.gates[0]) - JOG)
    pad(cell, pm.gates[0], x, P_LOW)
    w.to_track("M", x, low_bottom, TRACK["M"])
    x = r(gx(pm.gates[1]) - HIGH_JOG)
    pad(cell, pm.gates[1], x, P_HIGH)
    w.to_track("CKB", x, high_bottom, TRACK["CKB"])
    w.to_track("MB", pm.columns[2], pm.metal1[2][1], TRACK["MB"])
    x = r(gx(pm.gates[2]) + HIGH_JOG)
    pad(cell, pm.gates[2], x, CLK_CLEAR_PAD)
    w.to_track("CLK", x, r(CLK_CLEAR_PAD - 0.13), TRACK["CLK"])
    d_pin_x = r(gx(pm.gates[3]) + JOG)
    pad(cell, pm.gates[3], d_pin_x, P_LOW)

    # ================================================================ N: master nMOS
    # XND1, XND2, XNF2, XNF1: [VSS | D | - | CKB | MB | CLK | - | M | VSS], its D pad next to XPD1's.
    nm = cell.stack(StackSpec("n", 0.45, L, "C-C-C"), r(X0 + 5.09), nlow)
    nmi = cell.stack(StackSpec("n", 0.90, L, "CC"), r(X0 + 7.24), nlow)  # XNM [VSS | MB | M]
    nc1 = cell.stack(StackSpec("n", 0.30, L, "CC"), r(X0 + 8.26), nlow)  # XNC1 [VSS | CLK | CKB]
    nb = cell.stack(StackSpec("n", 0.90, L, "CC"), r(X0 + 9.28), nlow)  # XNB [VSS | M | MB2]
    for s, c in ((nm, 0), (nm, 4), (nc1, 0), (nmi, 0), (nb, 0)):
        vss(s.columns[c], s.metal1[c][3])

    def n_low(s) -> float:
        """A low pad's Cont centre over an nMOS stack: Cnt.e (0.14) from its Activ, M1.b (0.18) from
        its source column's Metal1."""
        return r(max(s.activ[3] + 0.14 + 0.08, s.metal1[0][3] + 0.18 + 0.13) + 0.02)

    y = n_low(nm)
    x = r(gx(nm.gates[0]) - JOG)
    pad(cell, nm.gates[0], x, y)
    # D: XPD1's pad rises to a Metal1 bar that runs right to XND1's pad.
    d_bar = (r(y - 0.08), r(y + 0.08))
    if x - d_pin_x < 0.39:
        raise ValueError("D's pads are too near each other")
    cell.wire("Metal1", (r(d_pin_x - 0.08), d_bar[0], r(x + 0.13), d_bar[1]))
    d_stub = w.stub(d_pin_x, low_bottom, d_bar[1])
    high = r(y + 0.48)  # a high pad: GatPoly 0.18 above the low pads' lines
    x = r(gx(nm.gates[1]) - HIGH_JOG)
    pad(cell, nm.gates[1], x, high)
    w.to_track("CKB", x, r(high - 0.13), TRACK["CKB"])
    w.to_track("MB", nm.columns[2], nm.metal1[2][1], TRACK["MB"])
    x = r(gx(nm.gates[2]) + HIGH_JOG)
    pad(cell, nm.gates[2], x, high)
    w.to_track("CLK", x, r(high - 0.13), TRACK["CLK"])
    x = r(gx(nm.gates[3]) + JOG)
    pad(cell, nm.gates[3], x, y)
    w.to_track("M", x, r(y - 0.13), TRACK["M"])
    for s, gate_net, drain_net in ((nc1, "CLK", "CKB"), (nmi, "MB", "M"), (nb, "M", "MB2")):
        y = n_low(s)
        x = r(gx(s.gates[0]) - JOG)  # the pad over the VSS column
        pad(cell, s.gates[0], x, y)
        w.to_track(gate_net, x, r(y - 0.13), TRACK[gate_net])
        w.to_track(drain_net, s.columns[1], s.metal1[1][1], TRACK[drain_net])
        if s is nb:
            m_drop = x

    # ================================================================ W1 and W2: write chains
    def chains(x0: float, data: str) -> dict:
        s = cell.stack(StackSpec("n", 1.18, L, "C-C-C"), x0, nlow)
        if s.activ[3] > nhigh + 1e-9:
            raise ValueError(f"write chains {s.activ} leave the band {t.NMOS_BAND}")
        vss(s.columns[2], s.metal1[2][3])
        # CLK: the two inner lines meet on a GatPoly bar over the VSS column; its pad rises on Metal2.
        g1, g2 = s.gates[1], s.gates[2]
        cell.rect("GatPoly", (g1[0], r(g1[3] - 0.01), g1[2], r(CLK_BAR + 0.15)))
        cell.rect("GatPoly", (g2[0], r(g2[3] - 0.01), g2[2], r(CLK_BAR + 0.15)))
        cell.gate_contact(s.columns[2], CLK_BAR)
        cell.rect("GatPoly", (g1[0], r(CLK_BAR - 0.15), g2[2], r(CLK_BAR + 0.15)))
        cell.rect("Metal1", (r(s.columns[2] - 0.17), r(CLK_BAR - 0.14), r(s.columns[2] + 0.17), r(CLK_BAR + 0.14)))  # M1.d
        cell.via1(s.columns[2], CLK_BAR)
        cell.wire("Metal2", (r(s.columns[2] - 0.10), r(CLK_BAR - 0.10), r(s.columns[2] + 0.10), r(TRACK["CLK"] + 0.10)))
        w.vias.setdefault(f"CLK@{TRACK['CLK']}", []).append((s.columns[2], TRACK["CLK"]))
        # data: the outer lines, pads below the Activ over the output columns, on the low track.
        y = LOW_TRACK[data]
        xs = []
        for gate, sign in ((s.gates[0], -1), (s.gates[3], +1)):
            x = r(gx(gate) + sign * JOG)
            pad(cell, gate, x, y)
            cell.rect("Metal1", (r(x - 0.22), r(y - 0.105), r(x + 0.22), r(y + 0.105)))  # M1.d, clear of the column above
            cell.via1(x, y, m1=(0.05, 0.01))
            xs.append(x)
        # the output columns rise to the bar
        for c in (0, 4):
            w.stub(s.columns[c], s.metal1[c][1], BAR[1])
        return {"stack": s, "data_x": xs}

    w1 = chains(r(X0 + 10.30), "MB2")  # pulls S low
    # MB2 drops from its track at W1's left pad; M drops at XNB's gate pad.
    mb_drop = w1["data_x"][0]
    cell.wire("Metal2", (r(mb_drop - 0.10), r(LOW_TRACK["MB2"] - 0.10), r(mb_drop + 0.10), r(TRACK["MB2"] + 0.10)))
    w.vias.setdefault(f"MB2@{TRACK['MB2']}", []).append((mb_drop, TRACK["MB2"]))
    cell.wire("Metal2", (r(mb_drop - 0.145), r(LOW_TRACK["MB2"] - 0.10), r(w1["data_x"][1] + 0.145), r(LOW_TRACK["MB2"] + 0.10)))
    cell.wire("Metal2", (r(m_drop - 0.10), r(LOW_TRACK["M"] - 0.10), r(m_drop + 0.10), r(TRACK["M"] + 0.10)))
    cell.wire("Metal2", (r(m_drop - 0.10), r(LOW_TRACK["M"] - 0.10), r(m_drop + 0.10), r(TRACK["M"] + 0.10)))

    # ================================================================ L: the VDDH latch
    def inverter(nx: float, wn: float, wp: float, lp: float, p_top: bool) -> tuple:
        """An sg13_lv_nmos [VSS | g | out] at the band's foot and an sg13_lv_pmos [VDDH | g | out]
        whose drain column lines up with the nMOS's; one GatPoly line joins their gates."""
        n = cell.stack(StackSpec("n", wn, L, "CC"), nx, nlow)
        px = r(nx - (lp - L))
        py = r(hhigh - wp) if p_top else hlow
        p = cell.stack(StackSpec("p", wp, lp, "CC"), px, py)
        if abs(p.columns[1] - n.columns[1]) > 1e-6:
            raise ValueError("the drain columns of an inverter do not line up")
        if not (hlow <= p.activ[1] and p.activ[3] <= hhigh):
            raise ValueError(f"VDDH pMOS Activ {p.activ} leaves the band {t.PMOS_HIGH_BAND}")
        ng = n.gates[0]
        cell.rect("GatPoly", (ng[0], r(ng[3] - 0.01), ng[2], r(p.gates[0][1] + 0.01)))
        vss(n.columns[0], n.metal1[0][3])
        vddh(p.columns[0], p.metal1[0][1])
        w.stub(n.columns[1], n.metal1[1][1], p.metal1[1][3])
        return n, p

    inv2 = inverter(r(X0 + 12.45), 0.30, 0.30, XPL2_L, True)  # XNL2, XPL2: gate SB, drain S
    inv1 = inverter(r(X0 + 13.74), 0.30, 0.30, XPL1_L, True)  # XNL1, XPL1: gate S, drain SB
    # S: W1's output columns and XPL2/XNL2's drain on one bar; XPL1/XNL1's gate pad by a Metal1 run.
    s_strip = inv2[0].columns[1]
    cell.wire("Metal1", (r(w1["stack"].columns[0] - 0.08), BAR[0], r(s_strip + 0.08), BAR[1]))
    x = r(gx(inv1[0].gates[0]) - JOG)
    pad(cell, inv1[0].gates[0], x, SB_TRACK)
    cell.wire("Metal1", (r(s_strip - 0.08), r(SB_TRACK - 0.08), r(x + 0.13), r(SB_TRACK + 0.08)))
    # SB to XPL2/XNL2's gate: a pad over their VSS column, Metal2 from XPL1/XNL1's drain column.
    x = r(gx(inv2[0].gates[0]) - JOG)
    pad(cell, inv2[0].gates[0], x, SB_TRACK)
    cell.rect("Metal1", (r(x - 0.17), r(SB_TRACK - 0.145), r(x + 0.17), r(SB_TRACK + 0.145)))  # M1.d
    cell.via1(x, SB_TRACK)
    sb_strip = inv1[0].columns[1]
    cell.via1(sb_strip, SB_TRACK)
    cell.wire("Metal2", (r(x - 0.145), r(SB_TRACK - 0.10), r(sb_strip + 0.145), r(SB_TRACK + 0.10)))

    w2 = chains(r(X0 + 14.76), "M")  # pulls SB low
    cell.wire("Metal2", (r(m_drop - 0.145), r(LOW_TRACK["M"] - 0.10), r(w2["data_x"][1] + 0.145), r(LOW_TRACK["M"] + 0.10)))
    # SB: XPL1/XNL1's drain and W2's output columns on one bar.
    cell.wire("Metal1", (r(sb_strip - 0.08), BAR[0], r(w2["stack"].columns[4] + 0.08), BAR[1]))

    # ================================================================ output inverter
    out = inverter(r(X0 + 16.91), 0.74, 1.12, L, True)  # XNO, XPO: gate SB, drain Q
    x = r(gx(out[0].gates[0]) - JOG)
    ymid = r((OUT_BAR[0] + OUT_BAR[1]) / 2)
    pad(cell, out[0].gates[0], x, ymid)
    cell.wire("Metal1", (r(w2["stack"].columns[4] - 0.08), OUT_BAR[0], r(x + 0.13), OUT_BAR[1]))
    q_x = out[0].columns[1]
    if q_x + 0.08 > cell.width - 0.09:
        raise ValueError("Q's strip is too near the cell's side")

    w.tracks()

    # ================================================================ pins
    # Each pin's access metal: a Via1 (V1.a) with V1.c of Metal1 at its sides and V1.c1 at its ends
    # around each point of the routing grid that it offers.
    half = r(t.RULES["V1_a"] / 2 + t.RULES["V1_c1"])  # 0.145
    side = r(t.RULES["V1_a"] / 2 + t.RULES["V1_c"])  # 0.105

    def access(x: float, low: int, high: int) -> tuple:
        """Metal1 around Via1 points at x on the tracks low to high (t.grid_y), end caps above and below."""
        return (r(x - side), r(t.grid_y(low) - half), r(x + side), r(t.grid_y(high) + half))

    clk_strip = (r(clk_pin_x - 0.08), r(P_LOW - 0.13), r(clk_pin_x + 0.08), 4.70)
    clk_access = access(r(3 * t.SITE_WIDTH), 4, 6)  # x = 1.44; y = 1.68 to 2.52
    clk_access = (min(clk_access[0], clk_strip[0]), *clk_access[1:])  # no step at the strip's left edge
    d_access = access(r(10 * t.SITE_WIDTH), 4, 5)  # x = 4.80; y = 1.68, 2.10
    d_access = (*d_access[:2], max(d_access[2], d_stub[2]), d_access[3])  # over the stub's width: no step
    q_strip = (r(q_x - 0.08), out[0].metal1[1][1], r(q_x + 0.08), out[1].metal1[1][3])
    q_x_grid = r(37 * t.SITE_WIDTH)  # 17.76
    q_access = (r(q_x_grid - side), q_strip[1], r(q_x_grid + side), q_strip[3])
    cell.pin("CLK", "Metal1", [clk_strip, clk_access],
             label_at=(clk_pin_x, t.grid_y(6)))
    cell.pin("D", "Metal1", [d_stub, d_access], label_at=(d_pin_x, t.grid_y(5)))
    cell.pin("Q", "Metal1", [q_strip, q_access], label_at=(q_x, t.grid_y(8)))
    return cell


if __name__ == "__main__":
    import sys

    print(build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds"))
