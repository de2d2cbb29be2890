"""dfflc_phl_1: QN = !D at the rising edge of CLK; D and CLK at VDDL swing, QN at VDDH swing. The pulsed
half-latch LCFF of "Level conversion for dual-supply systems", Section IV-D, Fig. 9. The schematic
(dfflc_phl_1.spice) is written apart; LVS compares the two.

Left to right:

- IV1, IV2, IV3, the delay line: each an sg13_lv_nmos [VSS | in | out] at the foot of the nMOS band over an
  sg13_lv_pmos [VDDL | in | out] at the top of the VDDL band, 0.30/0.80, one GatPoly line. The nMOS source
  comes down into the gap between the bands and runs over its own long pMOS gate to the VSS rail. Each input
  pad sits on the gate line above the nMOS; the previous output reaches it on Metal1 at y = 2.55.
- ND1: XNA1-XNA2 [PB | CLK - C3 | VSS] over the full nMOS band; XPA1, XPA2 [VDDL | CLK | PB | C3 | VDDL]
  below it, 0.57 um to the left so that XNA's VSS strap passes right of it. The two gate lines jog in the gap
  (C3 low, CLK high); their pads sit above the nMOS.
- IVC: XNC [VSS | PB | CK] over XPC [VDDL | PB | CK | PB | VDDL] (two 1.00 um fingers). XNC's source joins
  XNA's strap by a Metal1 bar in the gap. The three PB gates meet on a GatPoly bar in the gap, whose pad
  rises on Metal1 to Metal2 at y = 2.60 from XNA's PB column.
- MN1 [X | CK | D], MN3 [VSS | D | NS] and MN2 [NS | CK | XB], three Activs; NS joins MN3 and MN2 on Metal1.
  D is MN1's D column (the D pin) and a Metal1 bar at y = 3.15 to a pad above MN3: the D net stays short.
  MN2 tucks under the left of the half-latch (anysupply.pcells.halflatch: XNF-XPF, X to XB, and the keeper
  XNK-XPK, XB to X). XB enters the half-latch from the left on Metal1 at y = 3.35 to 3.51; X comes from MN1's
  drain on Metal2 at y = 3.92 to the half-latch's X strip.
- The output inverter XNO [VSS | X | QN] under XPO [VDDH | X | QN]. X leaves the half-latch to the right on
  Metal1 at y = 3.35 to 3.51 to the output inverter's pad.

CK runs on Metal2 at y = 1.71 from XNC's drain to the gate pads of MN1 and MN2, which lie in the gap under
the nMOS band. C3 (y = 3.50) and CLK (y = 3.92) run on Metal2 above the delay line. Every nMOS source has a
Metal1 strap to the VSS rail, every VDDH pMOS source one to the VDDH rail, every VDDL pMOS source a Via1 to
the VDDL rail.
No VDDL-swing net (CLK, C1, C2, C3, PB, CK, D) reaches a VDDH pMOS gate: those gates are X and XB only.

Pins (Library design, section 1): each has Via1 points on the routing grid (x a multiple of 0.48,
y of 0.42 from the cell's origin) whose Metal1 enclosure lies inside it, clear of the Metal2 tracks.
The cell is not redrawn here (its sizes come from the energy-delay sweep); these are the least changes
that give each pin two or more points. CLK's strip is widened to 0.21 um, centred on x = 0.96, and run
down to y = 2.375, over the tracks y = 2.52 to 3.36. D's bar has a Metal1 block over it, from MN1's
D column over (9.60, 3.36) and (10.08, 3.36), M1.b above MN3's VSS strap. QN's strip is widened to the
left over x = 14.88 on the tracks y = 2.52 and 2.94, below the X bar that reaches the output inverter's
pad.
"""
from anysupply import template as t
from anysupply.layout import CellLayout
from anysupply.pcells import StackSpec
from anysupply.pcells.halflatch import HalfLatchSpec

NAME = "dfflc_phl_1"
SITES = 32
L, LD = 0.13, 0.80  # gate lengths: logic, delay line

# Left edges of each Activ group (um); the rest follows from the stacks' geometry.
X = {
    "IV1": 0.20,
    "IV2": 1.89,
    "IV3": 3.58,
    "XNA": 5.84,  # XPA sits 0.57 to its left
    "XNC": 7.17,  # XPC at the same x
    "MN1": 8.67,
    "MN3": 9.69,
    "MN2": 10.71,
    "HL": 10.90,  # the half-latch PCell's left edge
    "XNO": 14.27,  # XPO at the same x
}
XPA_SHIFT = 0.57

# Metal2 tracks (centres) and Metal1 bars (bottom, top).
M2 = {"CK": 1.71, "PB": 2.60, "C3": 3.50, "CLK": 3.92, "X": 3.92}
GAP_BAR = (1.55, 1.71)  # Metal1 VSS bars in the gap between the VDDL band and the nMOS band
CHAIN_BAR = (2.47, 2.63)  # Metal1 from a delay inverter's output to the next one's pad
LATCH_BAR = (3.35, 3.51)  # Metal1 XB into, X out of the half-latch
GAP_PAD = 1.71  # Cont centre of the gate pads in the gap
TOP_PAD = 3.50  # Cont centre of ND1's pads above the nMOS
OUT_PAD = 3.43  # Cont centre of the output inverter's pad
D_PAD = 3.15  # Cont centre of MN3's pad above it, and of the D bar
NS_BAR = (2.40, 2.56)


def r(v: float) -> float:
    return round(v + 0.0, 3)


def gx(gate: tuple) -> float:
    return r((gate[0] + gate[2]) / 2)


class Draw:
    """Short helpers for Metal1 strips, pads and Metal2 tracks."""

    def __init__(self, cell: CellLayout):
        self.cell = cell

    def m1(self, left, bottom, right, top):
        return self.cell.wire("Metal1", (r(left), r(bottom), r(right), r(top)))

    def strip(self, x: float, bottom: float, top: float, half: float = 0.08):
        """A vertical Metal1 strip centred on x."""
        return self.m1(x - half, min(bottom, top), x + half, max(bottom, top))

    def poly(self, left, bottom, right, top):
        return self.cell.rect("GatPoly", (r(left), r(bottom), r(right), r(top)))

    def pad(self, x: float, y: float, gate: tuple) -> tuple:
        """A GatPoly contact centred at (x, y) with its 0.30 um GatPoly square, joined to the gate line `gate`
        by one GatPoly rectangle across (the line itself is run on to the pad by the caller)."""
        cont = self.cell.gate_contact(r(x), r(y))
        self.poly(min(x - 0.15, gate[0]), y - 0.15, max(x + 0.15, gate[2]), y + 0.15)
        return cont

    def via(self, x: float, y: float, wide: bool = False):
        """A Via1 at (x, y). wide: its Metal1 is 0.44 x 0.21 (M1.d) with end caps left and right."""
        if wide:
            self.m1(x - 0.22, y - 0.105, x + 0.22, y + 0.105)
            return self.cell.via1(r(x), r(y), m1=(0.05, 0.01))
        return self.cell.via1(r(x), r(y))

    def track(self, y: float, x0: float, x1: float):
        """A Metal2 track 0.20 um wide between two Via1 centres."""
        return self.cell.wire("Metal2", (r(min(x0, x1) - 0.145), r(y - 0.10), r(max(x0, x1) + 0.145), r(y + 0.10)))


def in_band(stack, band, what):
    if not (band[0] - 1e-9 <= stack.activ[1] and stack.activ[3] <= band[1] + 1e-9):
        raise ValueError(f"{what} Activ {stack.activ} leaves the band {band}")


def build() -> CellLayout:
    cell = CellLayout(NAME, SITES)
    cell.template()
    d = Draw(cell)
    plow, phigh = t.PMOS_LOW_BAND
    nlow, nhigh = t.NMOS_BAND
    hlow, hhigh = t.PMOS_HIGH_BAND
    vss_top = 0.0

    def vddl(x: float, contact_top: float) -> None:
        cell.via1(x, t.VDDL_RAIL_Y)
        d.strip(x, t.VDDL_RAIL_Y - 0.145, contact_top)

    # ================================================================ IV1 to IV3, the delay line
    # [VSS | in | out] over [VDDL | in | out], 0.30/0.80; nMOS at the band's foot, pMOS at its top.
    ins = {"IV1": "CLK", "IV2": "C1", "IV3": "C2"}
    delay = {}
    for name in ("IV1", "IV2", "IV3"):
        x = X[name]
        n = cell.stack(StackSpec("n", 0.30, LD, "CC"), x, nlow)
        p = cell.stack(StackSpec("p", 0.30, LD, "CC"), x, r(phigh - 0.30))
        g = n.gates[0]
        d.poly(g[0], p.gates[0][3] - 0.05, g[2], n.gates[0][1] + 0.05)  # one gate line
        vddl(p.columns[0], p.metal1[0][3])
        # VSS: the nMOS source down into the gap, a bar over to the gate's middle, down over the pMOS gate.
        s = n.columns[0]
        mid = gx(g)
        d.strip(s, GAP_BAR[0], n.metal1[0][3])
        d.m1(s - 0.08, GAP_BAR[0], mid + 0.08, GAP_BAR[1])
        d.strip(mid, vss_top, GAP_BAR[1])
        # the output: one strip from the pMOS drain to the nMOS drain
        out = n.columns[1]
        d.strip(out, p.metal1[1][1], n.metal1[1][3])
        # the input pad on the gate line above the nMOS
        y = r(sum(CHAIN_BAR) / 2)
        d.poly(g[0], g[3] - 0.05, g[2], y + 0.15)
        d.pad(mid, y, g)
        delay[name] = (n, p, mid, out)
    # C1, C2: each output strip up to the chain bar and along to the next pad (0.05 past its Cont).
    for a, b in (("IV1", "IV2"), ("IV2", "IV3")):
        out, mid = delay[a][3], delay[b][2]
        d.strip(out, delay[a][0].metal1[1][3], CHAIN_BAR[1])
        d.m1(out - 0.08, CHAIN_BAR[0], mid + 0.13, CHAIN_BAR[1])
    # CLK: IV1's pad rises on the CLK pin to the CLK track.
    clk_x = delay["IV1"][2]
    clk_pin = d.strip(clk_x, CHAIN_BAR[0] - 0.05, M2["CLK"] + 0.145)
    d.via(clk_x, M2["CLK"])
    # C3: IV3's output strip up to the C3 track.
    c3_x = delay["IV3"][3]
    d.strip(c3_x, delay["IV3"][0].metal1[1][3], M2["C3"] + 0.145)
    cell.via1(c3_x, M2["C3"])

    # ================================================================ ND1
    b = X["XNA"]
    xna = cell.stack(StackSpec("n", 1.18, L, "C-C"), b, nlow)  # [PB | CLK - C3 | VSS]
    xpa = cell.stack(StackSpec("p", 0.80, L, "CCC"), r(b - XPA_SHIFT), r(phigh - 0.80))  # [VDDL | CLK | PB | C3 | VDDL]
    in_band(xna, t.NMOS_BAND, "XNA")
    in_band(xpa, t.PMOS_LOW_BAND, "XPA")
    for col in (0, 2):
        vddl(xpa.columns[col], xpa.metal1[col][3])
    # Gate lines through the gap: C3 jogs low (just over the pMOS), CLK high (just under the nMOS).
    pc, pc3 = xpa.gates[0], xpa.gates[1]
    nc, nc3 = xna.gates[0], xna.gates[1]
    c3_jog = (r(phigh + 0.07), r(phigh + 0.20))
    clk_jog = (r(nlow - 0.24), r(nlow - 0.11))
    d.poly(pc3[0], pc3[3] - 0.05, pc3[2], c3_jog[1])
    d.poly(pc3[0], c3_jog[0], nc3[2], c3_jog[1])
    d.poly(nc3[0], c3_jog[0], nc3[2], nc3[1] + 0.05)
    d.poly(pc[0], pc[3] - 0.05, pc[2], clk_jog[1])
    d.poly(pc[0], clk_jog[0], nc[2], clk_jog[1])
    d.poly(nc[0], clk_jog[0], nc[2], nc[1] + 0.05)
    # PB: XPA's middle column straight up to XNA's PB column (0.06 apart: one wide strip).
    pb_p, pb_n = xpa.columns[1], xna.columns[0]
    d.m1(min(pb_p, pb_n) - 0.08, xpa.metal1[1][1], max(pb_p, pb_n) + 0.08, xna.metal1[0][1] + 0.1)
    # VSS: XNA's source column straight down, right of XPA.
    vss_x = xna.columns[2]
    d.strip(vss_x, vss_top, xna.metal1[2][3])
    # Pads above the nMOS: CLK jogged left over the PB column, C3 jogged right over the VSS column.
    for gate, x, net in ((nc, r(pb_n + 0.05), "CLK"), (nc3, r(vss_x - 0.07), "C3")):
        d.poly(gate[0], gate[3] - 0.05, gate[2], TOP_PAD + 0.15)
        d.pad(x, TOP_PAD, gate)
        if net == "CLK":
            d.strip(x, TOP_PAD - 0.13, M2["CLK"] + 0.145)
            d.via(x, M2["CLK"])
            clk_nd1 = x
        else:
            d.m1(x - 0.145, TOP_PAD - 0.13, x + 0.145, TOP_PAD + 0.18)  # M1.d around Cont and Via1
            cell.via1(x, M2["C3"])
            c3_nd1 = x
    d.track(M2["CLK"], clk_x, clk_nd1)
    d.track(M2["C3"], c3_x, c3_nd1)
    # PB onto Metal2 from XNA's PB column.
    d.via(pb_n, M2["PB"])

    # ================================================================ IVC
    c = X["XNC"]
    xnc = cell.stack(StackSpec("n", 1.00, L, "CC"), c, nlow)  # [VSS | PB | CK]
    xpc = cell.stack(StackSpec("p", 1.00, L, "CCC"), c, r(phigh - 1.00))  # [VDDL | PB | CK | PB | VDDL]
    in_band(xnc, t.NMOS_BAND, "XNC")
    in_band(xpc, t.PMOS_LOW_BAND, "XPC")
    if abs(xnc.columns[1] - xpc.columns[1]) > 1e-6 or abs(xnc.gate_x[0] - xpc.gate_x[0]) > 1e-6:
        raise ValueError("XNC and XPC do not line up")
    for col in (0, 2):
        vddl(xpc.columns[col], xpc.metal1[col][3])
    # VSS: XNC's source down into the gap and along a bar to XNA's strap.
    d.strip(xnc.columns[0], GAP_BAR[0], xnc.metal1[0][3])
    d.m1(vss_x - 0.08, GAP_BAR[0], xnc.columns[0] + 0.08, GAP_BAR[1])
    # PB: XNC's gate line down to XPC's first gate; a GatPoly bar in the gap joins XPC's second gate and a pad
    # right of XNC, which rises to the PB track.
    g1, g2, gn = xpc.gates[0], xpc.gates[1], xnc.gates[0]
    d.poly(g1[0], g1[3] - 0.05, g1[2], gn[1] + 0.05)
    pb_pad_x = r(xnc.activ[2] + 0.29)
    d.poly(g1[0], c3_jog[0], pb_pad_x + 0.15, c3_jog[1])
    d.poly(g2[0], g2[3] - 0.05, g2[2], c3_jog[1])
    d.pad(pb_pad_x, GAP_PAD, (g2[0], 0, g2[2], 0))
    d.strip(pb_pad_x, GAP_PAD - 0.13, M2["PB"] + 0.145)
    d.via(pb_pad_x, M2["PB"])
    d.track(M2["PB"], pb_n, pb_pad_x)
    # CK: one strip from XPC's drain to XNC's, a Via1 on it in the gap to the CK track.
    ck_x = xnc.columns[1]
    d.strip(ck_x, xpc.metal1[1][1], xnc.metal1[1][1] + 0.1)
    d.via(ck_x, M2["CK"])

    # ================================================================ MN1, MN3, MN2
    mn1 = cell.stack(StackSpec("n", 1.18, L, "CC"), X["MN1"], nlow)  # [X | CK | D]
    mn3 = cell.stack(StackSpec("n", 0.90, L, "CC"), X["MN3"], nlow)  # [VSS | D | NS]
    mn2 = cell.stack(StackSpec("n", 1.18, L, "CC"), X["MN2"], nlow)  # [NS | CK | XB]
    d.strip(mn3.columns[0], vss_top, mn3.metal1[0][3])
    # NS: a Metal1 bar between the two Activs.
    d.m1(mn3.columns[1] - 0.08, NS_BAR[0], mn2.columns[0] + 0.08, NS_BAR[1])
    # CK: MN1's and MN2's gates down to pads in the gap, each with a Via1 on the CK track. MN1's pad is
    # jogged left, under its X column, which rises.
    ck_pads = []
    for device, x_of in ((mn1, lambda g: r(mn1.columns[0] - 0.03)), (mn2, gx)):
        g = device.gates[0]
        x = x_of(g)
        d.poly(g[0], GAP_PAD - 0.15, g[2], g[1] + 0.05)
        d.pad(x, GAP_PAD, g)
        d.via(x, GAP_PAD, wide=True)
        ck_pads.append(x)
    d.track(M2["CK"], ck_x, ck_pads[-1])
    # D: MN3's gate up to a pad above it; a Metal1 bar from MN1's D column (the D pin) to the pad.
    g = mn3.gates[0]
    d_pad_x = gx(g)
    d.poly(g[0], g[3] - 0.05, g[2], D_PAD + 0.15)
    d.pad(d_pad_x, D_PAD, g)
    d_x = mn1.columns[1]
    d.m1(d_x - 0.08, D_PAD - 0.08, d_pad_x + 0.13, D_PAD + 0.08)
    d_pin = (r(d_x - 0.08), mn1.metal1[1][1], r(d_x + 0.08), r(D_PAD + 0.08))

    # ================================================================ the half-latch
    hl = cell.half_latch(HalfLatchSpec(), X["HL"])
    for xs in hl.vss_x:
        d.strip(xs, vss_top, 3.17)
    for xs in hl.vddh_x:
        d.strip(xs, 3.83, t.HEIGHT)
    # XB: MN2's drain up to the latch bar and right into the half-latch's XB strip.
    xb = mn2.columns[1]
    d.strip(xb, mn2.metal1[1][1], LATCH_BAR[1])
    d.m1(xb - 0.08, LATCH_BAR[0], hl.xb_x + 0.08, LATCH_BAR[1])
    # X: MN1's drain up to the X track, which lands on the half-latch's X strip.
    x1 = mn1.columns[0]
    d.strip(x1, mn1.metal1[0][3], M2["X"] + 0.145)
    d.via(x1, M2["X"])
    d.via(hl.x_x, M2["X"])
    d.track(M2["X"], x1, hl.x_x)

    # ================================================================ output inverter
    xno = cell.stack(StackSpec("n", 1.18, L, "CC"), X["XNO"], nlow)  # [VSS | X | QN]
    xpo = cell.stack(StackSpec("p", 0.64, L, "CC"), X["XNO"], hlow)  # [VDDH | X | QN]
    in_band(xpo, t.PMOS_HIGH_BAND, "XPO")
    d.strip(xno.columns[0], vss_top, xno.metal1[0][3])
    d.strip(xpo.columns[0], xpo.metal1[0][1], t.HEIGHT)
    g = xno.gates[0]
    d.poly(g[0], g[3] - 0.05, g[2], xpo.gates[0][1] + 0.05)
    x_pad = r(xno.columns[0] + 0.05)
    d.pad(x_pad, OUT_PAD, g)
    # X: the latch bar from the half-latch's X strip to the output inverter's pad.
    d.m1(hl.x_x - 0.08, LATCH_BAR[0], x_pad + 0.13, LATCH_BAR[1])

    # ================================================================ pins
    # Each pin's access metal: a Via1 (V1.a) with V1.c of Metal1 at its sides and V1.c1 at its ends
    # around each point of the routing grid that it offers.
    half = r(t.RULES["V1_a"] / 2 + t.RULES["V1_c1"])  # 0.145
    side = r(t.RULES["V1_a"] / 2 + t.RULES["V1_c"])  # 0.105
    qn = xno.columns[1]
    qn_strip = (r(qn - 0.08), xno.metal1[1][1], r(qn + 0.08), xpo.metal1[1][3])
    qn_x = r(31 * t.SITE_WIDTH)  # 14.88
    qn_access = (r(qn_x - side), r(t.grid_y(6) - half), qn_strip[2], r(t.grid_y(7) + half))  # y = 2.52, 2.94
    if qn_access[3] + t.RULES["M1_b"] > LATCH_BAR[0] + 1e-9:
        raise ValueError("QN's access metal is too near the X bar")
    clk_grid = r(2 * t.SITE_WIDTH)  # 0.96
    clk_access = (r(clk_grid - side), r(t.grid_y(6) - half), r(clk_grid + side), r(t.grid_y(8) + half))  # y = 2.52 to 3.36
    # D: a block over the D bar from MN1's D column, over x = 9.60 and 10.08 on the track y = 3.36, under
    # the X track; D's label sits where the column meets the bar, on both pin shapes.
    d_access = (d_pin[0], r(D_PAD - 0.08), r(21 * t.SITE_WIDTH + half), r(t.grid_y(8) + half))
    if d_access[1] < mn3.metal1[0][3] + t.RULES["M1_b"] - 1e-9:
        raise ValueError("D's access metal is too near MN3's VSS strap")
    cell.pin("QN", "Metal1", [qn_strip, qn_access], label_at=(qn, t.grid_y(7)))
    cell.pin("CLK", "Metal1", [clk_pin, clk_access], label_at=(clk_x, t.grid_y(8)))
    cell.pin("D", "Metal1", [d_pin, d_access], label_at=(d_x, D_PAD))
    right = max(xno.activ[2], xpo.activ[2])
    if right + 0.18 > cell.width:
        raise ValueError(f"the output inverter's Activ ({right}) is too near the cell's side ({cell.width})")
    return cell


if __name__ == "__main__":
    import sys

    print(build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds"))
