* A stand-in cell whose .subckt on line 2 has no .ends.
.subckt bad_ends A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
