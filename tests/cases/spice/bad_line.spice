* A stand-in cell whose fifth line ngspice refuses: r1 has one node.
.subckt bad_line A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
r1 Y
.ends bad_line
