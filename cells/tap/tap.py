"""tap: the row's ties, two sites (0.96 um) wide. Cells are tapless; LU.a and LU.b want a tie
within 20 um of every device, so a tap goes at most TAP_PITCH_MAX apart in each row.

- VDDH: an N+ tie under the VDDH rail, centred on the row edge with its Cont on the site centres
  and its Activ to the tap's sides, so that a flipped row's tap mirrors onto it or abuts it.
- VDDL: an N+ tie in the VDDL NWell under the VDDL rail, Cont and Via1 stacked near its right end.
- VSS: a P+ tie in the PWell band, its Metal1 down a strap on the left site to the VSS rail.
  Its pSD keeps 0.155 from the tap's sides, so that taps side by side keep pSD.b.
The tap has no lower pSD band: its VDDL tie is N+ (pSD.d1). The upper band stays.
"""
from anysupply import template as t
from anysupply.layout import CellLayout
from anysupply.pcells import TieSpec

NAME = "tap"
SITES = t.TAP_SITES
MARGIN = t.CELL_ACTIV_MARGIN  # 0.105


def build() -> CellLayout:
    cell = CellLayout(NAME, SITES)
    cell.template(lower_psd=False)
    w = cell.width
    left, right = t.grid_x(0), t.grid_x(1)  # 0.24, 0.72

    # VDDH: the rail covers the contacts.
    cell.tie(TieSpec("ntap", w, t.TIE_HEIGHT, contact_x=(left, right), metal1=False), 0.0, t.VDDH_TIE[0])

    # VDDL: tie, Cont, Via1 to the rail near the tie's right end (Cnt.c inside Activ that keeps MARGIN).
    inner = round(w - 2 * MARGIN, 3)
    vddl_h = round(t.VDDL_TIE[1] - t.VDDL_TIE[0], 3)
    x = round(w - MARGIN - 0.07 - 0.08, 3)  # 0.705
    cell.tie(TieSpec("ntap", inner, vddl_h, contact_x=(round(x - MARGIN, 3),), metal1=False), MARGIN, t.VDDL_TIE[0])
    y = t.VDDL_RAIL_Y
    cell.via1(x, y)
    cell.rect("Metal1", (round(x - 0.13, 3), round(y - 0.18, 3), round(x + 0.13, 3), round(y + 0.18, 3)))  # M1.d: 0.26 x 0.36

    # VSS: a P+ tie in the PWell band, centred in it. Its pSD keeps half of pSD.b (0.155) from the
    # tap's sides, so that two taps side by side leave 0.31 between their pSD.
    ptap_h = 0.64
    middle = (t.VDDL_NWELL_TOP + t.VDDH_NWELL_BOTTOM) / 2
    bottom = round(middle - ptap_h / 2, 3)
    side = round(t.RULES["pSD_b"] / 2 + t.RULES["pSD_c1"], 3)  # pSD.c1 around the Activ
    ptap = cell.tie(TieSpec("ptap", round(w - 2 * side, 3), ptap_h), side, bottom)
    if ptap.activ[1] - t.VDDL_NWELL_TOP < t.RULES["NW_f"] or t.VDDH_NWELL_BOTTOM - ptap.activ[3] < t.RULES["NW_f"]:
        raise ValueError(f"the P+ tie {ptap.activ} is nearer than NW.f to an NWell")
    plate = ptap.metal1
    strap = (round(left - 0.08, 3), 0.0, round(left + 0.08, 3), plate[3])
    reach = (strap[0], plate[1], plate[2], plate[3])  # the plate out to the strap
    cell.pin("VSS", "Metal1", [strap, reach], label_at=(left, 1.0))
    return cell


if __name__ == "__main__":
    import sys

    print(build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds"))
