* dfflc_mscc_1: Q = D at the rising edge of CLK. D and CLK swing to VDDL, Q to VDDH. Written apart from the layout.
* Master-slave level-converting flip-flop (MSCC), the circuit cond_top_d of the study "Both output edges fast"
* at the sizes cond_top_e of round 2 (cells/dfflc_mscc_1/sizing.md; studies/mscc/dfflc_mscc_1_cond_top_e.spice
* is the study's deck) but for XNT1, XNT0, XPK1 and XPK0 (below):
* - clock on VDDL: CKB = !CLK (XNC1, XPC1), CKI = !CKB (XNC2, XPC2);
* - the master on VDDL, transparent while CLK is low: a clocked inverter from D to MB (XND1, XND2 on CKB;
*   XPD1, XPD2 on CKI); M = !MB (XNM, XPM); a clocked inverter from M back to MB (XNF1, XNF2 on CKI;
*   XPF1, XPF2 on CKB). D reaches gates only;
* - the slave: two conditionally discharged VDDH nodes and no converter latch. For a 1, U1 is discharged
*   through XNT1 (CLK, at the top), XNU1 (QB: only while Q is low) and XNW1 (M, at the bottom), against the
*   weak XPK1 (gate Q); U1 drives Q's pMOS XPQ. For a 0, U0 is discharged through XNT0 (CLK), XNU0 (Q: only
*   while Q is high) and XNW0 (MB), against the weak XPK0 (gate QB); Z = !U0 (XNZ, XPZ) drives Q's nMOS XNQ.
*   Once Q has moved, QB (XNQB, XPQB) or Q stops the discharge and XPR1 (gate QB) or XPR0 (gate Q) raises
*   the node again. Q is kept between edges by XPK, XPK2 (gates QB, Z) and XNK, XNK2 (gates QB, U1);
* - XNU1 and XNW1 are drawn as two chains, XNU1A over XNW1A and XNU1B over XNW1B (A1 shared, B1A and B1B
*   apart), and XNU0, XNW0 likewise: the study's two-finger devices, each chain one finger of each. The two
*   chains of a node see the same gates and the same nodes at both ends, so B1A and B1B (B0A and B0B) move
*   together and the circuit is the study's.
* Swings: CLK, CKB, CKI, D, MB and M are VDDL-swing and drive nMOS gates and VDDL pMOS gates only. The
* VDDH pMOS gates (U1, U0, Z, Q, QB) swing to VDDH in every static state (Library design, section 2, R3).
* Sizes: cond_top_e of studies/mscc/fastedge.py (cond_top_d with XNT1 and XNT0 at 0.36 um, the keepers XPK1
* and XPK0 0.30 um wide, 1.60 and 2.20 um long), but for four devices that the ss crossing sets: XNT1 0.42 um
* and XNT0 0.30 um wide (0.72 um together, as in cond_top_e, so that CLK's load stays), XPK1 0.15/1.60 um and
* XPK0 0.15/2.46 um. At process ss, -40 C, VDDH 1.32 V and VDDL 0.742 V the discharge through the VDDL-gated
* XNT1 or XNT0 must win over its keeper, which the VDDH-driven gate holds fully on until Q moves; the bench
* convert_ss_dfflc_mscc_1 checks it with nominal devices and 30 of the kit's mismatch samples.
* "dfflc_mscc_1: how the sizes were chosen, and the drawn cell", sections "Round 2" and "Round 3", gives the figures.
* Widths in um are totals; ng is the finger count.
*.PININFO CLK:I D:I Q:O VDDH:B VDDL:B VSS:B
.subckt dfflc_mscc_1 CLK D Q VDDH VDDL VSS
* clock on VDDL: CKB = !CLK, CKI = !CKB
XNC1 CKB CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPC1 CKB CLK VDDL VDDL sg13_lv_pmos w=0.30u l=0.13u ng=1
XNC2 CKI CKB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPC2 CKI CKB VDDL VDDL sg13_lv_pmos w=0.45u l=0.13u ng=1
* master input: MB = !D while CLK is low
XND1 N1 D VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XND2 MB CKB N1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XPD1 P1 D VDDL VDDL sg13_lv_pmos w=0.84u l=0.13u ng=1
XPD2 MB CKI P1 VDDL sg13_lv_pmos w=0.84u l=0.13u ng=1
* master: M = !MB; MB = !M while CLK is high
XNM M MB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XPM M MB VDDL VDDL sg13_lv_pmos w=1.40u l=0.13u ng=2
XNF1 N2 M VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNF2 MB CKI N2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPF1 P2 M VDDL VDDL sg13_lv_pmos w=0.30u l=0.13u ng=1
XPF2 MB CKB P2 VDDL sg13_lv_pmos w=0.30u l=0.13u ng=1
* U1: kept and raised on VDDH; discharged by CLK (top), QB, M (bottom), in two chains
XPK1 U1 Q VDDH VDDH sg13_lv_pmos w=0.15u l=1.60u ng=1
XPR1 U1 QB VDDH VDDH sg13_lv_pmos w=0.30u l=0.13u ng=1
XNT1 U1 CLK A1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XNU1A A1 QB B1A VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XNW1A B1A M VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XNU1B A1 QB B1B VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XNW1B B1B M VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
* U0: kept and raised on VDDH; discharged by CLK (top), Q, MB (bottom), in two chains
XPK0 U0 QB VDDH VDDH sg13_lv_pmos w=0.15u l=2.46u ng=1
XPR0 U0 Q VDDH VDDH sg13_lv_pmos w=0.30u l=0.13u ng=1
XNT0 U0 CLK A0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNU0A A0 Q B0A VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNW0A B0A MB VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XNU0B A0 Q B0B VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNW0B B0B MB VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
* Z = !U0 on VDDH
XNZ Z U0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPZ Z U0 VDDH VDDH sg13_lv_pmos w=0.60u l=0.13u ng=1
* Q's drivers: U1 low raises Q, Z high lowers it
XPQ Q U1 VDDH VDDH sg13_lv_pmos w=1.50u l=0.13u ng=2
XNQ Q Z VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=2
* QB = !Q on VDDH
XNQB QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPQB QB Q VDDH VDDH sg13_lv_pmos w=0.30u l=0.13u ng=1
* Q's keeper: a pMOS chain (QB, Z) and an nMOS chain (QB, U1)
XPK Q QB KP VDDH sg13_lv_pmos w=0.38u l=0.13u ng=1
XPK2 KP Z VDDH VDDH sg13_lv_pmos w=0.38u l=0.13u ng=1
XNK Q QB KN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNK2 KN U1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends dfflc_mscc_1
