"""dfflc_mscc_1: Q = D at the rising edge of CLK; D and CLK at VDDL swing, Q at VDDH swing. 32 sites (15.36 um).

XNT0 is 0.30 um and XNT1 0.42 um wide (0.72 um of CLK's gate width together); the keepers XPK1 and XPK0 are
0.15 um wide, 1.60 and 2.46 um long. The schematic's header gives the sizes that they differ from and why.

The schematic (dfflc_mscc_1.spice, the circuit cond_top_d) is written apart; LVS compares the two. Left to
right, in columns that the bands share (a VDDL gate's pMOS under its nMOS, a VDDH gate's pMOS over it):

- Master and clocks, VDDL pMOS under nMOS: [CKI | CKB | VDDL/VSS | g2 | - | CKB | MB | CKI | - | g5 | VDDL/VSS |
  MB | M | MB | VDDL (nMOS: CKB) | CLK | CKB (nMOS: VSS)]: XPC2 under XNC2, then the two clocked inverters with
  their MB shared, each clock gate (CKB, CKI) on one GatPoly line through both bands: g2 is XPF1 (M) under
  XND1 (D), g5 XPD1 (D) under XNF1 (M), each cut between the bands with a pad on each part. Then XPM (two
  fingers) under XNM, no nMOS over XPM's second finger, then XPC1 under XNC1 (CLK), whose nMOS is drawn
  the other way round so that its VSS source lies beside the pMOS and not over it.
- Slave, nMOS only with the VDDH keepers over them: S0 [A0 | U0b | - | W0b | VSS | W0a | - | U0a | A0 | T0 | U0]
  (XNU0 and XNW0 as two chains, XNT0 at U0 at the right end), then S1 mirrored at its clocked end,
  [U1 | T1 | A1 | U1b | - | W1b | VSS | W1a | - | U1a | A1], so that T0 and T1 stand 1.02 um apart; over them one
  VDDH row [U1 | XPK1 | VDDH | XPR0 | U0 | XPK0 | VDDH | XPR1 | U1], each keeper on the GatPoly line of an XNU of
  its own gate net (XPK1 and XPR0 on U0b, U0a: Q; XPK0 and XPR1 on U1b, U1a: QB). The keepers are 0.15 um
  wide and XPR0, XPR1 0.30 um: each contact column holds its Cont in 0.30 um of Activ, which steps Gat.d from
  a keeper (at U1's left column, a flare at the row's end).
- QB's inverter [QB | Q | VSS/VDDH] (XNQB under XPQB); then the output, nMOS [Z | U0 | VSS | Z | Q | QB | - |
  U1 | VSS | Z | Q] under VDDH pMOS [Z | U0 | VDDH | Z | - | QB | Q | U1 | VDDH | U1 | Q]: XNZ under XPZ (U0),
  XNQ's first finger under XPK2 (Z), XNK under XPK (QB), XNK2 under XPQ's first finger (U1); the last gate,
  XNQ's second finger (Z) under XPQ's second (U1), is cut between the bands.

Wiring. The wide supply diffusions C1 and C3 carry the nMOS's VSS Cont and strap at one side and the VDDL
pMOS's Cont at the other, so that the strap crosses the VDDL band over uncontacted diffusion. The master's
nets are on Metal1: D's bar above the nMOS is the pin; g2's D part (XND1) has its pad under the bar, and g5's
D part (XPD1) a pad under the nMOS and a strap over XNF1's gate (M) up to the bar, 0.44 um from MB's drain at
C2. CKI and M run on bars at y = 4.56 and 4.20, CKB at 4.94; CKB's line jogs left above the nMOS to
x = 4.01, off CLK's pad. M leaves the master on Metal2 at y = 1.70 (from g2's pMOS pad and C4) to S1's data
gates; MB on Metal2 at 2.40 (from C2, whose nMOS drain it reaches on Metal2, and from g6's pad) to S0's.
CLK's pin is g8's pad above the nMOS; g8 reaches T0 by a GatPoly line at y = 1.52 under S0 (clear of the
VDDL rail), and T0's line reaches T1 by a GatPoly link just under T1's GatPoly, Gat.d under U0's and U1's
diffusions: 5.4 um of GatPoly from g8 to the gates. Over the slave, Metal2: A0 and A1 at 2.85 over the nMOS,
U0 at 3.50, Q at 3.95, U1 at 4.83 (on the keepers' drains); under the nMOS, QB at 2.15 (S1's XNU1a, whose
pad sits 0.05 lower, QB's drains, XNK) and Z at 1.70 (the output's nMOS gates). Q's drains are one Metal1
piece under the output's pMOS and, at the right side, the pin. Every nMOS source in the slave has its own
strap to VSS, every VDDH source its own to VDDH.

Pins (Library design, section 1): each has Via1 points on the routing grid (x a multiple of 0.48, y of
0.42 from the cell's origin) whose Metal1 enclosure lies inside it, clear of the cell's Metal2: D at
(1.44, 3.78), (1.92, 3.78) and (2.40, 3.78); CLK at (4.80, 3.78) and (4.80, 4.20); Q at x = 14.88, y = 3.36, 3.78, 4.20.
No VDDL-swing net (CLK, CKB, CKI, D, MB, M) reaches a VDDH pMOS gate: those gates are U1, U0, Z, Q and QB.
"""
from anysupply import template as t
from anysupply.layout import CellLayout
from anysupply.rows import Gate, Row, draw_row, hline, m1, m2_drop, pad, r, via, vline

NAME = "dfflc_mscc_1"
SITES = 32
L = 0.13
W_T0, W_T1 = 0.30, 0.42  # XNT0 and XNT1, the clocked nMOS on CLK (0.72 um together)
W_K = 0.15  # the keepers XPK1 (U1) and XPK0 (U0)
L_K1, L_K0 = 1.60, 2.46  # the keepers' lengths; XPK0's is all that its stretch of the keeper row holds

# ---------------------------------------------------------------- columns (um from the cell's left side)
# Master: contact columns C*, gates G*. C1 and C3 are wide supply diffusions: the nMOS's VSS Cont and
# its strap to the VSS rail at one side (C1N, C3N), the VDDL pMOS's Cont at the other (C1P, C3P).
C0, G1, C1N, C1P, G2, G3, C2, G4, G5, C3P, C3N, G6, C4, G7, C5, G8, C6 = (
    0.33, 0.585, 0.84, 1.18, 1.435, 1.745, 2.0, 2.255, 2.565, 2.82, 3.16, 3.415, 3.67, 3.925, 4.18, 4.435, 4.69)
# S0 (U0's path): [A0 | U0b | - | W0b | VSS | W0a | - | U0a | A0 | T0 | U0]
S0 = dict(A0L=5.2, U0B=5.455, W0B=5.885, VSS=6.14, W0A=6.395, U0A=6.825, A0R=7.08, T0=7.335, U0=7.59)
# S1 (U1's path): [U1 | T1 | A1 | U1b | - | W1b | VSS | W1a | - | U1a | A1], T1 at the left, beside T0
S1 = dict(U1=8.1, T1=8.355, A1L=8.61, U1B=8.865, W1B=9.295, VSS=9.55, W1A=9.805, U1A=10.235, A1R=10.49)
# QB = !Q (XNQB, XPQB): [QB | Q | VSS/VDDH]
QI = dict(QB=11.0, G=11.255, S=11.51)
# The output: [Z | U0 | S | g1 | X1 | g2 | X2 | g3 | S3 | g4 | Q4] (see the docstring)
OT = dict(Z=12.02, GU0=12.275, S=12.53, G1=12.785, X1=13.04, G2=13.295, X2=13.55, G3=13.805, S3=14.06,
          G4=14.315, Q4=14.57)
# VDDH keepers over S0 and S1, each on the GatPoly line of an XNU gate of its own net:
# [U1 | XPK1 (on U0b) | VDDH | XPR0 (on U0a) | U0 | XPK0 (on U1b) | VDDH | XPR1 (on U1a) | U1].
# A column beside a 0.15 um keeper stands 0.22 um (its Cont's half, Cnt.c, Gat.d) from the keeper's edge, a
# column beside XPR0 or XPR1 0.19 um (its Cont's half, Cnt.f). XPK1 spans 4.75 to 6.35, with U1L 0.22 um left
# of it; XPK0 7.30 to 9.76, all that lies between U0 and V2.
KP = dict(U1L=4.53, K1=5.55, V1=6.57, R0=6.825, U0=7.08, K0=8.53, V2=9.98, R1=10.235, U1R=10.49)

P_BOTTOM = 0.38  # VDDL pMOS Activ bottom: its lowest Cont keeps its Metal1 M1.b from the VSS rail
N_TOP = t.NMOS_BAND[1]  # 3.19
H_TOP = t.PMOS_HIGH_BAND[1]  # 4.98
# Metal2 tracks (centres).
Y_M, Y_MB, Y_A, Y_U0, Y_Q, Y_U1, Y_Z = 1.70, 2.40, 2.85, 3.50, 3.95, 4.83, 1.70
Y_CLK = 1.52  # CLK's GatPoly line from g8 to T0, clear of the VDDL rail
X_CKB = 4.01  # CKB's line above the nMOS, M1.b from C4 (M)
Y_QB = 2.15  # QB below the nMOS: S1's XNU1a, QB's drain, g2 (XNK)
X_D2 = 1.35  # D's pad on g2 above the nMOS, Gat.b from g3's line
X_D5 = 2.60  # D's strap from g5's pMOS part over XNF1's gate (M, which moves with D), off MB's drain at C2
Y_CKI, Y_CKB = 4.56, 4.94  # the master's CKI and CKB bars (Metal1), above D's pin bar


def build() -> CellLayout:
    cell = CellLayout(NAME, SITES)
    cell.template()

    # ============================================================ devices
    pl = draw_row(cell, Row("p", [
        Gate("XPC2", G1, 0.45), Gate("XPF1", G2, 0.30), Gate("XPF2", G3, 0.30), Gate("XPD2", G4, 0.84),
        Gate("XPD1", G5, 0.84), Gate("XPM_a", G6, 0.70), Gate("XPM_b", G7, 0.70), Gate("XPC1", G8, 0.30)],
        [C0, C1P, None, C2, None, C3P, C4, C5, C6], P_BOTTOM, "bottom"))
    nm = draw_row(cell, Row("n", [
        Gate("XNC2", G1, 0.30), Gate("XND1", G2, 0.60), Gate("XND2", G3, 0.60), Gate("XNF2", G4, 0.30),
        Gate("XNF1", G5, 0.30), Gate("XNM", G6, 0.45)],
        [C0, C1N, None, C2, None, C3N, C4], N_TOP, "top"))
    kn = draw_row(cell, Row("n", [Gate("XNC1", G8, 0.30)], [C5, C6], N_TOP, "top"))
    s0 = draw_row(cell, Row("n", [
        Gate("XNU0B", S0["U0B"], 0.60), Gate("XNW0B", S0["W0B"], 0.75), Gate("XNW0A", S0["W0A"], 0.75),
        Gate("XNU0A", S0["U0A"], 0.60), Gate("XNT0", S0["T0"], W_T0)],
        [S0["A0L"], None, S0["VSS"], None, S0["A0R"], S0["U0"]], N_TOP, "top"))
    s1 = draw_row(cell, Row("n", [
        Gate("XNT1", S1["T1"], W_T1), Gate("XNU1B", S1["U1B"], 0.75), Gate("XNW1B", S1["W1B"], 1.00),
        Gate("XNW1A", S1["W1A"], 1.00), Gate("XNU1A", S1["U1A"], 0.75)],
        [S1["U1"], S1["A1L"], None, S1["VSS"], None, S1["A1R"]], N_TOP, "top"))
    qn = draw_row(cell, Row("n", [Gate("XNQB", QI["G"], 0.30)], [QI["QB"], QI["S"]], N_TOP, "top"))
    qp = draw_row(cell, Row("p", [Gate("XPQB", QI["G"], 0.30)], [QI["QB"], QI["S"]], H_TOP, "top"))
    on = draw_row(cell, Row("n", [
        Gate("XNZ", OT["GU0"], 0.30), Gate("XNQ_a", OT["G1"], 0.625), Gate("XNK", OT["G2"], 0.30),
        Gate("XNK2", OT["G3"], 0.30), Gate("XNQ_b", OT["G4"], 0.625)],
        [OT["Z"], OT["S"], OT["X1"], None, OT["S3"], OT["Q4"]], N_TOP, "top"))
    op = draw_row(cell, Row("p", [
        Gate("XPZ", OT["GU0"], 0.60), Gate("XPK2", OT["G1"], 0.38), Gate("XPK", OT["G2"], 0.38),
        Gate("XPQ_a", OT["G3"], 0.75), Gate("XPQ_b", OT["G4"], 0.75)],
        [OT["Z"], OT["S"], None, OT["X2"], OT["S3"], OT["Q4"]], H_TOP, "top"))
    hk = draw_row(cell, Row("p", [
        Gate("XPK1", KP["K1"], W_K, L_K1), Gate("XPR0", KP["R0"], 0.30), Gate("XPK0", KP["K0"], W_K, L_K0),
        Gate("XPR1", KP["R1"], 0.30)], [KP["U1L"], KP["V1"], KP["U0"], KP["V2"], KP["U1R"]], H_TOP, "top"),
        step="narrower")

    route_master(cell, pl, nm, kn)
    route_slave(cell, pl, kn, s0, s1, qn, qp, on, op, hk)
    return cell


def join_poly(cell, low: tuple, high: tuple) -> None:
    """One GatPoly line from a gate in a lower band to the gate over it (the same column)."""
    cell.rect("GatPoly", (low[0], r(low[3] - 0.02), low[2], r(high[1] + 0.02)))


def route_master(cell, pl: Row, nm: Row, kn: Row) -> None:
    """The master, the CKI inverter and the clock inverter: see the module's docstring."""
    # Shared gate lines across the gap: CKB (g1), CKB (g3), CKI (g4), MB (g6), CLK (g8).
    for p_name, n_row, n_name in (("XPC2", nm, "XNC2"), ("XPF2", nm, "XND2"), ("XPD2", nm, "XNF2"),
                                  ("XPM_a", nm, "XNM"), ("XPC1", kn, "XNC1")):
        join_poly(cell, pl.poly[p_name], n_row.poly[n_name])
    # MB on g7 (XPM's second finger): a GatPoly bar to g6 over the M column, Gat.d above its Activ.
    cell.rect("GatPoly", (r(G6 - L / 2), 1.15, r(G7 + L / 2), 1.30))
    cell.rect("GatPoly", (r(G7 - L / 2), r(pl.poly["XPM_b"][3] - 0.02), r(G7 + L / 2), 1.30))

    # VDDL: the pMOS sources by Via1 to the rail.
    for x, col, dx in ((C1P, 1, 0.025), (C3P, 5, -0.025), (C5, 7, 0.0)):
        box = pl.metal[col]
        vline(cell, x, box[1], max(box[3], r(t.VDDL_RAIL_Y + 0.145)))
        via(cell, r(x + dx), t.VDDL_RAIL_Y)
    # VSS: the nMOS sources at C1 and C3 by straps over the wide diffusions' uncontacted parts; C6
    # (the clock inverter's source, under its pMOS drain) by a jog right, past the pMOS, to a strap.
    vline(cell, C1N, 0.0, nm.metal[1][3])
    vline(cell, C3N, 0.0, nm.metal[5][3])
    vline(cell, C6, 1.51, kn.metal[1][3])
    m1(cell, r(C6 - 0.08), 1.51, r(C6 + 0.42), 1.67)
    vline(cell, r(C6 + 0.34), 0.0, 1.67)

    # CKI: C0's drains, up to a bar at y = 4.56 that runs to g4's pad (well above D's bar).
    vline(cell, C0, pl.metal[0][1], r(Y_CKI + 0.08))
    g4 = pad(cell, nm.poly["XNF2"], 2.17, Y_CKI)
    m1(cell, r(C0 - 0.08), r(Y_CKI - 0.08), g4[2], r(Y_CKI + 0.08))
    # CKB: the clock inverter's pMOS drain (C6) by a jog to its nMOS drain (C5), up to a bar at y = 4.94
    # that runs to g3's and g1's pads.
    vline(cell, C6, pl.metal[8][1], 1.33)
    m1(cell, r(C5 - 0.08), 1.17, r(C6 + 0.08), 1.33)
    # Above the nMOS the line jogs left to X_CKB, off g8's pad (CLK).
    vline(cell, C5, 1.17, kn.metal[0][3])
    m1(cell, r(X_CKB - 0.08), r(kn.metal[0][3] - 0.16), r(C5 + 0.08), kn.metal[0][3])
    vline(cell, X_CKB, r(kn.metal[0][3] - 0.16), r(Y_CKB + 0.08))
    g1 = pad(cell, nm.poly["XNC2"], G1, Y_CKB)
    pad(cell, nm.poly["XND2"], 1.66, Y_CKB)
    m1(cell, g1[0], r(Y_CKB - 0.08), r(X_CKB + 0.08), r(Y_CKB + 0.08))

    # M, g2's pMOS part (XPF1): a pad under D's, Via1 on it, Metal2 to C4 and on to S1.
    pad(cell, pl.poly["XPF1"], 1.35, Y_M, caps="v")
    via(cell, 1.35, Y_M, island=True)
    # D, g2's nMOS part (XND1): a pad above the nMOS, under D's bar at y = 3.78.
    pad(cell, nm.poly["XND1"], X_D2, 3.78)
    # D, g5's pMOS part (XPD1): a pad beside C3's VDDL Cont, a strap over XNF1's gate (M, which moves
    # with D while the master is transparent) up to the bar.
    d5 = pad(cell, pl.poly["XPD1"], 2.65, 2.35)
    vline(cell, X_D5, d5[1], 3.885)
    cell.pin("D", "Metal1", [(r(X_D2 - 0.13), 3.675, r(X_D5 + 0.08), 3.885)], label_at=(1.92, 3.78))
    # M, g5's nMOS part (XNF1): a pad on M's bar at y = 4.20, which runs to C4.
    m5 = pad(cell, nm.poly["XNF1"], 2.65, 4.20)
    m1(cell, m5[0], 4.12, r(C4 + 0.08), 4.28)
    vline(cell, C4, pl.metal[6][1], 4.28)
    via(cell, C4, Y_M)
    # MB: C2's pMOS drain up to a Via1 on MB's Metal2, which rises at C2 to the nMOS drain (kept off D's
    # straps on Metal1), at g6 to its pad, and runs on to S0.
    vline(cell, C2, pl.metal[3][1], r(Y_MB + 0.145))
    via(cell, C2, Y_MB)
    mb_n = r((nm.metal[3][1] + nm.metal[3][3]) / 2)
    via(cell, C2, mb_n, island=True)
    m2_drop(cell, C2, Y_MB, mb_n)
    pad(cell, nm.poly["XNM"], 3.33, 3.50, caps="v")
    via(cell, 3.30, 3.50, island="up")
    m2_drop(cell, 3.30, Y_MB, 3.50)
    # CLK: g8's pad above the nMOS, shifted off C5's CKB line; the pin, a strip over two points of the
    # routing grid, (4.80, 3.78) and (4.80, 4.20); and a GatPoly line from g8 under S0 and S1 to T0, T1.
    ck = pad(cell, kn.poly["XNC1"], 4.52, 3.53, caps="v")
    cell.pin("CLK", "Metal1", [(4.695, 3.635, 4.905, 4.345), (ck[0], ck[1], 4.905, ck[3])], label_at=(4.80, 3.78))
    cell.rect("GatPoly", (r(G8 - L / 2), r(Y_CLK - 0.065), r(S0["T0"] + L / 2), r(Y_CLK + 0.065)))


def route_slave(cell, pl, kn, s0, s1, qn, qp, on, op, hk) -> None:
    """S0, S1, the keepers, QB's inverter and the output: see the module's docstring."""
    top = r(t.HEIGHT)
    # Supplies: every slave nMOS source by a strap down to VSS, every VDDH pMOS source up to VDDH.
    for row, col in ((s0, 2), (s1, 3), (qn, 1), (on, 1), (on, 4)):
        box = row.metal[col]
        vline(cell, r((box[0] + box[2]) / 2), 0.0, box[3])
    for row, col in ((hk, 1), (hk, 3), (qp, 1), (op, 1), (op, 4)):
        box = row.metal[col]
        vline(cell, r((box[0] + box[2]) / 2), box[1], top)
    # Gate lines shared by an nMOS and the VDDH pMOS over it.
    for low, high in ((s0.poly["XNU0B"], hk.poly["XPK1"]), (s0.poly["XNU0A"], hk.poly["XPR0"]),
                      (s1.poly["XNU1B"], hk.poly["XPK0"]), (s1.poly["XNU1A"], hk.poly["XPR1"]),
                      (qn.poly["XNQB"], qp.poly["XPQB"]), (on.poly["XNZ"], op.poly["XPZ"]),
                      (on.poly["XNQ_a"], op.poly["XPK2"]), (on.poly["XNK"], op.poly["XPK"]),
                      (on.poly["XNK2"], op.poly["XPQ_a"])):
        join_poly(cell, low, high)

    # A0 and A1: each stack's two A columns joined on Metal2 over the nMOS.
    for a, b in ((S0["A0L"], S0["A0R"]), (S1["A1L"], S1["A1R"])):
        via(cell, a, Y_A, island=True)
        via(cell, b, Y_A, island=True)
        hline(cell, Y_A, a, b, "Metal2")

    # M: S1's data gates (W1b, W1a) on a GatPoly bar under the nMOS, a pad on W1b on M's Metal2.
    # MB: S0's data gates (W0b, W0a) likewise, a pad on W0b, Metal2 up to MB's track.
    for row, left, right, net_y, pad_y in ((s1, "XNW1B", "XNW1A", Y_M, Y_M), (s0, "XNW0B", "XNW0A", Y_MB, 2.12)):
        gl, gr = row.poly[left], row.poly[right]
        x = r((gl[0] + gl[2]) / 2 - 0.085)
        pad(cell, gl, x, pad_y, caps="v")
        cell.rect("GatPoly", (gl[0], r(pad_y - 0.065), gr[2], r(pad_y + 0.065)))
        cell.rect("GatPoly", (gr[0], r(pad_y - 0.065), gr[2], r(gr[1] + 0.02)))
        via(cell, r(x - 0.03), pad_y, island=True)
        if pad_y != net_y:
            m2_drop(cell, r(x - 0.03), pad_y, net_y)
    hline(cell, Y_M, 1.35, r(S1["W1B"] - 0.115), "Metal2")
    hline(cell, Y_MB, C2, r(S0["W0B"] - 0.115), "Metal2")

    # CLK: T0's gate down to the GatPoly line from g8; T1's gate joined to T0's line by a link under T1's
    # GatPoly, the lower of the two (XNT1 is the wider), Gat.d under U0's and U1's end parts.
    t0, t1 = s0.poly["XNT0"], s1.poly["XNT1"]
    cell.rect("GatPoly", (t0[0], Y_CLK, t0[2], r(t0[1] + 0.02)))
    cell.rect("GatPoly", (t0[0], r(t1[1] - 0.13), t1[2], r(t1[1] + 0.02)))

    # Q on S0: XNU0b (with XPK1) and XNU0a (with XPR0) on a GatPoly bar over the nMOS; a pad on Q's Metal2.
    gl, gr = s0.poly["XNU0B"], s0.poly["XNU0A"]
    x = r((gl[0] + gl[2]) / 2)
    pad(cell, gl, x, Y_Q)
    cell.rect("GatPoly", (gl[0], r(Y_Q - 0.065), gr[2], r(Y_Q + 0.065)))
    via(cell, x, Y_Q, island=True)
    hline(cell, Y_Q, S0["U0B"], OT["X1"], "Metal2")
    # QB on S1: XNU1b (with XPK0) and XNU1a (with XPR1) on a GatPoly bar over the nMOS, Gat.b under
    # XPK0's GatPoly (QB too) and Gat.d under XPR1's Activ; a pad on XNU1a under the nMOS, on QB's Metal2
    # there (kept off U1's Metal2 along the top).
    gl, gr = s1.poly["XNU1B"], s1.poly["XNU1A"]
    bar = (gl[0], r(4.40 - 0.065), gr[2], r(4.40 + 0.065))
    if r(hk.poly["XPK0"][1] - bar[3]) < t.RULES["Gat_b"] - 1e-9:
        raise ValueError(f"QB's bar at y = 4.40 lies nearer than Gat.b to XPK0's GatPoly {hk.poly['XPK0']}")
    cell.rect("GatPoly", bar)
    # The pad sits 0.05 under QB's track, so that its Via1's Metal1 keeps M1.b from A1's column at the row's
    # end; the Metal1 grows downward to M1.d's area.
    x, y = r((gr[0] + gr[2]) / 2 + 0.085), r(Y_QB - 0.05)
    pad(cell, gr, x, y, caps="v")
    via(cell, x, y)
    m1(cell, r(x - 0.105), 1.81, r(x + 0.105), r(y + 0.145))

    # U0: the keeper's drain down to S0's nMOS drain; Metal2 to the output's U0 gate (XNZ, XPZ).
    u0k = hk.metal[2]
    vline(cell, KP["U0"], 4.12, u0k[3])
    m1(cell, r(KP["U0"] - 0.08), 4.12, r(S0["U0"] + 0.08), 4.28)
    vline(cell, S0["U0"], s0.metal[5][1], 4.28)
    via(cell, S0["U0"], Y_U0)
    pad(cell, on.poly["XNZ"], r(OT["GU0"] + 0.085), Y_U0, caps="v")
    via(cell, r(OT["GU0"] + 0.115), Y_U0, island="up")
    hline(cell, Y_U0, S0["U0"], r(OT["GU0"] + 0.115), "Metal2")

    # U1: both keeper drains and S1's nMOS drain on U1's Metal2 along the top, down to g3's pad.
    via(cell, KP["U1L"], Y_U1, island=True)
    via(cell, KP["U1R"], Y_U1, island=True)
    vline(cell, S1["U1"], s1.metal[0][1], r(Y_U1 + 0.145))
    via(cell, S1["U1"], Y_U1)
    x3 = r(OT["G3"] + 0.085)
    pad(cell, on.poly["XNK2"], x3, Y_U0, caps="v")
    via(cell, r(x3 + 0.03), Y_U0, caps="h", island=True)
    hline(cell, Y_U1, KP["U1L"], r(x3 + 0.03), "Metal2")
    m2_drop(cell, r(x3 + 0.03), Y_U0, Y_U1)
    # g4's pMOS part (XPQ_b) joins g3's (XPQ_a) on a GatPoly bar under the pMOS.
    g3p, g4p = op.poly["XPQ_a"], op.poly["XPQ_b"]
    cell.rect("GatPoly", (g3p[0], 4.03, g4p[2], 4.16))
    cell.rect("GatPoly", (g4p[0], 4.03, g4p[2], r(g4p[1] + 0.02)))

    # QB: the inverter's drains on one line, down to QB's Metal2 under the nMOS, which runs from S1's
    # XNU1a to g2's pad (XNK, XPK).
    vline(cell, QI["QB"], r(Y_QB - 0.145), qp.metal[0][3])
    via(cell, QI["QB"], Y_QB)
    pad(cell, on.poly["XNK"], OT["G2"], Y_QB, caps="v")
    via(cell, OT["G2"], Y_QB, island=True)
    hline(cell, Y_QB, r((s1.poly["XNU1A"][0] + s1.poly["XNU1A"][2]) / 2 + 0.085), OT["G2"], "Metal2")

    # Z: the drains on one line; Metal2 below to the pads of g1 (XNQ_a, XPK2) and g4's nMOS part (XNQ_b).
    vline(cell, OT["Z"], r(Y_Z - 0.145), op.metal[0][3])
    via(cell, OT["Z"], Y_Z)
    for gate, dx in (("XNQ_a", 0.085), ("XNQ_b", 0.085)):
        g = on.poly[gate]
        x = r((g[0] + g[2]) / 2 + dx)
        pad(cell, g, x, Y_Z, caps="v")
        via(cell, r(x + 0.03), Y_Z, island=True)
    hline(cell, Y_Z, OT["Z"], r(OT["G4"] + 0.115), "Metal2")

    # Q: QB's inverter's gate (pad on Q's Metal2); X1 (nMOS) up to Q's Metal2 and a bar under the pMOS
    # through X2 (pMOS) to Q4, whose drains and a widened strip are the pin.
    xq = r(QI["G"] + 0.085)
    pad(cell, qn.poly["XNQB"], xq, Y_Q, caps="v")
    via(cell, r(xq + 0.03), Y_Q, island=True)
    vline(cell, OT["X1"], on.metal[2][1], 4.03)
    via(cell, OT["X1"], Y_Q)
    vline(cell, OT["X2"], 3.87, op.metal[3][3])
    q4n, q4p = on.metal[5], op.metal[5]
    cell.pin("Q", "Metal1", [(r(OT["X1"] - 0.08), 3.87, q4n[2], 4.03), (q4n[0], q4n[1], q4n[2], q4p[3]),
                             (q4n[0], 3.215, 14.985, 4.345)], label_at=(14.88, 3.78))


if __name__ == "__main__":
    import sys

    print(build().write(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{NAME}.gds"))
