"""cclc_1: X = A, A at VDDL swing, X at VDDH swing, on nine sites (4.32 um), the library's one cell of odd
width. Eleven devices (cclc_1.spice), one finger each but XND (two), in three rows of shared diffusion
(anysupply.rows, which steps the Activ between neighbours of unequal width; here Gat.d from the narrower
gate, so that the wider gate's Activ runs on to the contact column and the column holds the wider gate's
Cont rows):

- VDDH pMOS band, one Activ, tops on the band's top, left to right:
  VDDH |XPUR| U |XPUK| VDDH |XPU| X |XPK| VDDH |XPX| XN;
- nMOS band, two Activ, bottoms on the band's bottom:
  U |XNU1| U1 |XNU2| VSS |XNI| AB   and   VSS |XND| X |XND| VSS |XNX| XN;
  XND's two fingers fill the band (1.18 um each);
- VDDL pMOS band: XPI (VDDL | A | AB) under XNI on the A column, at the band's bottom.

Floorplan, left to right: the U node's devices (XPUR over XNU1, XPUK's left end over XNU2), the input
inverter (XPI under XNI on one GatPoly column, under XPUK's right end), the output (XPU over the break
between the two nMOS Activs, XPK over XND's two fingers and on X's nMOS column; X's drain columns 0.62 um
apart, joined in the channel between the bands), and the VDDH inverter XN = !X (XPX over XNX on one
GatPoly column, XN on one Metal1 strip at the right).

Nets (Metal1 and GatPoly, nothing above Metal1 but the VDDL rail):
- A: the A column runs from XPI to XNI; a GatPoly bar under the nMOS band takes it left to XNU1's gate.
  The pin is a Metal1 strip at x = 0.48 over a contact on that bar, Via1 points (0.48, 1.68) and
  (0.48, 2.10); XNU1's drain (U) has its contact at the top only, to leave room for it.
- AB: XPI's and XNI's drains on one strip; a contact right of it and a GatPoly bar under the nMOS band,
  under the left VSS strap of the right nMOS Activ, to both fingers of XND.
- U: XPU's gate bends left below its Activ to a contact over XNI, below and right of the contact on XPUK's
  gate; one Metal1 bar takes U there from XPUK's and XPUR's drain and from XNU1's.
- XN: the XN strip; a Metal1 bar in the VDDH band, below XPX and the VDDH strap, to a contact under XPK
  whose pad meets the foot of XPK's gate (XPK is 0.80 um wide), with a GatPoly neck over it. From that
  pad a GatPoly bar runs left in the channel, Gat.b above XND's end caps and under X's Metal1, to a drop
  Gat.b right of XPU's gate and Gat.b left of XND's first finger. From the drop a bar runs left under
  XPU's gate (Gat.b below its bend), steps down left of the right nMOS Activ and runs on, Gat.b under U's
  contact and Gat.d over XNU2's Activ, to XNU2's gate; from there it runs left, Gat.b above XNU1's end
  cap, to XPUR's gate, which runs down to meet it.
- X: the shared drain of XPU and XPK is the pin, widened to the right to x = 2.505, over the Via1 points
  (2.40, 3.78), (2.40, 4.20) and (2.40, 4.62). A Metal1 bar in the VDDH band, under the VDDH strap
  between XPUK and XPU (that column's lowest contact is left out for it), goes left to a contact on
  XPUK's gate; a bar in the channel goes right to XND's drain and to a contact on the XNX-XPX column.
- VSS: the left nMOS Activ's VSS column sits over XPI's VDDL column; its strap jogs left above XPI
  and below the A pin. The two VSS columns of the right Activ go straight down.
- VDDH: three straps up to the rail. VDDL: XPI's source by Via1 to the rail.
No VDDL-swing net (A, AB) touches a VDDH pMOS gate. The schematic (cclc_1.spice) is written apart; LVS
compares the two.
"""
from anysupply import template as t
from anysupply.layout import CellLayout
from anysupply.rows import Gate, Row, draw_row

NAME = "cclc_1"
SITES = 9
LONG_PUK, LONG_PK = 0.60, 0.64  # the weak pMOS's gate lengths

# Gate centres (G_*) and contact columns (C_*), um from the cell's left side. A column stands Cnt.f (0.11 um)
# from its gates and, at a step, Gat.d and Cnt.c (0.14 um) from the narrower gate, so that its Cont keep Cnt.c
# from the step; so XPUK (0.15 um wide) stands 0.14 um from the Cont of C1 and of C2. One GatPoly column
# carries XPUR over XNU1, XPX over XNX, XNI over XPI; the VDDH band's and the nMOS band's contact columns share
# x where their gates do, and at C4. XND's first finger stands 0.49 um right of XPU's gate: XN's GatPoly drop
# between them is Gat.a wide with Gat.b on both sides.
G_UR, G_UK, G_U, G_K, G_N = 0.51, 1.285, 2.06, 2.935, 3.73  # XPUR and XNU1, XPUK, XPU, XPK, XPX and XNX
G_U2, G_I, G_D1, G_D2 = 0.94, 1.48, 2.68, 3.19  # XNU2, XNI and XPI, XND's fingers
C0, C1, C2, C3, C4, C5 = 0.255, 0.765, 1.805, 2.315, 3.445, 3.985  # the VDDH band's columns, left to right
C_VSS_L, C_AB, C_VSS_A, C_X = 1.195, 1.735, 2.425, 2.935  # the nMOS band's other columns
C_VDDL = 1.225  # XPI's source


def build() -> CellLayout:
    cell = CellLayout(NAME, SITES)
    cell.template()
    nlow, nhigh = t.NMOS_BAND
    plow, phigh = t.PMOS_HIGH_BAND
    side = t.CELL_ACTIV_MARGIN

    # ---------------------------------------------------------------- devices
    # VDDH: column 2 (VDDH between XPUK and XPU) keeps its two upper Cont rows: X's bar passes under it.
    ph = draw_row(cell, Row("p", [Gate("XPUR", G_UR, 0.30), Gate("XPUK", G_UK, 0.15, LONG_PUK), Gate("XPU", G_U, 1.17),
                                  Gate("XPK", G_K, 0.80, LONG_PK), Gate("XPX", G_N, 0.60)],
                            [C0, C1, C2, C3, C4, C5], phigh, "top"), keep={2: (4.20, phigh)}, step="narrower")
    # nMOS, left: XNU1's drain (U) keeps its upper Cont only: the A pin lies below it.
    n1 = draw_row(cell, Row("n", [Gate("XNU1", G_UR, 0.80), Gate("XNU2", G_U2, 1.00), Gate("XNI", G_I, 0.30)],
                            [C0, None, C_VSS_L, C_AB], nlow, "bottom"), keep={0: (2.50, nhigh)}, step="narrower")
    n2 = draw_row(cell, Row("n", [Gate("XND1", G_D1, 1.18), Gate("XND2", G_D2, 1.18), Gate("XNX", G_N, 0.30)],
                            [C_VSS_A, C_X, C4, C5], nlow, "bottom"), step="narrower")
    pl = draw_row(cell, Row("p", [Gate("XPI", G_I, 0.61)], [C_VDDL, C_AB], t.PMOS_LOW_BAND[0], "bottom"))
    for row, (low, high) in ((ph, t.PMOS_HIGH_BAND), (n1, t.NMOS_BAND), (n2, t.NMOS_BAND), (pl, t.PMOS_LOW_BAND)):
        for box in row.parts:
            if not (low <= box[1] and box[3] <= high and side <= box[0] and box[2] <= cell.width - side):
                raise ValueError(f"Activ {box} leaves its band {low}-{high} or the cell's sides")
    xni, xpx, xnx = n1.poly["XNI"], ph.poly["XPX"], n2.poly["XNX"]

    u_p, x_p, xn_x = C1, C3, C5
    u_n, vss_l, ab_x = C0, C_VSS_L, C_AB
    x_n = C_X
    half = round(t.RULES["M1_a"] / 2, 3)

    def strip(x: float, bottom: float, top: float) -> None:
        cell.wire("Metal1", (round(x - half, 3), round(bottom, 3), round(x + half, 3), round(top, 3)))

    # ---------------------------------------------------------------- A
    # The A column from XPI to XNI; a GatPoly bar under the nMOS band to XNU1's gate, and the pin's
    # contact on XNU1's gate below its Activ.
    xpi, xnu1 = pl.poly["XPI"], n1.poly["XNU1"]
    cell.rect("GatPoly", (xpi[0], xpi[3] - 0.1, xpi[2], xni[1] + 0.1))
    cell.rect("GatPoly", (xnu1[0], 1.49, xpi[2], 1.65))  # Gat.b under XNU2's end cap
    cell.rect("GatPoly", (xnu1[0], 1.49, xnu1[2], xnu1[1] + 0.1))
    a_x = t.SITE_WIDTH  # 0.48
    cell.gate_contact(a_x, 1.68)
    v_side = round(t.RULES["V1_a"] / 2 + t.RULES["V1_c"], 3)  # 0.105: Metal1 past a Via1's centre, side
    v_end = round(t.RULES["V1_a"] / 2 + t.RULES["V1_c1"], 3)  # 0.145: the same, end caps
    a_pin = (round(a_x - v_side, 3), round(t.grid_y(4) - v_end, 3), round(a_x + v_side, 3), round(t.grid_y(5) + v_end, 3))
    cell.pin("A", "Metal1", [a_pin], label_at=(a_x, t.grid_y(4)))

    # ---------------------------------------------------------------- AB
    strip(ab_x, pl.metal[1][1], n1.metal[3][3])
    ab_cont = cell.gate_contact(1.97, 1.63)
    cell.wire("Metal1", (round(ab_x - half, 3), round(ab_cont[1] - 0.05, 3), ab_cont[2], round(ab_cont[3] + 0.05, 3)))
    xnd1, xnd2 = n2.poly["XND1"], n2.poly["XND2"]
    cell.rect("GatPoly", (round(ab_cont[0] - 0.07, 3), ab_cont[1], xnd2[2], ab_cont[3]))
    for g in (xnd1, xnd2):
        cell.rect("GatPoly", (g[0], ab_cont[1], g[2], g[1] + 0.1))

    # ---------------------------------------------------------------- VDDL and VSS
    cell.via1(C_VDDL, t.VDDL_RAIL_Y)
    strip(C_VDDL, pl.metal[0][1], t.VDDL_RAIL_Y)
    # The left Activ's VSS column, over XPI's source: down to a jog above XPI's Via1 (M1.b), left to a strap.
    jog = (0.50, 1.165, round(vss_l + half, 3), 1.325)
    strip(vss_l, jog[1], n1.metal[2][1] + 0.1)
    cell.wire("Metal1", jog)
    cell.wire("Metal1", (jog[0], 0.0, round(jog[0] + t.RULES["M1_a"], 3), jog[3]))
    for column in (0, 2):  # the right Activ's VSS columns, straight down
        strip(n2.diffusions[column], 0.0, n2.metal[column][1] + 0.1)

    # ---------------------------------------------------------------- VDDH
    for column in (0, 2, 4):
        strip(ph.diffusions[column], ph.metal[column][1], t.HEIGHT)

    # ---------------------------------------------------------------- U
    # XPU's gate bends left below its Activ (Gat.d) to a contact whose pad keeps Gat.b from the pad of XPUK's
    # contact above and from XN's GatPoly bar below; the bend starts 0.04 um right of the pad's left side, to
    # keep Gat.b from XPUK's pad too. One Metal1 bar takes U there from XPUK's and XPUR's drain and from XNU1's.
    xpu = ph.poly["XPU"]
    u_cont = cell.gate_contact(1.74, 3.54)
    cell.rect("GatPoly", (1.63, 3.61, xpu[2], round(ph.parts[2][1] - t.RULES["Gat_d"], 3)))
    u_bar = (round(u_n - half, 3), u_cont[1], round(u_cont[2] + 0.05, 3), u_cont[3])
    cell.wire("Metal1", u_bar)
    strip(u_p, u_bar[1], ph.metal[1][3])
    strip(u_n, n1.metal[0][1], u_bar[3])

    # ---------------------------------------------------------------- XN
    # The XN strip joins XNX's and XPX's drains; a bar below XPX and the VDDH strap, M1.b above the contact
    # on the XNX-XPX column, to a contact under XPK's gate, which a GatPoly neck joins to it.
    strip(xn_x, n2.metal[3][1], ph.metal[5][3])
    xpk = ph.poly["XPK"]
    xn_cont = cell.gate_contact(3.105, 3.87)  # its pad's right side on XPK's
    cell.wire("Metal1", (round(xn_cont[0] - 0.05, 3), xn_cont[1], round(xn_x + half, 3), xn_cont[3]))
    cell.rect("GatPoly", (round(xn_cont[0] - 0.07, 3), xn_cont[3], xpk[2], xpk[1] + 0.1))  # the neck
    # XN's GatPoly from the pad to XNU2's and XPUR's gates, y ranges in um:
    # - 3.55 to 3.74 left over XND to the drop: Gat.b above XND's end caps, Gat.d below XPU's Activ;
    # - the drop, 2.305 to 2.435: Gat.b right of XPU's gate and Gat.b left of XND's first finger;
    # - 3.26 to 3.43 left from the drop: Gat.d over the right nMOS Activ, Gat.b under XPU's bend;
    # - 3.08 to 3.43 at 2.07 to 2.205, a step down left of the right nMOS Activ (Gat.d), Gat.b right of U's pad;
    # - 3.08 to 3.21 left to XNU2's gate: Gat.b under U's pad, Gat.d over XNU2's Activ;
    # - 3.17 to 3.30 from XNU2's gate left to XPUR's: Gat.b above XNU1's end cap.
    drop = (round(xpu[2] + t.RULES["Gat_b"], 3), round(n2.poly["XND1"][0] - t.RULES["Gat_b"], 3))
    cell.rect("GatPoly", (drop[0], 3.55, xpk[2], 3.74))
    cell.rect("GatPoly", (drop[0], 3.26, drop[1], 3.74))
    cell.rect("GatPoly", (2.07, 3.26, drop[1], 3.43))
    cell.rect("GatPoly", (2.07, 3.08, 2.205, 3.43))
    xnu2, xpur = n1.poly["XNU2"], ph.poly["XPUR"]
    cell.rect("GatPoly", (xnu2[0], 3.08, 2.205, 3.21))
    cell.rect("GatPoly", (xpur[0], 3.17, xnu2[2], 3.30))
    cell.rect("GatPoly", (xnu2[0], xnu2[3] - 0.1, xnu2[2], 3.30))
    cell.rect("GatPoly", (xpur[0], 3.17, xpur[2], xpur[1] + 0.1))

    # ---------------------------------------------------------------- X
    # The pin: XPU's and XPK's drain, widened right over the Via1 points at x = 2.40.
    x_pin_x = round(5 * t.SITE_WIDTH, 3)  # 2.40
    x_pin = (round(x_p - half, 3), 3.40, round(x_pin_x + v_side, 3), ph.metal[3][3])
    cell.pin("X", "Metal1", [x_pin], label_at=(x_pin_x, t.grid_y(10)))
    # XPUK's gate: down to a contact in the VDDH band, a bar right to the pin.
    xpuk = ph.poly["XPUK"]
    xk_cont = cell.gate_contact(1.315, 3.98)
    cell.rect("GatPoly", (round(xk_cont[0] - 0.07, 3), xk_cont[3], round(xk_cont[2] + 0.07, 3), xpuk[1] + 0.1))
    cell.wire("Metal1", (round(xk_cont[0] - 0.05, 3), xk_cont[1], x_pin[0], xk_cont[3]))
    # XND's drain up, a bar in the channel to the pin and on right to a contact on the XNX-XPX column.
    x_cont = cell.gate_contact(3.645, 3.48)
    cell.rect("GatPoly", (xnx[0], xnx[3] - 0.1, xnx[2], xpx[1] + 0.1))
    cell.wire("Metal1", (x_pin[0], x_cont[1], x_cont[2], x_cont[3]))
    cell.wire("Metal1", (x_cont[0], round(x_cont[1] - 0.05, 3), x_cont[2], round(x_cont[3] + 0.05, 3)))
    strip(x_n, n2.metal[1][1], x_cont[3])
    return cell


if __name__ == "__main__":
    import sys

    print(build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds"))
