* dfflc_mscc_1, study deck cond_top_e (cond_top topology): written by studies/mscc/fastedge.py --write cond_top_e;
* not the cell's schematic. Q = D at the rising edge of CLK; D and CLK at VDDL swing, Q at VDDH swing.
* Clock on VDDL: CKB = !CLK (XNC1, XPC1), CKI = !CKB (XNC2, XPC2). Master on VDDL, transparent while CLK is
* low: the clocked inverter XND1, XND2 (CKB), XPD1, XPD2 (CKI) from D to MB; M = !MB (XNM, XPM); the clocked
* inverter XNF1, XNF2 (CKI), XPF1, XPF2 (CKB) from M back to MB. D reaches gates only.
* Slave: two conditionally discharged VDDH nodes and no converter latch. For a 1, U1 is discharged through
* XNT1 (CLK, at the top), XNU1 (QB: only while Q is low) and XNW1 (M, at the bottom), against the weak
* XPK1 (gate Q); U1 drives Q's pMOS XPQ, so Q rises one discharge after CLK. For a 0, U0 is discharged
* through XNT0 (CLK), XNU0 (Q: only while Q is high) and XNW0 (MB), against the weak XPK0 (gate QB);
* Z = !U0 (XNZ, XPZ) drives Q's nMOS XNQ, so Q falls one discharge and one VDDH inverter after CLK.
* Once Q has moved, QB (XNQB, XPQB) or Q stops the discharge and XPR1 (gate QB) or XPR0 (gate Q) raises
* the node again, so that neither driver of Q fights the other at the next edge. Q is kept between
* edges by XPK, XPK2 (gates QB, Z) and XNK, XNK2 (gates QB, U1): the chain that would fight a driver is
* cut by that driver's own gate. Each output edge follows a falling VDDH node (U1, U0); the VDDL-gated
* nMOS fight a weak keeper only, and only until Q moves. With D = Q at an edge nothing switches.
* Swings: CLK, CKB, CKI, D, MB and M are VDDL-swing and drive nMOS gates and VDDL pMOS gates only. The
* VDDH pMOS gates (U1, U0, Z, Q, QB) swing to VDDH in every static state (Library design, section 2, R3).
* cells/dfflc_mscc_1/sizing.md, "Both output edges fast", gives its runs and figures.
* Widths in um are totals; ng is the finger count in the template's bands.
.subckt dfflc_mscc_1 CLK D Q VDDH VDDL VSS
XNC1 CKB CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPC1 CKB CLK VDDL VDDL sg13_lv_pmos w=0.30u l=0.13u ng=1
XNC2 CKI CKB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPC2 CKI CKB VDDL VDDL sg13_lv_pmos w=0.45u l=0.13u ng=1
XND1 N1 D VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XND2 MB CKB N1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPD1 P1 D VDDL VDDL sg13_lv_pmos w=0.84u l=0.13u ng=1
XPD2 MB CKI P1 VDDL sg13_lv_pmos w=0.84u l=0.13u ng=1
XNM M MB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XPM M MB VDDL VDDL sg13_lv_pmos w=1.40u l=0.13u ng=2
XNF1 N2 M VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNF2 MB CKI N2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPF1 P2 M VDDL VDDL sg13_lv_pmos w=0.30u l=0.13u ng=1
XPF2 MB CKB P2 VDDL sg13_lv_pmos w=0.30u l=0.13u ng=1
XPK1 U1 Q VDDH VDDH sg13_lv_pmos w=0.30u l=1.60u ng=1
XPR1 U1 QB VDDH VDDH sg13_lv_pmos w=0.30u l=0.13u ng=1
XPK0 U0 QB VDDH VDDH sg13_lv_pmos w=0.30u l=2.20u ng=1
XPR0 U0 Q VDDH VDDH sg13_lv_pmos w=0.30u l=0.13u ng=1
XNZ Z U0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPZ Z U0 VDDH VDDH sg13_lv_pmos w=0.60u l=0.13u ng=1
XPQ Q U1 VDDH VDDH sg13_lv_pmos w=1.50u l=0.13u ng=2
XNQ Q Z VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=2
XNQB QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPQB QB Q VDDH VDDH sg13_lv_pmos w=0.30u l=0.13u ng=1
XPK Q QB KP VDDH sg13_lv_pmos w=0.38u l=0.13u ng=1
XPK2 KP Z VDDH VDDH sg13_lv_pmos w=0.38u l=0.13u ng=1
XNK Q QB KN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNK2 KN U1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNT1 U1 CLK A1 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XNU1 A1 QB B1 VSS sg13_lv_nmos w=1.50u l=0.13u ng=2
XNW1 B1 M VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XNT0 U0 CLK A0 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XNU0 A0 Q B0 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
XNW0 B0 MB VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=2
.ends dfflc_mscc_1
