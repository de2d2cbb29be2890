* A test input for tests/test_subckt.py: ports and a device continued on '+' lines, names in mixed case,
* a second subcircuit, a comment and a capacitor.
.SUBCKT Buf_X A
+ x VDDH VDDL vss
XMP0 xb A VDDL VDDL sg13_lv_pmos w=1.12u
+ l=0.13u ng=1
* a comment between devices
XMN0 xb a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP1 X XB vddh VDDH sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN1 X xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Cw0 xb VSS 1.5e-16
Cw1 mid 0 1e-17
.ENDS Buf_X
.subckt other A Y VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends other
