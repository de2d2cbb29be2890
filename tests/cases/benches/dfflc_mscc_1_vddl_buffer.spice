* Fault stand-in for the static bench: dfflc_mscc_1's stand-in with Q's pMOS XPQ driven through a
* two-inverter VDDL buffer of U1 (U1N, U1L). Q = D at the rising edge of CLK still holds, but U1L is a
* VDDL-swing node on the gate of the VDDH pMOS XPQ (Library design, section 2, R3; second review of the plan,
* case 1): U1 stands high between edges, so U1L sits at VDDL and XPQ leaks against XNQ while Q is low.
* Raising D and CLK alone would leave U1L at VDDL.
.subckt dfflc_mscc_1 CLK D Q VDDH VDDL VSS
XNC1 CKB CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPC1 CKB CLK VDDL VDDL sg13_lv_pmos w=0.30u l=0.13u ng=1
XNC2 CKI CKB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPC2 CKI CKB VDDL VDDL sg13_lv_pmos w=0.45u l=0.13u ng=1
XND1 N1 D VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
XND2 MB CKB N1 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
XPD1 P1 D VDDL VDDL sg13_lv_pmos w=1.68u l=0.13u ng=2
XPD2 MB CKI P1 VDDL sg13_lv_pmos w=1.68u l=0.13u ng=2
XNM M MB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XPM M MB VDDL VDDL sg13_lv_pmos w=1.40u l=0.13u ng=2
XNF1 N2 M VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNF2 MB CKI N2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPF1 P2 M VDDL VDDL sg13_lv_pmos w=0.30u l=0.13u ng=1
XPF2 MB CKB P2 VDDL sg13_lv_pmos w=0.30u l=0.13u ng=1
XPK1 U1 Q VDDH VDDH sg13_lv_pmos w=0.30u l=1.01u ng=1
XPR1 U1 QB VDDH VDDH sg13_lv_pmos w=0.30u l=0.13u ng=1
XPK0 U0 QB VDDH VDDH sg13_lv_pmos w=0.30u l=1.80u ng=1
XPR0 U0 Q VDDH VDDH sg13_lv_pmos w=0.30u l=0.13u ng=1
XNZ Z U0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPZ Z U0 VDDH VDDH sg13_lv_pmos w=0.60u l=0.13u ng=1
XPQ Q U1L VDDH VDDH sg13_lv_pmos w=1.50u l=0.13u ng=2
XNB1 U1N U1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPB1 U1N U1 VDDL VDDL sg13_lv_pmos w=0.45u l=0.13u ng=1
XNB2 U1L U1N VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPB2 U1L U1N VDDL VDDL sg13_lv_pmos w=0.90u l=0.13u ng=1
XNQ Q Z VSS VSS sg13_lv_nmos w=1.25u l=0.13u ng=2
XNQB QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPQB QB Q VDDH VDDH sg13_lv_pmos w=0.30u l=0.13u ng=1
XPK Q QB KP VDDH sg13_lv_pmos w=0.38u l=0.13u ng=1
XPK2 KP Z VDDH VDDH sg13_lv_pmos w=0.38u l=0.13u ng=1
XNK Q QB KN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNK2 KN U1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XNT1 U1 CLK A1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNU1 A1 QB B1 VSS sg13_lv_nmos w=1.50u l=0.13u ng=2
XNW1 B1 M VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
XNT0 U0 CLK A0 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XNU0 A0 Q B0 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
XNW0 B0 MB VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=2
.ends dfflc_mscc_1
