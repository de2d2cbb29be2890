"""inv_2: Y = !A, supplied from VDDL. Two fingers of sg13_lv_pmos (1.12 um each) in the VDDL NWell
and two of sg13_lv_nmos (0.74 um each) in the PWell band, on four sites (1.92 um).

Columns, left to right: a VSS strap up the left side, then source, gate, drain (Y), gate, source.
The pMOS sources reach the VDDL Metal2 rail by Via1; the nMOS sources meet a Metal1 bar above
the nMOS and the strap takes it down to the VSS rail across the VDDL band. The two gates meet on a
GatPoly bar between the bands; the left one runs on up past the VSS bar to A's GatPoly contact.

Pins (Library design, section 1): each has Via1 points on the routing grid (x a multiple of 0.48,
y of 0.42 from the cell's origin) whose Metal1 enclosure lies inside it. A is a Metal1 bar on the
track y = 3.78 over (0.48, 3.78) and (0.96, 3.78): the VSS strap keeps a pin between the bands off
x = 0.48. Y is widened to the left between the bands, over (0.96, 1.68), (0.96, 2.10) and (0.96, 2.52).
"""
from anysupply import template as t
from anysupply.layout import CellLayout
from anysupply.pcells import StackSpec

NAME = "inv_2"
SITES = 4
PMOS_W = 1.12  # each finger; the kit's inverter has 2 x 1.12 um
NMOS_W = 0.74  # each finger; the kit's inverter has 2 x 0.74 um
ACTIV_X = 0.385  # left side of both stacks' Activ
NMOS_Y = 2.20  # bottom of the nMOS Activ, inside NMOS_BAND


def build() -> CellLayout:
    cell = CellLayout(NAME, SITES)
    cell.template()
    low, high = t.PMOS_LOW_BAND
    if high - low < PMOS_W - 1e-9:
        raise ValueError(f"the VDDL pMOS band ({high - low:.2f} um) is lower than the pMOS finger ({PMOS_W} um)")
    # The lowest Cont keeps its Metal1 (M1.c1 below it) M1.b clear of the VSS rail.
    cont_bottom = round(t.VSS_RAIL_WIDTH / 2 + t.RULES["M1_b"] + t.RULES["M1_c1"] - low, 3)
    p = cell.stack(StackSpec("p", PMOS_W, diffusions="CCC", cont_bottom=cont_bottom, m1_width=0.21), ACTIV_X, low)
    n = cell.stack(StackSpec("n", NMOS_W, diffusions="CCC"), ACTIV_X, NMOS_Y)
    if not (t.NMOS_BAND[0] <= n.activ[1] and n.activ[3] <= t.NMOS_BAND[1]):
        raise ValueError(f"the nMOS Activ {n.activ} leaves the band {t.NMOS_BAND}")

    # Gates: each pMOS gate runs on to its nMOS gate; a GatPoly bar joins them between the bands.
    for pg, ng in zip(p.gates, n.gates):
        cell.rect("GatPoly", (pg[0], pg[3] - 0.1, pg[2], ng[1] + 0.1))
    bar_y = t.grid_y(4)  # 1.68
    cell.rect("GatPoly", (p.gates[0][0], round(bar_y - 0.08, 3), p.gates[1][2], round(bar_y + 0.08, 3)))
    # A: the left gate runs up past the VSS bar to a contact on the track y = 3.78, under a Metal1 bar
    # that holds a Via1 with its Metal1 end caps (V1.c1) at x = 0.48 and 0.96.
    a_y = t.grid_y(9)  # 3.78
    g = n.gates[0]
    a_cont = cell.gate_contact(round((g[0] + g[2]) / 2, 3), a_y)
    cell.rect("GatPoly", (g[0], round(g[3] - 0.1, 3), g[2], a_cont[1]))
    half = round(t.RULES["V1_a"] / 2 + t.RULES["V1_c1"], 3)  # 0.145: Metal1 past a Via1's centre on its end-cap sides
    side = round(t.RULES["V1_a"] / 2 + t.RULES["V1_c"], 3)  # 0.105: the same on the other sides
    x1, x2 = t.SITE_WIDTH, round(2 * t.SITE_WIDTH, 3)  # 0.48, 0.96: Metal2 tracks
    a_bar = (round(x1 - half, 3), round(a_y - side, 3), round(x2 + half, 3), round(a_y + side, 3))
    cell.pin("A", "Metal1", [a_bar], label_at=(x1, a_y))

    # VDDL: the pMOS sources up to the Metal2 rail.
    for column in (0, 2):
        cell.via1(p.columns[column], t.VDDL_RAIL_Y)

    # Y: one strip over both drains, widened to the left between the bands so that a Via1 with its
    # Metal1 (V1.c at the sides) lands at x = 0.96 on the tracks y = 1.68, 2.10 and 2.52.
    y_strip = (0.92, p.metal1[1][1], 1.17, n.metal1[1][3])
    y_wide = (round(x2 - side, 3), round(t.grid_y(4) - half, 3), y_strip[2], round(t.grid_y(6) + half, 3))
    cell.pin("Y", "Metal1", [y_strip, y_wide], label_at=(1.045, t.grid_y(5)))

    # VSS: the nMOS sources up to a bar above the nMOS, the strap down the left side to the rail.
    bar_bottom = round(y_strip[3] + t.RULES["M1_b"], 3)  # M1.b above the Y strip, M1.a high
    bar = (0.09, bar_bottom, n.metal1[2][2], round(bar_bottom + t.RULES["M1_a"], 3))
    strap = (0.09, 0.0, 0.25, bar[3])
    source_up = [(n.metal1[c][0], n.metal1[c][1], n.metal1[c][2], bar[3]) for c in (0, 2)]
    cell.pin("VSS", "Metal1", [bar, strap, *source_up], label_at=(0.17, 1.0))
    if bar[3] + t.RULES["M1_b"] > a_bar[1]:
        raise ValueError("the VSS bar is too near A's bar")
    return cell


if __name__ == "__main__":
    import sys

    print(build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds"))
