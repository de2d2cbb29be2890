"""cclc_1: X = A, A at VDDL swing, X at VDDH swing, on eleven sites (5.28 um). One finger a device:

- VDDL pMOS band: XPI (sg13_lv_pmos 0.30/0.13), the input inverter's pull-up, source and body VDDL;
- nMOS band: XNI 0.30/0.13 (AB = !A), XN1 0.70/0.13 (A pulls XB low), XN2 1.16/0.13 (AB pulls XT low),
  XNO 0.62/0.13 (the output inverter);
- VDDH pMOS band: XP1 0.30/0.50 (gate XT, pulls XB up), XP2 0.30/0.26 (gate XB, pulls XT up),
  XPO 0.75/0.13 (the output inverter).

Left to right: a VSS strap on the left side, the input inverter (XPI over XNI, A's GatPoly contact
above XNI), XN1 under XP1 (their XB drains on one Metal1 strip), XN2 under XP2 (XT), XNO
under XPO (X). XP1 and XP2 sit at the top of the VDDH band; their gates run down below them to
GatPoly contacts: XP1's reaches the XT strip by a Metal1 route, XP2's reaches the XB strip by a
second route higher up, and a GatPoly bar under the XT strip joins XP2's gate to the output
inverter's. A reaches XN1 by a GatPoly bar under the AB strip; AB reaches XN2 by a GatPoly bar
through the empty right part of the VDDL band. Each nMOS source has its own Metal1 strap to the VSS
rail. No VDDL-swing net (A, AB) touches a VDDH pMOS gate.

Pins (Library design, section 1): each has Via1 points on the routing grid (x a multiple of 0.48,
y of 0.42 from the cell's origin) whose Metal1 enclosure lies inside it. A is a Metal1 strip over
(0.48, 2.94) and (0.48, 3.36), above XNI's VSS bar, clear of the VSS strap that keeps a pin between
the bands off x = 0.48. X is widened to the left between the VSS strap under it and the VDDH strap
above it, over (4.32, 2.94), (4.32, 3.36) and (4.32, 3.78).
The schematic (cclc_1.spice) is written apart; LVS compares the two.
"""
from anysupply import template as t
from anysupply.layout import CellLayout
from anysupply.pcells import StackSpec

NAME = "cclc_1"
SITES = 11
LOW, HIGH = 0.13, 0.50  # gate lengths: all but XP1 (LOW), XP1 (HIGH)
XP2_L = 0.26


def strip(cell: CellLayout, x: float, bottom: float, top: float, layer: str = "Metal1"):
    """A 0.16 um wide vertical Metal1 strip centred on x."""
    return cell.wire(layer, (round(x - 0.08, 3), round(bottom, 3), round(x + 0.08, 3), round(top, 3)))


def build() -> CellLayout:
    cell = CellLayout(NAME, SITES)
    cell.template()
    nlow, nhigh = t.NMOS_BAND
    plow, phigh = t.PMOS_HIGH_BAND

    # ---------------------------------------------------------------- devices
    xpi = cell.stack(StackSpec("p", 0.30, LOW, "CC"), 0.385, round(t.PMOS_LOW_BAND[1] - 0.30, 3))  # [VDDL | A | AB]
    xni = cell.stack(StackSpec("n", 0.30, LOW, "CC"), 0.385, 2.08)  # [VSS | A | AB]
    xn1 = cell.stack(StackSpec("n", 0.70, LOW, "CC"), 1.405, nlow)  # [XB | A | VSS]
    xn2 = cell.stack(StackSpec("n", 1.16, LOW, "CC"), 2.925, round(nlow + 0.01, 3))  # [VSS | AB | XT]
    xno = cell.stack(StackSpec("n", 0.62, LOW, "CC"), 3.945, nlow)  # [VSS | XB | X]
    xp1 = cell.stack(StackSpec("p", 0.30, HIGH, "CC"), 1.405, round(phigh - 0.30, 3))  # [XB | XT | VDDH]
    xp2 = cell.stack(StackSpec("p", 0.30, XP2_L, "CC"), 2.795, round(phigh - 0.30, 3))  # [VDDH | XB | XT]
    xpo = cell.stack(StackSpec("p", 0.75, LOW, "CC"), 3.945, round(phigh - 0.75, 3))  # [VDDH | XB | X]
    for s in (xni, xn1, xn2, xno):
        if not (nlow <= s.activ[1] and s.activ[3] <= nhigh):
            raise ValueError(f"nMOS Activ {s.activ} leaves the band {t.NMOS_BAND}")
    for s in (xp1, xp2, xpo):
        if not (plow <= s.activ[1] and s.activ[3] <= phigh):
            raise ValueError(f"VDDH pMOS Activ {s.activ} leaves the band {t.PMOS_HIGH_BAND}")
    xb_x, xt_x, x_x = xn1.columns[0], xn2.columns[1], xno.columns[1]
    if (xp1.columns[0], xp2.columns[1], xpo.columns[1]) != (xb_x, xt_x, x_x):
        raise ValueError("the drain columns of the nMOS and the VDDH pMOS do not line up")

    # ---------------------------------------------------------------- A
    # XPI's gate runs on to XNI's, and on up to A's GatPoly contact, jogged left, on the track y = 2.94.
    # A's Metal1 is a strip at x = 0.48 that holds a Via1 with its Metal1 end caps (V1.c1) on the
    # tracks y = 2.94 and 3.36, and covers the contact.
    ga = xpi.gates[0]
    cell.rect("GatPoly", (ga[0], ga[3] - 0.1, ga[2], xni.gates[0][1] + 0.1))
    a_y = t.grid_y(7)  # 2.94
    a_cont = cell.gate_contact(0.60, a_y)
    cell.rect("GatPoly", (ga[0], xni.gates[0][3] - 0.1, ga[2], a_cont[3] + 0.07))
    half = round(t.RULES["V1_a"] / 2 + t.RULES["V1_c1"], 3)  # 0.145: Metal1 past a Via1's centre on its end-cap sides
    side = round(t.RULES["V1_a"] / 2 + t.RULES["V1_c"], 3)  # 0.105: the same on the other sides
    a_x = t.SITE_WIDTH  # 0.48: a Metal2 track
    a_strip = (round(a_x - side, 3), round(a_y - half, 3), round(a_x + side, 3), round(t.grid_y(8) + half, 3))
    a_pad = (a_strip[0], a_cont[1], round(a_cont[2] + t.RULES["M1_c1"], 3), a_cont[3])
    cell.pin("A", "Metal1", [a_strip, a_pad], label_at=(a_x, a_y))
    # A to XN1's gate: a GatPoly bar under the AB strip.
    g1 = xn1.gates[0]
    cell.rect("GatPoly", (ga[0], 1.61, g1[2], 1.77))
    cell.rect("GatPoly", (g1[0], 1.61, g1[2], g1[1] + 0.1))

    # ---------------------------------------------------------------- AB
    # XPI's and XNI's drains on one strip; a GatPoly contact to its right in the VDDL band, empty
    # there, and a GatPoly bar from it to XN2's gate.
    ab_x = xpi.columns[1]
    strip(cell, ab_x, xpi.metal1[1][1], xni.metal1[1][3])
    ab_cont = cell.gate_contact(1.42, 1.26)
    cell.wire("Metal1", (round(ab_x - 0.08, 3), ab_cont[1], round(ab_cont[2] + 0.05, 3), ab_cont[3]))
    g2 = xn2.gates[0]
    cell.rect("GatPoly", (ab_cont[0] - 0.07, 1.14, g2[2], 1.30))
    cell.rect("GatPoly", (g2[0], 1.14, g2[2], g2[1] + 0.1))

    # ---------------------------------------------------------------- VDDL
    cell.via1(xpi.columns[0], t.VDDL_RAIL_Y)
    strip(cell, xpi.columns[0], t.VDDL_RAIL_Y - 0.145, xpi.metal1[0][3])

    # ---------------------------------------------------------------- XB and XT
    # XB: XN1's and XP1's drains on one strip; XT: XN2's and XP2's.
    strip(cell, xb_x, xn1.metal1[0][1], xp1.metal1[0][3])
    strip(cell, xt_x, xn2.metal1[1][1], xp2.metal1[1][3])
    # XT to XP1's gate: its GatPoly runs down to a contact, a Metal1 route goes right to the XT strip.
    gp1 = xp1.gates[0]
    xt_cont = cell.gate_contact(round((gp1[0] + gp1[2]) / 2, 3), 3.95)
    cell.rect("GatPoly", (gp1[0], xt_cont[1] - 0.07, gp1[2], gp1[1] + 0.1))
    cell.wire("Metal1", (round(xt_cont[0] - 0.05, 3), xt_cont[1], round(xt_x + 0.08, 3), xt_cont[3]))
    # XB to XP2's gate: its GatPoly runs down past a contact, a Metal1 route goes left to the XB strip.
    gp2 = xp2.gates[0]
    xb_cont = cell.gate_contact(round(gp2[0] + 0.06, 3), 4.35)  # left of centre: M1.b to the XT strip
    cell.wire("Metal1", (round(xb_x - 0.08, 3), xb_cont[1], round(xb_cont[2] + 0.05, 3), xb_cont[3]))
    cell.rect("GatPoly", (gp2[0], 3.55, gp2[2], gp2[1] + 0.1))
    # XB to the output inverter: a GatPoly bar under the XT strip to the gate that XNO and XPO share.
    go = xpo.gates[0]
    cell.rect("GatPoly", (gp2[0], 3.55, go[2], 3.70))
    cell.rect("GatPoly", (go[0], xno.gates[0][3] - 0.1, go[2], go[1] + 0.1))

    # ---------------------------------------------------------------- X
    # X's strip, widened to the left between XNO's VSS strap and XPO's VDDH strap (M1.b from each), so
    # that a Via1 with its Metal1 end caps (V1.c1) lands at x = 4.32 on the tracks y = 2.94, 3.36, 3.78.
    x_strip = (round(x_x - 0.08, 3), xno.metal1[1][1], round(x_x + 0.08, 3), xpo.metal1[1][3])
    x_wide_x = round(9 * t.SITE_WIDTH, 3)  # 4.32
    x_wide = (round(x_wide_x - side, 3), round(xno.metal1[0][3] + t.RULES["M1_b"], 3), x_strip[2],
              round(xpo.metal1[0][1] - t.RULES["M1_b"], 3))  # over the strip too: X's label lies on both shapes
    cell.pin("X", "Metal1", [x_strip, x_wide], label_at=(x_x, t.grid_y(8)))

    # ---------------------------------------------------------------- VDDH
    for s, column in ((xp1, 1), (xp2, 0), (xpo, 0)):
        strip(cell, s.columns[column], s.metal1[column][1], t.HEIGHT)

    # ---------------------------------------------------------------- VSS
    # XNI's source by a bar to a strap up the left side (as in inv_2); the others straight down.
    src = xni.metal1[0]
    cell.wire("Metal1", (0.09, src[1], src[2], src[3]))
    cell.wire("Metal1", (0.09, 0.0, 0.25, src[3]))
    for s, column in ((xn1, 1), (xn2, 0), (xno, 0)):
        strip(cell, s.columns[column], 0.0, s.metal1[column][3])
    return cell


if __name__ == "__main__":
    import sys

    print(build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds"))
