"""cclc_1: X = A, A at VDDL swing, X at VDDH swing, on nine sites (4.32 um), the library's one cell of odd
width. Eleven devices (cclc_1.spice), one finger each but XND (two), in three rows of shared diffusion
(anysupply.gaterow, which steps the Activ between neighbours of unequal width):

- VDDH pMOS band, one Activ, tops on the band's top, left to right:
  VDDH |XPUR| U |XPUK| VDDH |XPU| X |XPK| VDDH |XPX| XN;
- nMOS band, two Activ, bottoms on the band's bottom:
  U |XNU1| U1 |XNU2| VSS |XNI| AB   and   VSS |XND| X |XND| VSS |XNX| XN;
- VDDL pMOS band: XPI (VDDL | A | AB) under XNI on the A column, at the band's bottom.

Floorplan, left to right: the U node's devices (XPUR over XNU1, XPUK over XNU2), the input inverter (XPI
under XNI on one GatPoly column, under XPUK's right end), the output (XPU over the break between the two
nMOS Activs, XPK over XND's two fingers; X's drain columns 0.51 um apart, joined in the channel between the
bands), and the VDDH inverter XN = !X (XPX over XNX on one GatPoly column, XN on one Metal1 strip at the
right).

Nets (Metal1 and GatPoly, nothing above Metal1 but the VDDL rail):
- A: the A column runs from XPI to XNI; a GatPoly bar under the nMOS band takes it left to XNU1's gate.
  The pin is a Metal1 strip at x = 0.48 over a contact on that bar, Via1 points (0.48, 1.68) and
  (0.48, 2.10); XNU1's drain (U) has its contact at the top only, to leave room for it.
- AB: XPI's and XNI's drains on one strip; a contact right of it and a GatPoly bar under the nMOS band,
  under the left VSS strap of the right nMOS Activ, to both fingers of XND.
- U: XPUK's and XPUR's shared drain down into the channel, and XNU1's drain up, on one Metal1 bar to a
  contact on XPU's gate below its Activ.
- XN: the XN strip; a Metal1 bar in the VDDH band, below XPX and the VDDH strap, to a contact under XPK
  whose pad meets the foot of XPK's gate (XPK is 0.80 um wide), with a GatPoly neck over it. From that
  contact a GatPoly bar runs down into the channel and left, under X's Metal1 and below the contact on
  XPU's gate, to XNU2's gate and to XPUR's gate, which runs down to meet it.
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
from anysupply.gaterow import Gate, gate_row
from anysupply.layout import CellLayout

NAME = "cclc_1"
SITES = 9
LONG_PUK, LONG_PK = 0.60, 0.64  # the weak pMOS's gate lengths


def build() -> CellLayout:
    cell = CellLayout(NAME, SITES)
    cell.template()
    nlow, nhigh = t.NMOS_BAND
    plow, phigh = t.PMOS_HIGH_BAND
    side = t.CELL_ACTIV_MARGIN

    # ---------------------------------------------------------------- devices
    # VDDH: column 2 (VDDH between XPUK and XPU) keeps its two upper Cont rows: X's bar passes under it.
    ph = gate_row([Gate("XPUR", 0.30), Gate("XPUK", 0.30, LONG_PUK), Gate("XPU", 1.17), Gate("XPK", 0.80, LONG_PK),
                   Gate("XPX", 0.60)], "CCCCCC", side, phigh, "top", keep={2: (4.20, phigh)})
    # nMOS, left: XNU1's drain (U) keeps its upper Cont only: the A pin lies below it.
    n1 = gate_row([Gate("XNU1", 0.80), Gate("XNU2", 1.00), Gate("XNI", 0.30)], "C-CC", side, nlow, "bottom",
                  keep={0: (2.50, nhigh)})
    n2 = gate_row([Gate("XND1", 0.80), Gate("XND2", 0.80), Gate("XNX", 0.30)], "CCCC", 2.165, nlow, "bottom")
    xni = n1.gate("XNI")
    pl = gate_row([Gate("XPI", 0.61)], "CC", round(xni[0] - 0.34, 3), t.PMOS_LOW_BAND[0], "bottom")
    for row in (ph, n1, n2, pl):
        row.draw(cell)
    for row, (low, high) in ((ph, t.PMOS_HIGH_BAND), (n1, t.NMOS_BAND), (n2, t.NMOS_BAND), (pl, t.PMOS_LOW_BAND)):
        for box in row.activ:
            if not (low <= box[1] and box[3] <= high and side <= box[0] and box[2] <= cell.width - side):
                raise ValueError(f"Activ {box} leaves its band {low}-{high} or the cell's sides")
    if pl.gate("XPI")[0] != xni[0]:
        raise ValueError("XPI is not under XNI")
    xpx, xnx = ph.gate("XPX"), n2.gate("XNX")
    if (xpx[0], xpx[2]) != (xnx[0], xnx[2]) or ph.columns[5] != n2.columns[3]:
        raise ValueError("XPX is not over XNX, or XN's columns do not line up")

    u_p, x_p, xn_x = ph.columns[1], ph.columns[3], ph.columns[5]
    u_n, vss_l, ab_x = n1.columns[0], n1.columns[2], n1.columns[3]
    vss_a, x_n, vss_b = n2.columns[0], n2.columns[1], n2.columns[2]
    half = round(t.RULES["M1_a"] / 2, 3)

    def strip(x: float, bottom: float, top: float) -> None:
        cell.wire("Metal1", (round(x - half, 3), round(bottom, 3), round(x + half, 3), round(top, 3)))

    # ---------------------------------------------------------------- A
    # The A column from XPI to XNI; a GatPoly bar under the nMOS band to XNU1's gate, and the pin's
    # contact on XNU1's gate below its Activ.
    xpi, xnu1 = pl.gate("XPI"), n1.gate("XNU1")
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
    strip(ab_x, pl.metal1[1][1], n1.metal1[3][3])
    ab_cont = cell.gate_contact(1.97, 1.63)
    cell.wire("Metal1", (round(ab_x - half, 3), round(ab_cont[1] - 0.05, 3), ab_cont[2], round(ab_cont[3] + 0.05, 3)))
    xnd1, xnd2 = n2.gate("XND1"), n2.gate("XND2")
    cell.rect("GatPoly", (round(ab_cont[0] - 0.07, 3), ab_cont[1], xnd2[2], ab_cont[3]))
    for g in (xnd1, xnd2):
        cell.rect("GatPoly", (g[0], ab_cont[1], g[2], g[1] + 0.1))

    # ---------------------------------------------------------------- VDDL and VSS
    cell.via1(pl.columns[0], t.VDDL_RAIL_Y)
    strip(pl.columns[0], pl.metal1[0][1], t.VDDL_RAIL_Y)
    # The left Activ's VSS column, over XPI's source: down to a jog above XPI's Via1 (M1.b), left to a strap.
    jog = (0.50, 1.165, round(vss_l + half, 3), 1.325)
    strip(vss_l, jog[1], n1.metal1[2][1] + 0.1)
    cell.wire("Metal1", jog)
    cell.wire("Metal1", (jog[0], 0.0, round(jog[0] + t.RULES["M1_a"], 3), jog[3]))
    for column in (0, 2):  # the right Activ's VSS columns, straight down
        strip(n2.columns[column], 0.0, n2.metal1[column][1] + 0.1)

    # ---------------------------------------------------------------- VDDH
    for column in (0, 2, 4):
        strip(ph.columns[column], ph.metal1[column][1], t.HEIGHT)

    # ---------------------------------------------------------------- U
    # XPU's gate runs down and left to a contact below its Activ (Cnt.e), so that XN's GatPoly bar can
    # step up under XPU's gate; one Metal1 bar takes U there from XPUK's and XPUR's drain and from XNU1's.
    xpu = ph.gate("XPU")
    u_cont = cell.gate_contact(1.80, 3.59)
    cell.rect("GatPoly", (round(u_cont[0] - 0.07, 3), 3.61, xpu[2], round(u_cont[3] + 0.07, 3)))
    u_bar = (round(u_n - half, 3), u_cont[1], round(u_cont[2] + 0.05, 3), u_cont[3])
    cell.wire("Metal1", u_bar)
    strip(u_p, u_bar[1], ph.metal1[1][3])
    strip(u_n, n1.metal1[0][1], u_bar[3])

    # ---------------------------------------------------------------- XN
    # The XN strip joins XNX's and XPX's drains; a bar below XPX and the VDDH strap, M1.b above the contact
    # on the XNX-XPX column, to a contact under XPK's gate, which a GatPoly neck joins to it.
    strip(xn_x, n2.metal1[3][1], ph.metal1[5][3])
    xpk = ph.gate("XPK")
    xn_cont = cell.gate_contact(2.995, 3.87)  # its pad's right side on XPK's
    cell.wire("Metal1", (round(xn_cont[0] - 0.05, 3), xn_cont[1], round(xn_x + half, 3), xn_cont[3]))
    cell.rect("GatPoly", (round(xn_cont[0] - 0.07, 3), xn_cont[3], xpk[2], xpk[1] + 0.1))  # the neck
    # A GatPoly bar down from the contact to the channel, and on to XNU2's and XPUR's gates. It lies Gat.b
    # above XND's and XNU1's end caps, and Gat.b below the contact on XPU's gate.
    cell.rect("GatPoly", (xn_cont[0], 3.17, xn_cont[2], xn_cont[1]))
    cell.rect("GatPoly", (2.13, 3.17, xn_cont[2], 3.33))
    cell.rect("GatPoly", (n1.gate("XNU2")[0], 3.10, 2.30, 3.26))
    xnu2, xpur = n1.gate("XNU2"), ph.gate("XPUR")
    cell.rect("GatPoly", (xpur[0], 3.17, xnu2[2], 3.33))
    cell.rect("GatPoly", (xnu2[0], xnu2[3] - 0.1, xnu2[2], 3.33))
    cell.rect("GatPoly", (xpur[0], 3.17, xpur[2], xpur[1] + 0.1))

    # ---------------------------------------------------------------- X
    # The pin: XPU's and XPK's drain, widened right over the Via1 points at x = 2.40.
    x_pin_x = round(5 * t.SITE_WIDTH, 3)  # 2.40
    x_pin = (round(x_p - half, 3), 3.40, round(x_pin_x + v_side, 3), ph.metal1[3][3])
    cell.pin("X", "Metal1", [x_pin], label_at=(x_pin_x, t.grid_y(10)))
    # XPUK's gate: down to a contact in the VDDH band, a bar right to the pin.
    xpuk = ph.gate("XPUK")
    xk_cont = cell.gate_contact(1.285, 3.98)
    cell.rect("GatPoly", (round(xk_cont[0] - 0.07, 3), xk_cont[3], round(xk_cont[2] + 0.07, 3), xpuk[1] + 0.1))
    cell.wire("Metal1", (round(xk_cont[0] - 0.05, 3), xk_cont[1], x_pin[0], xk_cont[3]))
    # XND's drain up, a bar in the channel to the pin and on right to a contact on the XNX-XPX column.
    x_cont = cell.gate_contact(3.535, 3.48)
    cell.rect("GatPoly", (xnx[0], xnx[3] - 0.1, xnx[2], xpx[1] + 0.1))
    cell.wire("Metal1", (x_pin[0], x_cont[1], x_cont[2], x_cont[3]))
    cell.wire("Metal1", (x_cont[0], round(x_cont[1] - 0.05, 3), x_cont[2], round(x_cont[3] + 0.05, 3)))
    strip(x_n, n2.metal1[1][1], x_cont[3])
    return cell


if __name__ == "__main__":
    import sys

    print(build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds"))
