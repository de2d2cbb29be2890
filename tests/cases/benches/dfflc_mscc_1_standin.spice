* Stand-in for dfflc_mscc_1 (Q = D at the rising edge of CLK; D and CLK at VDDL swing, Q at VDDH swing),
* used by the LCFF bench tests beside the cell's own schematic. It is the circuit study's deck
* studies/mscc/dfflc_mscc_1_cond_top_d.spice (its two-finger devices as such) under the cell's name and
* ports: VDDL clock inverters and master (clocked inverters), two conditionally discharged VDDH nodes U1
* and U0 with weak keepers, Z = !U0, Q's drivers XPQ (gate U1) and XNQ (gate Z), QB = !Q and Q's keeper
* chains. Every VDDH pMOS gate (U1, U0, Z, Q, QB) is VDDH-swing in each static state. Its input clocked
* inverter (XND1, XND2, XPD1, XPD2) is twice the study's width, so that D loads the cin bench over its 3 fF
* bound (a case past the limit); the bench tests take the cell's own schematic beside it.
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
XPQ Q U1 VDDH VDDH sg13_lv_pmos w=1.50u l=0.13u ng=2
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
