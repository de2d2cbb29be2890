* A test input: the kit's sg13g2_inv_2 at the device sizes of its layout (two nMOS 0.74 um, two pMOS 1.12 um,
* l = 0.13 um), without the wiring capacitance, in the port order of its extracted netlist.
.subckt sg13g2_inv_2 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
X1 VSS A Y VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
X2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
X3 VDD A Y VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends sg13g2_inv_2
