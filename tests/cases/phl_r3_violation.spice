* A test input for tests/test_dfflc_phl_1.py: a pulsed half-latch whose keeper pMOS has its gate on the
* VDDL-swing pulse CK (Library design, section 2, R3, broken on purpose).
.subckt dfflc_phl_1 CLK D QN VDDH VDDL VSS
XNC CK CLK VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XPC CK CLK VDDL VDDL sg13_lv_pmos w=1.00u l=0.13u ng=1
XMN1 D CK X VSS sg13_lv_nmos w=1.18u l=0.13u ng=1
XNF XB X VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPF XB X VDDH VDDH sg13_lv_pmos w=0.15u l=0.80u ng=1
XNK X XB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPK X CK VDDH VDDH sg13_lv_pmos w=0.15u l=0.70u ng=1
XNO QN X VSS VSS sg13_lv_nmos w=1.18u l=0.13u ng=1
XPO QN X VDDH VDDH sg13_lv_pmos w=0.80u l=0.13u ng=1
.ends dfflc_phl_1
