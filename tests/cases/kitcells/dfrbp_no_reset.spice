* A test input: sg13g2_dfrbp_1's ports with RESET_B missing, for the characteriser's netlist reader.
.subckt sg13g2_dfrbp_1 Q Q_N CLK D VDD VSS
XN14 Q_N D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
