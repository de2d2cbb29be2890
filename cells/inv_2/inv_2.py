"""inv_2: Y = !A, supplied from VDDL. Two fingers of sg13_lv_pmos (1.12 um each) in the VDDL NWell
and two of sg13_lv_nmos (0.74 um each) in the PWell band, on four sites (1.92 um).

Columns, left to right: a VSS strap up the left side, then source, gate, drain (Y), gate, source.
The pMOS sources reach the VDDL Metal2 rail by Via1; the nMOS sources meet a Metal1 bar above
the nMOS and the strap takes it down to the VSS rail across the VDDL band. A is a GatPoly contact
between the two bands, on the Metal1 track y = 1.68.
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

    # Gates: each pMOS gate runs on to its nMOS gate; a GatPoly bar and the A contact between the bands.
    for pg, ng in zip(p.gates, n.gates):
        cell.rect("GatPoly", (pg[0], pg[3] - 0.1, pg[2], ng[1] + 0.1))
    a_y = t.grid_y(4)  # 1.68
    cell.rect("GatPoly", (p.gates[0][0], round(a_y - 0.08, 3), p.gates[1][2], round(a_y + 0.08, 3)))
    a_cont = (0.545, round(a_y - 0.06, 3), 0.705, round(a_y + 0.10, 3))  # 1.62 to 1.78
    cell.rect("Cont", a_cont)
    cell.rect("GatPoly", (a_cont[0] - 0.07, a_cont[1] - 0.07, p.gates[0][2] - 0.08, a_cont[3] + 0.07))
    cell.pin("A", "Metal1", [(0.43, 1.55, a_cont[2], 1.90)], label_at=(0.57, a_y))

    # VDDL: the pMOS sources up to the Metal2 rail.
    for column in (0, 2):
        cell.via1(p.columns[column], t.VDDL_RAIL_Y)

    # Y: one strip over both drains.
    y_strip = (0.92, p.metal1[1][1], 1.17, n.metal1[1][3])
    cell.pin("Y", "Metal1", [y_strip], label_at=(1.045, t.grid_y(5)))

    # VSS: the nMOS sources up to a bar above the nMOS, the strap down the left side to the rail.
    bar_bottom = round(y_strip[3] + t.RULES["M1_b"], 3)  # M1.b above the Y strip, M1.a high
    bar = (0.09, bar_bottom, n.metal1[2][2], round(bar_bottom + t.RULES["M1_a"], 3))
    strap = (0.09, 0.0, 0.25, bar[3])
    source_up = [(n.metal1[c][0], n.metal1[c][1], n.metal1[c][2], bar[3]) for c in (0, 2)]
    cell.pin("VSS", "Metal1", [bar, strap, *source_up], label_at=(0.17, 1.0))
    if bar[3] + t.RULES["M1_b"] > t.HEIGHT - t.VDDH_RAIL_WIDTH / 2:
        raise ValueError("the VSS bar is too near the VDDH rail")
    return cell


if __name__ == "__main__":
    import sys

    print(build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds"))
